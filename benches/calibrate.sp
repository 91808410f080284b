comparator wake trim and trip point testbench
* ------------------------------------------------------------------
* calibrate.sp  controller's trim search, then the trip point probed
* ------------------------------------------------------------------

* One transient a mismatch sample. The controller wakes from rst_n
* with pd low and runs its trim search on the comparator with both
* inputs at vcm through the DAC's impedance. Once cal_done is up, the
* bench takes the strobe and finds the trip point by successive
* approximation, first at the code the search reached, then at the
* mid code 32. The post script reads the record.

.model cisar_controller d_cosim simulation="$ROOT/build/cosim/cisar_cosim.so"

.param period = 62.5n
.param edge   = 1n
.param trelease = 100n
* The search ends 1.9 us after release; the post script checks that
* cal_done is up before probe 1.
.param tprobe1  = 2125n
.param tprobe2  = {tprobe1 + 8 * period}
.param tstop    = {tprobe2 + 10 * period}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vvdda     vdda_src  0  {vdd}
rvdda     vdda_src  vdda  1
rvss      vss      0  1   $ supply return, as in the converter bench
vhigh     high     0  {vdd}
vlevel    level    0  {vddd}   $ the controller's logic level, read by .control

* ------------------------------------------------------------------
* Controller pins
* ------------------------------------------------------------------

vclk      clk_src  0  pulse(0 {vddd} 0 {edge} {edge} {period/2 - edge} {period})
rclk      clk_src  clk  100
vrst      rst_src  0  pwl(0 0 {trelease} 0 {trelease + edge} {vddd})
rrst      rst_src  rst_n  100
rpd       vss      pd  100

* ------------------------------------------------------------------
* Controller, as in the top level
* ------------------------------------------------------------------

aread_pins  [clk rst_n pd]  [clk_d rst_n_d pd_d]  cisar_pin_in
aread_comp  [outp]          [comp_d]              cisar_comp_in
.model cisar_pin_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model cisar_comp_in adc_bridge in_low={vdd/2}  in_high={vdd/2}  rise_delay=10p fall_delay=10p

actrl  [clk_d rst_n_d pd_d comp_d]
+ [set8_d set7_d set6_d set5_d set4_d set3_d set2_d set1_d set0_d dir8_d dir7_d dir6_d dir5_d dir4_d dir3_d dir2_d dir1_d dir0_d track_d reset_d
+  strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d cal_done_d]
+ cisar_controller

.model cisar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.2n t_fall=0.2n input_load=1f
adrive  [strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+ [strobe_v cal_v trim5_v trim4_v trim3_v trim2_v trim1_v trim0_v cal_done]  cisar_out

* ------------------------------------------------------------------
* Probe phases
* ------------------------------------------------------------------

* probe is 1 through the first probe, 2 through the second. From the
* first probe on, the bench strobes every cycle, from 15 ns to 46 ns of
* it, so that no strobe ends on a change of phase; in the second the
* trim bits are held at code 32.
vprobe    probe    0  pwl(0 0 {tprobe1} 0 {tprobe1 + 0.1n} 1 {tprobe2} 1 {tprobe2 + 0.1n} 2)
vbench_strobe bench_strobe 0 pulse(0 {vddd} {tprobe1 + 15n} 0.2n 0.2n {period/2 - 0.2n} {period})

bstrobe_in strobe_in 0 v = v(probe) > 0.5 ? v(bench_strobe) : v(strobe_v)
btrim5_in  trim5_in  0 v = v(probe) > 1.5 ? {vddd} : v(trim5_v)
btrim4_in  trim4_in  0 v = v(probe) > 1.5 ? 0 : v(trim4_v)
btrim3_in  trim3_in  0 v = v(probe) > 1.5 ? 0 : v(trim3_v)
btrim2_in  trim2_in  0 v = v(probe) > 1.5 ? 0 : v(trim2_v)
btrim1_in  trim1_in  0 v = v(probe) > 1.5 ? 0 : v(trim1_v)
btrim0_in  trim0_in  0 v = v(probe) > 1.5 ? 0 : v(trim0_v)

* ------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------

* The strobe has the top level's driver on vdda. The cal and trim lines
* reach only the gates of the comparator's own bank drivers and are
* static while it decides, so they come through 100 ohm from the
* controller's levels, which takes a quarter of the devices out of a
* sample.
xbuf_strobe strobe_in strobe  strobe_b vdda vss ctrl_buffer
rcal      cal_v     cal      100
rtrim5    trim5_in  trim_a5  100
rtrim4    trim4_in  trim_a4  100
rtrim3    trim3_in  trim_a3  100
rtrim2    trim2_in  trim_a2  100
rtrim1    trim1_in  trim_a1  100
rtrim0    trim0_in  trim_a0  100
cstrobe   strobe   vss  5f   $ route estimate, as in the top level
ccal      cal      vss  3f   $ route estimate, as in the top level
ctrim5    trim_a5  vss  3f   $ route estimate, as in the top level
ctrim4    trim_a4  vss  3f   $ route estimate, as in the top level
ctrim3    trim_a3  vss  3f   $ route estimate, as in the top level
ctrim2    trim_a2  vss  3f   $ route estimate, as in the top level
ctrim1    trim_a1  vss  3f   $ route estimate, as in the top level
ctrim0    trim_a0  vss  3f   $ route estimate, as in the top level

* ------------------------------------------------------------------
* Successive approximation of the trip point
* ------------------------------------------------------------------

* acc holds the differential input: zero through the search. In a
* probe, a 1 ns window 2 ns after the fall of strobe j moves acc by
* first / 2^j, down when outp is high and up when it is low; acc is
* cleared at the start of each probe. The trimmed comparator sits
* within a few mV of zero, so probe 1 starts at 4 mV and takes 8
* strobes (reach 8 mV, last step 31 uV). Probe 2, untrimmed, starts at
* 32 mV and takes 10 (reach 64 mV, last step 62 uV).
bstep     step     0  v = v(probe) > 1.5 ? 0.032 * pow(0.5, floor((time - {tprobe2}) / {period})) :
+                         v(probe) > 0.5 ? 0.004 * pow(0.5, floor((time - {tprobe1}) / {period})) : 0
vwindow   window   0  pulse(0 1 {tprobe1 + 48.45n} 0.1n 0.1n 0.9n {period})
vclear    clear    0  pwl(0 0 {tprobe1 + 2n} 0 {tprobe1 + 2.1n} 1 {tprobe1 + 12.1n} 1 {tprobe1 + 12.2n} 0
+                         {tprobe2 + 2n} 0 {tprobe2 + 2.1n} 1 {tprobe2 + 12.1n} 1 {tprobe2 + 12.2n} 0)
cacc      acc      0  1n
racc      acc      0  1e12   $ DC path only: a time constant of 1000 s
bmove     0        acc  i = 1n / 1n * v(window) * v(step) * (1 - 2 * u(v(outp) - 0.5 * v(high)))
bclear    acc      0    i = 1n / 0.1n * v(clear) * v(acc)

* inputs at vcm +- acc / 2 through the DAC's impedance
bsourcep  sourcep  0  v = {vref / 2} + 0.5 * v(acc)
bsourcen  sourcen  0  v = {vref / 2} - 0.5 * v(acc)
rsourcep  sourcep  inp  100
rsourcen  sourcen  inn  100
cdacp     inp      0  1.3p
cdacn     inn      0  1.3p

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------

xcompare  inp inn strobe cal outp outn trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 vss vdda vss comparator
cloadp    outp     0  20f   $ adc_bridge and route estimate
cloadn    outn     0  5f    $ route estimate


* This bench takes a relative tolerance of 3e-4 over the header's
* 1e-4: against runs at 3e-5, its trip points moved about as far as
* at 1e-4, by a step or two of its searches' last steps (note
* "Sign-off run time on 8 cores").
.options reltol=3e-4

* The output SR latch holds its last decision through every reset, so
* it has no state of its own at the operating point, and a mismatch
* draw at ss, 1.32 V, -40 C failed every operating-point method there.
* It starts with outp low, as after power-down.
.nodeset v(outp)=0 v(outn)={vdd}
.control
set num_threads=1
save v(acc) v(outp) v(strobe) v(probe) v(cal_done) v(vdda) v(level)
+ v(trim5_v) v(trim4_v) v(trim3_v) v(trim2_v) v(trim1_v) v(trim0_v)
* tstop, which .control can't read as a parameter; steps of up to
* 0.5 ns. At this tolerance steps of up to 1 ns stopped sample 16 at
* ss_cold_high on 'timestep too small' (note "Sign-off run time on 8
* cores").
tran 0.1n 3250n 0 0.5n

* The record goes out on a 0.1 ns grid for the measurement script. The
* trim code is read from the controller's outputs, at vddd.
let half = v(level) / 2
let trim_code = (v(trim5_v) gt half) * 32 + (v(trim4_v) gt half) * 16
+ + (v(trim3_v) gt half) * 8 + (v(trim2_v) gt half) * 4 + (v(trim1_v) gt half) * 2
+ + (v(trim0_v) gt half)
let input = v(acc)
let outp = v(outp)
let strobe = v(strobe)
let probe = v(probe)
let cal_done = v(cal_done) / v(level)
let supply = v(vdda)
linearize input outp strobe probe cal_done supply trim_code
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata calibrate.dat input outp strobe probe cal_done supply trim_code

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
