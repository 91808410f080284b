# Trim step at the 31-to-32 carry three times the nominal step

**Seen.** With one driver size for every trim bit, the trim sweep gave a
31-to-32 step of about three nominal steps: the figure is the one
recorded in the comparator's comments when it was sized; that run was
not kept.

**Cause.** The falling preamp outputs kick every bank line through the
gate capacitance. A small driver holds a large bank poorly, so the large
bits lost part of their swing, and with it part of their weight.

**Fix.** Each bit's driver is sized with its units, high side too
(`xdrive_*`). The trim sweep at typical now gives a largest adjacent
step 1.05 times the nominal in `signoff run signoff/cisar.toml`.
