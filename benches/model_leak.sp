sampling switch leakage in hold, a block run of the model
* ------------------------------------------------------------------
* model_leak.sp  off-state current of the sampling switch in hold
* ------------------------------------------------------------------

* With track low the switch holds its top plate while the DAC moves it.
* The current that the switch then passes into the top plate, against
* the input and the top-plate voltage, drifts the residue during the
* conversion. It matters at the hot corner.

vsupply   supply  0  {vdd}
rsupply   supply  vdda  1
vground   vss     0  0
rpd       vss     pd    100
rtrack    vss     track 100

vinput    in   0  {vref/2}
vtop      top  0  {vref/2}
vcm       cm   0  {vref/2}

xswitch   in  top  cm  track  pd  vdda  vss  bootstrap_switch

.csparam reference = {vref}

.control
set num_threads=1
* The current grows tenfold in about 0.1 V of input below the top
* plate, so the input takes steps of an eighth of that.
let low = 0
let high = reference
let input_step = reference / 72
let top_step = reference / 18
dc vinput $&low $&high $&input_step vtop $&low $&high $&top_step

* current into the top plate, nA
let input_v = v(in)
let top_v = v(top)
let into_top_na = i(vtop) * 1e9
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_leak.dat input_v top_v into_top_na
.endc

.end
