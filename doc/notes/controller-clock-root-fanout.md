# Controller clock root drove 16 leaf buffers

**Seen.** The first routed run of cisar_ctrl through the stock ORFS
flow, with a clock buffer distance of 100 um, left the root buffer of
the register tree (clkbuf_0_clk_regs) driving 16 loads against
Liberty's fanout limit of 8, in report_check_types at the slow corner
(`sh flow/run.sh` by hand, 2026-12-23). Every slack was met.

**Cause.** The H-tree split the 64 registers into 16 clusters of 4.
The buffer distance was about as long as the core (117 um across at
that run's 40 % utilisation), so the tree builder put no buffer
between the root and the leaves.

**Fix.** flow/config.mk sets CTS_BUF_DISTANCE to 50. The tree then has
21 buffers and a depth of 3 with no load above 8, and flow/slack.tcl
prints the slew, capacitance and fanout violations at each corner as
electrical_violations, which read 0 at slow and at fast
(`signoff sim signoff/cisar.toml flow`, 2026-12-23).
