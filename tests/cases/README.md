# Test cases

The cases below are written by the project. The truncated convert and
calibrate records are the first lines of real bench records, cut inside
a line as a killed run leaves them. The probe records are made by hand,
with only the columns that the trip-point probes of the convert
testbench read, on a 62.5 ns clock with a 32 mV first step.

| File | Contents |
|---|---|
| dc_gain.csv | five DC inputs at code centres with codes of +2 % gain and +3 LSB offset, computed from that line |
| dc_bow.csv | five DC inputs at code centres with +2 LSB at mid-scale only |
| convert_truncated.dat | the first lines of a convert record of a mismatch sample at ss, cut inside a line |
| convert_probes.dat | the two trip-point probes of a convert record, with trip points of +1.3 mV at code 32 and -6.7 mV at code 48 |
| convert_probe_one_way.dat | the same probes with the trip point at code 48 at -80 mV, beyond their reach, so every decision of that probe is high |
| trim_stuck.patch | a deliberate test bug that holds the controller's trim search at code 32, applied to a scratch copy and run through make convert-mc |
| calibrate_truncated.dat | the first 600 bytes of a calibrate record at tt, cut inside a line |
| fingers.spice | a netlist in Magic's form with two fingers of one device, one drawn the other way round, a device of another length and a shorted dummy |
| unequal_fingers.spice | a netlist in Magic's form with fingers of 0.5 and 0.75 um on shared terminals, the wider first on one gate and last on the other, and a two-finger device of 0.5 um fingers |
| couplings.spice | a netlist in Magic's form with couplings above and below 0.1 fF, one to a kept net, and capacitors to vss |
| sine_truncated.txt | the first 100 codes of a 4096-point sine record, cut inside a line |
| ramp_garbled.txt | a 2000-code ramp record with one line that is not a number (line 1001) |
