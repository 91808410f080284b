comparator trip point, 1 mV decision time, power and power-down testbench
* ------------------------------------------------------------------
* resolve.sp  comparator trip point and 1 mV decision time
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vsupply   supply   0  {vdd}
rsupply   supply   vdda  1
vground   vss      0  0
vhigh     high     0  {vdd}

* ------------------------------------------------------------------
* Strobe and power-down
* ------------------------------------------------------------------

* 16 MHz clock: strobe high on its low phase, 19 strobes from 31.25 ns
vstrobe   strobe_drive  0  pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n 19)
rstrobe   strobe_drive  strobe  100

vpd       pd_drive  0  pwl(0n 0 1225n 0 1226n {vdd})
rpd       pd_drive  pd  100

* ------------------------------------------------------------------
* Trim code, cal low
* ------------------------------------------------------------------

* Code 32 unless the run sets trim_code (--at trim_code=1), because
* the wake trim leaves the comparator anywhere between its ends.
.param trim_code = 32
.param bit5 = {floor(trim_code / 32) - 2 * floor(trim_code / 64)}
.param bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
.param bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0 = {trim_code - 2 * floor(trim_code / 2)}

vtrim5    trim5_drive  0  {vdd * bit5}
vtrim4    trim4_drive  0  {vdd * bit4}
vtrim3    trim3_drive  0  {vdd * bit3}
vtrim2    trim2_drive  0  {vdd * bit2}
vtrim1    trim1_drive  0  {vdd * bit1}
vtrim0    trim0_drive  0  {vdd * bit0}
rtrim5    trim5_drive  trim5  100
rtrim4    trim4_drive  trim4  100
rtrim3    trim3_drive  trim3  100
rtrim2    trim2_drive  trim2  100
rtrim1    trim1_drive  trim1  100
rtrim0    trim0_drive  trim0  100
rcal      vss      cal    100

* ------------------------------------------------------------------
* Successive approximation of the trip point
* ------------------------------------------------------------------

* acc holds the differential input. After each strobe a 1 ns window
* moves it by the step of that strobe, down when outp is high and up
* when it is low, then by a forced offset. The window has an area of
* exactly 1 ns, so each move is exact.
vwindow   window   0  pulse(0 1 65n 0.1n 0.1n 0.9n 62.5n)

* steps of 64 mV halving over strobes 0 to 13
vstep     step     0  pwl(
+ 0n      0.064
+ 93.75n  0.064     93.85n   0.032
+ 156.25n 0.032     156.35n  0.016
+ 218.75n 0.016     218.85n  0.008
+ 281.25n 0.008     281.35n  0.004
+ 343.75n 0.004     343.85n  0.002
+ 406.25n 0.002     406.35n  0.001
+ 468.75n 0.001     468.85n  0.0005
+ 531.25n 0.0005    531.35n  0.00025
+ 593.75n 0.00025   593.85n  0.000125
+ 656.25n 0.000125  656.85n  62.5u
+ 718.75n 62.5u     718.85n  31.25u
+ 781.25n 31.25u    781.35n  15.625u
+ 843.75n 15.625u   843.85n  7.8125u
+ 906.25n 7.8125u   906.35n  0 )

* Strobe 14 sees the trip point. Strobes 15 to 18 then see trip + 1 mV,
* trip - 1 mV, trip + 1 mV and trip - 1 mV, so each flips the last one.
vforce    force    0  pwl(
+ 0n       0
+ 906.25n  0         906.35n  0.001
+ 968.75n  0.001     968.85n  -0.002
+ 1031.25n -0.002    1031.35n 0.002
+ 1093.75n 0.002     1093.85n -0.002
+ 1156.25n -0.002    1156.35n 0 )

cacc      acc      0  1n
racc      acc      0  1e12   $ DC path only: a time constant of 1000 s
bmove     0        acc  i = 1n / 1n * v(window) * (v(step) * (1 - 2 * u(v(outp) - 0.5 * v(high))) + v(force))

* ------------------------------------------------------------------
* Inputs through the DAC impedance
* ------------------------------------------------------------------

bsourcep  sourcep  0  v = 0.45 + 0.5 * v(acc)
bsourcen  sourcen  0  v = 0.45 - 0.5 * v(acc)
rsourcep  sourcep  inp  100
rsourcen  sourcen  inn  100
cdacp     inp      0  1.3p
cdacn     inn      0  1.3p

* ------------------------------------------------------------------
* Comparator and loads
* ------------------------------------------------------------------

xcomparator inp inn strobe cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 pd vdda vss comparator
cloadp    outp     0  20f
cloadn    outn     0  20f


* The output SR latch holds its last decision through every reset, so
* it has no state of its own at the operating point, and a mismatch
* draw at ss, 1.32 V, -40 C failed every operating-point method there.
* It starts with outp low, as after power-down.
.nodeset v(outp)=0 v(outn)={vdd}
.control
set num_threads=1
save v(strobe) v(outp) v(outn) v(acc) v(vdda) v(pd) i(vsupply)
* Steps of up to 0.2 ns, for the resolution of the decision time. (With
* 0.5 ns and no node capacitance ngspice stopped on 'timestep too small'
* in a near-balanced latch at ss at trim codes 7 and 62.)
tran 0.5n 1500n 0 0.2n

* ------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------

meas tran trip find v(acc) at=930n
let trip_mv = trip * 1000
print trip_mv

* ------------------------------------------------------------------
* Decisions at trip +- 1 mV
* ------------------------------------------------------------------

meas tran supply_v find v(vdda) at=930n
let level_high = 0.9 * supply_v
let level_low  = 0.1 * supply_v
meas tran out15 find v(outp) at=1000n
meas tran out16 find v(outp) at=1062n
meas tran out17 find v(outp) at=1125n
meas tran out18 find v(outp) at=1187n
let right = (out15 gt level_high) & (out16 lt level_low) & (out17 gt level_high) & (out18 lt level_low)

* strobe 16 turns outp low and strobe 17 turns it high
meas tran strobe16 when v(strobe)=0.6 rise=17
meas tran strobe17 when v(strobe)=0.6 rise=18
meas tran fall_outp when v(outp)=$&level_low fall=1 td=1030n
meas tran rise_outn when v(outn)=$&level_high rise=1 td=1030n
meas tran rise_outp when v(outp)=$&level_high rise=1 td=1093n
meas tran fall_outn when v(outn)=$&level_low fall=1 td=1093n
let low_ns  = (fall_outp - strobe16) * 1e9
if (rise_outn - strobe16) * 1e9 gt low_ns
  let low_ns = (rise_outn - strobe16) * 1e9
end
let high_ns = (rise_outp - strobe17) * 1e9
if (fall_outn - strobe17) * 1e9 gt high_ns
  let high_ns = (fall_outn - strobe17) * 1e9
end
print low_ns high_ns

* A wrong decision leaves decision_ns unprinted, so its row fails.
if right
  let decision_ns = low_ns
  if high_ns gt decision_ns
    let decision_ns = high_ns
  end
  print decision_ns
else
  echo error: wrong decision at trip +- 1 mV
  print out15 out16 out17 out18
end

* ------------------------------------------------------------------
* Power and power-down
* ------------------------------------------------------------------

* energy of one strobe cycle, scaled to 10 decisions a microsecond
meas tran supply_current avg i(vsupply) from=156.25n to=906.25n
let energy_fj = -supply_current * supply_v * 62.5n * 1e15
let comparator_uw = energy_fj * 1e-15 * 10e6 * 1e6
print energy_fj comparator_uw

meas tran pd_current avg i(vsupply) from=1300n to=1500n
meas tran pd_outp find v(outp) at=1500n
meas tran pd_outn find v(outn) at=1500n
let pd_current_na = -pd_current * 1e9
print pd_current_na pd_outp pd_outn

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
