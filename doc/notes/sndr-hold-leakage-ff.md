# SNDR at ff lost to sampling-switch leakage in hold

**Seen.** The model bench gives 53.9 dB of SNDR at ff, 125 C, 1.32 V
against the 56 dB of sndr_nyquist, with a DNL of 2.0 LSB, an INL of
4.6 LSB and up to 11 missing codes, all within 48 codes of either end
(`signoff sim signoff/cisar.toml model --corner ff`, 2026-12-23). At
tt and ss it gives 58.7 dB and 59.8 dB.

**Cause.** In hold the gate of the main switch of bootstrap_switch sits
at 0 V. When an input pin is near 0 V, the 6 um x 0.13 um device sees
almost no gate-source voltage towards the pin and conducts in
subthreshold from its top plate, whose DAC holds it near vcm. The
model_leak block run at ff gives the following currents out of a top
plate at vcm.

| Input pin | Current out of the top plate |
|---|---|
| 0 V | 33 nA |
| 0.05 V | 9.2 nA |
| 0.30 V and above | under 0.02 nA |

On the 1.19 pF of a top plate this drifts the residue by about 0.4 mV
a cycle, or about 2 LSB over the ten decisions. The whole-converter
transient at ff shows the same drift (convert, CI run of 2026-12-22):
at the input of code 960 its residue before each strobe moves by
+0.40 mV a cycle, whichever way the DAC stepped. The static sampling
error costs the rest of the SNDR (note "Sampling distortion above its
budget").

**Fix.** The main switch is now two 8 um devices in series, and a
1 um device ties their middle node to vcm in hold, so the device on the
top plate sits at a gate-source voltage of about -0.45 V once the plate
nears vcm. The bootstrap capacitor grew to 13 um x 13 um to keep k at
0.84 with the larger gate, and the gate discharge pair to 2 um so that
the gate still falls in about 1 ns.

In a first version the tie followed enable_b and closed at the fall of
track, while the top device still conducted. The middle node was then
pulled from the input to vcm through it, and the sampling THD at ff
fell to -52.8 dBc with an SNDR of 50.6 dB. The tie now closes through
a slow inverter and a nor gate, 1.1 ns (ff) to 1.6 ns (ss) into hold
(track to tie through 0.6 V, in the first hold of the bootstrap
bench), and opens at once when tracking starts. The model bench at ff then gives 57.6 dB with no
missing code, a DNL of 0.42 LSB, an INL of 0.86 LSB and a sampling THD
of -65.5 dBc, and the bootstrap bench a gate-drain voltage of at most
1.54 V at ff (`signoff sim signoff/cisar.toml model --corner ff` and
`bootstrap --corner tt,ss,ff`, 2026-12-23).
