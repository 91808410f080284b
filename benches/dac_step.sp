dac_step  charge redistribution of both DAC halves

* ------------------------------------------------------------------
* dac_step.sp  DAC bit steps, settling, power and park current
* ------------------------------------------------------------------


* Three conversions of 1 us each start at tstart. pd is high for the
* first 200 ns to read the park current. In every conversion reset is
* high in cycle 0 and bits 8 to 0 switch in cycles 5 to 13. The second
* conversion is measured, so that the first has set every node.
.param tcycle = 62.5n
.param tconv  = 1u
.param tstart = 250n
.param tedge  = 1n

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

vvdda  vdda_src  0  {vdd}
rvdda  vdda_src  vdda  1
rvss   vss       0     1

vvref  vref_src  0  {vref}
rvref  vref_src  vref  100
vvcm   vcm_src   0  {vref/2}
rvcm   vcm_src   vcm   100
rvrefn vrefn     0     100

* ------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------

* Each control is a pulse of period tconv, high for width from delay
* on, with edges of tedge. The edges carry a corner every quarter of
* tedge, so that the transient takes short steps there, where the
* switches' break-before-make loops regenerate, and steps of up to 1 ns
* elsewhere (see the run below).
.subckt dac_control out delay=0 width=1u
vout out 0 pwl(0 0 {tedge/4} {vdd/4} {tedge/2} {vdd/2} {3*tedge/4} {3*vdd/4} {tedge} {vdd}
+ {width} {vdd} {width + tedge/4} {3*vdd/4} {width + tedge/2} {vdd/2}
+ {width + 3*tedge/4} {vdd/4} {width + tedge} 0 {tconv} 0) r=0 td={delay}
.ends

vpd    pd_src    0  pwl(0 {vdd} 200n {vdd} {200n + tedge/4} {3*vdd/4} {200n + tedge/2} {vdd/2}
+                    {200n + 3*tedge/4} {vdd/4} {200n + tedge} 0)
rpd    pd_src    pd    1k
xreset reset_src dac_control delay={tstart} width={tcycle}
rreset reset_src reset 1k

* set rises in its bit cycle and falls with the next reset
xset8  set8_src  dac_control delay={tstart + 5*tcycle} width={tconv - 5*tcycle}
rset8  set8_src  set8  1k
xset7  set7_src  dac_control delay={tstart + 6*tcycle} width={tconv - 6*tcycle}
rset7  set7_src  set7  1k
xset6  set6_src  dac_control delay={tstart + 7*tcycle} width={tconv - 7*tcycle}
rset6  set6_src  set6  1k
xset5  set5_src  dac_control delay={tstart + 8*tcycle} width={tconv - 8*tcycle}
rset5  set5_src  set5  1k
xset4  set4_src  dac_control delay={tstart + 9*tcycle} width={tconv - 9*tcycle}
rset4  set4_src  set4  1k
xset3  set3_src  dac_control delay={tstart + 10*tcycle} width={tconv - 10*tcycle}
rset3  set3_src  set3  1k
xset2  set2_src  dac_control delay={tstart + 11*tcycle} width={tconv - 11*tcycle}
rset2  set2_src  set2  1k
xset1  set1_src  dac_control delay={tstart + 12*tcycle} width={tconv - 12*tcycle}
rset1  set1_src  set1  1k
xset0  set0_src  dac_control delay={tstart + 13*tcycle} width={tconv - 13*tcycle}
rset0  set0_src  set0  1k

* The P half converges from below (bit 8 to vrefn, the rest to vref)
* and the N half takes the inverse, as the top level wires it.
vdirp8 dirp8_src 0 0
rdirp8 dirp8_src dirp8 1k
vdirn8 dirn8_src 0 {vdd}
rdirn8 dirn8_src dirn8 1k
vdirp7 dirp7_src 0 {vdd}
rdirp7 dirp7_src dirp7 1k
vdirn7 dirn7_src 0 0
rdirn7 dirn7_src dirn7 1k
vdirp6 dirp6_src 0 {vdd}
rdirp6 dirp6_src dirp6 1k
vdirn6 dirn6_src 0 0
rdirn6 dirn6_src dirn6 1k
vdirp5 dirp5_src 0 {vdd}
rdirp5 dirp5_src dirp5 1k
vdirn5 dirn5_src 0 0
rdirn5 dirn5_src dirn5 1k
vdirp4 dirp4_src 0 {vdd}
rdirp4 dirp4_src dirp4 1k
vdirn4 dirn4_src 0 0
rdirn4 dirn4_src dirn4 1k
vdirp3 dirp3_src 0 {vdd}
rdirp3 dirp3_src dirp3 1k
vdirn3 dirn3_src 0 0
rdirn3 dirn3_src dirn3 1k
vdirp2 dirp2_src 0 {vdd}
rdirp2 dirp2_src dirp2 1k
vdirn2 dirn2_src 0 0
rdirn2 dirn2_src dirn2 1k
vdirp1 dirp1_src 0 {vdd}
rdirp1 dirp1_src dirp1 1k
vdirn1 dirn1_src 0 0
rdirn1 dirn1_src dirn1 1k
vdirp0 dirp0_src 0 {vdd}
rdirp0 dirp0_src dirp0 1k
vdirn0 dirn0_src 0 0
rdirn0 dirn0_src dirn0 1k

* ------------------------------------------------------------------
* DAC halves and their loads
* ------------------------------------------------------------------

xdacp  topp lsbp set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dirp8 dirp7 dirp6 dirp5 dirp4 dirp3 dirp2 dirp1 dirp0
+ reset pd vdda vss vref vcm vrefn cdac_half
xdacn  topn lsbn set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dirn8 dirn7 dirn6 dirn5 dirn4 dirn3 dirn2 dirn1 dirn0
+ reset pd vdda vss vref vcm vrefn cdac_half

* load estimates: comparator input and bootstrap switch junction. The
* extracted comparator takes 19 to 21 fF in reset, when the DAC steps.
ccompp topp 0 21f
cbootp topp 0 10f
ccompn topn 0 21f
cbootn topn 0 10f

* ------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------

.control
set num_threads=1
save v(topp) v(topn) v(vdda_src) v(vref_src) i(vvdda) i(vvref)
* Steps of up to 1 ns, and short ones on the controls' edges through
* their corners. A limit of 0.5 ns on every step had stopped on
* 'timestep too small' 0.4 ns into a set edge at ss_cold_high on the
* schematic DAC, where the break-before-make loops of the switches
* regenerate (note "Calibrate stop at a comparator decision"); a limit
* of 0.25 ns took twice the Newton iterations of this run for the same
* steps (note "Sign-off run time on 8 cores").
tran 0.1n 2.35u 0 1n

* charge drawn from vdda and vref, and the differential top plate, on
* a 0.1 ns grid
let q_vdda = -integ(i(vvdda))
let q_vref = -integ(i(vvref))
let vd = v(topp) - v(topn)
linearize vd q_vdda q_vref v(vdda_src) v(vref_src)
let grid = 0.1e-9
let supply = v(vdda_src)[0]
let reference = v(vref_src)[0]
let lsb = 0.9*2/1024
let ideal_lsb_mv = 1000*lsb

* bit steps of the second conversion
* The step is read 30 ns after the edge, and the settling error 25 ns
* after it against the value at the end of the cycle.
let step = vector(9)
let settle = vector(9)
let k = 8
while k >= 0
  let edge = 1250e-9 + (13 - k)*62.5e-9
  let v_before = vd[floor((edge - 1e-9)/grid + 0.5)]
  let v_check  = vd[floor((edge + 25e-9)/grid + 0.5)]
  let v_step   = vd[floor((edge + 30e-9)/grid + 0.5)]
  let v_final  = vd[floor((edge + 60e-9)/grid + 0.5)]
  let step[k] = 1000*abs(v_step - v_before)
  let settle[k] = abs(v_check - v_final)/lsb
  let k = k - 1
end

let step_mv_8 = step[8]
let step_mv_7 = step[7]
let step_mv_6 = step[6]
let step_mv_5 = step[5]
let step_mv_4 = step[4]
let step_mv_3 = step[3]
let step_mv_2 = step[2]
let step_mv_1 = step[1]
let step_mv_0 = step[0]
print step_mv_8 step_mv_7 step_mv_6 step_mv_5 step_mv_4
print step_mv_3 step_mv_2 step_mv_1 step_mv_0 ideal_lsb_mv

* attenuation Ctot/(Ctot + Cp), the MSB step against its ideal 450 mV
let attenuation = step_mv_8/450
let cp_pct = 100*(1/attenuation - 1)
print attenuation cp_pct

* The LSB segment with its termination must weigh one unit, the
* weight of bit 4.
let bridge_error_pct = 100*((step_mv_3 + step_mv_2 + step_mv_1 + step_mv_0)*16/15/step_mv_4 - 1)
print bridge_error_pct

let settle_error_lsb = maximum(settle)
print settle_error_lsb

* Power over one conversion, from just before the reset of conversion
* 2 falls to the same point of conversion 3.
let from = floor(1310e-9/grid + 0.5)
let to   = floor(2310e-9/grid + 0.5)
let drivers_uw = 1e6*supply*(q_vdda[to] - q_vdda[from])/1e-6
let vref_uw = 1e6*reference*(q_vref[to] - q_vref[from])/1e-6
print drivers_uw vref_uw

* park current, pd high from time zero
let from = floor(100e-9/grid + 0.5)
let to   = floor(190e-9/grid + 0.5)
let pd_current_na = 1e9*(q_vdda[to] - q_vdda[from])/90e-9
print pd_current_na

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
