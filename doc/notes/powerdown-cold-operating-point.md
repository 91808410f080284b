# Power-down bench finds no operating point at -40 C

**Seen.** The powerdown bench gave no figure at the three cold crossings
of crossings/crossings.toml (tt_cold, ss_cold_high and ss_passive_bcs).
ngspice stopped before the transient with 'Transient op failed, timestep
too small', after dynamic gmin, true gmin and source stepping had each
failed, and every node read -nan. The same deck found its operating
point at tt_hot, ff_hot_low and ff_passive_wcs, and the convert bench
found its own at every crossing.

**Cause.** The deck starts with pd low and rst_n low. At the operating
point the d_cosim controller has not yet evaluated its asynchronous
reset, so every output is 0, and reset reads low where the controller
would hold it high. With reset and pd both low, the top plates and the
LSB nodes of both DAC halves are tied to nothing but capacitors and off
switches. At 125 C the leakage of those switches defines them. At -40 C
it is a few pA, and Newton diverges. The hardware never sits in this
state, because reset is high for as long as rst_n is low. Parking the
two DAC halves alone (their pd pin tied to vdda) gave the operating
point at tt_cold in a few seconds.

**Fix.** The bench starts parked, as convert does, with pd high from
0 ns and falling at 50 ns. rst_n is still released at 100 ns, with pd
already low, and pd still rises at 2600 ns in the bit cycles. The decks
written by the crossings run, changed only in that pd source, found
their operating point, met every park level and gave a parked current of
4.2 nA, 2.2 nA and 0.9 nA at tt_cold, ss_cold_high and ss_passive_bcs
(cisar corner crossings, section 4.1).
