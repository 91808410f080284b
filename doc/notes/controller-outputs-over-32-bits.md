# The DAC never moved: controller outputs above bit 31 were lost

**Seen.** The first `signoff sim signoff/cisar.toml convert --corner tt`
gave codes 0, 0, 515, 1023 and 1023. The residue held the sampled input
through every bit cycle; a shorter run that saved the DAC's nets showed
`dir8` switching and `set8` never rising.

**Cause.** The cosimulation wrapper had one 40-bit output vector, and the
set bits sat at 39 to 31. ngspice's Verilator shim (its
`verilator_shim.cpp`, built by `ngspice vlnggen`) reads each output bit as
`name & (1 << i)` on an int, so bits 32 and up read bits 0 and up again.
Only `set[0]`, at bit 31, reached the DAC.

**Fix.** `rtl/cisar_cosim.v` gives the outputs as two vectors of at most
32 bits, `analog[21:0]` and `pins[17:0]`, in the order that the
generated `outputs.h` lists them. The d_cosim instances keep their node
order. The next convert run at typical gave codes 56, 284, 512, 740 and
968, and `signoff run signoff/cisar.toml` gives the same codes.
