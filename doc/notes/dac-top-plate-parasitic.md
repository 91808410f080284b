# Top-plate parasitic of the drawn DAC over its limit

**Seen.** On the first extraction of the drawn DAC half, dac_step read
a top-plate parasitic of 4.27 % of Ctot at tt, 3.90 % at ss and 4.71 %
at ff, against at most 4 % (3.26 %, 2.97 % and 3.62 % on the schematic
with estimated loads). Magic gave top 24.2 fF and lsbtop 24.1 fF of
wiring against 11.6 fF and 5.5 fF estimated.

**Cause.** Cutting one part of the layout at a time and extracting
again showed where top's and lsbtop's capacitance to vss sat: lsbtop's
TopMetal2 loop over the dummy ring (13.8 fF), top's route down the
right side of the array (4.1 fF), the bridge's bottom plate 0.28 um
from the dummy plates (3.1 fF), each unit side that faces the dummy
ring (about 0.24 fF, 28 sides in the MSB segment), and the TopMetal2
straps, pads and bar over the MSB segment (4.8 fF), which Magic's 8 um
side halo couples to the ring.

**Fix.** Three layouts were extracted, each with dac_step at the three
corners.

| Layout | top | lsbtop | tt | ss | ff |
|---|---|---|---|---|---|
| first drawn | 24.2 fF | 24.1 fF | 4.27 % | 3.90 % | 4.71 % |
| a channel between the segments holds the bridge and dac_reset, whose top and lsbtop pins are 4.1 um apart | 19.2 fF | 14.0 fF | 3.89 % | 3.56 % | 4.30 % |
| top plates joined by a TopMetal1 mesh with no TopMetal2 over the array, the bridge in the bottom row, the ring 1 um further out | 15.3 fF | 11.6 fF | 3.51 % | 3.21 % | 3.88 % |

The last row is the layout of layout/cdac_half.py, with the bridge of
5.41 um. Its coupling to bottom plates that is not proportional to a
bit's units stays under 0.04 LSB for every bit. The row is met at every
corner, but with 3 % margin at ff, not 20 %. What remains is mostly the
array's edge facing the ring, about 2 fF in dac_reset and its route,
and the comparator (21 fF) and sampling switch (10 fF) outside the cell.
