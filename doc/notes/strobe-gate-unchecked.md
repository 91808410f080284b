# Strobe gate had no timing check

**Seen.** In the first routed run of cisar_ctrl, report_checks to the
enable pin of the gate that forms the strobe (a sg13g2_nor2b_1 taking
clk and strobe_enable) found no path at either corner
(`sh flow/run.sh` by hand, 2026-12-23). The strobe is free of glitches
only while strobe_enable changes after clk has risen at the gate, and
nothing checked that race.

**Cause.** OpenSTA infers a clock-gating check only where the gated
clock reaches a register's clock pin. The strobe leaves the block for
the comparator, so the gate is timed as plain logic with an
unconstrained enable.

**Fix.** flow/constraint.sdc finds the gate behind the strobe port and
sets a setup and a hold data check from its clock pin to its enable
pin. OpenSTA times a data check against the edge before the launch, so
the first version read -32.09 ns of setup slack against the wrong
falling edge. A multicycle pair (setup 1, hold -1) through the enable
pin puts setup on the next falling edge and hold on the launching
edge. The routed gate then holds 0.52 ns of hold slack at slow and
0.22 ns at fast, and 30.45 ns and 30.86 ns of setup slack
(flow/slack.tcl on the run of `signoff sim signoff/cisar.toml flow`,
2026-12-23). The margin comes from the tree builder's separate, shorter
branch to the gate, so it should be read again after every change of
the clock tree.
