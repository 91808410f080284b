# Comparator benches stopped with 'timestep too small'

**Seen.** Run at trim codes 1 to 63 at ss, -40 C and 1.08 V, the resolve
bench stopped at codes 7 and 62 with 'timestep too small, trouble with
node vdda', at 722 ns and 471 ns, during a strobe of its successive
approximation.

**Cause.** Not traced to a device. Both stops came while the latch was
resolving an input within 1 mV of its trip point, with the
step control at the 0.5 ns limit between strobes. A smaller limit on
the step, a smaller trtol or a tighter abstol and vntol each let the
same deck run through.

The calibrate bench stopped the same way on one ss sample in 10 with a
limit of 2 ns, and on one in 30 with tighter abstol and vntol, and the
trim sweep at ff with 0.25 ns. ngspice gives up on a step below 1e-11
of the step limit, so a larger limit gives up sooner.

**Fix.** The resolve and trim_sweep benches limit their step to 0.2 ns
and the calibrate bench to 0.25 ns. Its 30 samples at ss then ran to
the end.

In CI, sample 25 of the 30 at ss still stopped at 3.02 us with the
0.25 ns limit, 3.8 ns after a strobe of the second probe, with a step
of 3e-22 s and no node named. Its deck, run again by itself, stopped at
the same instant. Each of three changes let it run through, with the
same trim code (44) and an offset after trim within 0.01 uV of the
others: a 1 Tohm shunt on every node (rshunt), abstol of 10 pA, and a
0.2 ns step limit. The calibrate bench set rshunt=1e12, which
costs no CPU time. All 30 samples at ss then ran, with the same worst
offset after trim as before (0.303 mV) and trim codes 9 to 49
(`signoff sim signoff/cisar.toml calibrate --corner ss --samples 30`,
2026-12-23).

The corner crossings, run on the drawn comparator and the series
sampling switch, stopped the same way in four runs: resolve at tt_hot,
trim_sweep and dac_step at ss_cold_high, and the sampling block run of
convert at ss_cold_high, which found no operating point (`make
crossings`, 2026-12-23). With the 1 Tohm shunt in the [spice] options
of every configuration all four ran, but a clean-clone CI run then
stopped three others the same way: trim_sweep at tt, dac_step at ff and
the DAC block run of a convert sample at ff. A 0.5 ns step limit in
dac_step, which cut its CPU time by four at tt, stopped it at ff as
well. The shunt therefore stays in the calibrate bench alone, and the
four crossing runs stand open. dac_step limits its step to 0.2 ns,
which ran at tt, ss and ff with the same figures as the 0.1 ns print
step in under half the CPU time (`signoff sim signoff/cisar.toml
dac_step --corner tt,ss,ff`, 2026-12-23).
