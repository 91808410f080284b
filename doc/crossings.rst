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

The run was started on 2026-12-22 at 20:40 UTC and ended at 22:06 UTC
with this command, from the project's root:

::

   PATH=build/venv/bin:$PATH signoff run crossings/crossings.toml -j 2 --out build/crossings

Its verdict was SIGNOFF FAIL, on two rows (section 4). The
configuration now holds the drawn comparator, so a rerun (make
crossings) simulates its extraction. Every figure is
of the schematic (transistors, with the estimated wire and plate loads
of the circuit files), since no block had an extracted layout then. The
comparator is the one of the circuit files when the run started, kept
as build/crossings/netlists/comparator.schematic.spice.

3. Results
==========

The figures of every row at every crossing are given in the following
table. An empty cell is a run that gave no figure (section 4.1).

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
     - 0.68
     - 0.98
     - 0.78
     - 0.78
     - 0.92
     - 0.89
   * - dc_linearity (LSB)
     - ≤ 3
     - 0.40
     - 0.80
     - 0.00
     - 0.00
     - 0.31
     - 0.96
   * - midscale_error (LSB)
     - ±2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - gain_error, reported only (%)
     - none
     - 1.61
     - 2.15
     - 1.79
     - 1.79
     - 2.13
     - 1.85
   * - wake_to_first_code (us)
     - ≤ 4
     - 2.84
     - 2.84
     - 2.84
     - 2.84
     - 2.84
     - 2.84
   * - analog_power (uW)
     - ≤ 30
     - 7.09
     - 6.72
     - 5.94
     - 6.59
     - 4.30
     - 9.76
   * - powerdown_current (uA)
     - ≤ 5
     -
     - 1.42
     -
     - 0.30
     -
     - 1.67
   * - resolve_1mv (ns)
     - ≤ 5
     - 2.32
     - 1.15
     - 1.65
     - 1.37
     - 2.77
     - 1.02
   * - comparator_noise, stretch (mV rms)
     - ≤ 0.4
     - 0.13
     - 0.24
     - 0.14
     - 0.24
     - 0.13
     - 0.26
   * - trim_step_fast (mV)
     - ≤ 1.6
     - 0.55
     - 1.22
     - 0.67
     - 1.14
     - 0.45
     - 1.33
   * - trim_step_ratio
     - ≤ 1.5
     - 1.02
     - 1.08
     - 1.03
     - 1.08
     - 1.03
     - 1.03
   * - trim_reach_slow (sigma)
     - ≥ 4.5
     - 4.91
     - 10.80
     - 5.91
     - 10.08
     - 3.97, missed
     - 11.84
   * - calibration_shift (steps)
     - 0.7 to 0.8
     - 0.75
     - 0.75
     - 0.75
     - 0.77
     - 0.75
     - 0.77
   * - dac_top_plate_parasitic (% of Ctot)
     - ≤ 4
     - 2.56
     - 3.11
     - 2.80
     - 2.81
     - 3.11
     - 2.56
   * - bootstrap_gate_drain (V)
     - ≤ 1.65
     - 1.50
     - 1.19
     - 1.36
     - 1.33
     - 1.26
     - 1.44
   * - bootstrap_gate_source (V)
     - ≤ 1.65
     - 1.52
     - 1.21
     - 1.38
     - 1.34
     - 1.26
     - 1.46

The converter gave codes 54 to 57, 283 to 285, 512, 739 to 741 and 967
to 970 for the centres of codes 64, 288, 512, 736 and 960, with trim
code 32 and all 68 comparator decisions settled to a rail at every
crossing. The spread of the outer codes is the gain of the top-plate
attenuation, which is largest with best-case capacitors.

4. Open crossings
=================

4.1 Power-down current at -40 C
-------------------------------

The powerdown bench gave no figure at tt_cold, ss_cold_high and
ss_passive_bcs. ngspice found no operating point ('Transient op failed,
timestep too small') and the transient never started. The deck starts
with pd low and rst_n low, and at the operating point the d_cosim
controller drives all its outputs at 0, so reset is low where the
controller would hold it high. Both DACs' top plates and LSB nodes are
then left on capacitors and off switches, whose leakage at -40 C is too
small to define them. The blocks are not at fault, because the hardware
holds reset high while rst_n is low.

The bench needs to start parked, as convert does, with pd high until
50 ns. rst_n is still released at 100 ns, with pd already low, and pd
still rises at 2600 ns in the bit cycles. The run.sp of each of the
three run folders under build/crossings/spec/powerdown was copied with
only its pd source changed to this line:

::

   vpd     pd_src   0  pwl(0 {vddd} 50n {vddd} {50n + edge} 0 {tpd} 0 {tpd + edge} {vddd})

Each copy was run on 2026-12-22 with ``ngspice -b run.sp`` and the
start-up file of build/crossings/spice (SPICE_USERINIT_DIR). Each found
its operating point and gave the figures of the following table. Every
park level was met (plates at 0.450 V, bootstrap gates, strobe,
evaluate and outp below 0.1 uV, outn at vdda). These are plain ngspice
runs, so they do not stand for the row until signoff repeats them.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt_cold
     - ss_cold_high
     - ss_passive_bcs
   * - analog_current_ua (uA, limit 5)
     - 0.0042
     - 0.0022
     - 0.0009
   * - park_v (V)
     - 1.200
     - 1.320
     - 1.080

benches/powerdown.sp now starts parked this way, and the three
crossings were run again through signoff on 2026-12-22 with this
command, on the schematic comparator as in the first run:

::

   signoff sim crossings/crossings.toml powerdown --corner tt_cold,ss_cold_high,ss_passive_bcs --schematic

It gave 0.0038 uA at tt_cold, 0.0020 uA at ss_cold_high and 0.0008 uA
at ss_passive_bcs, with every park level met. These currents are a few
nA, so the bench lists analog_current_ua in as_printed, which tells
signoff that such a small figure is right in uA.

4.2 Trim reach at ss_passive_bcs
--------------------------------

trim_reach_slow is 3.97 sigma at ss_passive_bcs against a minimum of
4.5 (trim_sweep). The nominal trim step there is 0.447 mV and the reach
is 13.9 mV up and 14.3 mV down. The cause is the one found at the ss
sign-off corner (note "Trim reach at ss, -40 C short of the plan's 4.5
sigma"). The MOS-gate trim step scales with the preamp's I/gm, which is
smallest with slow transistors, cold and at 1.08 V, and the trim unit
is sized for the step limit at ff. The passives move it little, and
the ss sign-off corner, with worst-case passives, gives 3.80. At
ss_cold_high the higher supply raises the step to 0.553 mV and the
reach to 4.91 sigma. The comparator is not changed in this run, and the
row stands open with its figure.

5. Run time
===========

The ngspice analysis time of the convert bench is given in the
following table, in seconds of CPU, with the machine shared by other
runs.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - ss_cold_high
     - ff_hot_low
     - tt_cold
     - tt_hot
     - ss_passive_bcs
     - ff_passive_wcs
   * - 1027
     - 745
     - 772
     - 724
     - 880
     - 666
