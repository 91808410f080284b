# Test cases

The cases below are written by the project. The convert and calibrate records are the
first lines of real bench records, cut inside a line as a killed run
leaves them.

| File | Contents |
|---|---|
| dc_gain.csv | five DC inputs at code centres with codes of +2 % gain and +3 LSB offset, computed from that line |
| dc_bow.csv | five DC inputs at code centres with +2 LSB at mid-scale only |
| convert_truncated.dat | the first lines of a convert record at tt, cut inside a line |
| calibrate_truncated.dat | the first 600 bytes of a calibrate record at tt, cut inside a line |
| fingers.spice | a netlist in Magic's form with two fingers of one device, one drawn the other way round, a device of another length and a shorted dummy |
| unequal_fingers.spice | a netlist in Magic's form with fingers of 0.5 and 0.75 um on shared terminals, the wider first on one gate and last on the other, and a two-finger device of 0.5 um fingers |
| sine_truncated.txt | the first 100 codes of a 4096-point sine record, cut inside a line |
| ramp_garbled.txt | a 2000-code ramp record with one line that is not a number (line 1001) |
