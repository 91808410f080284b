# Converter run time on the drawn DAC

**Seen.** With the DAC half's extraction and the trip-point probes in
the converter bench, a convert run at ss, -40 C, 1.08 V did not end
within signoff's 30-minute time-out of a bench, on a machine with five
runs side by side. The same run had taken 1062 s of CPU in the CI run of
commit 0724252 on the schematic DAC.

**Cause.** Two parts, each timed with the deck run alone to 7140 ns
(without the probes) at ss, side by side on the same machine:

| DAC netlist | Relative tolerance | CPU | Newton iterations |
|---|---|---|---|
| schematic, no plate or wire loads | 3e-4 | 657 s | 102,252 |
| Magic's extraction, 1543 capacitors | 3e-4 | 907 s | 99,736 |
| the extraction, couplings under 0.1 fF grounded | 3e-4 | 770 s | 99,395 |

The extraction takes no more iterations but makes each one 38 % dearer,
because its couplings between the switches' inner nodes and the
bottom-plate tracks fill the matrix. The probes add 1.35 us to the run,
about 190 s of CPU.

**Fix.** layout/reduce.py moves every coupling under 0.1 fF of the DAC's
extraction to vss at both of its ends (788 of 1543), but none of top
and lsbtop. Every node keeps its capacitance. The run gave the same five
codes and trim code (51, 282, 512, 743, 973 and 33) and analog power
within 0.03 %. The converter bench also runs at a relative tolerance
of 3e-4. On the schematic DAC, without the probes, that took the
transient from 803 to 631 s at tt with the same codes, trim code and
model codes, and analog power 11.32 against 11.41 uW. At ss it ran
814 s against 1062 s in CI with the same codes and 7.74 against
7.76 uW. The offset benches (calibrate, trim sweep, trim mismatch and
resolve) keep the header's 1e-4. The probes run only in the mismatch
samples, whose row alone reads them, so a nominal run ends 100 ns after
its fifth code as before.

With these the clean-clone CI run of commit 3e6447a, which still probed
in the nominal runs and ran dac_step in both configurations, took
1981 s (33 minutes) on 8 cores: 7515 s of CPU in convert's 16 runs
(transients of 804 to 1361 s), 3139 s in calibrate's 90 and 1801 s in
trim_mismatch's 60, each run slowed by the seven others beside it.
dac_top_plate_parasitic is since judged only in signoff/cdac_half.toml,
on the same extraction.

The converter bench has since moved to 5e-4, and calibrate,
trim_mismatch and dac_step to looser settings as well (note "Sign-off
run time on 8 cores").
