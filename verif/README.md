# Controller verification

The controller (rtl/cisar_ctrl.sv) is checked on its RTL by two
testbenches. verif/logic.sh builds and runs both inside $SIGNOFF_DIR and
is the command of the logic bench, whose figures the rows logic_bench
and logic_reset read. Both include cisar_ctrl_dut.svh, which declares
the controller's outputs and instantiates it.

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/cisar.toml logic --out /tmp/logic -j 1
```

## 1. Testbench in Verilator

cisar_ctrl_tb.sv holds the controller, a behavioural DAC and comparator,
and a reference model. The DAC gives each set bit its own differential
step. The comparator's trip point starts from an offset, falls as the
trim code rises from the balanced code 32, and rises by 0.75 of a step
while cal is high, as the comparator's 1.5-unit calibration capacitor
does. Its noise is drawn from a seeded function of the
cycle count, so the reference model sees the same noise for the same
strobe and predicts every output of the controller exactly, cycle by
cycle. The model runs in four scenarios, listed below.

| Scenario | DAC | Trim step | Noise (rms) |
|---|---|---|---|
| ideal | exact binary weights | 0.6 mV, exact | none |
| quiet | gain 0.96 to 0.99, ±0.2 % a bit | 0.34 to 0.93 mV, ±0.3 % a bit | 0.01 mV |
| noisy | as quiet | as quiet | 0.1 to 0.3 mV |
| loud | as quiet | as quiet | one trim step |

The checks fall into the groups of the following table, which the bench
prints with their counts before its figures.

| Group | Check |
|---|---|
| outputs cycle by cycle | every output in every cycle against the reference model, strobe also in the clock's high phase |
| codes against the ideal quantiser | ideal scenario only, random and directed inputs |
| trim code against the offset | residual within -0.75 to +0.25 step (ideal) or one step (quiet), and code 63 or 0 for offsets past the range |
| wake after each release | cal_done 31 cycles after the release, 24 cycles of cal with 18 strobes, no valid between the cut and cal_done, first valid 45 cycles after the release, the two codes after it |
| outputs cleared at once | 1 ns after rst_n falls or pd rises |
| valid after cal_done | cal_done high in every cycle with valid |
| majority of three | scripted votes, each split vote at each step, then random votes |

Releases and cuts cover rst_n released with pd low, rst_n and pd
released for one edge in both orders (1 ps after it, 1 ps before it and
20 ns apart), and rst_n or pd asserted in each cycle of the wake, of the
trim search and of the first two conversions, in both clock phases, as
a 5 ns pulse and for three cycles. The run is limited by counts of
conversions and cycles, and its seeds are fixed. The flip-flops start
from random values (`--x-initial unique`).

## 2. Reset test in Icarus

cisar_ctrl_reset_tb.sv applies rst_n for four cycles, runs a wake, the
trim search and nine conversions, raises pd mid-conversion and runs a
second wake. From the first clock edge after rst_n falls, it samples
every output port 1 ns after each clock edge and counts the samples that
hold an x or z bit (unknown_outputs). The test stops without a figure
if its count is blind: it must count unknown outputs before the first
reset, when the flip-flops still hold x, and it must count one output
forced to x and one forced to z.

## 3. Figures

The figures below were printed on 2026-12-23 by `signoff sim
signoff/cisar.toml logic`, which takes no corner. The rows judge them at
tt.

| Figure | Value |
|---|---|
| failures | 0 |
| checks | 93013 |
| conversions | 3043 |
| unknown_outputs | 0 |
| reset_samples | 812 |

The run takes about 18 s, most of it the Verilator build on two jobs.
With tests/faults/majority_cut.patch applied to a copy of the project,
`sh verif/logic.sh` there gave failures = 9521 on the same date.
