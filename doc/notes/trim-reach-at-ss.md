# Trim reach at ss, -40 C short of the plan's 4.5 sigma

**Seen.** trim_sweep at ss, -40 C, 1.08 V gives a nominal step of
0.428 mV and a reach of 13.3 mV down and 13.7 mV up, 3.8 times the
offset sigma that the pair's threshold mismatch alone gives (3.49 mV).
The plan asks for 4.5 times. The 30-sample calibrate run at ss shows a
sigma of 4.47 mV at code 32 and trim codes from 7 to 56, so the reach is
about 3 sigma of the whole comparator's offset.

**Cause.** A MOS-gate trim step scales with the preamp's I/gm. From ss,
-40 C to ff, 125 C it grows from 0.428 mV to 1.298 mV, a ratio of 3.0,
and the unit was sized for the step limit at ff. The gain stage's own
mismatch, divided by the preamp's gain, adds to the pair's.

**Fix.** Not made yet. The offset row is met at ss with 30 samples
(0.33 mV at most), but the margin is thin. Either a larger gain stage
with more preamp gain, to bring the whole sigma towards the pair's, or
a unit about 20 % larger (which brings the step at ff to 1.56 mV against
1.6 mV) is needed. The shortfall stands in signoff/pending.
