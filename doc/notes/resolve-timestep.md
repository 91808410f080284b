# Benches stopped with 'timestep too small'

**Seen.** Run at trim codes 1 to 63 at ss, -40 C and 1.08 V, the resolve
bench stopped at codes 7 and 62 with 'timestep too small, trouble with
node vdda', at 722 ns and 471 ns, during a strobe of its successive
approximation. The calibrate bench stopped the same way on one ss sample
in 10 with a step limit of 2 ns, and the trim sweep at ff with 0.25 ns.
Step limits of 0.2 to 0.25 ns, a 1 Tohm shunt on every node (rshunt)
in the calibrate bench and a smaller tolerance each let a stopped deck
run through, and each stopped some other run: with the shunt in every
configuration a clean-clone CI run stopped trim_sweep at tt, dac_step
at ff and a DAC block run of a convert sample at ff, and the corner
crossings stopped four runs (resolve at tt_hot; trim_sweep, dac_step
and the sampling block run of convert at ss_cold_high).

**Cause.** The stops came at a switching point: the latch resolving an
input near its trip point, or a DAC switch whose set input was part way
through its edge (the DAC block run of the model at tt stopped at
625.5 ns, half way through the edge of set2; dac_step at ss_cold_high
at 562.85 ns, 35 % through the edge of set8). ngspice cut its step to
below 1e-21 s there and gave up, naming vdda or no node. The node at fault was
not traced. Most stops fit a node with no capacitance of its own, which
does not grow stiffer as the step shrinks: more iterations a step (itl4
of 100) did not help, and 1 aF on every node did. Two stops below do not
fit it.

**Fix.** cshunt=1e-18 in the [spice] options of every configuration:
1 aF from every node to ground, under a thousandth of the smallest
wire estimate (2 fF). Each of these decks, which stopped without it, then ran to its
end: the model's DAC block run at tt (in a version of the macro with a
5 pF vdda decoupling capacitor, which a CI run then showed stopping this
run and a calibrate sample, and which was dropped), resolve at tt_hot, dac_step at
ss_cold_high with a 0.5 ns step limit, and calibrate samples 5 and 9 of
a set at ss with a 1 ns limit and no shunt. The per-bench work-rounds
went: the calibrate bench and the model's trim block run lost their
1 Tohm shunt, the calibrate bench's step limit went from 0.25 ns to
1 ns and dac_step's from 0.2 ns to 0.5 ns. The calibrate set of 30
samples at ss then ran in 26 s of CPU a sample against 40 s, with the
same worst offset after trim (0.303 mV) and trim codes 9 to 49
(`signoff sim signoff/cisar.toml calibrate --corner ss --samples 30`,
2026-12-23). resolve and trim_sweep keep 0.2 ns, for the resolution of
their timing and trim steps (trim_sweep at ss_cold_high gave a step
ratio of 1.038 with 0.5 ns and 1.015 with 0.2 ns).

The corner crossings, run with the node capacitance, stopped the
model's DAC block run in convert at tt_cold and ff_passive_wcs, 0.3 ns
into the edge of a set input. Node capacitance of up to 1 fF and a 0.5
ns step limit left it stopping; a current tolerance of 10 pA (abstol)
or a gmin of 1e-11 let both run, a 1e10 ohm shunt or a vntol of 10 uV
only one. That block run sets abstol=1e-11 in its deck, a fix for this
one bench rather than for the [spice] options of every configuration,
which would have moved every other run of a CI already run green. Its
deck with the new tolerance ran at all 15 places CI and the crossings
use it, with held top-plate voltages within 1 uV of the runs before.

Two changes to the convert bench, tried for their fewer time points at
tt, stopped runs at ss with cause unrecorded even with the node
capacitance, and were dropped: the trapezoidal rule (28 % fewer; the
nominal run and sample 1 stopped) and a truncation tolerance of 7 in
place of 4 (13 % fewer; sample 1 stopped at 6.70 us). Gear and 4 stay.

The sampling block run of convert at ss_cold_high found no operating
point: every node went to nan, as the top plates float behind the off
switches and the DAC's capacitors. cshunt does not act at DC; the deck
starts the plates at vcm (.ic), as after a reset, and then runs.
