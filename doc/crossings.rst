=======================
cisar corner crossings
=======================

1. Crossings
============

The sign-off corners of cisar move process, supply, temperature and
passives together (tt at 1.2 V and 27 C, ss at 1.08 V and -40 C with
worst-case passives, ff at 1.32 V and 125 C with best-case passives).
The crossings below split those pairs inside the specified ranges of
1.08 V to 1.32 V and -40 C to 125 C. They take slow transistors cold
at high supply, fast transistors hot at low supply, typical transistors
at both temperature ends, and each passive corner against the opposite
transistors.

The six crossings are listed in the following table. In every one vddd
follows vdd and vref is 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 20

   * - Crossing
     - Process
     - vdd (V)
     - temp (C)
     - res, cap, hbt
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - tt_cold
     - tt
     - 1.2
     - -40
     - typ
   * - tt_hot
     - tt
     - 1.2
     - 125
     - typ
   * - ss_passive_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_passive_wcs
     - ff
     - 1.32
     - 125
     - wcs

2. Run
======

crossings/crossings.toml holds the six crossings as its corners, with
the cells, [spice] settings and benches of signoff/cisar.toml. Its rows
copy the limits of the specification's rows and of the project's design
rows that those benches feed, and none is narrowed to a corner but the
trim reach, which is judged at the three cold crossings, where the trim
step is smallest. No row takes the calibrate bench. CI does not run
this configuration.

The run was started on 2026-12-23 at 22:42 UTC and ended at 23:10 UTC
with ``make crossings CROSSINGS_CORES=8``, from the project's root, at
commit 0724252, on the resized comparator as drawn (its extraction with
merged fingers). Every other block was the schematic, with the
estimated wire and plate loads of the circuit files. convert holds the
model's prediction of its codes, so it prints model_error_lsb at every
crossing.

Once the DAC half was drawn, the two benches that hold it and feed rows
here were run again on its extraction, at commit 3e6447a on 2026-12-24
from 03:49 to 04:10 UTC: ``signoff sim crossings/crossings.toml convert
-j 6`` and ``signoff sim crossings/crossings.toml dac_step -j 2``, side
by side. powerdown, which also holds the DAC, was not run again then.

Every run ended, and every row was met at every crossing. The verdict
was SIGNOFF FAIL for one item alone: the pending row of the trim reach
at the crossings, which nothing failed any more, so the row was taken
out of signoff/pending. In that run trim_carry_mismatch, whose row
named no crossing, ran its 30 samples at tt_cold alone. The row now
names all six crossings, and ``signoff sim crossings/crossings.toml
trim_mismatch -j 8`` ran it at each of them on the same commit with
that change (23:13 to 23:23 UTC, 180 samples, all met), with the same
trim reach figures as the first.

The whole set was run again on 2026-12-24 from 08:06 to 08:27 UTC with
``make crossings CROSSINGS_CORES=8``, from the working tree over
f06e17d that became commit 2943d22: the converter bench at a relative
tolerance of 5e-4 and dac_step with steps of up to 1 ns and corners on
its control edges, as committed, but trim_mismatch at 3e-4 with steps
of up to 1 ns (note "Sign-off run time on 8 cores"). Sample 29 of
trim_mismatch at ss_cold_high stopped on 'timestep too small', so the
verdict was SIGNOFF FAIL on the trim reach and carry rows; the bench
went to steps of up to 0.5 ns, and ``signoff sim
crossings/crossings.toml trim_mismatch --samples 30 -j 8`` then ran its
180 samples (08:31 to 08:39 UTC, all met). Every other run ended and
every other row was met. Section 3 gives these two runs, with the DAC's
extraction in every bench that holds it, powerdown included. The
converter's nominal runs no longer probe the trip points, so
trim_code_error_steps is that of the run of 3e6447a.

The converter bench ran again with the model's kick run and
model_agreement as a row here, on the working tree over d8074f7 that
became commit b33fb20, on 2026-12-24 from 22:17 UTC:
``signoff sim crossings/crossings.toml convert -j 6``. With other runs
beside it on the 8 cores, three crossings passed signoff's 30 minutes;
``signoff sim crossings/crossings.toml convert --corner
ss_cold_high,ss_passive_bcs -j 2`` ran those two alone (22:51 to 23:19
UTC), and for tt_cold, whose transient had ended, the model's block runs
were run on its record with the bench's own function
(cisar.model.predict_dc_codes). The transistors' codes and the other
figures equal those of the run of 08:06.

At ss_cold_high two samples of trim_mismatch (4 and 17) found their
operating point only through ngspice's transient fallback, after gmin
and source stepping failed, in both runs. Their figures lie inside the
spread of the other 28 (offsets of -0.08 and +3.64 mV, carries of 1.04
and 1.05 steps). The nodeset of the output SR latch (note "Operating
point of the comparator benches") does not cure these two draws at
1.32 V and -40 C; the cause was not traced further.

3. Results
==========

The figures of every row at every crossing are given in the following
table. A row with 30 samples gives its sigma (trim reach) or the range
of the samples (carry).

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 10 10 10

   * - Row
     - Limit
     - ss_cold_high
     - ff_hot_low
     - tt_cold
     - tt_hot
     - ss_passive_bcs
     - ff_passive_wcs
   * - function_corners (% FS), extracted DAC
     - ≤ 3
     - 1.27
     - 1.47
     - 1.46
     - 1.47
     - 1.56
     - 1.27
   * - dc_linearity (LSB), extracted DAC
     - ≤ 3
     - 0.40
     - 0.40
     - 0.40
     - 0.40
     - 0.40
     - 0.30
   * - midscale_error (LSB), extracted DAC
     - ±2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - gain_error, reported only (%), extracted DAC
     - none
     - 2.95
     - 3.39
     - 3.26
     - 3.21
     - 3.48
     - 2.90
   * - wake_to_first_code (us), extracted DAC
     - ≤ 4
     - 2.84
     - 2.84
     - 2.84
     - 2.84
     - 2.84
     - 2.84
   * - analog_power (uW), extracted DAC
     - ≤ 30
     - 13.45
     - 12.49
     - 11.45
     - 13.19
     - 8.04
     - 20.21
   * - model_agreement (LSB), extracted DAC, run of 2026-12-24 22:17
     - ≤ 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - trim_code_error_steps, not a row here, extracted DAC (run of 3e6447a)
     - ±2 with mismatch
     - 0.51
     - 0.21
     - 0.43
     - 0.29
     - 0.46
     - 0.18
   * - powerdown_current (uA), extracted DAC
     - ≤ 5
     - 0.0042
     - 1.67
     - 0.0085
     - 0.38
     - 0.0014
     - 2.00
   * - resolve_1mv, resolve_margin (ns), extracted
     - ≤ 5, ≤ 4
     - 3.07
     - 1.38
     - 2.01
     - 1.64
     - 3.67
     - 1.19
   * - comparator_noise, stretch (mV rms)
     - ≤ 0.4
     - 0.08
     - 0.16
     - 0.09
     - 0.15
     - 0.08
     - 0.17
   * - trim_step_fast (mV), extracted
     - ≤ 1.6
     - 0.52
     - 1.13
     - 0.66
     - 1.08
     - 0.48
     - 1.22
   * - trim_step_ratio
     - ≤ 1.5
     - 1.07
     - 1.09
     - 1.06
     - 1.09
     - 1.06
     - 1.07
   * - trim_reach_slow (sigma of offset over reach), 30 samples
     - ≤ 0.2222
     - 0.176
     -
     - 0.138
     -
     - 0.190
     -
   * - trim_carry_mismatch (steps), 30 samples
     - 0.5 to 1.5
     - 0.69 to 1.17
     - 0.73 to 1.18
     - 0.68 to 1.25
     - 0.74 to 1.22
     - 0.69 to 1.27
     - 0.68 to 1.17
   * - calibration_shift (steps)
     - 0.7 to 0.8
     - 0.76
     - 0.76
     - 0.76
     - 0.76
     - 0.73
     - 0.76
   * - dac_top_plate_parasitic (% of Ctot), extracted DAC
     - ≤ 4
     - 3.21
     - 3.88
     - 3.51
     - 3.52
     - 3.88
     - 3.21
   * - bootstrap_gate_drain (V)
     - ≤ 1.65
     - 1.59
     - 1.28
     - 1.45
     - 1.42
     - 1.33
     - 1.54
   * - bootstrap_gate_source (V)
     - ≤ 1.65
     - 1.60
     - 1.28
     - 1.45
     - 1.43
     - 1.33
     - 1.55

On the extracted DAC the converter reached trim code 33 and settled
all 68 comparator decisions to a rail at every crossing, and the
trip-point probes found that code within 0.18 to 0.51 steps of the one
that the offset at code 32 implies. model_agreement binds the model's
codes at every crossing. With the strobe's offset by DAC state and the
trip point of the held DAC (note "Model codes 2 LSB off at ff, 1.08 V,
125 C"), the model gave the transistors' codes at five crossings,
ff_hot_low among them, and missed one code by 1 LSB at tt_hot (974
against 975). analog_power is largest at ff_passive_wcs,
20.21 uW against the limit of 30 uW (19.44 uW on the schematic DAC,
whose drawn bottom-plate routes add switching charge). The parked
current on the extracted DAC reads as on the schematic DAC to the
table's digits at the three hot crossings and 0.0001 to 0.0002 uA lower
at the three cold ones.

4. Trim reach and carry
=======================

The trim reach is judged as in the sign-off: each sample's offset
before trim over its own reach on the side that the trim must move,
with a sigma of at most 1/4.5 over 30 samples. The three cold crossings
give 0.176 (ss_cold_high), 0.138 (tt_cold) and 0.190 (ss_passive_bcs),
a reach of 5.7, 7.2 and 5.3 sigma of the whole comparator's offset. The
whole offset spreads with a sigma of 2.87 to 2.95 mV at every crossing,
and the mean reach runs from 15.2 mV at ss_passive_bcs to 38.4 mV at
ff_passive_wcs (trim_mismatch rerun). Before the comparator was resized
the same row, then counted against the input pair's sigma alone, read
3.70, 4.41 and 2.98 sigma there and stood out of reach (note
"Comparator offset budget"). Every 31 to 32 carry of the 180 samples
lies between 0.68 and 1.27 nominal steps.

5. Run time
===========

The ngspice analysis time of the convert bench's transient is given in
the following table, in seconds of CPU, for the first run (schematic
DAC, eight runs side by side) and the rerun on the extracted DAC with
the trip-point probes (eight runs side by side, at a relative tolerance
of 3e-4), and the run of 2026-12-24 08:06 (eight runs side by side, at
5e-4, without the probes).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Run
     - ss_cold_high
     - ff_hot_low
     - tt_cold
     - tt_hot
     - ss_passive_bcs
     - ff_passive_wcs
   * - schematic DAC
     - 960
     - 688
     - 806
     - 724
     - 946
     - 696
   * - extracted DAC
     - 1116
     - 767
     - 941
     - 781
     - 1057
     - 770
   * - extracted DAC, 5e-4
     - 584
     - 370
     - 490
     - 382
     - 579
     - 380
