# LSB segment light on the extracted DAC

**Seen.** The first extraction of the drawn DAC half put about 23 fF of
wiring on lsbtop, against the 4 fF of wire and 1.5 fF of termination
plate that the schematic had estimated. A charge balance on the
extracted capacitances gave the LSB segment 2.9 % less than its weight
with the 5.37 um bridge, which is DNL of about +0.45 LSB at every
sixteenth code.

**Cause.** The bridge sets the LSB segment's weight to Cb / (Cb + 16 Cu
+ Cp_lsb). The schematic's bridge of 16/15 Cu was sized for a small
Cp_lsb, and lsbtop's drawn route and its reset switches add more.

**Fix.** The bridge is (16 Cu + Cp_lsb) / 15, less its own coupling of
1.1 fF between top and lsbtop. Once the top-plate routes were redrawn
(note "Top-plate parasitic of the drawn DAC over its limit") lsbtop
carries 11.6 fF, and the bridge is 5.41 um square (43.9 fF) in
circuits/cdac_half.sp. layout/cdac_half.py reads its size there, so the
drawing and the netlist cannot part. On the extraction dac_step reads a
bridge weight error of -0.19 %, -0.06 % and -0.36 % at tt, ss and ff
(-0.83 %, -0.76 % and -0.92 % on the schematic with estimates).
