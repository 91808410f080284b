DAC bit weights on the loaded top plates, a block run of the model
* ------------------------------------------------------------------
* model_dac.sp  DAC bit weights with switch and comparator loads
* ------------------------------------------------------------------


* Both halves carry their real top-plate loads: a held bootstrap
* switch and the comparator. Reset is high in cycle 0. Bit 8 switches
* in cycle 2, the comparator is strobed once in cycle 3, cycle 4 is
* quiet, and bits 7 to 0 switch in cycles 5 to 12. Each top plate is
* read 0.5 ns before the strobe time of its cycle, where the comparator
* reads it in a conversion, so reads 3 and 4 hold the one strobe's
* kickback.
.param period    = 62.5n
.param edge      = 1n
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

* ------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------

rpd    vss  pd  100

vreset reset_src 0  pwl(0 {vdd} {period} {vdd} {period + edge} 0)
rreset reset_src reset 1k

vset8  set8_src  0  pwl(0 0 {2*period}  0 {2*period + edge}  {vdd})
rset8  set8_src  set8  1k
vset7  set7_src  0  pwl(0 0 {5*period}  0 {5*period + edge}  {vdd})
rset7  set7_src  set7  1k
vset6  set6_src  0  pwl(0 0 {6*period}  0 {6*period + edge}  {vdd})
rset6  set6_src  set6  1k
vset5  set5_src  0  pwl(0 0 {7*period}  0 {7*period + edge}  {vdd})
rset5  set5_src  set5  1k
vset4  set4_src  0  pwl(0 0 {8*period}  0 {8*period + edge}  {vdd})
rset4  set4_src  set4  1k
vset3  set3_src  0  pwl(0 0 {9*period}  0 {9*period + edge}  {vdd})
rset3  set3_src  set3  1k
vset2  set2_src  0  pwl(0 0 {10*period} 0 {10*period + edge} {vdd})
rset2  set2_src  set2  1k
vset1  set1_src  0  pwl(0 0 {11*period} 0 {11*period + edge} {vdd})
rset1  set1_src  set1  1k
vset0  set0_src  0  pwl(0 0 {12*period} 0 {12*period + edge} {vdd})
rset0  set0_src  set0  1k

* The P half takes bit 8 to vrefn and the rest to vref, so the
* residue converges from below. The N half takes the inverse.
vdir_low   dir_low   0  0
vdir_high  dir_high  0  {vdd}

* one strobe, in the quiet cycle 3, with the residue far from the trip
* point
vstrobe   strobe_src  0  pwl(0 0 {3.5*period} 0 {3.5*period + edge} {vdd} {4*period - edge} {vdd} {4*period} 0)
rstrobe   strobe_src  strobe  100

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
rcal      vss    cal  100

* ------------------------------------------------------------------
* DAC halves
* ------------------------------------------------------------------

xdacp  topp lsbp set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir_low dir_high dir_high dir_high dir_high dir_high dir_high dir_high dir_high
+ reset pd vdda vss vref vcm vrefn cdac_half
xdacn  topn lsbn set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir_high dir_low dir_low dir_low dir_low dir_low dir_low dir_low dir_low
+ reset pd vdda vss vref vcm vrefn cdac_half

* ------------------------------------------------------------------
* Top-plate loads
* ------------------------------------------------------------------

* sampling switches held open, inputs at vcm through the source impedance
rinp      vcm    vinp  200
rinn      vcm    vinn  200
xsample_p vinp   topp  vcm  vss  pd  vdda  vss  bootstrap_switch
xsample_n vinn   topn  vcm  vss  pd  vdda  vss  bootstrap_switch

xcompare  topp topn strobe cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 pd vdda vss comparator
cloadp    outp   0  20f
cloadn    outn   0  20f

* A current tolerance of 10 pA in place of 1 pA. With 1 pA the run
* stopped on 'timestep too small' at tt_cold and ff_passive_wcs, 0.3 ns
* into the edge of a set input, with the node capacitance in place.
.option abstol=1e-11


* The output SR latch holds its last decision through every reset, so
* it has no state of its own at the operating point, and a mismatch
* draw at ss, 1.32 V, -40 C failed every operating-point method there.
* It starts with outp low, as after power-down.
.nodeset v(outp)=0 v(outn)={vdd}
.control
set num_threads=1
save v(topp) v(topn)
* Steps of up to 0.5 ns. With 1 ns, and trtol 1, ngspice stopped on
* 'timestep too small' 0.4 ns into the set edge of bit 3 at tt, where
* the break-before-make loops of the DAC switches regenerate (note
* "Calibrate stop at a comparator decision").
tran 1n 812.5n 0 0.5n

* ------------------------------------------------------------------
* Top plates before each strobe
* ------------------------------------------------------------------

let index = 1
while index <= 12
  let read_at = 62.5e-9 * index + 31.25e-9 - 0.5e-9
  meas tran top_p find v(topp) at=$&read_at
  meas tran top_n find v(topn) at=$&read_at
  let top_p_uv = top_p * 1e6
  let top_n_uv = top_n * 1e6
  echo top_read $&index $&top_p_uv $&top_n_uv
  let index = index + 1
end

* CPU seconds of the analyses
rusage time
.endc

.end
