# Merged fingers changed the extracted comparator

**Seen.** A calibrate sample on Magic's extraction of the comparator
took 104 s of CPU at typical against 35 s on the schematic, because the
extraction holds every finger as a device (220 against 60). Merging the
parallel fingers into one device each brought it to 28 s. The first
merge, though, moved the figures: at ss the extracted comparator
resolved 1 mV in 4.54 ns merged against 5.50 ns unmerged, and its
largest adjacent trim step grew to 2.17 nominal steps.

**Cause.** The merge wrote each device as one finger of the summed
width. The kit's model takes the finger count (ng) to find each
finger's own width, and its narrow-width terms then treated a 32-unit
bank bit of 0.5 um fingers as one 16 um device.

**Fix.** layout/reduce.py writes ng as the number of merged fingers,
with the summed widths and junctions. At ss the merged netlist then
gives 4.86 ns and a step ratio of 1.03, against 5.50 ns and 1.04
unmerged. The remaining difference is not fully traced. One part of it
is known: Magic gives the shared diffusion of a row of fingers to one
finger and zero to the rest, and the kit's model puts its own estimate
wherever as is zero, so the unmerged netlist counts those junctions
twice. The merged netlist keeps Magic's junctions once, and signoff's
LVS matches it against the schematic before any bench runs.
