# Sampling distortion above its budget

**Seen.** The sampling error alone, fitted from both bootstrap
switches sampling a near-Nyquist sine at -0.5 dBFS, gives a THD of
-65.0 dBc at tt and -62.7 dBc at ff, against the -68 dBc of the SNDR
budget. At ss it gives -69.7 dBc (`signoff sim signoff/cisar.toml
model`, tt, ss and ff, 2026-12-23).

**Cause.** The held error of each switch changes with its input, by
about 2.5 mV over 0 to 0.9 V at tt (hold step of the bootstrap bench),
mostly from charge injection. The differential error keeps the odd part
of that change, which is close to a cubic: -1.8 mV at a differential
input of +786 mV and -0.34 mV at +393 mV in the whole-converter
transient at tt (convert, CI run of 2026-12-22). A cubic gives
third-order distortion. The time constant's spread over the input
(0.18 ns at tt) adds little, because its linear part cancels between
the two switches.

**Fix.** The series switch that stops the hold leakage (note "SNDR at
ff lost to sampling-switch leakage in hold") also lowered this
distortion. Which part of the change did so was not traced. The
sampling error alone now gives -69.0 dBc at tt, -74.8 dBc at ss and -65.5 dBc at ff
(`signoff sim signoff/cisar.toml model`, 2026-12-23). At ff it is still
above the -68 dBc of the budget, and sndr_nyquist holds there with
57.6 dB.
