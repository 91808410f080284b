# Trim carry error of sample 27 in the third sizing attempt

At commit 08d0156 the comparator trims its offset with two banks of MOS
capacitors on the preamp outputs. Trim bit K is a single instance of 2^K
unit fingers of minimum length (xbank_aK on preamp_a, xbank_bK on
preamp_b). Code c turns on c units on preamp_b and 63 - c on preamp_a,
so the carry from code 31 to code 32 exchanges bit 5 against bits 0 to 4
on both sides at once. The third sizing attempt of the comparator
(doc/notes/trim-reach-attempt-3.md) missed the offset row at one
calibrate sample through this carry. The cause is the length error that
the kit draws for each bank instance.

## 1. Sizes

The attempt changed the following devices of 08d0156. Every other
device, the bank drivers included, kept its size.

| Device | At 08d0156 | Third attempt |
|---|---|---|
| xtail (comparator_pair) | 1.5 x 0.5 um | 3.0 x 0.5 um |
| xload_a, xload_b | 2 x 0.5 um | 0.5 x 0.5 um |
| trim unit finger | 0.5 x 0.13 um | 0.85 x 0.13 um |
| xbank_afix, xbank_bfix (one unit) | 0.5 x 0.13 um | 0.85 x 0.13 um |
| xcal_a, xcal_b (1.5 units) | 0.75 x 0.13 um | 1.275 x 0.13 um |

The junction areas and perimeters of circuits/comparator.sp follow the
widths by the file's own rule. layout/reduce.py is the one of 08d0156,
which merges xcal_b with xbank_bfix into one device of two fingers
(X205).

## 2. Seen

The rebuilt attempt gives the figures of the earlier note again. Sample
27 ends at code 31 with 2.42 mV after trim and a carry step of 4.3 mV,
and samples 1 and 23 step 3.1 mV. At ff, 125 C, 1.32 V the nominal trim
step is 1.503 mV and the nominal 31-to-32 step is 1.492 mV. Four of the 30
samples ended at code 31, where the calibrate bench probes the trip
point at code 31 and then at code 32, so their carry step is read
directly. The following table gives them.

| Sample | Trip at 31 | Trip at 32 | Carry step | Offset after trim |
|---|---|---|---|---|
| 27 | 2.392 mV | -1.898 mV | 4.290 mV | 2.423 mV |
| 1 | 1.077 mV | -2.013 mV | 3.090 mV | 1.108 mV |
| 23 | 0.393 mV | -2.651 mV | 3.044 mV | 0.424 mV |
| 18 | -0.580 mV | -1.735 mV | 1.155 mV | 0.611 mV |

A carry step wider than 3 mV, twice the offset limit of 1.5 mV, leaves a
band of offsets that neither code trims within the limit. The offset of
sample 27 fell in that band.

## 3. Cause

The kit draws one length error (sigma 2 nm) and one width error per MOS
instance, whatever its finger count or area. A bank bit is one instance,
so all its fingers take the same length error and its weight moves as a
whole. At a drawn length of 0.13 um the error is large against the
effective channel.

### 3.1 Sensitivity of the carry

Each bank instance was lengthened by 2 nm alone on the nominal extracted
netlist at ff, and the trip points at codes 30 to 33 were found with a
shortened trim_sweep. The following table gives the change of the
31-to-32 step in mV and in nominal steps of 1.503 mV.

| Bit | Units | xbank_aK | xbank_bK | xbank_aK | xbank_bK |
|---|---|---|---|---|---|
| 5 | 32 | +1.051 mV | +1.051 mV | +0.699 | +0.699 |
| 4 | 16 | -0.531 mV | -0.529 mV | -0.353 | -0.352 |
| 3 | 8 | -0.265 mV | -0.280 mV | -0.177 | -0.186 |
| 2 | 4 | -0.143 mV | -0.124 mV | -0.095 | -0.083 |
| 1 | 2 | -0.064 mV | -0.062 mV | -0.043 | -0.041 |
| 0 | 1 | -0.032 mV | -0.030 mV | -0.021 | -0.020 |

A longer bit 5 widens the carry step on either side, and a longer low
bit narrows it. Each unit moves the step by about 0.033 mV per 2 nm, or
2.2 % of its weight, the same in steps as the 0.69 found for xbank_b5 of
08d0156, because a wider unit leaves the relative length error as it
is. xbank_afix, xcal_a and X205 do not switch at the carry and move it
by under 0.001 mV. The trip resolution of these runs is about 0.016 mV.

From these figures, the bank lengths alone spread the carry step with a
sigma of 1.72 mV, or 1.15 nominal steps.

### 3.2 Sample 27

The drawn values of each bank instance were read from the PSP devices
of the rerun sample (ngspice `show`, after the transient). The following
table gives them with the contribution of each length error to the
carry step, the length error in units of 2 nm times the sensitivity of
section 3.1.

| Instance | Extracted | Fingers | Drawn L | Length error | Drawn W | delvto | factuo | Contribution |
|---|---|---|---|---|---|---|---|---|
| xbank_a5 | X6 | 32 | 129.73 nm | -0.27 nm | 27.1976 um | +0.98 mV | 0.9969 | -0.141 mV |
| xbank_a4 | X11 | 16 | 126.91 nm | -3.09 nm | 13.6006 um | -1.65 mV | 1.0045 | +0.821 mV |
| xbank_a3 | X26 | 8 | 128.15 nm | -1.85 nm | 6.7959 um | -0.76 mV | 0.9888 | +0.245 mV |
| xbank_a2 | X9 | 4 | 128.16 nm | -1.84 nm | 3.4014 um | +1.54 mV | 0.9957 | +0.131 mV |
| xbank_a1 | X137 | 2 | 131.13 nm | +1.13 nm | 1.7062 um | +3.35 mV | 0.9963 | -0.036 mV |
| xbank_a0 | X125 | 1 | 129.15 nm | -0.85 nm | 0.8541 um | +7.37 mV | 1.0150 | +0.014 mV |
| xbank_afix | X50 | 1 | 129.95 nm | -0.05 nm | 0.8511 um | -4.20 mV | 1.0145 | 0.000 mV |
| xcal_a | X67 | 1 | 128.69 nm | -1.31 nm | 1.2765 um | +1.58 mV | 1.0032 | 0.000 mV |
| xbank_b5 | X17 | 32 | 132.95 nm | +2.95 nm | 27.2001 um | -1.64 mV | 0.9992 | +1.552 mV |
| xbank_b4 | X1 | 16 | 130.08 nm | +0.08 nm | 13.5986 um | +1.15 mV | 1.0004 | -0.022 mV |
| xbank_b3 | X0 | 8 | 130.12 nm | +0.12 nm | 6.7934 um | -4.44 mV | 1.0001 | -0.016 mV |
| xbank_b2 | X37 | 4 | 128.72 nm | -1.28 nm | 3.4034 um | -3.61 mV | 0.9884 | +0.080 mV |
| xbank_b1 | X129 | 2 | 129.49 nm | -0.51 nm | 1.7040 um | +3.99 mV | 0.9919 | +0.016 mV |
| xbank_b0 | X122 | 1 | 125.84 nm | -4.16 nm | 0.8452 um | -6.29 mV | 0.9894 | +0.062 mV |
| xcal_b and xbank_bfix | X205 | 2 | 131.97 nm | +1.97 nm | 2.1228 um | +13.33 mV | 0.9961 | +0.001 mV |

The linear sum is +2.71 mV (+1.80 steps), almost all of it from
xbank_b5 (+2.95 nm) and xbank_a4 (-3.09 nm). To split the rest, the
drawn values of the sample were applied to chosen devices of the nominal
netlist in the same shortened sweep. The following table gives the
excess of the carry step over the nominal 1.492 mV.

| Draws applied | Carry step | Excess |
|---|---|---|
| none | 1.492 mV | 0 |
| bank lengths | 4.224 mV | +2.732 mV |
| bank threshold | 1.492 mV | -0.001 mV |
| bank width and mobility | 1.491 mV | -0.001 mV |
| every draw of the bank | 4.226 mV | +2.734 mV |
| every draw outside the bank | 1.515 mV | +0.022 mV |
| every draw | 4.232 mV | +2.740 mV |
| calibrate bench, sample 27 as run | 4.290 mV | +2.797 mV |

The bank length errors explain 99.7 % of the excess in the same bench
(98.8 % by the linear sum). The threshold, width and mobility draws of
the bank move the carry by 0.001 mV, which is below the resolution.
The devices outside the bank add 0.022 mV (0.8 %). The remaining 0.06 mV
against the calibrate bench lies in the bench itself, whose probes end
on steps of 31 and 62 uV and whose strobe comes through ctrl_buffer.

With the bank lengths put back to nominal and every other draw of
sample 27 kept, the controller's search in the calibrate bench ends at
code 33 with 0.36 mV after trim. With every draw kept, it ends at code
31 with 2.36 mV.

### 3.3 Other samples at code 31

The same prediction holds for the other three samples that ended at
code 31. The following table gives the excess of the carry step.

| Sample | Linear sum | Bank lengths, simulated | Every draw, simulated | Calibrate bench |
|---|---|---|---|---|
| 27 | +2.707 mV | +2.732 mV | +2.740 mV | +2.797 mV |
| 1 | +1.547 mV | +1.538 mV | +1.549 mV | +1.598 mV |
| 23 | +1.515 mV | +1.537 mV | +1.566 mV | +1.551 mV |
| 18 | -0.239 mV | -0.281 mV | -0.289 mV | -0.338 mV |

Sample 27 sits at +1.6 sigma of the spread of section 3.1, so a set of
30 samples is expected to hold a carry step of this size.

## 4. Fix

The current design draws each trim bit as one device of long-channel
0.5 um fingers, whose length error is small.

## 5. Runs

Every run was made in a worktree at 08d0156 with the sizes of section 1,
outside CI. The following table gives the commands and their results.
`$PATH` holds build/venv/bin for every signoff command.

| Run | Command | Result |
|---|---|---|
| build | `make all` | comparator 45.66 x 82.86 um, 84 devices after the merge |
| DRC and LVS | `signoff run signoff/comparator.toml --only drc,lvs --out /tmp/wt-attempt3-runs/check` | both pass |
| calibrate set | `signoff sim signoff/cisar.toml calibrate --corner ff --samples 30 -j 2 --out /tmp/wt-attempt3-runs/cal-ff` | offset after trim 0.046 to 2.423 mV, missed at sample 27 (code 31), codes 28 to 39, 4 min 9 s |
| nominal sweep | `signoff sim signoff/cisar.toml trim_sweep --corner ff --samples 0 --out /tmp/wt-attempt3-runs/sweep-ff` | step 1.503 mV, ratio 1.029, calibration shift 0.744 steps, 190 s |
| sample rerun | `ngspice -b run.sp` in a copy of the sample folder, with the kit's .spiceinit and PDK=ihp-sg13g2 | without `set xtrtol=4` in .spiceinit, code 31 and 2.369 mV, with it the figures of the set exactly |
| sensitivity | shortened trim_sweep, codes 30 to 33, one instance at +2 nm, 15 runs | section 3.1, 34 s each |
| decomposition | shortened trim_sweep with drawn values of samples 27, 1, 23 and 18 | sections 3.2 and 3.3 |
| calibrate with fixed draws | calibrate deck of sample 27 with every draw, and with the bank lengths nominal | codes 31 and 33, 2.36 and 0.36 mV |

The fixed draws and length offsets were applied through a copy of the
kit's LV MOS model file (sg13g2_moslv_mod.lib, ff section of
cornerMOSlv.lib), whose subcircuits take dl, dw, dvt and fu per
instance in place of the agauss draws. ctrl_buffer stays nominal in the
calibrate runs with fixed draws, so they differ from the sample by
0.06 mV at code 31. The sweep with every draw of sample 18 stopped on
'timestep too small' at 1.658 us, and passed with a step limit of
0.1 ns in place of 0.2 ns. Its figure in section 3.3 is from that rerun.
