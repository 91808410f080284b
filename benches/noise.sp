comparator input-referred noise estimate testbench
* ------------------------------------------------------------------
* noise.sp  comparator noise from .noise at the integration point
* ------------------------------------------------------------------

* An estimate, not a periodic noise analysis. The preamp integrates
* the input pair's current on its output nodes until the gain stage
* takes over. Over an integration time T the pair's noise reaches the
* decision with a noise bandwidth of 1 / (2 T), the same as the signal
* sees. So:
*   1. a transient of the whole comparator at the mid trim code with
*      both inputs at vcm measures T, from the strobe edge to the gain
*      stage reaching 10 % of vdda, and the preamp level at T / 2;
*   2. .noise of the input pair alone, with its drains held at that
*      level, gives the input-referred density, integrated from 1 kHz
*      to 1 / (2 T).
* Left out: the reset noise of the preamp nodes, the gain stage and the
* latch, each divided by the preamp's gain, and noise below 1 kHz,
* which the wake trim takes out as offset.
* The transient runs the extracted comparator, whose wiring lengthens
* T. The pair of step 2 is the schematic's (comparator_pair), because
* the extracted netlist is flat and its pair cannot be held alone.

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vsupply   supply   0  {vdd}
rsupply   supply   vdda  1
vground   vss      0  0
vhigh     high     0  {vdd}

* ------------------------------------------------------------------
* Comparator at code 32, both inputs at vcm
* ------------------------------------------------------------------

vstrobe   strobe_drive  0  pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n 3)
rstrobe   strobe_drive  strobe  100
rpd       vss      pd  100
rtrim5    high     trim5  100
rtrim4    vss      trim4  100
rtrim3    vss      trim3  100
rtrim2    vss      trim2  100
rtrim1    vss      trim1  100
rtrim0    vss      trim0  100
rcal      vss      cal    100

vcm       cm       0  {vref / 2}
rsourcep  cm       inp  100
rsourcen  cm       inn  100
cdacp     inp      0  1.3p
cdacn     inn      0  1.3p

xcomparator inp inn strobe cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 pd vdda vss comparator
cloadp    outp     0  20f
cloadn    outn     0  20f

* ------------------------------------------------------------------
* Input pair held at the integration point
* ------------------------------------------------------------------

* The drain sources are set from the transient before .noise runs.
* fsense_a and fsense_b copy the drain currents into rsense, so
* v(sense) is their difference in volts per ampere. rsense itself is
* kept noiseless: its noise over a gain of gm times 1 ohm would swamp
* the pair's.
vnoise_in noise_in 0  dc {vref / 2} ac 1
vnoise_cm noise_cm 0  {vref / 2}
vnoise_ev noise_ev 0  {vdd}
vhold_a   hold_a   0  {vdd}
vhold_b   hold_b   0  {vdd}
xpair     noise_in noise_cm noise_ev hold_a hold_b vss comparator_pair
fsense_a  0        sense  vhold_a  1
fsense_b  sense    0      vhold_b  1
rsense    sense    0      1  noisy=0


* The output SR latch holds its last decision through every reset, so
* it has no state of its own at the operating point, and a mismatch
* draw at ss, 1.32 V, -40 C failed every operating-point method there.
* It starts with outp low, as after power-down.
.nodeset v(outp)=0 v(outn)={vdd}
.control
set num_threads=1
save v(strobe) v(xcomparator.preamp_a) v(xcomparator.preamp_b) v(xcomparator.gain_a) v(xcomparator.gain_b) v(vdda)

* ------------------------------------------------------------------
* Integration time and level
* ------------------------------------------------------------------

tran 0.02n 220n
meas tran supply_v find v(vdda) at=150n
let half_v = 0.5 * supply_v
let gain_start_v = 0.1 * supply_v
meas tran strobe_at when v(strobe)=$&half_v rise=3
meas tran gain_a_at when v(xcomparator.gain_a)=$&gain_start_v rise=1 td=150n
meas tran gain_b_at when v(xcomparator.gain_b)=$&gain_start_v rise=1 td=150n
let end_at = gain_a_at
if gain_b_at lt end_at
  let end_at = gain_b_at
end
let integration_ns = (end_at - strobe_at) * 1e9
let mid_at = strobe_at + 0.5 * (end_at - strobe_at)
meas tran hold_level find v(xcomparator.preamp_a) at=$&mid_at
print integration_ns hold_level

* ------------------------------------------------------------------
* Input-referred noise over 1 kHz to 1 / (2 T)
* ------------------------------------------------------------------

* the transient's save list would leave .noise with nothing to write
delete all
alter vhold_a dc = hold_level
alter vhold_b dc = hold_level
let band_hz = 1 / (2 * integration_ns * 1e-9)
let band_mhz = band_hz / 1e6
print band_mhz
noise v(sense) vnoise_in dec 40 1k $&band_hz
setplot noise2
let input_noise_mv = inoise_total * 1000
print input_noise_mv

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
