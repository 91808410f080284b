# Noise bench read the sense resistor, not the comparator

**Seen.** The first noise run at typical printed 5.3 mV rms, with a flat
input-referred density of about 230 nV/√Hz.

**Cause.** The drain currents of the held input pair are copied into a
1 Ω sense resistor. Referred to the input through a gain of gm × 1 Ω,
about 1e-3, that resistor's own thermal noise (0.13 nV/√Hz) becomes
about 130 nV/√Hz and swamps the pair.

**Fix.** The sense resistor is noiseless (`noisy=0`). The same run then
gives 0.17 mV rms at typical.
