# Sign-off run time on 8 cores

**Seen.** The clean-clone CI run of commit 6066560 took 1869 s (31 min
9 s) on 8 cores, over its 30 minutes, with every configuration SIGNOFF
PASS. The cisar configuration alone ran from the 20th second to the
end, with eight runs at a time throughout and up to eleven in its first
seven minutes, beside signoff/cdac_half.toml and
signoff/comparator.toml. The machine was full: the analysis times that
the decks printed add up to 16,129 s, more than 8 x 1869 s, as each run
took longer beside seven others than alone (convert's ss sample 1
1396 s against 1126 s with five runs beside it, calibrate's 32 s
against 26 s). Only less work could shorten the run. Its split: convert 7232 s (45 %), calibrate 3258 s
(20 %), trim_mismatch 1827 s (11 %), dac_step 1197 s (7 %), trim_sweep
1032 s (6 %), model 803 s (5 %), the rest 780 s.

**Cause.** A profile (`rusage all`) of each bench's deck, run alone on
the folders of that CI run, gave:

- Device evaluation takes 85 to 89 % of the time in every deck: the
  converter's 3407 equations hold about 900 PSP transistors, 632 of them
  in the DAC switches, and the comparator benches 90.
- dac_step spent 9,056 of its 10,998 accepted steps at its step limit of
  0.25 ns, between the controls' edges, where nothing moves.
  trim_mismatch and trim_sweep likewise run most steps at their limit
  of 0.2 ns. calibrate and convert are bound by their decisions (25 to
  85 steps at each strobe and each clock edge), with a quarter of their
  steps at their limit of 1 ns.
- The trip points of the offset benches are not resolved better by
  tighter settings than by the present ones: against a reference run at
  a relative tolerance of 3e-5 with steps of up to 0.1 ns, the present
  settings and the looser ones below miss by the same amounts, of the
  order of the searches' last steps. The searches end on single decisions a
  few tens of uV from the trip point, which any change of step pattern
  flips.

Trip points and carries against the reference (3e-5, steps up to
0.1 ns), the deck's own run folders of that CI run, run alone; largest
miss over the samples named:

| Bench, samples | Settings | Trip point | Reach | Carry (steps) | Newton iterations |
|---|---|---|---|---|---|
| trim_mismatch, ss 1 and 2, ff 1 | 1e-4, 0.2 ns (before) | 31.6 uV | 56.5 uV | 0.069 | 56,528 (ss 1) |
| | 3e-4, 0.5 ns (now) | 33.0 uV | 68.3 uV | 0.070 | |
| | 3e-4, 1 ns (stopped one sample, below) | 34.3 uV | 70.1 uV | 0.067 | 34,473 (ss 1) |
| calibrate, tt 1, ss 1, ff 1, after trim | 1e-4, 1 ns (before) | 67.6 uV | | | 58,856 (ss 1) |
| | 3e-4, 0.5 ns (now) | 70.2 uV | | | 51,329 (ss 1) |
| calibrate, before trim | 1e-4, 1 ns (before) | 32.6 uV | | | |
| | 3e-4, 0.5 ns (now) | 47.6 uV | | | |

The searches' last steps are 16 to 31 uV (trim_mismatch), 31 uV
(calibrate after trim) and 62 uV (calibrate before trim). The largest
miss after trim, at ff, comes with any step limit of 0.5 ns or more,
which the calibrate bench has had all along: the same sample reads
-0.408 mV at 3e-5 with steps of up to 1 ns, -0.400 mV at 1e-4 with
1 ns and -0.397 mV at 3e-4 with 0.5 ns, against the reference's -0.467 mV. It
is under a twentieth of the offset rows' limits and is left as it is.

**Fix.**

| Bench | Before | Now | Newton iterations | Checked on |
|---|---|---|---|---|
| convert | reltol 3e-4 | reltol 5e-4 | -10 % (ss sample 1: 125,176 to 112,387) | the seven runs of CI: the same codes and trim codes, trip points within 12 uV, analog power within 0.5 %; the six crossings: the same codes, model codes and trim codes as on 3e-4 |
| calibrate | reltol 1e-4, steps to 1 ns | reltol 3e-4, steps to 0.5 ns | -10 to -13 % (tt, ss, ff sample 1: 56,988, 58,856 and 53,365 to 50,211, 51,329 and 48,013) | the table above; 30 samples each at ss_cold_high and ff_hot_low and at ff with seed 7 (`signoff sim ... calibrate --samples 30`), all run |
| trim_mismatch | reltol 1e-4, steps to 0.2 ns | reltol 3e-4, steps to 0.5 ns | -35 % (ss_cold_high sample 29: 61,623 to 40,044) | the table above, and the 180 samples of the six crossings |
| dac_step | steps to 0.25 ns | steps to 1 ns, a corner every 0.25 ns on each control edge | -48 % (tt: 27,873 to 14,421) | tt, ss, ff and the six crossings: every bit step within 1e-6 of its value, Cp and bridge error unchanged to the fourth digit |

Four settings were tried and not kept. calibrate at 3e-4 with steps
of up to 1 ns (21 % fewer iterations) stopped sample 16 at
ss_cold_high 2.64 us into the run on 'timestep too small' (`signoff sim
crossings/crossings.toml calibrate --samples 30 --corner
ss_cold_high`), which ran through at 1e-4 with 1 ns, at 2e-4 with 1 ns
and at 3e-4 with 0.5 ns. trim_mismatch at 3e-4 with
steps of up to 1 ns (39 % fewer iterations) stopped sample 29 at
ss_cold_high 597 ns into the run on 'timestep too small', trouble with
node "vdda", in `make crossings`; the same deck ran through at 3e-4 with
0.5 ns or 0.2 ns and at 1e-4 with 1 ns. With 0.5 ns all 180 samples of
the crossings then ran (`signoff sim crossings/crossings.toml
trim_mismatch --samples 30 -j 8`), with a trim reach of 0.176, 0.138 and
0.190 sigma at the cold crossings (0.175, 0.138 and 0.190 before) and
carries from 0.68 to 1.27 steps (0.68 to 1.26). The converter at a relative
tolerance of 1e-3 took 23 % fewer iterations with the same codes, but
stopped ss sample 2 at 5.76 us on 'timestep too small'; with steps of
up to 2 ns as well it stopped ss sample 1 at 2.82 us. Steps of up to 2
ns alone saved 5 % and moved the analog power by 0.4 %.

In dac_step the corners on the edges take the place of the old limit of
0.25 ns, which had been set after a stop 0.4 ns into a set edge at
ss_cold_high with 0.5 ns on the schematic DAC (note "Calibrate stop at
a comparator decision"): each corner is a breakpoint, after which
ngspice cuts its step to a tenth of the gap to the next, and no step
crosses a corner. The pulse sources became one PWL
subcircuit, repeated each conversion, which traces the same waveform
(within 1e-13 V of the pulse in a check deck). The reference power
moved from 0.808 to 0.801 uW at tt with the longer steps of the quiet
parts; the drivers' power by 0.03 %.

trim_sweep keeps 1e-4 and 0.2 ns: its calibration_shift row has a band
of 0.1 step, read at 0.731 at ss, and the looser settings moved it by
up to 0.025 step in the runs above. model_dac, whose figures set the
model's codes and model_agreement, keeps its settings too.

**Result.** The clean-clone CI run of commit 2943d22 ended with all
three configurations SIGNOFF PASS in 1441 s (24 minutes 1 second) on
8 cores, with `vmstat` showing idle CPU only in the build's first
30 s and the last 40 s:
convert 5654 s in 16 runs, calibrate 2602 s in 90, trim_mismatch
1021 s in 60, trim_sweep 965 s, model 715 s and dac_step 589 s in 6.
Every row kept its figure within the spread above; the worst offset
after trim at tt moved from 0.62 to 0.68 mV (one sample), the carries
from 0.68 to 1.26 to 0.68 to 1.27 steps.
