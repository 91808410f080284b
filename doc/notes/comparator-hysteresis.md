# Comparator hysteresis from the output latch's load

**Seen.** A first cut of the comparator had the SR latch's NOR gates on
the latch nodes directly. Its trip point moved with the decision held
from the strobe before, by over 1 mV: the figure is the one recorded in
the comparator's comments when it was sized; that run was not kept.

**Cause.** A NOR gate's input capacitance changes with the state of the
gate, so the two latch nodes saw unequal loads that followed the held
decision, and the latch started each race with a bias.

**Fix.** Each latch node now drives one inverter of the same size
(`xdecide_*` in `circuits/comparator.sp`) and only those inverters drive
the SR latch. The resolve bench flips its decision on each of four
strobes at trip ± 1 mV at tt and ss.
