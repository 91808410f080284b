# Operating point of the comparator benches

**Seen.** In `make crossings` on the resized comparator, four of the 30
trim_mismatch samples at ss_cold_high (ss, 1.32 V, -40 C) failed the
operating point: dynamic and true gmin stepping and source stepping
failed, ngspice fell back to a transient operating point, and for
sample 27 that failed too ('Transient op failed, timestep too small'),
so the sample gave no figure. No sample at ss, tt or ff had failed.

**Cause.** The output SR latch of the comparator (xsetp_*, xsetn_*)
holds its last decision through every reset, as it must. With the
strobe low and pd low the decide nodes are both low, so outp and outn
form two cross-coupled inverters with no state of their own. The
operating-point search meets that bistable pair at its balance point,
and for some draws it finds no solution. Every bench that starts with
pd low has the same pair, and the failure depends only on the draw.

**Fix.** The comparator benches that start with pd low (resolve,
trim_sweep, trim_mismatch, noise, calibrate and the model's DAC and
trim block runs) give the pair its power-down state with `.nodeset
v(outp)=0 v(outn)={vdd}`. Sample 27 of ss_cold_high then converges at
its operating point and runs through (offset before trim -1.30 mV,
carry 0.75 steps). The whole-converter benches start parked, where pd
sets the latch, and need no nodeset.

**Left.** In the `make crossings` run of commit 0724252 and the
trim_mismatch rerun at every crossing after it, two samples at
ss_cold_high (4 and 17) still failed gmin and source stepping with the
nodeset in place, and found their operating point through the
transient fallback. Both ran to the end, with figures inside the spread
of the other 28 (doc/crossings.rst, section 2). No sample of the CI run
at ss, tt or ff needed the fallback. The nodes that hold these two
draws back were not traced.
