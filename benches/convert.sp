cisar whole-converter wake, calibration and DC conversion testbench
* ------------------------------------------------------------------
* convert.sp  whole converter wake, DC codes and trip points
* ------------------------------------------------------------------

.include $ROOT/circuits/cisar.sp

* The controller is compiled by make into build/cosim, here inside the
* probe of benches/convert_probe.v, which passes its outputs through
* until rst_n falls after the trim.
.model cisar_controller d_cosim simulation="$ROOT/build/cosim/probe/convert_probe.so"

.param period = 62.5n
.param edge   = 1n
.param lsb    = {2 * vref / 1024}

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

* The macro starts parked: pd high, rst_n low, the clock stopped and
* both bootstrap capacitors empty. The clock starts at 100 ns, pd falls
* at 200 ns and rst_n is released at 250 ns with pd low. Wake and trim
* end near 2.15 us and the five conversions give valid at 3037.5 ns
* plus whole microseconds; the wake is timed from the fall of pd.
* rst_n falls 40 ns after the fifth valid, and the probe starts on the
* next rising clock edge.
.param tclock   = 100n
.param tpd      = 200n
.param trelease = 250n
.param tvalid   = 3037.5n
.param tlower   = {tvalid + 4040n}
.param tprobe1  = {tvalid + 4062.5n}
.param tprobe2  = {tprobe1 + 11 * period}

vclk    clk_src  0  pulse(0 {vddd} {tclock} {edge} {edge} {period/2 - edge} {period})
rclk    clk_src  clk  100
vpd     pd_src   0  pwl(0 {vddd} {tpd} {vddd} {tpd + edge} 0)
rpd     pd_src   pd   100
vrst    rst_src  0  pwl(0 0 {trelease} 0 {trelease + edge} {vddd} {tlower} {vddd} {tlower + edge} 0)
rrst    rst_src  rst_n  100

* ------------------------------------------------------------------
* Input
* ------------------------------------------------------------------

* Centres of codes 64, 288, 512, 736 and 960. Each level changes 100 ns
* after a valid, in hold. The input goes to zero as rst_n falls, and
* the probe adds its own input in series.
.param step1 = {tvalid + 100n}
.param step2 = {tvalid + 1100n}
.param step3 = {tvalid + 2100n}
.param step4 = {tvalid + 3100n}
.param diff1 = {(64  - 511.5) * lsb}
.param diff2 = {(288 - 511.5) * lsb}
.param diff3 = {(512 - 511.5) * lsb}
.param diff4 = {(736 - 511.5) * lsb}
.param diff5 = {(960 - 511.5) * lsb}

vinp_src  inp_src  0  pwl(0 {vref/2 + diff1/2}
+   {step1} {vref/2 + diff1/2} {step1 + edge} {vref/2 + diff2/2}
+   {step2} {vref/2 + diff2/2} {step2 + edge} {vref/2 + diff3/2}
+   {step3} {vref/2 + diff3/2} {step3 + edge} {vref/2 + diff4/2}
+   {step4} {vref/2 + diff4/2} {step4 + edge} {vref/2 + diff5/2}
+   {tlower} {vref/2 + diff5/2} {tlower + edge} {vref/2})
vinn_src  inn_src  0  pwl(0 {vref/2 - diff1/2}
+   {step1} {vref/2 - diff1/2} {step1 + edge} {vref/2 - diff2/2}
+   {step2} {vref/2 - diff2/2} {step2 + edge} {vref/2 - diff3/2}
+   {step3} {vref/2 - diff3/2} {step3 + edge} {vref/2 - diff4/2}
+   {step4} {vref/2 - diff4/2} {step4 + edge} {vref/2 - diff5/2}
+   {tlower} {vref/2 - diff5/2} {tlower + edge} {vref/2})
bprobep  inp_probe  inp_src  v = 0.5 * v(acc)
bproben  inn_probe  inn_src  v = -0.5 * v(acc)
rinp  inp_probe  vinp  200
rinn  inn_probe  vinn  200

* ------------------------------------------------------------------
* Trip-point probes
* ------------------------------------------------------------------

* probe is 1 through the probe at trim code 32 and 2 through the one at
* code 48. Each has a quiet cycle, then ten strobes that end on the
* rising clock edges 2 to 11 cycles after its start. A 1 ns window 4 ns
* after each edge moves acc by first / 2^j after strobe j, down when
* outp is high and up when it is low, for a reach of 64 mV and a last
* step of 62 uV. acc is cleared 10 ns into each probe, after the last
* move of the one before.
.param first = 32m

* The probes feed only the mismatch samples' row, so convert.py sets
* probes to 0 for a nominal run, which then ends 100 ns after the fifth
* valid.
.param probes = 1
.csparam tstop = {probes > 0.5 ? tprobe2 + 11 * period + 10n : tvalid + 4102.5n}

vprobe   probe   0  pwl(0 0 {tprobe1 + 8n} 0 {tprobe1 + 8.1n} 1 {tprobe2 + 8n} 1 {tprobe2 + 8.1n} 2)
bstep    step    0  v = v(probe) > 1.5 ? (time > {tprobe2 + 2 * period} ? {first} * pow(0.5, floor((time - {tprobe2}) / {period}) - 2) : 0) :
+                       v(probe) > 0.5 ? (time > {tprobe1 + 2 * period} ? {first} * pow(0.5, floor((time - {tprobe1}) / {period}) - 2) : 0) : 0
vwindow  window  0  pulse(0 1 {tprobe1 + 4n} 0.1n 0.1n 0.9n {period})
vclear   clear   0  pwl(0 0 {tprobe1 + 10n} 0 {tprobe1 + 10.1n} 1 {tprobe1 + 20.1n} 1 {tprobe1 + 20.2n} 0
+                       {tprobe2 + 10n} 0 {tprobe2 + 10.1n} 1 {tprobe2 + 20.1n} 1 {tprobe2 + 20.2n} 0)
cacc     acc     0  1n
racc     acc     0  1e12   $ DC path only: a time constant of 1000 s
bmove    0       acc  i = 1n / 1n * v(window) * v(step) * (1 - 2 * u(v(xdut.outp) - 0.5 * v(vdda)))
bclear   acc     0    i = 1n / 0.1n * v(clear) * v(acc)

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

* Both bootstrap capacitors start empty, as after a long power-down.
.ic v(xdut.xsample_p.boot_top)=0 v(xdut.xsample_p.boot_bottom)=0
+   v(xdut.xsample_n.boot_top)=0 v(xdut.xsample_n.boot_bottom)=0

* This run takes a relative tolerance of 5e-4 over the header's 1e-4.
* 3e-4 gave the same codes, trim code and model codes as 1e-4 with 21 %
* less CPU (note "Converter run time on the drawn DAC"); 5e-4 then gave
* the same codes and trim codes in the seven runs of CI, trip points
* within 12 uV and analog power within 0.5 %, with 10 % fewer Newton
* iterations. 1e-3 stopped a mismatch sample at ss on 'timestep too
* small' (note "Sign-off run time on 8 cores").
.options reltol=5e-4

.control
set num_threads=1
save v(clk) v(pd) v(rst_n) v(vinp) v(vinn) v(vdda) v(vddd) v(vref_src)
+ v(xdut.track) v(xdut.strobe) v(xdut.outp) v(xdut.outn) v(xdut.topp) v(xdut.topn)
+ v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4)
+ v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0) i(vvdda) i(vvref) v(vdda_src) v(acc) v(probe)
* past the last probe's last move, 4 ns after tprobe2 + 11 periods, or
* 100 ns after the fifth valid; internal steps up to 1 ns
tran 0.25n $&tstop 0 1n

* Pins are read against half of vddd. The record goes out on a 0.25 ns
* grid for the measurement script.
let half = v(vddd) / 2
let code = (v(data9) gt half) * 512 + (v(data8) gt half) * 256
+ + (v(data7) gt half) * 128 + (v(data6) gt half) * 64 + (v(data5) gt half) * 32
+ + (v(data4) gt half) * 16 + (v(data3) gt half) * 8 + (v(data2) gt half) * 4
+ + (v(data1) gt half) * 2 + (v(data0) gt half)
let trim_code = (v(trim5) gt half) * 32 + (v(trim4) gt half) * 16
+ + (v(trim3) gt half) * 8 + (v(trim2) gt half) * 4 + (v(trim1) gt half) * 2
+ + (v(trim0) gt half)
let clock = v(clk)
let power_down = v(pd)
let reset_n = v(rst_n)
let vddd_pin = v(vddd)
let vdda_source = v(vdda_src)
let vref_source = v(vref_src)
let track = v(xdut.track)
let strobe = v(xdut.strobe)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let valid = v(valid)
let cal_done = v(cal_done)
let vdiff = v(vinp) - v(vinn)
let residue = v(xdut.topp) - v(xdut.topn)
let supply_current = -i(vvdda)
let reference_current = -i(vvref)
let probe = v(probe)
let probe_input = v(acc)
linearize clock power_down reset_n vddd_pin vdda_source vref_source track strobe
+ outp outn valid cal_done code trim_code vdiff residue supply_current reference_current
+ probe probe_input
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat clock power_down reset_n vddd_pin vdda_source vref_source track
+ strobe outp outn valid cal_done code trim_code vdiff residue supply_current
+ reference_current probe probe_input

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
