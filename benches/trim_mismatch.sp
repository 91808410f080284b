comparator trim reach and carry step with mismatch testbench
* ------------------------------------------------------------------
* trim_mismatch.sp  trip points at codes 32, 31, 0 and 63
* ------------------------------------------------------------------

* One mismatch sample a run. Three successive approximations of the
* trip point follow each other: code 32 (the offset before trim), code
* 31 (the 31 to 32 carry, the largest of the bank), then code 63 for an
* offset above zero or code 0 for one below, the end that the wake trim
* must reach for this sample.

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

* 16 MHz clock: strobe j high on its low phase, from 31.25 ns + j * 62.5 ns
vstrobe   strobe_drive  0  pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rstrobe   strobe_drive  strobe  100
rpd       vss      pd  100
rcal      vss      cal  100

* ------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------

* Code 32 for strobes 0 to 10 and 31 for 11 to 19. side holds the
* sign of the trip point at code 32 from 694 ns on, and strobes 20 to
* 30 run at code 63 when it is positive and at code 0 otherwise. Each
* change comes 6 ns after the last move of a search.
vcode_lead code_lead 0  pwl(0n 32 696n 32 696.1n 31 1258.5n 31 1258.6n 0)
vend      end      0  pwl(0n 0 1258.5n 0 1258.6n 1)
vlatch    latch    0  pwl(0n 0 694n 0 694.1n 1 695n 1 695.1n 0)
cside     side     0  1n
rside     side     0  1e12   $ DC path only
bside     0        side  i = 1n / 0.1n * v(latch) * (u(v(acc)) - v(side))
bcode     code     0  v = v(code_lead) + 63 * v(end) * u(v(side) - 0.5)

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

* acc holds the differential input. A 1 ns window 2.5 ns after the
* end of strobe j moves it by the step of that strobe, down when outp
* is high and up when it is low. The search at code 31 starts from the
* trip point at code 32 with steps from 4 mV, so it resolves the carry
* to 16 uV. The search at the end code starts from zero with steps
* from 32 mV (reach 64 mV, last step 31 uV).
vwindow   window   0  pulse(0 1 65n 0.1n 0.1n 0.9n 62.5n)
vclear    clear    0  pwl(0n 0 1259.5n 0 1259.6n 1 1269.5n 1 1269.6n 0)
bstep     step     0  v = (time - 31.25n) / 62.5n < 11 ? 0.032 * pow(0.5, floor((time - 31.25n) / 62.5n)) :
+                         (time - 31.25n) / 62.5n < 20 ? 0.004 * pow(0.5, floor((time - 31.25n) / 62.5n) - 11) :
+                         (time - 31.25n) / 62.5n < 31 ? 0.032 * pow(0.5, floor((time - 31.25n) / 62.5n) - 20) : 0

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
save v(acc) v(outp) v(side)
* Steps of up to 0.5 ns. Against runs at a relative tolerance of 3e-5
* and steps of up to 0.1 ns, the trip points moved as far at 1e-4 with
* steps of up to 0.2 ns. Steps of up to 1 ns stopped sample 29 at
* ss_cold_high on 'timestep too small' (note "Sign-off run time on 8
* cores").
tran 0.5n 1948n 0 0.5n

* ------------------------------------------------------------------
* Trip points, offset, reach and carry
* ------------------------------------------------------------------

meas tran trip_32  find v(acc) at=693n
meas tran trip_31  find v(acc) at=1255.5n
meas tran trip_end find v(acc) at=1943n
meas tran side_up  find v(side) at=1943n

* Raising the code lowers the trip point. An offset above zero needs
* the reach upward, from code 32 to 63 (31 codes), and one below zero
* the reach downward, from code 32 to 0 (32 codes).
let offset_mv       = trip_32 * 1000
let reach_mv        = (trip_end - trip_32) * 1000
let codes           = 32
if side_up gt 0.5
  let reach_mv      = (trip_32 - trip_end) * 1000
  let codes         = 31
end
let step_nominal_mv = reach_mv / codes
let carry_steps     = (trip_31 - trip_32) * 1000 / step_nominal_mv
let offset_reach    = offset_mv / reach_mv
print offset_mv reach_mv step_nominal_mv carry_steps offset_reach

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
