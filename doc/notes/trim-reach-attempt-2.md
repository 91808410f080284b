# Trim reach at ss, -40 C met with a current-limiting tail

**Seen.** With the wire estimates taken out of the comparator, the trim
sweep at ss, -40 C, 1.08 V gave a nominal step of 0.447 mV and reaches
of 14.30 mV down and 13.86 mV up. The smaller reach is 3.97 times the
pair's offset sigma of 3.49 mV, against 4.5. At ff, 125 C, 1.32 V the
step was 1.334 mV against 1.6 mV, so the step spread 2.98 times between
the two corners.

**Cause.** The step follows the pair's I/gm. With the tail as a wide
switch, the pair's gate drive is the full 0.45 V at every corner. This
puts the pair in moderate inversion at ss, -40 C and well into strong
inversion at ff, 125 C. A unit sized for the reach at ss then takes the
step at ff past its limit. Two other candidates were set aside after DC
sweeps of single devices and shortened trim sweeps. A wider, shorter
pair of the same area lowers I/gm more at ss than at ff, so it widens
the spread. A larger unit alone gains little at ss, because the load MOS
and the bank itself dilute each unit's share of the node.

**Fix.** The tail is now 1.5 x 0.5 um. It saturates at ff and lowers the
pair's gate drive there, but drops only a few tens of mV at ss, so I/gm
falls more at ff than at ss. The load MOS is halved in length, and the
unit is widened to use the room. The step at ff stays where it was, and
the reach at ss rises to 4.80 sigma. The input pair, and with it the
offset sigma in the trim sweep, is unchanged.

## 1. Sizes

The following devices changed. Every other device, the bank drivers
included, keeps its size.

| Device | Before | After |
|---|---|---|
| xtail (comparator_pair) | 10 x 0.13 um | 1.5 x 0.5 um |
| xload_a, xload_b | 2 x 1 um | 2 x 0.5 um |
| trim unit finger (xbank_a0 to a5, xbank_b0 to b5) | 0.36 x 0.13 um | 0.5 x 0.13 um |
| xbank_afix, xbank_bfix | 0.36 x 0.13 um | 0.5 x 0.13 um |
| xcal_a, xcal_b (1.5 units) | 0.54 x 0.13 um | 0.75 x 0.13 um |

The bit of weight 2^k is still 2^k unit fingers, so bit 5 is now 32
fingers of 0.5 um (16 um in all).

## 2. Results

The table gives the comparator rows before and after the change. All
runs were made on 2026-12-22 with `signoff sim signoff/cisar.toml BENCH
--corner C` on the schematic.

| Row | Limit | Corner | Before | After |
|---|---|---|---|---|
| trim_reach_slow | ≥ 4.5 | ss | 3.97 | 4.80 |
| trim_step_fast | ≤ 1.6 mV | ff | 1.334 mV | 1.339 mV |
| trim_step_ratio | ≤ 1.5 | tt, ss, ff | 1.04, 1.03, 1.03 | 1.03, 1.01, 1.03 |
| calibration_shift | 0.7 to 0.8 steps | tt, ss, ff | 0.74, 0.75, 0.77 | 0.74, 0.75, 0.77 |
| resolve_1mv | ≤ 5 ns | ss | 2.77 ns | 3.68 ns |
| comparator_noise | ≤ 0.4 mV rms | tt, ss, ff | | 0.17, 0.12, 0.26 mV |
| offset_after_cal, 10 samples | ≤ 1.5 mV | ff | | 0.47 mV |
| trim_code_in_range, 10 samples | 1 to 62 | ff | | 23 to 40 |
| offset_after_cal, 30 samples | ≤ 1.5 mV | ff | | 0.92 mV |
| trim_code_in_range, 30 samples | 1 to 62 | ff | | 23 to 40 |

The nominal step is 0.540 mV at ss, 0.913 mV at tt and 1.339 mV at ff, a
spread of 2.48. The reaches at ss are 17.30 mV down and 16.75 mV up.
The resolve figure before the change comes from the bench as it was
before its step was limited to 0.2 ns.

The calibrate set at ss (10 samples) ran nine samples to the end, with
at most 0.37 mV of offset after trim and codes from 12 to 51. Sample 4
stopped on 'timestep too small' at 598 ns, under the bench's step limit
of 2 ns at the time. The old sizes stop on the same sample too, at
847 ns. With the limit at 0.25 ns, a later set of 30 samples at ss ran
every sample.

The reach is set against the pair's own sigma. The whole comparator's
offset, with the gain stage's mismatch, is larger, and the ff set above
is the check that its trim codes stay inside the range.
