comparator trim code sweep and calibration capacitor testbench
* ------------------------------------------------------------------
* trim_sweep.sp  comparator trip point against trim code
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vsupply   supply   0  {vdd}
rsupply   supply   vdda  1
vground   vss      0  0
vhigh     high     0  {vdd}

* ------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------

* 16 MHz clock: strobe high on its low phase
vstrobe   strobe_drive  0  pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rstrobe   strobe_drive  strobe  100
rpd       vss      pd  100

* ------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------

* One search of 15 strobes (937.5 ns) a code. The codes flank every
* carry of bits 2 to 5 and the ends, and the last search repeats code
* 32 with cal high.
vcode     code     0  pwl(
+ 0n        0
+ 938.5n    0     938.6n    1
+ 1876n     1     1876.1n   3
+ 2813.5n   3     2813.6n   4
+ 3751n     4     3751.1n   7
+ 4688.5n   7     4688.6n   8
+ 5626n     8     5626.1n   15
+ 6563.5n   15    6563.6n   16
+ 7501n     16    7501.1n   17
+ 8438.5n   17    8438.6n   23
+ 9376n     23    9376.1n   24
+ 10313.5n  24    10313.6n  31
+ 11251n    31    11251.1n  32
+ 12188.5n  32    12188.6n  33
+ 13126n    33    13126.1n  39
+ 14063.5n  39    14063.6n  40
+ 15001n    40    15001.1n  47
+ 15938.5n  47    15938.6n  48
+ 16876n    48    16876.1n  55
+ 17813.5n  55    17813.6n  56
+ 18751n    56    18751.1n  59
+ 19688.5n  59    19688.6n  60
+ 20626n    60    20626.1n  62
+ 21563.5n  62    21563.6n  63
+ 22501n    63    22501.1n  32 )
vcal_drive cal_drive 0  pwl(0n 0 22501n 0 22502n {vdd})
rcal      cal_drive  cal  100

* trim bits of the code, vdda level
btrim5    trim5_drive  0  v = v(high) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
btrim4    trim4_drive  0  v = v(high) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
btrim3    trim3_drive  0  v = v(high) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
btrim2    trim2_drive  0  v = v(high) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
btrim1    trim1_drive  0  v = v(high) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
btrim0    trim0_drive  0  v = v(high) * (floor(v(code) + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
rtrim5    trim5_drive  trim5  100
rtrim4    trim4_drive  trim4  100
rtrim3    trim3_drive  trim3  100
rtrim2    trim2_drive  trim2  100
rtrim1    trim1_drive  trim1  100
rtrim0    trim0_drive  trim0  100

* ------------------------------------------------------------------
* Successive approximation of the trip point
* ------------------------------------------------------------------

* acc holds the differential input. After strobe j of a search a 1 ns
* window moves it by 64 mV / 2^j, down when outp is high and up when it
* is low. Strobe 14 only gives the window time to end before the next
* search clears acc.
vwindow   window   0  pulse(0 1 65n 0.1n 0.1n 0.9n 62.5n)
vclear    clear    0  pulse(0 1 2n 0.1n 0.1n 10n 937.5n)
bstep     step     0  v = (time - 31.25n - 937.5n * floor((time - 31.25n) / 937.5n) < 875n) ?
+                         0.064 * pow(0.5, floor((time - 31.25n - 937.5n * floor((time - 31.25n) / 937.5n)) / 62.5n)) : 0

cacc      acc      0  1n
racc      acc      0  1e12   $ DC path only: a time constant of 1000 s
bmove     0        acc  i = 1n / 1n * v(window) * v(step) * (1 - 2 * u(v(outp) - 0.5 * v(high)))
bclear    acc      0    i = 1n / 0.1n * v(clear) * v(acc)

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
save v(acc) v(outp)
* Steps of up to 0.2 ns, for the resolution of the trim steps: 0.5 ns
* gave a step ratio of 1.038 at ss_cold_high against 1.015.
tran 0.5n 23437.5n 0 0.2n

* ------------------------------------------------------------------
* Trip point of each search
* ------------------------------------------------------------------

compose codes values 0 1 3 4 7 8 15 16 17 23 24 31 32 33 39 40 47 48 55 56 59 60 62 63 32
let trips = vector(25)
let index = 0
while index < 25
  let read_time = 937.5e-9 * index + 930e-9
  meas tran trip_now find v(acc) at=$&read_time
  let trips[index] = trip_now * 1000
  let code_now = codes[index]
  let trip_now_mv = trips[index]
  echo code $&code_now trip $&trip_now_mv mV
  let index = index + 1
end

* ------------------------------------------------------------------
* Steps and reach
* ------------------------------------------------------------------

* Raising the code lowers the trip point, so steps are trip(c) - trip(c+1).
let trip_mid_mv     = trips[12]
let step_nominal_mv = (trips[0] - trips[23]) / 63
let step_max_mv     = 0
let step_min_mv     = 1e3
let index = 0
while index < 23
  if codes[index + 1] - codes[index] eq 1
    let step = trips[index] - trips[index + 1]
    if step gt step_max_mv
      let step_max_mv = step
    end
    if step lt step_min_mv
      let step_min_mv = step
    end
  end
  let index = index + 1
end
let step_ratio      = step_max_mv / step_nominal_mv
let reach_down_mv   = trips[0] - trips[12]
let reach_up_mv     = trips[12] - trips[23]
let cal_shift_steps = (trips[24] - trips[12]) / step_nominal_mv
print trip_mid_mv step_nominal_mv step_max_mv step_min_mv step_ratio
print reach_down_mv reach_up_mv cal_shift_steps

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
