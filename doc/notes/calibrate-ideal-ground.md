# Calibrate bench stopped with 'timestep too small' on an ideal ground

**Seen.** The first calibrate run at typical stopped at 2.06 us, where
the controller ends its search and starts converting: timestep too
small, trouble with the branch of the ideal source that held vss.

**Cause.** Not traced to a device. The ideal source gave the ground
node no series resistance, and the step control failed at the edge
where many controller outputs and drivers switch at once. The converter
benches return vss through 1 Ω and never showed it.

**Fix.** The calibrate bench returns vss through 1 Ω, as the other
benches do. It then runs to its end.
