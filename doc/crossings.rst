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
rows that those benches feed, and none is narrowed to a corner, so each
is judged at every crossing. No row takes mismatch samples, so the
calibrate bench is not run. CI does not run this configuration.

The run was started on 2026-12-23 at 08:50 UTC and ended at 09:13 UTC
with ``make crossings CROSSINGS_CORES=8``, from the project's root, on
the drawn comparator (its extraction with merged fingers) and the
series sampling switch (note "SNDR at ff lost to sampling-switch leakage
in hold"), with 1 aF on every node (cshunt, note "Benches stopped with
'timestep too small'"). Every other block is the schematic, with the
estimated wire and plate loads of the circuit files. convert holds the
model's prediction of its codes, so it prints model_error_lsb at every
crossing.

Every run ended but two: at tt_cold and ff_passive_wcs the DAC block
run of convert's model stopped on 'timestep too small', 0.3 ns into the
edge of a set input. That block run now works to a current tolerance of
10 pA in place of 1 pA. Both convert runs were repeated with it at
09:25 to 09:38 UTC (``signoff sim crossings/crossings.toml convert
--corner tt_cold,ff_passive_wcs``) and ran; their figures carry an
asterisk in section 3. The DAC block runs of the other four crossings,
of the model bench and convert at tt, ss and ff and of the bridge-size
fault at tt, ss and ff, taken from the decks of these runs with the
new tolerance, all ran, with held top-plate voltages within 1 uV of
those before.

The verdict of the 08:50 run was SIGNOFF FAIL, for those two runs and
for trim_reach_slow, which misses at three cold crossings (section 4).
With the repeated runs every row is met at every crossing but
trim_reach_slow. That row is marked out of reach in
crossings/crossings.toml, with the notes of the ss row, and stands in
signoff/pending.

3. Results
==========

The figures of every row at every crossing are given in the following
table. An asterisk marks a figure of a repeated convert run.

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
   * - function_corners (% FS)
     - ≤ 3
     - 0.78
     - 0.98
     - 0.88*
     - 0.88
     - 0.98
     - 0.78*
   * - dc_linearity (LSB)
     - ≤ 3
     - 0.00
     - 0.40
     - 0.30*
     - 0.30
     - 0.40
     - 0.00*
   * - midscale_error (LSB)
     - ±2
     - 0.00
     - 0.00
     - 0.00*
     - 0.00
     - 0.00
     - 0.00*
   * - gain_error, reported only (%)
     - none
     - 1.79
     - 2.14
     - 2.01*
     - 2.01
     - 2.14
     - 1.79*
   * - wake_to_first_code (us)
     - ≤ 4
     - 2.84
     - 2.84
     - 2.84*
     - 2.84
     - 2.84
     - 2.84*
   * - analog_power (uW)
     - ≤ 30
     - 7.59
     - 7.04
     - 6.34*
     - 6.91
     - 5.19
     - 11.10*
   * - model_error_lsb, not a row here (LSB)
     - ≤ 1 at the corners
     - 0
     - 1
     - 0*
     - 0
     - 0
     - 1*
   * - powerdown_current (uA)
     - ≤ 5
     - 0.0023
     - 1.43
     - 0.0045
     - 0.30
     - 0.0008
     - 1.69
   * - resolve_1mv (ns), extracted
     - ≤ 5
     - 4.08
     - 2.01
     - 2.78
     - 2.39
     - 4.86
     - 1.77
   * - comparator_noise, stretch (mV rms)
     - ≤ 0.4
     - 0.11
     - 0.23
     - 0.12
     - 0.22
     - 0.11
     - 0.24
   * - trim_step_fast (mV), extracted
     - ≤ 1.6
     - 0.42
     - 0.83
     - 0.50
     - 0.80
     - 0.34
     - 0.93
   * - trim_step_ratio
     - ≤ 1.5
     - 1.01
     - 1.02
     - 1.02
     - 1.03
     - 1.02
     - 1.02
   * - trim_reach_slow (sigma)
     - ≥ 4.5
     - 3.70, missed
     - 7.36
     - 4.41, missed
     - 7.11
     - 2.98, missed
     - 8.29
   * - calibration_shift (steps)
     - 0.7 to 0.8
     - 0.73
     - 0.74
     - 0.74
     - 0.75
     - 0.77
     - 0.75
   * - dac_top_plate_parasitic (% of Ctot)
     - ≤ 4
     - 2.56
     - 3.12
     - 2.81
     - 2.81
     - 3.12
     - 2.56
   * - bootstrap_gate_drain (V)
     - ≤ 1.65
     - 1.59
     - 1.28
     - 1.45
     - 1.42
     - 1.32
     - 1.54
   * - bootstrap_gate_source (V)
     - ≤ 1.65
     - 1.59
     - 1.28
     - 1.45
     - 1.42
     - 1.33
     - 1.55

The converter reached trim code 33 or 34 and settled all 68 comparator
decisions to a rail at every crossing. The model's codes were within
1 LSB of the transistors' at every crossing.

4. Trim reach cold
==================

trim_reach_slow is 3.70 sigma at ss_cold_high, 4.41 at tt_cold and
2.98 at ss_passive_bcs against a minimum of 4.5 (trim_sweep). The cause
is the one found at the ss sign-off corner, where the row stands out of
reach with the same 2.98 after three recorded attempts (notes "Trim
reach at ss, -40 C short of the plan's 4.5 sigma" and the two attempts
after it). The MOS-gate trim step scales with the preamp's I/gm, which
is smallest with slow transistors, cold and at low supply. The offset
after trim of the 30 samples at ss holds its limit in the sign-off run,
so the shortfall is one of margin against the plan's 4.5 sigma.

5. Run time
===========

The ngspice analysis time of the convert bench's transient is given in
the following table, in seconds of CPU, with eight runs side by side
(tt_cold and ff_passive_wcs: two side by side).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - ss_cold_high
     - ff_hot_low
     - tt_cold
     - tt_hot
     - ss_passive_bcs
     - ff_passive_wcs
   * - 951
     - 699
     - 658
     - 714
     - 917
     - 608
