cisar power-down entry, park levels and current testbench
* ------------------------------------------------------------------
* powerdown.sp  pd raised mid-conversion, then the parked macro
* ------------------------------------------------------------------

.include $ROOT/circuits/cisar.sp

.model cisar_controller d_cosim simulation="$ROOT/build/cosim/cisar_cosim.so"

.param period = 62.5n
.param edge   = 1n

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

vvdda   vdda_src  0  {vdd}
rvdda   vdda_src  vdda  1
vvddd   vddd_src  0  {vddd}
rvddd   vddd_src  vddd  1
rvss    vss  0  1

vvref   vref_src  0  {vref}
rvref   vref_src  vref  100
vvcm    vcm_src   0  {vref / 2}
rvcm    vcm_src   vcm   100
rvrefn  vrefn     0     100

* ------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------

* The macro starts parked, pd high until 50 ns, because with pd and
* reset both low the DAC plates float and at -40 C no operating point
* is found. rst_n is released at 100 ns with pd low, the clock running.
* The trim ends near 2 us and the first conversion starts. pd rises at 2600 ns,
* in its bit cycles, while the clock keeps running, and the clock stops
* 4 cycles later. The park levels are read 1 us after the clock stops,
* then the current is averaged over the next 0.5 us.
.param trelease = 100n
.param tpd      = 2600n
* 46 pulses: the last of them, from 2812.5 ns, is the fourth rising edge after pd
vclk    clk_src  0  pulse(0 {vddd} 0 {edge} {edge} {period/2 - edge} {period} 46)
rclk    clk_src  clk  100
vpd     pd_src   0  pwl(0 {vddd} 50n {vddd} {50n + edge} 0 {tpd} 0 {tpd + edge} {vddd})
rpd     pd_src   pd   100
vrst    rst_src  0  pwl(0 0 {trelease} 0 {trelease + edge} {vddd})
rrst    rst_src  rst_n  100

* mid-scale plus a quarter of full scale, so the plates move
vinp_src  inp_src  0  {vref / 2 + vref / 4}
vinn_src  inn_src  0  {vref / 2 - vref / 4}
rinp  inp_src  vinp  200
rinn  inn_src  vinn  200

* ------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------

xdut  vinp vinn vref vcm vrefn vdda vss vddd clk rst_n pd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid cal_done trim5 trim4 trim3 trim2 trim1 trim0  cisar

* pin loads
cdata9  data9  0  10f
cdata8  data8  0  10f
cdata7  data7  0  10f
cdata6  data6  0  10f
cdata5  data5  0  10f
cdata4  data4  0  10f
cdata3  data3  0  10f
cdata2  data2  0  10f
cdata1  data1  0  10f
cdata0  data0  0  10f
cvalid  valid  0  10f
ccal    cal_done  0  10f
ctrim5  trim5  0  10f
ctrim4  trim4  0  10f
ctrim3  trim3  0  10f
ctrim2  trim2  0  10f
ctrim1  trim1  0  10f
ctrim0  trim0  0  10f

.control
set num_threads=1
save v(pd) v(clk) v(vdda) i(vvdda) i(vvref)
+ v(xdut.xdac_p.bot8) v(xdut.xdac_p.bot0) v(xdut.xdac_n.bot8) v(xdut.xdac_n.bot0)
+ v(xdut.topp) v(xdut.topn) v(xdut.lsbp) v(xdut.lsbn)
+ v(xdut.xsample_p.gate) v(xdut.xsample_n.gate) v(xdut.strobe)
+ v(xdut.xcompare.evaluate) v(xdut.outp) v(xdut.outn) v(xdut.park)
* tpd, 4 cycles, 1.5 us; the step limit is the converter bench's
tran 0.25n 4350n 0 1n

* ------------------------------------------------------------------
* Park levels, 1 us after the clock stops
* ------------------------------------------------------------------

* The bottom and top plates sit at vcm, the sampling switches' gates at
* vss, the strobe and the comparator's evaluate and outputs at vss.
let read_at = 3850n
meas tran park_v       find v(xdut.park) at=$&read_at
meas tran bottom_p8_v  find v(xdut.xdac_p.bot8) at=$&read_at
meas tran bottom_p0_v  find v(xdut.xdac_p.bot0) at=$&read_at
meas tran bottom_n8_v  find v(xdut.xdac_n.bot8) at=$&read_at
meas tran bottom_n0_v  find v(xdut.xdac_n.bot0) at=$&read_at
meas tran top_p_v      find v(xdut.topp) at=$&read_at
meas tran top_n_v      find v(xdut.topn) at=$&read_at
meas tran lsb_top_p_v  find v(xdut.lsbp) at=$&read_at
meas tran lsb_top_n_v  find v(xdut.lsbn) at=$&read_at
meas tran gate_p_v     find v(xdut.xsample_p.gate) at=$&read_at
meas tran gate_n_v     find v(xdut.xsample_n.gate) at=$&read_at
meas tran strobe_v     find v(xdut.strobe) at=$&read_at
meas tran evaluate_v   find v(xdut.xcompare.evaluate) at=$&read_at
meas tran outp_v       find v(xdut.outp) at=$&read_at
meas tran outn_v       find v(xdut.outn) at=$&read_at
meas tran clock_v      find v(clk) at=$&read_at

* ------------------------------------------------------------------
* Current, parked with the clock stopped
* ------------------------------------------------------------------

meas tran supply_current    avg i(vvdda) from=3850n to=4350n
meas tran reference_current avg i(vvref) from=3850n to=4350n
let analog_current_ua    = -supply_current * 1e6
let reference_current_ua = -reference_current * 1e6
print analog_current_ua reference_current_ua

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
