bootstrap switches sampling a near-Nyquist sine, a block run of the model
* ------------------------------------------------------------------
* model_sampling.sp  held values of a near-Nyquist sine, both switches
* ------------------------------------------------------------------

* Both switches sample a differential sine through the 200 ohm source
* impedance onto the DAC's capacitors, which the model writes into
* sampling_load.sp from the cells of cdac_half. Each bottom plate sits
* at vcm behind the admittance of one DAC switch, from the model_switch
* run, because that admittance sets how the sampling switch's charge
* splits at the end of tracking. Each sample takes five cycles: top
* plates reset to vcm, three cycles of tracking, then one of hold, in
* which the held values are read 3 ns after the fall of track. The
* model takes the input and its slope at each fall of track from the
* sine's own terms.
.include sampling_load.sp

.param period    = 62.5n
.param edge      = 1n
.param samples   = 40
.param frequency = 497802.734375
.param amplitude = 0.4248
.param first     = 250n
.param hold_read = 3n
.csparam period    = {period}
.csparam samples   = {samples}
.csparam first     = {first}
.csparam hold_read = {hold_read}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vsupply   supply  0  {vdd}
rsupply   supply  vdda  1
vground   vss     0  0
vcm       cm_source  0  {vref/2}
rcm       cm_source  cm  100
rpd       vss     pd  100

* ------------------------------------------------------------------
* Input
* ------------------------------------------------------------------

vsource_p source_p  0  sin({vref/2} {amplitude} {frequency} 0 0 0)
vsource_n source_n  0  sin({vref/2} {-amplitude} {frequency} 0 0 0)
rsource_p source_p  vinp  200
rsource_n source_n  vinn  200

* ------------------------------------------------------------------
* Track and reset
* ------------------------------------------------------------------

* track falls at first + 3 periods + k * 5 periods, mid-edge
vtrack    track_drive  0  pulse(0 {vdd} {first - edge/2} {edge} {edge} {3*period - edge} {5*period})
rtrack    track_drive  track  100

* reset in the cycle before track, as the controller gives it
vreset    reset  0  pulse(0 1 {first - period} {edge} {edge} {period - 2*edge} {5*period})
sreset_p  topp   cm  reset  0  reset_switch
sreset_n  topn   cm  reset  0  reset_switch
slsb_p    lsbp   cm  reset  0  reset_switch
slsb_n    lsbn   cm  reset  0  reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* ------------------------------------------------------------------
* Switches and their loads
* ------------------------------------------------------------------

xsample_p vinp  topp  cm  track  pd  vdda  vss  bootstrap_switch
xsample_n vinn  topn  cm  track  pd  vdda  vss  bootstrap_switch
xload_p   topp  lsbp  cm  vss  sampling_load
xload_n   topn  lsbn  cm  vss  sampling_load

* The plates start at vcm, as after a reset. Left to the operating
* point they float behind the off switches and the DAC's capacitors,
* and at ss, -40 C and 1.32 V ngspice found none.
.ic v(topp)={vref/2} v(topn)={vref/2} v(lsbp)={vref/2} v(lsbn)={vref/2}

* ------------------------------------------------------------------
* Sampling capacitance
* ------------------------------------------------------------------

* A third copy of the load takes a 100 mV step from an ideal source
* before the first sample. The charge it draws gives the capacitance
* of one top plate, for the kT/C noise.
vprobe    probe  0  pwl(0 {vref/2} {first/4} {vref/2} {first/4 + edge} {vref/2 + 0.1})
xload_probe probe  lsb_probe  cm  vss  sampling_load
rlsb_probe  lsb_probe  cm  1e12

.control
set num_threads=1
save v(topp) v(topn) i(vprobe)
let stop = first + samples * 5 * period
tran 0.5n $&stop

meas tran probe_charge integ i(vprobe) from=0 to=$&first
let sampling_cap_ff = abs(probe_charge) / 0.1 * 1e15
print sampling_cap_ff

* ------------------------------------------------------------------
* Held values
* ------------------------------------------------------------------

let index = 0
while index < samples
  let start_at = first + index * 5 * period
  let fall_at = start_at + 3 * period
  let read_at = fall_at + hold_read
  meas tran held_p find v(topp) at=$&read_at
  meas tran held_n find v(topn) at=$&read_at
  let held_p_uv = held_p * 1e6
  let held_n_uv = held_n * 1e6
  echo held $&index $&fall_at $&held_p_uv $&held_n_uv
  let index = index + 1
end

* CPU seconds of the analyses
rusage time
.endc

.end
