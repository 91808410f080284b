# DAC switch slower to vcm as drawn

**Seen.** The drawn dac_switch, extracted and run alone with 700 fF on
its bottom plate at ss, -40 C, 1.08 V, returned the plate from vref to
vcm in 33.5 ns, against 20.6 ns for the schematic. With bot at 0.46 V
the vcm switch passed 1.96 uA as drawn and 3.25 uA in the schematic.

**Cause.** The switch row's actives are 1 um high, so the 4 um vcm NMOS
(xm33) is drawn as four fingers of 1 um, and the vref PMOS (xm31) and
the vcm PMOS (xm34) as two each. The kit's narrow-width terms lower the
current of a 1 um finger near threshold, and near vcm at ss the NMOS
carries the charge alone. The schematic with ng=4 on xm33 gives exactly
the extracted 1.96 uA, so the loss is the fingers, not the wiring.

**Fix.** circuits/dac_switch.sp gives the three switches the drawn
finger counts (ng=4 and ng=2), so that the schematic, the model's
switch run and the extraction agree. A plate returns to vcm only in the
reset cycle, 62.5 ns long, and every bench holding the DAC simulates
the extraction, so the slower return is judged there (dac_step's
settling and the converter's codes).
