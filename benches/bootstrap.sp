bootstrap switch tracking, stress, power and wake testbench
* ------------------------------------------------------------------
* bootstrap.sp  bootstrap switch tracking, stress and wake
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

vsupply   supply  0  {vdd}
rsupply   supply  vdda  1
vground   vss     0  0

* ------------------------------------------------------------------
* Input
* ------------------------------------------------------------------

* One level a conversion, changed in hold. Conversions 5 to 7 carry a
* 20 mV step in mid-track for the time constant.
vsource   source  0  pwl(
+ 0n      0.9
+ 1700n   0.9    1701n   0.95
+ 2700n   0.95   2701n   0
+ 4350n   0      4351n   0.02
+ 4700n   0.02   4701n   0.44
+ 5350n   0.44   5351n   0.46
+ 5700n   0.46   5701n   0.89
+ 6350n   0.89   6351n   0.91
+ 6700n   0.91   6701n   0.45
+ 7700n   0.45   7701n   0.9 )
rsource   source  in  200

* ------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------

* pd falls at 12 ns, so the first track pulse comes 250 ns later, and
* rises again in the middle of the ninth track pulse.
vpd       pd_drive  0  pwl(0n {vdd} 11.5n {vdd} 12.5n 0 8349.5n 0 8350.5n {vdd})
rpd       pd_drive  pd  100

* 187.5 ns track pulses at 50 %, one each 1 us from 262.5 ns
vtrack    track_drive  0  pwl(
+ 0n       0
+ 262n     0   263n     {vdd}  449.5n   {vdd}  450.5n   0
+ 1262n    0   1263n    {vdd}  1449.5n  {vdd}  1450.5n  0
+ 2262n    0   2263n    {vdd}  2449.5n  {vdd}  2450.5n  0
+ 3262n    0   3263n    {vdd}  3449.5n  {vdd}  3450.5n  0
+ 4262n    0   4263n    {vdd}  4449.5n  {vdd}  4450.5n  0
+ 5262n    0   5263n    {vdd}  5449.5n  {vdd}  5450.5n  0
+ 6262n    0   6263n    {vdd}  6449.5n  {vdd}  6450.5n  0
+ 7262n    0   7263n    {vdd}  7449.5n  {vdd}  7450.5n  0
+ 8262n    0   8263n    {vdd}  8449.5n  {vdd}  8450.5n  0 )
rtrack    track_drive  track  100

* ------------------------------------------------------------------
* DAC load and top-plate reset
* ------------------------------------------------------------------

vcm       cm  0  0.45
cdac      top  cm  1.31p
* top-plate parasitic, estimate
cparasitic top  0  40f

* reset in the cycle before track, open 2.5 ns before track rises
vreset    reset  0  pulse(0 1 202n 1n 1n 57n 1u)
sreset    top  cm  reset  0  reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* ------------------------------------------------------------------
* Switch under test
* ------------------------------------------------------------------

xswitch   in  top  cm  track  pd  vdda  vss  bootstrap_switch

* The bootstrap capacitor starts empty to show recharge on wake.
.ic v(xswitch.boot_top)=0 v(xswitch.boot_bottom)=0

.control
set num_threads=1
save v(source) v(in) v(top) v(vdda) v(vss) v(track) v(pd) i(vsupply)
save v(xswitch.gate) v(xswitch.boot_top) v(xswitch.boot_bottom)
save v(xswitch.pass) v(xswitch.clamp) v(xswitch.pd_b) v(xswitch.enable)
save v(xswitch.enable_b) v(xswitch.stack) v(xswitch.middle) v(cm)
+ v(xswitch.settled) v(xswitch.tie) v(xswitch.tie_p)
tran 0.05n 10350n

* ------------------------------------------------------------------
* Settling and wake
* ------------------------------------------------------------------

let error = v(top) - v(source)
meas tran boot_start_v find v(xswitch.boot_top) at=0
meas tran error_wake  find error at=449.4n
meas tran error_0v9   find error at=1449.4n
meas tran error_0v    find error at=3449.4n
let boot_ratio = v(xswitch.boot_top) / v(vdda)
meas tran recharge_time when boot_ratio=0.99 cross=1
let recharge_ns = recharge_time * 1e9
let wake_error_mv      = error_wake * 1000
let track_error_mv_0v9 = error_0v9 * 1000
let track_error_mv_0v  = error_0v * 1000
print boot_start_v recharge_ns wake_error_mv track_error_mv_0v9 track_error_mv_0v

* held value 10 ns after track falls, charge injection included
meas tran held_0v9  find error at=1460n
meas tran held_0v95 find error at=2460n
meas tran held_0v   find error at=3460n
let hold_step_mv_0v9  = held_0v9 * 1000
let hold_step_mv_0v95 = held_0v95 * 1000
let hold_step_mv_0v   = held_0v * 1000
print hold_step_mv_0v9 hold_step_mv_0v95 hold_step_mv_0v

* Gate lift over vdda. At vin = 0 it is read 5 ns into track, because
* xcharge then conducts as a diode and lifts the gate further towards
* vdda over the track phase (most at ff). The others are read at the
* end of track.
let lift = v(xswitch.gate) - v(in)
meas tran lift_0v   find lift at=3267.5n
meas tran lift_0v9  find lift at=1449.4n
meas tran lift_0v95 find lift at=2449.4n
meas tran supply_v  find v(vdda) at=3449.4n
let k_ratio      = lift_0v / supply_v
let k_ratio_0v9  = lift_0v9 / supply_v
let k_ratio_0v95 = lift_0v95 / supply_v
print k_ratio k_ratio_0v9 k_ratio_0v95

* ------------------------------------------------------------------
* Time constant
* ------------------------------------------------------------------

* Integral of the error over the 20 mV step, less the settled error,
* divided by the step. This is exact for a first-order path and
* independent of the edge shape.
let lag = v(source) - v(top)
meas tran base_0v    find lag at=4349n
meas tran area_0v    integ lag from=4349n to=4399n
meas tran step_0v    find v(source) at=4399n
meas tran start_0v   find v(source) at=4349n
meas tran base_0v45  find lag at=5349n
meas tran area_0v45  integ lag from=5349n to=5399n
meas tran step_0v45  find v(source) at=5399n
meas tran start_0v45 find v(source) at=5349n
meas tran base_0v9   find lag at=6349n
meas tran area_0v9   integ lag from=6349n to=6399n
meas tran step_0v9   find v(source) at=6399n
meas tran start_0v9  find v(source) at=6349n
let tau_ns_0v   = (area_0v - base_0v * 50e-9) / (step_0v - start_0v) * 1e9
let tau_ns_0v45 = (area_0v45 - base_0v45 * 50e-9) / (step_0v45 - start_0v45) * 1e9
let tau_ns_0v9  = (area_0v9 - base_0v9 * 50e-9) / (step_0v9 - start_0v9) * 1e9
let tau_high = tau_ns_0v
let tau_low  = tau_ns_0v
if tau_ns_0v45 gt tau_high
  let tau_high = tau_ns_0v45
end
if tau_ns_0v9 gt tau_high
  let tau_high = tau_ns_0v9
end
if tau_ns_0v45 lt tau_low
  let tau_low = tau_ns_0v45
end
if tau_ns_0v9 lt tau_low
  let tau_low = tau_ns_0v9
end
let tau_spread_ns = tau_high - tau_low
print tau_ns_0v tau_ns_0v45 tau_ns_0v9 tau_spread_ns

* ------------------------------------------------------------------
* Power and power-down
* ------------------------------------------------------------------

meas tran supply_current avg i(vsupply) from=7200n to=8200n
let supply_uw = -supply_current * supply_v * 1e6
meas tran gate_pd_v find v(xswitch.gate) at=8360n
meas tran pd_current avg i(vsupply) from=9350n to=10350n
let pd_current_na = -pd_current * 1e9
print supply_uw gate_pd_v pd_current_na

* ------------------------------------------------------------------
* Terminal voltages
* ------------------------------------------------------------------

* Every device of the cell with its drain, gate, source and bulk nodes.
set device = ( xpd_p xpd_n xnand_p1 xnand_p2 xnand_n1 xnand_n2 xen_p xen_n xcharge xbottom xpass xpull xkick xfollow xinput xmain_in xmain_top xtie xsettle_p xsettle_n xtie_p1 xtie_p2 xtie_n1 xtie_n2 xcascode xdischarge )
set drain  = ( xswitch.pd_b xswitch.pd_b xswitch.enable_b xswitch.enable_b xswitch.enable_b xswitch.stack xswitch.enable xswitch.enable xswitch.boot_top xswitch.boot_bottom xswitch.gate xswitch.pass xswitch.pass xswitch.pass in in xswitch.middle xswitch.middle xswitch.settled xswitch.settled xswitch.tie_p xswitch.tie xswitch.tie xswitch.tie xswitch.gate xswitch.clamp )
set gate   = ( pd pd track xswitch.pd_b track xswitch.pd_b xswitch.enable_b xswitch.enable_b xswitch.gate xswitch.enable_b xswitch.pass xswitch.enable xswitch.enable xswitch.gate xswitch.gate xswitch.gate xswitch.gate xswitch.tie xswitch.enable_b xswitch.enable_b xswitch.enable xswitch.settled xswitch.enable xswitch.settled vdda xswitch.enable_b )
set source = ( vdda vss vdda vdda xswitch.stack vss vdda vss vdda vss xswitch.boot_top vdda xswitch.boot_bottom xswitch.boot_bottom xswitch.boot_bottom xswitch.middle top cm vdda vss vdda xswitch.tie_p vss vss xswitch.clamp vss )
set bulk   = ( vdda vss vdda vdda vss vss vdda vss xswitch.boot_top vss xswitch.boot_top vdda vss vss vss vss vss vss vdda vss vdda vdda vss vss vss vss )

let vmax_gd_v = 0
let vmax_gs_v = 0
let vmax_ds_v = 0
let vmax_gb_v = 0
let vmax_jb_v = 0
set worst_gd = none
set worst_gs = none
set worst_ds = none
set worst_gb = none
set worst_jb = none
* The forced initial state of the first nanoseconds is left out.
let settled = time gt 100e-9
let index = 1
while index <= 26
  let vd = v($drain[$&index])
  let vg = v($gate[$&index])
  let vs = v($source[$&index])
  let vb = v($bulk[$&index])
  let gd = vecmax(abs(vg - vd) * settled)
  let gs = vecmax(abs(vg - vs) * settled)
  let ds = vecmax(abs(vd - vs) * settled)
  let gb = vecmax(abs(vg - vb) * settled)
  let jb = vecmax(abs(vd - vb) * settled)
  let jb_source = vecmax(abs(vs - vb) * settled)
  if jb_source gt jb
    let jb = jb_source
  end
  echo $device[$&index] gd $&gd gs $&gs ds $&ds gb $&gb jb $&jb
  if gd gt vmax_gd_v
    let vmax_gd_v = gd
    set worst_gd = $device[$&index]
  end
  if gs gt vmax_gs_v
    let vmax_gs_v = gs
    set worst_gs = $device[$&index]
  end
  if ds gt vmax_ds_v
    let vmax_ds_v = ds
    set worst_ds = $device[$&index]
  end
  if gb gt vmax_gb_v
    let vmax_gb_v = gb
    set worst_gb = $device[$&index]
  end
  if jb gt vmax_jb_v
    let vmax_jb_v = jb
    set worst_jb = $device[$&index]
  end
  let index = index + 1
end
echo worst device gate-drain $worst_gd, gate-source $worst_gs, drain-source $worst_ds
echo worst device gate-bulk $worst_gb, junction $worst_jb
print vmax_gd_v vmax_gs_v vmax_ds_v vmax_gb_v vmax_jb_v

* CPU seconds of the analyses, for the CI log
rusage time
.endc

.end
