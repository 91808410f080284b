=============================
cisar design review findings
=============================

1. Findings of the architecture review
======================================

Before design work, concrete cases were worked through the plan at its
limits and against its budgets. Each finding is listed with its failing case,
its severity, the fix taken in the plan and the test or run that covers
it. Figures are from the schematic, printed by the benches named here
in a run of ``signoff run signoff/cisar.toml``. Where the test belongs
to later work, it says so, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - high
     - Top-plate sampling attenuates the DAC steps but not the input, so a
       full-scale sine clips at codes 0 and 1023 and the SNDR falls to
       39 to 49 dB.
     - SNDR is taken at -0.5 dBFS (0.85 V peak). Cp stays below 4 % of
       Ctot, so the range is at least 0.865 V.
     - dac_step prints Cp of 2.80 %, 2.56 % and 3.11 % of Ctot at tt, ss
       and ff. The model bench with no code 0 or 1023 in its sine, and
       the pytest case of a clipped sine, come with the model (later
       work).
   * - 2
     - high
     - Switches, wiring and an input pair large enough for the trim range
       put Cp at 5 % of a 0.75 pF array.
     - Cu of 41.4 fF, Ctot of 1.32 pF a side, input pair of 5 um by
       0.5 um (2.5 um²).
     - dac_step prints the step attenuation: 0.9727 at tt, 0.9751 at ss,
       0.9698 at ff, and the row dac_top_plate_parasitic holds Cp below
       4 % at every corner. convert prints gain_error_pct (1.79 %, 1.69 %
       and 2.39 % at tt, ss and ff) and worst_error_fs_pct (0.78 %,
       0.72 % and 1.09 %).
   * - 3
     - high
     - A truncating six-step search leaves up to a whole local step of
       offset, and the step grows 2.5 times from ss to ff.
     - A calibration capacitor, switched in during the search only, makes
       the search round. Step at most 1.6 mV at ff, largest adjacent
       step within 1.5 times nominal, reach of 4.5 sigma at ss. The
       capacitor is 0.75 unit (section 2, case 3).
     - trim_sweep at every corner (rows trim_step_fast, trim_step_ratio,
       trim_reach_slow, calibration_shift): nominal step 0.81, 0.43 and
       1.30 mV at tt, ss and ff, largest adjacent step 1.05, 1.03 and
       1.06 times nominal. The reach at ss is 3.80 sigma of the pair's
       offset against 4.5, still open in signoff/pending. calibrate with
       30 samples at tt, ss and ff (offset_after_cal and the rows
       offset_after_cal_corners and trim_code_in_range): at most 0.65,
       0.33 and 0.99 mV after trim, trim codes within 7 to 56.
   * - 4
     - high
     - Calibration ran only on a falling pd, so a host that releases
       rst_n with pd low never trims.
     - Every exit from reset or power-down runs wake and trim, and valid
       never rises before cal_done.
     - convert starts parked, releases pd, then releases rst_n with pd
       low, and prints valid_before_cal (0 at tt, ss and ff). The controller
       bench cases (pd low through reset, rst_n pulsed mid-conversion,
       both released on one edge in either order) come with the logic
       bench (later work).
   * - 5
     - high
     - The controller-to-analog wiring did not work as drawn, and every
       code came out 0 or 1023.
     - pd parks the analog through power_gate at once and clears the
       controller, whose release is synchronised. One track polarity.
       The N half takes the inverse of dir.
     - powerdown at ff prints the park levels before the current (every
       bottom and top plate at 0.45 V, switch gates, strobe and evaluate
       at 0 V) and 1.67 uA. doc/plots/residue.png shows the residue of
       the five conversions of convert at tt halving at each decision.
       The controller bench with pd at every cycle is later work.
   * - 6
     - medium
     - With k = 1 the bootstrapped gate-drain voltage reaches 1.77 V at
       ff, 125 C and 1.32 V, against the kit's 1.65 V.
     - k between 0.80 and 0.88, absolute maximum input of 0.95 V.
     - bootstrap at ff, 125 C, 1.32 V with 0.9 V and 0.95 V inputs: k of
       0.84 at 0 V in, largest gate-drain 1.43 V, gate-source 1.45 V,
       drain-source 1.43 V. The largest gate-bulk voltage, 1.93 V, is on
       devices whose channel is on at that moment, so their oxide sees
       the gate-source voltage. The rows bootstrap_gate_drain and
       bootstrap_gate_source hold both below 1.65 V at every corner.
       Track settling at ss, -40 C, 1.08 V: time constants of 0.52 ns to
       0.80 ns.
   * - 7
     - medium
     - The resolve bench at mid code does not apply 1 mV of overdrive
       once the extracted preamp has an offset.
     - resolve finds the trip point first, then drives trip ± 1 mV, and
       a wrong decision fails.
     - resolve at ss: 2.86 ns on the first schematic, 4.857 ns on the
       extracted comparator (signoff/comparator.toml, which ends
       SIGNOFF PASS).
   * - 8
     - medium
     - The model took its offset from mismatch samples while convert is
       nominal, and a nominal comparator at code 32 is a tie.
     - The calibration capacitor removes the tie. The model uses the trip
       point at the trim code that convert reached.
     - convert prints trim_code (32 at tt, ss and ff). model_error_lsb
       comes with the model (later work).
   * - 9
     - medium
     - Restarting a transient for each step of a search makes calibrate
       cost about 23 minutes on 8 cores.
     - One transient a sample, with a bench-side successive
       approximation, one strobe a step.
     - calibrate runs one transient a sample, 58 s of CPU on average
       over 90 samples. ``.ci/run`` prints the CPU seconds of each
       bench. The whole ``signoff run`` took 17 minutes on 8 cores.
   * - 10
     - medium
     - d_cosim ignores an unknown comparator level, so an unsettled
       decision is invisible.
     - convert counts decisions whose outputs are not at opposite rails
       at the clock edge that ends the strobe.
     - convert prints undecided: 0 of 68 decisions at tt, ss and ff.

2. Cases of the second review
=============================

A second reading of the plan gave three cases. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The model's sampling curve is static, so it cannot see the lag of
       the switch's time constant on a near-Nyquist sine. A variation of
       2.7 ns across the input range would give HD3 of -53 dBc while
       every DC row passes.
     - The model, when built, fits its sampling error against both input
       and slope, from both transistor switches driven by a
       near-Nyquist sine through the source impedance, at each corner.
     - Not built yet; listed in signoff/pending. bootstrap at ss,
       -40 C, 1.08 V gives time constants of 0.52, 0.62 and 0.80 ns at
       0, 0.45 and 0.9 V, a spread of 0.28 ns against the 0.5 ns that
       -68 dBc allows.
   * - 2
     - convert held pd low, so no transistor bench left power-down, and
       a drained bootstrap capacitor or a slow release would go unseen.
     - convert starts parked with the clock stopped and both bootstrap
       capacitors empty, and times the wake from the fall of pd. The
       first valid code is among the five checked.
     - convert at tt, ss and ff: wake 2.84 us, and the first code among
       the five within 0.96 LSB of their best-fit line.
   * - 3
     - A calibration capacitor of half a unit shifts the trip point by a
       fixed half of the nominal step, so with a 2.4 mV adjacent step
       the residual can reach 1.6 mV.
     - The calibration capacitor is 0.75 unit.
     - The row calibration_shift holds the shift between 0.7 and 0.8
       steps: 0.74, 0.73 and 0.78 at tt, ss and ff. calibrate gives at
       most 0.99 mV after trim over 30 samples at each corner.

3. Findings of the review of the converter on transistors
=========================================================

The converter on transistors was reviewed once it converted at every
corner. Each finding is listed with the run or test that now covers it.
Figures of the extracted comparator come from the CI run of
``signoff run signoff/cisar.toml`` and ``signoff run
signoff/comparator.toml`` on 2026-12-22 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - convert ran without mismatch, so its search ended at code 32 at
       every corner and the mid-scale row said nothing about a trim
       that corrected a real offset.
     - Two project rows, midscale_error_mismatch and
       dc_linearity_mismatch, run convert with the kit's mismatch,
       two fixed-seed samples at ss and at ff. ``make convert-mc``
       runs a larger set outside CI.
     - CI: at ss, samples 1 and 2 reached trim codes 40 and 32, with mid-scale errors of +0.008 and -0.158 LSB and fit errors of 0.29 and 0.33 LSB; at ff, codes 38 and 32, +0.148 and -0.044 LSB, and 1.40 and 0.82 LSB. A larger set with ``make convert-mc`` was not run.
   * - 2
     - The trim reach at ss was 3.80 sigma against the plan's 4.5.
     - A tail that limits the current (second attempt) gave 4.80 on
       the schematic. On the extracted comparator the same sizes give
       2.99, because the wiring dilutes the unit. A third attempt met
       the reach on the extracted netlist (4.62) and missed the offset
       row at ff with 2.42 mV after trim, so the second attempt's sizes
       stay.
     - trim_sweep in CI (trim_reach_slow, open in signoff/pending with
       2.98). The three attempts are notes in doc/notes.
   * - 3
     - A calibrate sample cost 56 s of CPU against the plan's 30 s,
       and the extracted comparator holds every finger as a device.
     - The first probe starts at 4 mV and takes 8 strobes, the second
       takes 10. The step limit is 1 ns, with 1 aF on every node
       (note "Benches stopped with 'timestep too small'"). The cal and
       trim lines come through 100 ohm.
       layout/reduce.py merges the extraction's parallel fingers (84
       devices against 220).
     - CI log, CPU seconds by bench: calibrate took 3349 s in 90 runs, 37 s a sample with all 8 cores busy, against 56 s before; the whole CI run took 27 minutes. The 30 s target is
       not met. One sample at ss of the 90 stopped on 'timestep too small'. A node
       shunt of 1 Tohm in the calibrate bench let it run, and all 90 samples
       then ran (``signoff sim signoff/cisar.toml calibrate --samples 30``
       at tt, ss and ff, 2026-12-23). In the clean-clone CI run of
       2026-12-23, with the model, logic and flow benches added,
       calibrate took 3636 s in 90 runs (40 s a sample) and the whole
       run 29 minutes 37 seconds. With 1 aF on every node in place of
       the shunt and a 1 ns step limit in place of 0.25 ns, calibrate
       took 2724 s in 90 runs (30.3 s a sample, against the 30 s
       target) and the whole run 26 minutes 57 seconds (clean-clone CI
       run of 2026-12-23, commit 95d6b7f). A CI run of the same benches
       in the working tree an hour before gave 2329 s (25.9 s a sample)
       and 23 minutes 32 seconds.
   * - 4
     - resolve ran at code 32 only, while the wake trim leaves the
       comparator anywhere from code 7 to 56 at ss.
     - resolve takes the trim code as a parameter (``--at
       trim_code=N``).
     - ``signoff sim signoff/cisar.toml resolve --corner ss --at
       trim_code=1,7,32,56,62`` on the extracted comparator: 4.851 ns to
       4.857 ns. The time moves by under 1 %, so no row is added.
   * - 5
     - The trim-polarity fault was planned in the controller and aimed
       at a 30-sample row.
     - tests/faults/trim_polarity.patch wires the trim banks to the
       opposite preamp outputs in circuits/comparator.sp. Every bench
       simulates the drawn comparator, so the netlist slip shows as a
       layout that no longer matches its schematic.
     - signoff/comparator.toml, [[fault]] trim_polarity on lvs: caught
       in CI. The layout fault (one input-pair finger off its strap,
       tests/faults/layout_pair_finger.patch) is caught by the same
       check.

4. Findings of the review of the model
======================================

The model was reviewed against the converter on transistors before it
was built. Each finding is listed with the run that now covers it.
Figures come from ``signoff sim signoff/cisar.toml`` runs of the
benches named, on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The gain error was +1.79 % at tt, while the top-plate
       attenuation alone was taken to give +2.8 %, so a model with
       attenuation only would miss code 64 by several LSB.
     - The model names each gain term with the block run that gives
       it: attenuation, bridge weight and kickback from model_dac,
       sampling from model_sampling, hold leakage from model_leak. The
       +2.8 % came from the load estimates of the dac_step bench; with
       the extracted comparator and the switches on the top plates the
       attenuation gives +2.13 % at tt, and sampling takes off 0.12 %.
     - convert prints model_error_lsb (model_agreement): 0 LSB at tt,
       1 LSB at ss and at ff. The model bench prints every gain term.
   * - 2
     - A sampling error fitted from a static DC curve misses the
       distortion of a near-Nyquist input.
     - model_sampling drives both bootstrap switches with a sine of
       -0.5 dBFS near Nyquist through 200 ohm, and the model fits the
       held error against input and slope, with a time constant that
       depends on the input.
     - model bench: time-constant spread 0.12 ns at tt, 0.33 ns at ss
       and 1.32 ns at ff; sampling THD -69.0, -74.8 and -65.5 dBc.
   * - 3
     - A model that reads cached results or typed constants is not
       this circuit's model.
     - Each model parameter is a figure of a block run of the same
       bench run, at the same corner and sample, from
       $SIGNOFF_HEADER and $SIGNOFF_NETLIST. convert runs the block
       runs of its own prediction. Unit counts come from the netlist
       and the capacitor mismatch from the kit's model files.
     - model and convert benches in CI; each block run's deck and log
       are in the run folder.
   * - 4
     - Found by the model: at ff and 125 C the off sampling switch
       leaked up to 33 nA out of its top plate when its input pin was
       near 0 V, and the SNDR was 53.9 dB with 11 missing codes.
     - The main switch is two devices in series whose middle node is
       tied to vcm 1.1 to 1.6 ns into hold (note "SNDR at ff lost to
       sampling-switch leakage in hold").
     - model bench: SNDR 59.7 dB at tt, 60.3 dB at ss and 57.6 dB at
       ff against 56 dB, with no missing code. The bridge-size fault
       (tests/faults/bridge_size.patch) is caught on sndr_nyquist.
   * - 5
     - Model codes 2 LSB off at ff_hot_low: the strobe's kick adds a
       DAC-state offset.
     - model_kick fits it per bit; the trip point moves to the held
       DAC.
     - crossings row model_agreement, 2026-12-24: 0 LSB at ff_hot_low.

5. Findings of the review of the drawn comparator and its trim
==============================================================

The released converter was reviewed with its comparator drawn and
extracted: the netlists, layout script, benches and model were read,
and the sign-off was run again on a clean clone. Each finding is listed
with the run that now covers it. Figures come from ``signoff sim
signoff/cisar.toml`` runs of the benches named, on the extracted
comparator as resized, on 2026-12-23, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - Each trim bit was one instance of minimum-length fingers, and
       the kit draws one length error of 2 nm for each instance. The
       31 to 32 carry then spread with mismatch, while
       trim_step_ratio ran without it and read 1.02 at every corner.
       The merge of extracted fingers also joined xcal_b with
       xbank_bfix, whose fingers differ in width.
     - Trim unit of one 0.15 x 0.5 um finger, bits 1 to 5 of 0.3 x
       0.5 um fingers, each bit one device in the schematic and in the
       layout. layout/reduce.py merges only fingers of equal width
       (note "Merged fingers changed the extracted comparator").
     - New bench trim_mismatch and row trim_carry_mismatch (30
       samples at ss and ff, 0.5 to 1.5 steps). Before the change the
       carry spread from -2.0 to +3.5 steps at ss and -1.9 to +3.3 at
       ff (sigma 1.25 and 1.21 steps), after it from 0.68 to 1.26
       steps at ss and 0.68 to 1.16 at ff (sigma 0.14 and 0.13 steps,
       clean-clone CI run of commit 0724252). Sample 27 of the third
       reach attempt was rebuilt and traced: the drawn lengths of its
       bank bits predict 99.7 % of its excess carry (note "Trim carry
       error of sample 27 in the third sizing attempt").
   * - 2
     - The trim reach was divided by the input pair's sigma alone, and
       reached about 3.4 sigma of the whole comparator's offset at ss.
     - Budget note first (note "Comparator offset budget"), then a
       larger pair (14 x 0.35 um), a MOS load of the unit's channel
       and long-channel units, which bring R·s from 9.7 to 7.3 mV.
     - trim_reach_slow now takes each sample's offset before trim over
       its own reach, with statistic sigma over 30 samples at ss, at
       most 1/4.5: 0.190, a reach of 5.3 sigma (CI run of commit
       0724252). Its out-of-reach marking is gone, here and in
       crossings/crossings.toml.
   * - 3
     - resolve_1mv passed with 2.9 % of margin on the merged netlist,
       and Magic's unmerged netlist gave 5.50 ns.
     - The merge now keeps Magic's zero junction areas and adds the
       gate fringe that the kit's cards give only one finger of a
       merged device. Both netlists then agreed at 5.51 ns, and the
       resized comparator, with a wider pair, tail, gain stage and
       output latch, decides in 3.66 ns.
     - resolve at ss: 3.669 ns merged (clean-clone CI run of commit
       0724252), 3.666 ns unmerged (``make pex-fingers`` on the same
       commit). New project row resolve_margin at 4.0 ns.
   * - 4
     - A mismatch draw stopped calibrate at ff with 'timestep too
       small', and a nominal converter run stopped the same way.
     - Traced to a Newton iterate that diverged when the time step
       spanned a whole latch decision, after the project had loosened
       trtol to 4 (note "Calibrate stop at a comparator decision").
       Decks with XSPICE devices keep ngspice's trtol of 1, and the
       plain decks in which the comparator decides set it.
     - ``signoff sim signoff/cisar.toml calibrate --corner ff
       --samples 30 --seed 7`` runs all 30 samples. ``make cal-mc`` at
       ss and ff, 100 samples, seeds 3 and 11: see section 6.
   * - 5
     - offset_after_cal_corners read 1.04 mV at ff, 31 % margin.
     - The step at ff is 1.22 mV and every carry stays within 1.5
       steps, so the residual stays within 0.92 mV.
     - New project row offset_after_cal_margin at 1.2 mV, 30 samples
       at tt, ss and ff: at most 0.62, 0.37 and 0.93 mV (CI run of
       commit 0724252).

The clean-clone CI run of commit 0724252 (2026-12-23, 8 cores, empty
HOME) ended with SIGNOFF PASS for both configurations in 28 minutes 10
seconds. calibrate took 2618 s of CPU in its 90 runs, 29.1 s a sample
on average with eight runs side by side (32.0 s at tt, whose samples
run beside the converter's long runs, 29.9 s at ss and 25.4 s at ff);
one tt sample alone took 25.7 s on the same machine. The whole
converter's seven transients took 702 to 998 s each and hold most of
the run's time.

6. Calibrate sets outside CI
============================

The calibrate bench was run with 100 samples at ss and at ff with two
seeds that CI does not use, by ``make cal-mc`` (ss with ``CORNER=ss
VDD=1.08 TEMP=-40``, ff with its defaults, ``SAMPLES=100 SEED=3`` and
``SEED=11``) on 2026-12-23 on the resized comparator. Every one of the
400 samples was simulated to its end. The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 12 8 20 20 20 20

   * - Corner
     - Seed
     - Offset after trim, worst
     - Trim codes
     - Trip before trim, sigma
     - CPU a sample, 8 runs side by side
   * - ss, -40 C, 1.08 V
     - 3
     - 0.373 mV
     - 14 to 45
     - 2.70 mV
     - 34.0 s
   * - ss, -40 C, 1.08 V
     - 11
     - 0.371 mV
     - 19 to 46
     - 2.39 mV
     - 34.2 s
   * - ff, 125 C, 1.32 V
     - 3
     - 0.935 mV
     - 27 to 37
     - 2.97 mV
     - 31.6 s
   * - ff, 125 C, 1.32 V
     - 11
     - 0.994 mV
     - 28 to 39
     - 2.78 mV
     - 31.5 s

7. Findings of the review of the drawn DAC and the converter's mismatch rows
============================================================================

The converter was reviewed again before its DAC half was drawn: the
benches of the whole converter with mismatch were read against the
spread of the comparator's offset, and the DAC's parasitic estimates
against what a drawn array would carry. Each finding is listed with the
run that now covers it. Figures come from ``signoff sim`` runs of the
benches named on 2026-12-24, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The converter's mismatch rows could not tell a working trim from
       a dead one. The mid-scale input sits at the centre of code 512,
       so midscale_error_lsb stays within 2 LSB for any offset up to
       about 4.4 mV, and the fit takes out any common offset. A search
       held at code 32 passed one sample at ss with a probability of
       0.85 and at ff of 0.69.
     - After its five codes the converter bench lowers rst_n, and a
       bench-side copy of the controller's cosimulation library
       (benches/convert_probe.v) holds the trim at code 32 and then 48
       while the bench finds the comparator's trip point at each by
       successive approximation (ten strobes from 32 mV). The step is
       (trip32 - trip48) / 16 and the code that the offset implies is
       32 + trip32 / step. The row trim_code_implied requires the final
       trim code within two steps of it, on the mismatch samples at ss
       and ff.
     - convert with mismatch in CI (two samples at ss and two at ff),
       and a dead trim run outside CI (below). The probes add 1.35 us
       to the run, about 190 s of CPU at ss.
   * - 2
     - The schematic's plate and wire estimates of the DAC half (top
       11.6 fF, lsbtop 5.5 fF) were far below what the drawn half
       carries, so the top-plate parasitic, the bridge weight and the
       gain were all optimistic.
     - The half is drawn by layout/cdac_half.py and layout/dac_switch.py
       and every bench that holds it simulates Magic's extraction. The
       first drawing read 4.27 %, 3.90 % and 4.71 % of Ctot at tt, ss
       and ff, over the limit of 4 %. Two redrawings of the top-plate
       routes brought it to 3.51 %, 3.21 % and 3.88 % (note "Top-plate
       parasitic of the drawn DAC over its limit").
     - signoff/cdac_half.toml (DRC, LVS, extraction and
       dac_top_plate_parasitic on the drawn half) and the same row in
       signoff/cisar.toml.
   * - 3
     - lsbtop's drawn load made the LSB segment light behind a bridge
       of 16/15 Cu: about +0.45 LSB of DNL at every sixteenth code.
     - The bridge is (16 Cu + Cp_lsb) / 15 on the drawn load, 5.41 um,
       and the layout reads it from the schematic (note "LSB segment
       light on the extracted DAC").
     - dac_step's bridge_error_pct of -0.19 %, -0.06 % and -0.36 % at
       tt, ss and ff, judged by the row dac_bridge_weight (within 1 %,
       0.16 LSB of DNL) in signoff/cdac_half.toml, and the model's DNL
       on the extraction. The fault bridge_size sets the bridge to one
       unit in both and fails dac_bridge_weight.
   * - 4
     - The switch row's 1 um actives split the 4 um vcm switch into
       four fingers, which at ss conduct 40 % less than one wide
       finger near vcm, so a plate took 33.5 ns instead of 20.6 ns to
       return from vref to vcm.
     - The schematic gives the large switches their drawn finger
       counts (note "DAC switch slower to vcm as drawn"). A plate
       returns to vcm only in the 62.5 ns reset cycle.
     - dac_step's settling figure and the converter's codes, on the
       extraction.
   * - 5
     - The extraction and the probes together took a converter run at
       ss past signoff's 30-minute time-out of a bench.
     - Couplings under 0.1 fF of the DAC's extraction, but none of top
       and lsbtop, go to vss at both ends, and the converter bench runs
       at a relative tolerance of 3e-4 (note "Converter run time on the
       drawn DAC").
     - The same codes, trim code and model codes at tt and ss before
       and after, listed in the note.

How often a dead trim escapes the new row follows from the offset
before trim. With the code held at 32 the row's figure is -trip32 /
step, so a sample escapes when its offset lies within two steps of
zero, with a probability of erf(2 step / (sigma sqrt 2)). The sigmas of
the offset before trim are those of the 30 calibrate samples of the CI
run of commit 0724252, and the steps the nominal ones of trim_sweep.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Corner
     - Sigma over step
     - One sample escapes
     - Two samples escape
     - Mid-scale row, one sample
   * - ss, -40 C, 1.08 V
     - 2.48 / 0.482 = 5.15
     - 0.303
     - 0.092
     - 0.854
   * - ff, 125 C, 1.32 V
     - 3.19 / 1.221 = 2.61
     - 0.556
     - 0.309
     - 0.693

A dead trim escapes all four CI samples with a probability of
0.092 x 0.309 = 2.8 %, so the row catches it 97 % of the time, against
41 % for the mid-scale row alone. The review had estimated more than
99 % from the wider offset of the comparator before it was resized.

The dead trim was run outside CI on a scratch copy of the project with
tests/cases/trim_stuck.patch applied, a deliberate test bug that keeps
the search's strobes and votes but never changes a trim bit, through
``signoff sim signoff/cisar.toml convert --samples 2`` at ss and at
ff (the command of ``make convert-mc``, run once a corner), on the
schematic DAC on 2026-12-24.
The same seeds were run without the patch where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 16 14 16

   * - Sample
     - Trim code
     - Trip at 32
     - Implied code
     - trim_code_error_steps
     - Mid-scale error
     - Without the patch
   * - ss 1
     - 32
     - 3.394 mV
     - 39.07
     - -7.07
     - -2 LSB
     - 39, error -0.07
   * - ss 2
     - 32
     - 5.779 mV
     - 44.23
     - -12.23
     - -3 LSB
     - not run
   * - ff 1
     - 32
     - 5.271 mV
     - 36.32
     - -4.32
     - -3 LSB
     - 37, error +0.68
   * - ff 2
     - 32
     - 7.896 mV
     - 38.51
     - -6.51
     - -5 LSB
     - 39, error +0.49

Every dead-trim sample fails the new row. The mid-scale row passes ss
sample 1 on its limit.
