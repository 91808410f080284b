# Trim reach on the extracted comparator

**Seen.** The drawn comparator, with the sizes of the second attempt,
gives a nominal trim step of 0.34 mV at ss, -40 C, 1.08 V, and a reach
of 2.99 times the pair's offset sigma against 4.5 (trim_sweep through
`signoff sim signoff/cisar.toml` on the extracted netlist, 2026-12-22).
The schematic gave 0.54 mV and 4.80. It resolves 1 mV at ss in 4.86 ns
against 5 ns.

**Cause.** The layout adds about 14 fF of wiring to each preamp node,
half of it the poly of the bank fingers, against about 45 fF of
devices. That fixed load dilutes each unit's share of the node, and it
slows the preamp.

**Attempt.** The unit, the tail and the load were resized on the
extracted netlist, each candidate drawn, extracted and run at ss and ff
(trim_sweep and resolve). The table gives the candidates.

| Tail | Load | Unit | Reach at ss | Step at ff | Resolve at ss |
|---|---|---|---|---|---|
| 1.5 x 0.5 um | 2 x 0.5 um | 0.5 um | 2.99 | | 4.86 ns |
| 2.5 x 0.5 um | 2 x 0.5 um | 0.5 um | 3.13 | 1.02 mV | 4.41 ns |
| 2.0 x 0.5 um | 1 x 0.5 um | 0.6 um | 3.70 | 1.18 mV | 4.56 ns |
| 2.0 x 0.5 um | 1 x 0.5 um | 0.75 um | 4.09 | 1.29 mV | 4.95 ns |
| 2.5 x 0.5 um | 1 x 0.5 um | 0.75 um | 4.16 | 1.34 mV | 4.76 ns |
| 4.0 x 0.5 um | 1 x 0.5 um | 0.85 um | 4.52 | 1.50 mV | 4.69 ns |
| 3.0 x 0.5 um | 0.5 x 0.5 um | 0.85 um | 4.62 | 1.50 mV | 4.74 ns |

The last candidate met the reach, the step and the resolve rows. Its
calibrate set at ff, 125 C (30 samples, extracted) then missed the
offset row: sample 27 ended at code 31 with 2.42 mV after trim. Its step
from code 32 to 31 was 4.3 mV, where the codes above 32 stepped by
1.5 mV. Samples 1 and 23 stepped 3.1 mV at the same carry. Bank drivers
2.4 times wider, to match the wider unit, left it at 2.67 mV (sample 20
of the same set). The cause of the carry error under mismatch is not
traced.

**Result.** The sizes of the second attempt stay, because their
calibrate set at ff on the extracted comparator gives at most 1.05 mV
after trim, and the binding offset row must hold. trim_reach_slow stays
open in signoff/pending at 2.99, after three recorded attempts.

**Crossings.** The corner crossings miss the same row cold, for the same
cause: 3.70 at ss_cold_high, 4.41 at tt_cold and 2.98 at ss_passive_bcs,
and 7.11 to 8.29 at the hot crossings (`make crossings`, 2026-12-23,
doc/crossings.rst). The row of crossings/crossings.toml is marked out of
reach with these three notes and stands in signoff/pending.
