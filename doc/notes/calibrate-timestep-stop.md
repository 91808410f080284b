# Calibrate stop at a comparator decision

**Seen.** `signoff sim signoff/cisar.toml calibrate --corner ff
--samples 30 --seed 7` stopped sample 15 at 2.26618 us with 'timestep
too small, timestep = 1.25e-21: cause unrecorded', and the other 29
samples met their rows. signoff draws sample k of seed s with `.option
seed=` s * 10000 + k, here 70015. The stop lies 1.18 ns after the rise
of the third strobe of the first probe (input 2 mV), inside the
comparator's decision. The run folder's deck stops the same way by hand
only beside the .spiceinit that signoff writes in the spice folder of
its output, which holds `set xtrtol=4`. Beside the kit's .spiceinit
alone it runs through.

**Trace.** A driver on libngspice logged every step. After a step of
0.110 ns was accepted at 2266.175 ns, a step of 0.219 ns failed Newton,
and so did every retry, each cut by 8 down to 1e-20 s (the 1.25e-21 s in
the message is that floor over 8). Retries of any size from 0.4 ns down
failed from that point, while a different step size at 2266.066 ns
avoided it. An itl4 of 100 changed nothing. With `set ngdebug` the
failing iterates were NaN, which fails the convergence test without
recording a node, hence 'cause unrecorded'.

A wrapper around the kit's PSP library logged each evaluation. In the
first attempt the iterates swung between the two outcomes of the latch
for 38 iterations (latch_a and latch_b taking turns as the low side),
with excursions to 1.9 V and 5.2 V. One update then moved latch_a,
latch_b, source_a and source_b by 0.6 to 2.6 kV, PSP returned non-finite
values there and the solution became NaN. ngspice restarts each retry
from the last iterate, so every retry started from NaN, whatever its
step.

The circuit at 2266.175 ns is in the ordinary start of a decision. The
table gives its nodes.

| Node | Level | Note |
|---|---|---|
| gain_a, gain_b | 0.270, 0.263 V | rising at 1.6 V/ns, at the threshold of xlatch_ia and xlatch_ib |
| source_a, source_b | 1.382, 1.383 V | floating above vdda since evaluate rose |
| latch_a, latch_b | 1.417, 1.390 V | floating above vdda, all four latch devices off |
| outp, outn | 1.320, 0.000 V | SR latch holding the previous decision |

Apart from the strobe's own rise 1.0 ns earlier, no clock, bridge,
d_cosim or B-source edge falls within 15 ns of the stop. In the runs
that pass this point (trtol 1 or 7), source_a and source_b collapse and
the latch resolves between 2266.19 and 2266.45 ns. The step of 0.219 ns
therefore spanned the whole regeneration.

**Cause.** The stop comes from the transient control, not from the
circuit or the bench. `set xtrtol=4` in the [spice] options overrode
ngspice's trtol of 1 for decks with XSPICE devices. With it, truncation
control lets the step double to 0.2 ns through the quiet ramp of the
gain stage, right up to a regeneration that takes about 50 ps. Newton
must then solve a whole latch decision in one step. It usually fails and
recovers at a shorter step, but a rare iterate lands far outside the
rails, where PSP overflows, and the NaN is then fatal. An event this
rare at each decision also explains why 10 aF on every node moved the
stop of the whole converter at ff from 2.07 us to 15.9 us rather than
removing it.

Newton iterates beyond 3 V at a decision, counted with the wrapper over
ff samples of seed 7, measure how often a decision comes near this. The
table gives the counts.

| Truncation setting | Samples | Iterates beyond 3 V | Largest | Stops | CPU a sample |
|---|---|---|---|---|---|
| trtol 7 | 1 to 5, 15 | 69 | 364 V | 0 | 17.1 s |
| trtol 4 (as signed off) | 1 to 5, 7 to 15 | 34 | 124 V and the fatal 2.6 kV | 1 (sample 15) | 17.1 s |
| trtol 4, chgtol 1e-16 | 1 to 5, 15 | 0 | | 0 | 32.1 s |
| trtol 1 | 1 to 5, 7 to 15 | 0 | | 0 | 24.1 s |

Two circuit changes were tried by editing the extracted netlist, at
trtol 4, against the same six samples (1 to 5 and 15). Neither reduced
the count of excursions, so neither was kept.

| Change | Iterates beyond 3 V |
|---|---|
| none | 19 |
| evaluate and evaluate_b coupled to latch_a and decide_a as to latch_b and decide_b | 33 |
| outn's pull-up stack reordered, decide_a at vdda, so that stack_n1 sits at vdda | 20 |

**Fix.** The [spice] options of signoff/cisar.toml and
crossings/crossings.toml no longer set xtrtol, and ngspice keeps trtol 1
in calibrate, convert and powerdown. These decks cost about 40 % more
CPU. Calibrate at ff takes 24.1 s a sample against 17.1 s, and convert
at tt was recorded at 617 s against 390 s when the override came in. The
trim codes of the 29 samples that ran before are unchanged, and their
offset after trim moved by 0.02 mV on average and 0.08 mV at most.

The decks without an XSPICE device ran at ngspice's trtol of 7, and
the resized comparator stopped one of them the same way: trim_sweep at
ss, -40 C, 1.08 V on the nominal extracted comparator at 14.72 us,
inside a decision of a trip search's last strobes, where the input is
within 62 uV of the trip point, with 'trouble with node "vdda"'. The
latch nodes stood above vdda (1.17 V) and resolved slowly near balance,
as in the trace above. The corner crossings then stopped dac_step at
tt_hot at 1.625 us, at the switching edge of bit 7, in a deck with no
comparator. Every deck now runs at trtol 1, set in the [spice] options
of each configuration. trim_sweep at ss then runs through (267 s of
CPU, two runs side by side) and dac_step at tt_hot too (Cp of 3.26 %),
and resolve at ss takes 21.9 s against 16.2 s at trtol 7 on a quiet
machine, with a decision time of 3.670 ns against 3.662 ns.

The clean-clone CI run of commit dc4a212 then stopped the model's DAC
block run inside convert at tt, 0.4 ns into the set edge of bit 3 at
562.9 ns, again with 'trouble with node "vdda"', in a run where the
comparator is not strobed. The break-before-make gates of each DAC
switch (cm_on, cm_off, gp, gp_b and their mirror for vrefn) close a
loop that regenerates as the vcm gate opens, and a step of up to 1 ns
spanned it. The block run now limits its steps to 0.5 ns: the same deck
then runs through in 51 s against 39 s, and with 0.25 ns in 62 s. At
trtol 1 dac_step then stopped the same way at ss_cold_high, 0.4 ns into
the set edge of bit 1 at 2.000 us, under its step limit of 0.5 ns. With
0.25 ns it runs at tt, ss, ff and all six crossings (Cp from 2.97 % to
3.62 % of Ctot, as before). These two stops are mended by step limits
in the benches, not by a change of the switch, whose loop is the
break-before-make guarantee.

**Runs.** Every run below used the worktree's extracted comparator and
its own `--out` folder. The table gives them.

| Command | Samples | Result |
|---|---|---|
| `signoff sim signoff/cisar.toml calibrate --corner ff --samples 30 --seed 7`, trtol 4 | 30 | sample 15 stopped at 2.26618 us, 29 met their rows |
| the same, trtol 1 | 30 | 30 met, offset after trim 0.053 to 0.747 mV, trim codes 26 to 41 |
| `signoff sim signoff/cisar.toml calibrate --corner ss --samples 30 --seed 7`, trtol 1 | 30 | 30 met, offset after trim 0.054 to 0.619 mV, trim codes 13 to 52 |
| `signoff sim signoff/cisar.toml powerdown --corner tt,ss,ff`, trtol 1 | 3 corners | 1.69 uA at ff, as before |
| `signoff sim signoff/cisar.toml convert --corner ff --samples 0`, trtol 1 | nominal | ran through in 615 s of CPU, trim code 34, worst code error 0.98 % FS, model within 1 LSB, wake 2.84 us, as in the README |

**Also found.** The evaluate net couples 0.85 fF to latch_a and 0.31 fF
to latch_b, and evaluate and evaluate_b couple 1.02 and 0.91 fF to
decide_a against 0.04 and 0.01 fF to decide_b. The clock gating devices
sit left of the axis in layout/comparator.py, and evaluate's Metal4
trunk (x = -11.8 um) and tracks lie on the a side. Every evaluate edge
lifts latch_a about 30 mV more than latch_b, which the trim absorbs
(about 1 mV at the comparator's input at ff, code 36). It plays no part
in the stop. The calibrate deck's initial operating point passes through
NaN during gmin stepping before it converges, which is unrelated.
