comparator trip points at chosen trim codes, a block run of the model
* ------------------------------------------------------------------
* model_trim.sp  comparator trip point at up to three trim codes
* ------------------------------------------------------------------

* One successive approximation of 11 strobes (687.5 ns) a search. The
* model sets each search's trim code and cal level, and how many of the
* three it needs.
.param searches = 3
.param code0    = 32
.param cal0     = 0
.param code1    = 0
.param cal1     = 1
.param code2    = 63
.param cal2     = 1
.param search   = 687.5n
.csparam searches = {searches}
.csparam search   = {search}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vsupply   supply   0  {vdd}
rsupply   supply   vdda  1
vground   vss      0  0
vhigh     high     0  {vdd}

* 16 MHz clock: strobe high on its low phase
vstrobe   strobe_drive  0  pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rstrobe   strobe_drive  strobe  100
rpd       vss      pd  100

* ------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------

vcode     code     0  pwl(0 {code0} {search + 1n} {code0} {search + 1.1n} {code1}
+                          {2*search + 1n} {code1} {2*search + 1.1n} {code2})
vcal_drive cal_drive 0 pwl(0 {vdd*cal0} {search + 1n} {vdd*cal0} {search + 1.1n} {vdd*cal1}
+                          {2*search + 1n} {vdd*cal1} {2*search + 1.1n} {vdd*cal2})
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
* window moves it by 32 mV / 2^j, down when outp is high and up when it
* is low, so the ten moves reach 64 mV either way and end within
* 0.06 mV of the trip point. Strobe 10 only gives the window time to
* end before the next search clears acc.
vwindow   window   0  pulse(0 1 65n 0.1n 0.1n 0.9n 62.5n)
vclear    clear    0  pulse(0 1 2n 0.1n 0.1n 10n {search})
bstep     step     0  v = (time - 31.25n - search * floor((time - 31.25n) / search) < search - 62.5n) ?
+                         0.032 * pow(0.5, floor((time - 31.25n - search * floor((time - 31.25n) / search)) / 62.5n)) : 0

cacc      acc      0  1n
racc      acc      0  1e12   $ DC path only: a time constant of 1000 s
bmove     0        acc  i = 1n / 1n * v(window) * v(step) * (1 - 2 * u(v(outp) - 0.5 * v(high)))
bclear    acc      0    i = 1n / 0.1n * v(clear) * v(acc)

* ------------------------------------------------------------------
* Inputs through the DAC impedance
* ------------------------------------------------------------------

bsourcep  sourcep  0  v = {vref/2} + 0.5 * v(acc)
bsourcen  sourcen  0  v = {vref/2} - 0.5 * v(acc)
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
.csparam supply = {vdd}
.control
set num_threads=1
save v(acc) v(outp) v(xcomparator.gain_a) v(xcomparator.gain_b)
let stop = searches * search
* Steps of up to 0.2 ns, as in the trim sweep, whose steps the model's
* trim curve follows. trim_mismatch and calibrate take 0.5 ns at a
* looser tolerance (note "Sign-off run time on 8 cores"); the model's
* codes and model_agreement rest on this run, so it keeps its settings.
tran 0.5n $&stop 0 0.2n

* ------------------------------------------------------------------
* Trip point of each search
* ------------------------------------------------------------------

let index = 0
while index < searches
  let read_at = search * (index + 1) - 7.5e-9
  meas tran trip_now find v(acc) at=$&read_at
  let trip_uv = trip_now * 1e6
  echo trip $&index $&trip_uv
  let index = index + 1
end

* ------------------------------------------------------------------
* Gain stage at each search's last strobe
* ------------------------------------------------------------------

* The input and the difference of gain_a and gain_b as their mean
* rises through a quarter of vdda, as the kick run reads them, at the
* last strobe, whose input is the trip point. The model carries the
* trip point over to the held DAC with them (benches/model_kick.sp).
let gain_mean = (v(xcomparator.gain_a) + v(xcomparator.gain_b)) / 2
let gain_diff = v(xcomparator.gain_a) - v(xcomparator.gain_b)
let level = supply / 4
let index = 0
while index < searches
  let strobe_at = search * index + 656.25e-9
  let strobe_end = strobe_at + 31.25e-9
  meas tran input_now find v(acc) at=$&strobe_at
  meas tran diff_now find gain_diff when gain_mean=$&level rise=1 from=$&strobe_at to=$&strobe_end
  let input_uv = input_now * 1e6
  let diff_uv = diff_now * 1e6
  echo trip_gain $&index $&input_uv $&diff_uv
  let index = index + 1
end

* CPU seconds of the analyses
rusage time
.endc

.end
