DAC bottom-plate switch admittance at vcm, a block run of the model
* ------------------------------------------------------------------
* model_switch.sp  bottom-plate admittance of one DAC switch at vcm
* ------------------------------------------------------------------

* With set low the switch holds its bottom plate at vcm, as through
* tracking. The conductance and capacitance seen from the bottom plate
* stand for the switch behind every bit in the sampling run, where they
* set how the sampling switch's charge splits at the end of tracking.
* The drawn DAC half holds its switches flat, so the switch comes from
* its schematic, whose fingers are those drawn.

.include $ROOT/circuits/dac_switch.sp

vvdda   vdda   0  {vdd}
vvss    vss    0  0
vvref   vref   0  {vref}
vvcm    vcm    0  {vref/2}
vvrefn  vrefn  0  0
vbottom bottom 0  dc {vref/2} ac 1

xswitch bottom vss vss vss vdda vss vref vcm vrefn dac_switch

.control
set num_threads=1
ac lin 3 1meg 101meg
let admittance = -i(vbottom)
let switch_conductance_ms = real(admittance[0]) * 1e3
* imag() keeps a complex type, which real() drops for the print
let switch_cap_ff = real(imag(admittance[2]) / (2 * pi * real(frequency[2]))) * 1e15
print switch_conductance_ms switch_cap_ff
.endc

.end
