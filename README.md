# cisar

cisar is a 10-bit, 1 MS/s differential SAR ADC macro on IHP SG13G2. Its
three-stage dynamic comparator trims its own offset at every wake, so a
host can power the converter down between samples and still read DC
without a stored trim. Full scale is 1.8 Vpp differential from a 0.9 V
reference, and the supply is 1.08 V to 1.32 V.

## 1. Block diagram

The sampling switches put the inputs on the top plates of the two DAC
halves, the controller steps their bottom plates from the comparator's
decisions, and power_gate parks every analog block while pd is high.

```
            vref vcm vrefn
                  |
 vinp --[bootstrap_switch]--+-- topp --[cdac_half P]
                            |              ^ set, dir
                         [comparator]--outp--> cisar_ctrl (16 MHz, 16 cycles)
                            |   ^ strobe, cal, trim[5:0]     |   |
 vinn --[bootstrap_switch]--+-- topn --[cdac_half N]         |   +--> data[9:0], valid
                                           ^ set, not dir    |        cal_done, trim[5:0]
 pd --[power_gate]--> park (switches, DAC, comparator)       +<-- clk, rst_n, pd
```

| Block | File | Contents |
|---|---|---|
| bootstrap_switch | circuits/bootstrap_switch.sp | gate-bootstrapped switch of two NMOS in series, their middle node tied to vcm in hold, k of 0.84 |
| dac_switch | circuits/dac_switch.sp | break-before-make bottom-plate switch to vref, vcm or vrefn; drawn inside cdac_half by layout/dac_switch.py |
| cdac_half | circuits/cdac_half.sp | split merged-capacitor-switching DAC, 47 cap_cmim units of 40.6 fF with their switches and decoupling; drawn by layout/cdac_half.py |
| comparator | circuits/comparator.sp | integrating preamp, gain stage, latch, SR latch, 6-bit MOS-gate trim and a 0.75-unit calibration capacitor; drawn by layout/comparator.py |
| comparator_pair | circuits/comparator_pair.sp | input pair and current-limiting tail of the preamp |
| power_gate | circuits/power_gate.sp | park and park_b from pd |
| ctrl_buffer | circuits/ctrl_buffer.sp | driver on vdda for each controller output |
| cisar | circuits/cisar.sp | top level, with the controller under d_cosim |
| cisar_ctrl | rtl/cisar_ctrl.sv | controller: wake, trim search with a majority of three, conversion |
| model | cisar/model.py | error and noise model of the converter, fitted to each corner's block runs |

## 2. Results

The table gives the figures of the specification's rows and of the
project's own design rows. The comparator and the DAC half are drawn,
and every bench that holds them simulates their extractions: the
comparator rows (offset, resolve, noise, trim) the comparator's, and
the converter, DAC and power rows both, beside the schematics of the
other blocks. SNDR, ENOB, DNL and INL come from the model fitted to each
corner's block runs on the same extractions, and the logic and flow
rows from the RTL and the routed controller. Each was printed by the
clean-clone CI run of `.ci/run` on 2026-12-25 (commit 35d1f2c) by
`signoff run signoff/cisar.toml` (SIGNOFF PASS) from the bench named in
the last column, and dac_top_plate_parasitic and dac_bridge_weight by
`signoff run signoff/cdac_half.toml` (SIGNOFF PASS). The datasheet
(doc/datasheet.md) holds every row.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_typical, function_corners (worst code error) | ≤ 3 % FS | 1.46 % FS | 1.27 % FS | 1.56 % FS | convert |
| dc_linearity (distance from the best-fit line) | ≤ 3 LSB | 0.40 LSB | 0.30 LSB | 0.00 LSB | convert |
| midscale_error | ±2 LSB | 0.00 LSB | 0.00 LSB | 0.00 LSB | convert |
| midscale_error_mismatch, dc_linearity_mismatch, 2 samples | ±2 LSB, ≤ 3 LSB | | 0.00, 0.40 LSB | 0.00, 0.00 LSB | convert |
| trim_code_implied (final trim code less the code implied by the trip point at code 32), 2 samples | ±2 steps | | -0.30 and +0.52 | -0.13 and -0.10 | convert |
| model_agreement (model's codes against the transistors') | ≤ 1 LSB | 1 LSB | 1 LSB | 0 LSB | convert |
| sndr_nyquist, model (stretch 58 dB) | ≥ 56 dB | 59.0 dB | 59.7 dB | 57.0 dB | model |
| enob, dnl, inl, model, reported only | none | 9.51, 0.46, 0.65 LSB | 9.63, 0.37, 0.47 LSB | 9.18, 0.47, 0.88 LSB | model |
| gain_error, reported only | none | 3.26 % | 2.90 % | 3.57 % | convert |
| wake_to_first_code | ≤ 4 us | 2.84 us | 2.84 us | 2.84 us | convert |
| analog_power, at tt | ≤ 30 uW | 11.90 uW | | | convert |
| powerdown_current, at ff | ≤ 5 uA | | | 2.00 uA | powerdown |
| resolve_1mv, at ss, extracted | ≤ 5 ns | | 3.669 ns | | resolve |
| resolve_margin, at ss, extracted | ≤ 4 ns | | 3.669 ns | | resolve |
| offset_after_cal, offset_after_cal_corners, worst of 30 samples, extracted | ≤ 1.5 mV | 0.68 mV | 0.37 mV | 0.93 mV | calibrate |
| offset_after_cal_margin, the same 30 samples | ≤ 1.2 mV | 0.68 mV | 0.37 mV | 0.93 mV | calibrate |
| offset_before_trim, worst of 30 samples, reported only | none | 7.59 mV | | | calibrate |
| trim_code_in_range, 30 samples | 1 to 62 | 23 to 40 | 18 to 43 | 26 to 38 | calibrate |
| comparator_noise, a .noise estimate (stretch) | ≤ 0.4 mV rms | 0.11 mV | 0.08 mV | 0.17 mV | noise |
| trim_step_fast, nominal trim step, extracted | ≤ 1.6 mV at ff | | | 1.22 mV | trim_sweep |
| trim_step_ratio, largest adjacent step over nominal | ≤ 1.5 | 1.06 | 1.06 | 1.07 | trim_sweep |
| trim_reach_slow, sigma of offset before trim over reach, 30 samples | ≤ 0.2222 (4.5 sigma) at ss | | 0.190 (5.27 sigma) | | trim_mismatch |
| trim_carry_mismatch, 31 to 32 carry, 30 samples | 0.5 to 1.5 steps | | 0.69 to 1.27 | 0.68 to 1.17 | trim_mismatch |
| calibration_shift | 0.7 to 0.8 steps | 0.76 | 0.73 | 0.76 | trim_sweep |
| dac_top_plate_parasitic, extracted DAC | ≤ 4 % of Ctot | 3.51 % | 3.21 % | 3.88 % | dac_step (signoff/cdac_half.toml) |
| dac_bridge_weight, extracted DAC | ±1 % | -0.19 % | -0.06 % | -0.36 % | dac_step (signoff/cdac_half.toml) |
| bootstrap_gate_drain | ≤ 1.65 V | 1.43 V | 1.33 V | 1.54 V | bootstrap |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | | | logic |
| flow_violations | 0 | 0 | | | flow |
| setup and hold slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | slow 10.46 and 0.47 ns, fast 11.58 and 0.20 ns | | | flow |

The nominal converter trims its drawn comparator to code 33 at every
corner and gives 50, 281, 512, 744 and 975 at typical for the centres
of codes 64, 288, 512, 736 and 960. The model gives the same codes but
one at typical (743) and one at ss (742 against 743), and the same codes
at ff.
The mismatch samples of convert reached trim codes 44 and 32 at ss and
39 and 32 at ff, each within 0.53 steps of the code that its trip point
at code 32 implies; a search held at code 32 misses that row by 4 to
12 steps (doc/design_review.rst, section 7). The drawn DAC half
measures 263.4 x 62.2 um (16,376 um², two in the macro) and the
comparator 3588 um²; the routed controller holds 396 cells in
6773 um². Against the schematic DAC with estimated loads, the drawn
half raises the top-plate parasitic from 3.26 to 3.51 % of Ctot at
typical and the gain error with it, brings the bridge weight error from
-0.83 to -0.19 % and the model's DNL from 0.41 to 0.33 LSB, and lowers
its SNDR by 0.6 to 0.8 dB, with the model as it was before it took the
strobe's offset by DAC state (CI run of 2943d22; the datasheet's section
4 gives the whole comparison). Every row is met at the six corner crossings
(doc/crossings.rst), model_agreement among them: the model gives the
transistors' codes at ff_hot_low (ff, 1.08 V, 125 C), which it had
missed by 2 LSB before it took the strobe's offset by DAC state (note
"Model codes 2 LSB off at ff, 1.08 V, 125 C"), and is within 1 LSB at
the others.

## 3. Use

Two commands serve the design:

```
make convert            # the whole converter at tt, 1.2 V, 27 C: five codes, their errors and the model's codes
make test               # what CI runs: pytest, signoff run on every configuration in signoff/, then signoff/pending
```

`make convert` takes 11 to 26 minutes of CPU, as the machine runs: in
the CI run of commit 2943d22 its transient at tt took 557 s and the
model's block runs 108 s more; in that of 35d1f2c 1091 s and 482 s, the
new kick run the longest at 238 s, with eight runs side by side. `make convert CORNER=ss VDD=1.08
TEMP=-40` runs another corner.
The other targets are listed in the following table.

| Target | What it runs |
|---|---|
| `make comp-layout` | draws the comparator (build/layout/comparator.gds) and runs KLayout DRC and netgen LVS on it through signoff |
| `make dac-layout` | draws the DAC half (build/layout/cdac_half.gds) and runs KLayout DRC and netgen LVS on it through signoff |
| `make pex` | extracts both drawn cells with Magic and reruns the resolve bench on the comparator and the DAC step bench on the DAC half at ss |
| `make pex-fingers` | the resolve bench at ss on the extraction with its fingers unmerged (build/extracted/comparator_fingers.spice), in build/pex-fingers or PEX_FINGERS_OUT |
| `make model CORNER=ss` | the model's block runs at that corner, then SNDR, ENOB, DNL and INL of the model, its gain terms and its wake trim with and without the vote |
| `make datasheet` | doc/datasheet.md and its plots from the figures and records that `make test` leaves |
| `make cal-mc CORNER=ff TEMP=125` | the 30-sample calibrate set, with the offset before and after trim; SAMPLES, SEED (another draw than CI's), CAL_OUT and CAL_CORES set its size, draw, folder and cores |
| `make convert-mc MC_SAMPLES=8 MC_CORES=4` | the whole converter with mismatch at ss and ff, with its trip-point probes, outside CI; MC_OUT sets its folder |
| `make crossings` | every block bench at the six corner crossings (doc/crossings.rst), outside CI |
| `make plots` | the datasheet's plots alone |

`make all` builds the controller's cosimulation libraries (the
converter bench's adds its trip-point probes), the Python environment,
and the layouts and extractions of the comparator and the DAC half.
Every bench that holds either cell simulates its extraction, Magic's
netlist with its parallel fingers merged by layout/reduce.py
(build/extracted/comparator_reduced.spice and
build/extracted/cdac_half_reduced.spice). The merge keeps the gate
fringe of every finger (doc/notes/extracted-finger-merge.md), and the
DAC's couplings under 0.1 fF, but none of its top plates, go to vss at
both ends (doc/notes/convert-run-time.md). signoff/comparator.toml and
signoff/cdac_half.toml check the layouts and judge resolve_1mv and
dac_top_plate_parasitic on each cell alone.

`.ci/run` installs what is missing, builds, and runs `make test`'s steps,
then prints the CPU seconds of each bench and its wall time. On a clean
clone with an empty HOME the run of commit 35d1f2c ended with all three
configurations SIGNOFF PASS in 2787 s (46 minutes 27 seconds) on
8 cores: convert took 11089 s of CPU in 19 runs, calibrate 4559 s in 90,
trim_mismatch 2071 s in 60, trim_sweep 1927 s, model 1850 s in 15 and
dac_step 1005 s in 6 (the DAC's configuration with its fault runs).
The run of commit 2943d22 had ended in 1441 s (24 minutes 1 second),
with convert 5654 s, calibrate 2602 s, trim_mismatch 1021 s,
trim_sweep 965 s, model 715 s and dac_step 589 s. The benches that did
not change took 1.7 to 2.0 times as much CPU on the day of 35d1f2c; the
model's kick run (benches/model_kick.sp), new since 2943d22, took 225 to 358 s
at each of tt, ss and ff, in the converter bench and in the model bench.
Every tool's time-out is doubled to 60 minutes (patience in
signoff/cisar.toml): the run of b33fb20, the same benches on the same
day, failed when the converter's first mismatch sample at ss passed 30
minutes.
The run of commit 6066560 had taken 1869 s; the tolerances and step
limits of four benches were then loosened where runs against tighter
settings showed no loss (doc/notes/signoff-run-time.md).

The project needs ngspice 45 with the kit's OSDI models, Verilator
(through `ngspice vlnggen`, and for the controller's testbench), Icarus
Verilog, the OpenROAD flow scripts with Yosys and OpenROAD (FLOW_HOME),
Magic, netgen, a Python with the klayout module and the kit's PCells
(PYTHON_EXE, or KLAYOUT_PYTHON), Python 3 with venv, and `signoff`, the
sign-off tool. `signoff run` judges every
row of the specification at every corner. Its last line is the verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, with its figure and reason.

## 4. Documents

doc/datasheet.md is the datasheet, generated by doc/datasheet.py from
the last sign-off run. doc/design_review.rst holds the review findings
with the runs that cover them, doc/crossings.rst the corner crossings,
and doc/notes/ one note for each design failure met, with its cause and
fix. The plots in doc/plots/ are written by the scripts beside them
from the records of a sign-off run, and
doc/plots/comparator_layout.png and doc/plots/cdac_half_layout.png by
layout/plot.py (`$PYTHON_EXE layout/plot.py build/layout/cdac_half.gds
doc/plots/cdac_half_layout.png`). verif/README.md
describes the controller's testbench and reset test, and flow/ holds
the controller's stock OpenROAD flow.
