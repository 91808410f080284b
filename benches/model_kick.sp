strobe kick on the comparator's input by DAC state, a block run of the model
* ------------------------------------------------------------------
* model_kick.sp  offset that the strobe's kick adds, by DAC state
* ------------------------------------------------------------------

* Each strobe pulls both top plates down by about 12 mV. The kick's
* charge returns through the DAC's bit switches, and the paths to vref,
* vcm and vrefn differ, so while the preamp integrates the plates also
* move apart by an amount that follows which capacitors sit on which
* reference. That adds to the residue at each decision.
*
* Both halves, their held sampling switches and the comparator run two
* fixed decision paths at the converter's timing: a quiet decision with
* every bit at vcm, then one bit a cycle from bit 8 to bit 4 with a
* strobe after each, as the controller does. Ideal sources hold the
* residue that the plates carry 2 to 0.5 ns before each strobe and take
* it off the comparator's inputs, so every strobe sees the kick alone
* and the comparator stays in its linear range. The offset that the
* strobe adds is read from the gain stage, where the decision has been
* integrated: the difference of gain_a and gain_b as their mean rises
* through a quarter of vdda, over its value at a quiet decision,
* divided by its change for +-1 mV at the input. Bits 3 to 0 are left
* at vcm: a run of every bit at ff, 1.08 V, 125 C found their offsets
* under 0.04 mV (note "Model codes 2 LSB off at ff, 1.08 V, 125 C").

.param period    = 62.5n
.param trim_code = 32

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

rpd    vss  pd   100
rcal   vss  cal  100

* ------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------

* Cycle 0 resets the plates. Cycles 1 and 2 are quiet decisions at +1
* and -1 mV. Paths 1 and 2 start at cycles 3 and 10: cycle start + 0 is
* the quiet decision, bit b switches at the start of cycle start + 9 - b
* and is decided on in that cycle's strobe, and at start + 6 every bit
* returns to vcm and reset rises for the cycle. The comparator is
* strobed in the low half of each of these cycles but the reset cycles,
* and the run ends 10 ns into the last strobe.

vreset reset_src 0 pwl(0 {vdd} {period} {vdd} {period + 0.2n} 0
+   {9*period} 0 {9*period + 0.2n} {vdd} {10*period} {vdd} {10*period + 0.2n} 0)
xbuf_reset  reset_src  reset  reset_b  vdda  vss  ctrl_buffer
creset      reset  vss  15f

* strobe: high in the clock's low half while enabled, through the
* controller's buffer. enable changes while the clock is high.
vclock_low  clock_low  0  pulse(0 {vddd} {0.5*period} 0.2n 0.2n {period/2 - 0.2n} {period})
venable     enable     0  pwl(0 0 {period} 0 {period + 0.2n} 1 {9*period} 1 {9*period + 0.2n} 0
+                               {10*period} 0 {10*period + 0.2n} 1)
bstrobe     strobe_src 0  v = v(clock_low) * v(enable)
xbuf_strobe  strobe_src  strobe  strobe_b  vdda  vss  ctrl_buffer
cstrobe      strobe  vss  5f

* set of bit b: high from the start of cycle start + 9 - b to start + 6
* of each path, 0.5 ns after the clock edge as from the controller
vset8 set8_src 0 pulse(0 {vddd} {4*period + 0.5n} 0.2n 0.2n {5*period - 0.2n} {7*period})
vset7 set7_src 0 pulse(0 {vddd} {5*period + 0.5n} 0.2n 0.2n {4*period - 0.2n} {7*period})
vset6 set6_src 0 pulse(0 {vddd} {6*period + 0.5n} 0.2n 0.2n {3*period - 0.2n} {7*period})
vset5 set5_src 0 pulse(0 {vddd} {7*period + 0.5n} 0.2n 0.2n {2*period - 0.2n} {7*period})
vset4 set4_src 0 pulse(0 {vddd} {8*period + 0.5n} 0.2n 0.2n {period - 0.2n}   {7*period})
vset3 set3_src 0 0
vset2 set2_src 0 0
vset1 set1_src 0 0
vset0 set0_src 0 0

* dir of bit b: high sends the P capacitor to vref and the N one to
* vrefn. Path 1 sends every bit that way, path 2 alternates from bit 8,
* so that each bit is decided on once with its neighbours the same way
* and once the other way. dir changes in the reset cycle of path 1.
.param turn = {9*period + 26.5n}
vdir8 dir8_src 0 {vddd}
vdir7 dir7_src 0 pwl(0 {vddd} {turn} {vddd} {turn + 0.2n} 0)
vdir6 dir6_src 0 {vddd}
vdir5 dir5_src 0 pwl(0 {vddd} {turn} {vddd} {turn + 0.2n} 0)
vdir4 dir4_src 0 {vddd}
vdir3 dir3_src 0 0
vdir2 dir2_src 0 0
vdir1 dir1_src 0 0
vdir0 dir0_src 0 0

* ------------------------------------------------------------------
* Drivers on vdda, with the route estimates of the top level
* ------------------------------------------------------------------

xbuf_set8  set8_src  set8  set_b8  vdda  vss  ctrl_buffer
xbuf_set7  set7_src  set7  set_b7  vdda  vss  ctrl_buffer
xbuf_set6  set6_src  set6  set_b6  vdda  vss  ctrl_buffer
xbuf_set5  set5_src  set5  set_b5  vdda  vss  ctrl_buffer
xbuf_set4  set4_src  set4  set_b4  vdda  vss  ctrl_buffer
xbuf_set3  set3_src  set3  set_b3  vdda  vss  ctrl_buffer
xbuf_set2  set2_src  set2  set_b2  vdda  vss  ctrl_buffer
xbuf_set1  set1_src  set1  set_b1  vdda  vss  ctrl_buffer
xbuf_set0  set0_src  set0  set_b0  vdda  vss  ctrl_buffer
xbuf_dir8  dir8_src  dir8  dir_b8  vdda  vss  ctrl_buffer
xbuf_dir7  dir7_src  dir7  dir_b7  vdda  vss  ctrl_buffer
xbuf_dir6  dir6_src  dir6  dir_b6  vdda  vss  ctrl_buffer
xbuf_dir5  dir5_src  dir5  dir_b5  vdda  vss  ctrl_buffer
xbuf_dir4  dir4_src  dir4  dir_b4  vdda  vss  ctrl_buffer
xbuf_dir3  dir3_src  dir3  dir_b3  vdda  vss  ctrl_buffer
xbuf_dir2  dir2_src  dir2  dir_b2  vdda  vss  ctrl_buffer
xbuf_dir1  dir1_src  dir1  dir_b1  vdda  vss  ctrl_buffer
xbuf_dir0  dir0_src  dir0  dir_b0  vdda  vss  ctrl_buffer
cset8  set8  vss  10f
cset7  set7  vss  10f
cset6  set6  vss  10f
cset5  set5  vss  10f
cset4  set4  vss  10f
cset3  set3  vss  10f
cset2  set2  vss  10f
cset1  set1  vss  10f
cset0  set0  vss  10f

* ------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------

.param bit5 = {floor(trim_code / 32) - 2 * floor(trim_code / 64)}
.param bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
.param bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0 = {trim_code - 2 * floor(trim_code / 2)}

vtrim5    trim5  0  {vdd * bit5}
vtrim4    trim4  0  {vdd * bit4}
vtrim3    trim3  0  {vdd * bit3}
vtrim2    trim2  0  {vdd * bit2}
vtrim1    trim1  0  {vdd * bit1}
vtrim0    trim0  0  {vdd * bit0}

* ------------------------------------------------------------------
* DAC halves and their held sampling switches
* ------------------------------------------------------------------

xdacp  topp lsbp set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0
+ reset pd vdda vss vref vcm vrefn cdac_half
xdacn  topn lsbn set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir_b8 dir_b7 dir_b6 dir_b5 dir_b4 dir_b3 dir_b2 dir_b1 dir_b0
+ reset pd vdda vss vref vcm vrefn cdac_half

rinp      vcm    vinp  200
rinn      vcm    vinn  200
xsample_p vinp   topp  vcm  vss  pd  vdda  vss  bootstrap_switch
xsample_n vinn   topn  vcm  vss  pd  vdda  vss  bootstrap_switch

* ------------------------------------------------------------------
* Residue hold and the comparator
* ------------------------------------------------------------------

* held follows the plates' difference with a 0.1 ns time constant
* while window is 1, from 2 to 0.5 ns before each strobe, and keeps it
* through the strobe. step is the known input of cycles 1 and 2.
vwindow   window  0  pulse(0 1 {1.5*period - 2n} 50p 50p 1.45n {period})
cheld     held    0  1p
rheld     held    0  1e12   $ DC path only
bheld     0       held  i = 1e-2 * (v(topp) - v(topn) - v(held)) * v(window)
vstep     step    0  pwl(0 1m {2*period} 1m {2*period + 0.1n} -1m {3*period} -1m {3*period + 0.1n} 0)

* ideal sources in series pass the kick's current unchanged
bshift_p  inp  topp  v = 0.5 * (v(step) - v(held))
bshift_n  inn  topn  v = -0.5 * (v(step) - v(held))

xcompare  inp inn strobe cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 pd vdda vss comparator
cloadp    outp   0  20f
cloadn    outn   0  20f

.csparam supply = {vdd}
.csparam cycle  = {period}
.csparam stop   = {15.5*period + 10n}

* A current tolerance of 10 pA, as in the DAC run. A relative
* tolerance of 3e-4 and steps of up to 1 ns moved the fitted offsets by
* under 0.03 mV against 1e-4 and 0.5 ns at ff, 1.08 V, 125 C, with 29 %
* less CPU.
.option abstol=1e-11
.options reltol=3e-4

* The output SR latch holds its last decision through every reset, so
* it has no state of its own at the operating point. It starts with
* outp low, as after power-down.
.nodeset v(outp)=0 v(outn)={vdd}
.control
set num_threads=1
save v(xcompare.gain_a) v(xcompare.gain_b)
tran 1n $&stop 0 1n

* ------------------------------------------------------------------
* Gain-stage difference at each read strobe
* ------------------------------------------------------------------

let gain_mean = (v(xcompare.gain_a) + v(xcompare.gain_b)) / 2
let gain_diff = v(xcompare.gain_a) - v(xcompare.gain_b)
let level = supply / 4
* cycles 1 and 2, then cycles 0 to 5 of each path
let reads = vector(14)
let reads[0] = 1
let reads[1] = 2
let index = 0
while index < 12
  let reads[index + 2] = 3 + 7 * floor(index / 6) + index - 6 * floor(index / 6)
  let index = index + 1
end

let index = 0
while index < 14
  let strobe_at = (reads[index] + 0.5) * cycle
  let strobe_end = strobe_at + cycle / 2
  meas tran diff_now find gain_diff when gain_mean=$&level rise=1 from=$&strobe_at to=$&strobe_end
  let diff_uv = diff_now * 1e6
  let read_cycle = reads[index]
  echo kick_read $&read_cycle $&diff_uv
  let index = index + 1
end

* CPU seconds of the analyses
rusage time
.endc

.end
