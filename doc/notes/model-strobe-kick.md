# Model codes 2 LSB off at ff, 1.08 V, 125 C

**Seen.** At the crossing ff_hot_low (ff transistors, best-case
passives, 1.08 V, 125 C) the transistors gave 49, 280, 512, 744 and 975
for the centres of codes 64, 288, 512, 736 and 960, and the model 48,
280, 512, 744 and 977: 2 LSB against the 1 LSB that the specification
allows (`signoff sim crossings/crossings.toml convert --corner
ff_hot_low`, extracted DAC and comparator). The crossings configuration
had no row on the model's codes, so nothing failed.

**Cause.** Each strobe pulls both top plates down by about 12 mV. The
kick's charge returns through the bit switches, and the paths to vref
(2 um PMOS), vrefn (0.5 um NMOS) and vcm differ, so while the preamp
integrates the plates also move apart by an amount that follows which
capacitors sit on which reference. Scratch decks of both DAC halves,
their held switches and the comparator at that crossing, with the
residue held off the comparator's inputs, found:

- a differential step of +2.3 mV 0.5 ns into the strobe in the state
  of code 49 and -2.3 mV in that of code 975, and +0.8 mV in that of
  code 512; moving the input pins to vcm after sampling changed nothing,
  so the held sampling switches are not the path;
- trip-point searches of 10 strobes in a fixed state: +1.67 mV of
  offset in the state of code 49, -1.67 mV in that of 975, +0.59 mV with
  bit 8 alone on vref, +0.38 mV with bit 7 alone, under 0.02 mV with
  bit 4 or bit 0 alone;
- the first strobe after a bit switches sees about half of what the
  later ones see (bit 8: 0.29 against 0.58 mV), and the converter
  decides on each bit in the cycle it switched;
- the comparator's trip point in the held DAC with every bit at vcm is
  -0.32 mV, against -0.485 mV in the trim run, which drives it through
  100 ohm and 1.3 pF a side.

The model's kickback term, a fraction of the residue from one strobe
with a large residue, has neither the state's offset nor the trip point
of the held DAC.

**Fix.** A block run, benches/model_kick.sp, runs two decision paths
through bits 8 to 4 at the converter's timing and reads, at every
strobe, the gain stage's difference as its mean rises through a
quarter of vdda, scaled by its change for +-1 mV. The model fits one
offset a bit for the cycle it switches in and one for every later cycle
(cisar/model.py, StrobeKick), and the trim run now prints the same
reading at each search's last strobe, with which the model carries the
trip point into the held DAC (held_trip). At ff_hot_low the fitted
offsets are 0.34, 0.39, 0.31, 0.08 and 0.01 mV new for bits 8 to 4 and
0.69, 0.55, 0.37 and 0.10 mV settled for bits 8 to 5, the trip point moves to
-0.33 mV (the search in the held DAC gave -0.32 mV), and the model gives
the transistors' codes. Readings from the gain stage agreed with
10-strobe searches in the same state within 0.08 mV (bit 8 0.58 against
0.59, the state of 975 -1.68 against -1.67, that of 512 0.17 against
0.09).

With both, model_agreement at the six crossings gave 0 LSB at all but
tt_hot (1 LSB, 974 against 975), in the crossings run of 2026-12-24
(doc/crossings.rst). In the clean-clone CI run of 35d1f2c it gave 1, 1
and 0 LSB at tt, ss and ff (743 against 744 at tt, 742 against 743 at
ss), and the model bench's SNDR moved from 59.1, 59.7 and 57.2 dB to
59.0, 59.7 and 57.0 dB and its DNL from 0.33, 0.32 and 0.35 to 0.46,
0.37 and 0.47 LSB. The kick run took 225 to 358 s of CPU a corner in
that run, once in the converter bench and once in the model bench.

Not kept: offsets fitted from one strobe a state in a sequence of
single-bit states, and from the transient on the plates at a fixed time
after the strobe, which both missed the searches by up to 0.5 mV; a run
of all nine bits over three paths (534 s of CPU at ff_hot_low against
172 s for bits 8 to 4 over two paths, whose offsets differed by under
0.08 mV); a bias of 3 mV on every strobe, which did not shorten the run.
