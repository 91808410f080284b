# Comparator offset budget

The wake trim moves the comparator's trip point by about
(I/gm)·(ΔC/C), where I/gm belongs to the input pair at the preamp's
integration point and ΔC/C is the share of the preamp node that the
bank switches. Code c turns on c units on preamp_b and 63 - c on
preamp_a, so one code moves two units and the nominal step is
(I/gm)·2δ/C, with δ the on-to-off change of one unit. Three figures
must hold together:

- the reach, 31.5 steps either way at ss, -40 C, must cover 4.5 sigma
  (s) of the whole comparator's offset;
- the rounded search leaves at most 0.75 of the local nominal step at
  ff, 125 C, which must stay within 1.2 mV (20 % margin on the offset
  row) with room for carries of up to 1.5 steps;
- every carry must stay between 0.5 and 1.5 nominal steps with mismatch.

With R the step at ff over the step at ss, the first two give
R·s ≤ 31.5 · 1.4 mV / 4.5, or about 10 mV.

## 1. The comparator before resizing

The figures below are for the comparator of the last release, on its
extracted netlist. The offset sigma comes from seeded mismatch runs of
the trip point at code 32 (the resolve deck cut to its first 15
strobes). For the stage split, the kit's mismatch was switched off
(mm_ok=0) in every device outside the named stage. The split was run
at ss only. The runs used the merged netlist of that release, before
the gate fringe of merged fingers was restored (note "Merged fingers
changed the extracted comparator").

| Stage at ss, -40 C | Samples | Offset sigma |
|---|---|---|
| input pair | 60 and 140 | 3.93 and 3.38 mV |
| gain stage | 60 | 0.47 mV |
| trim bank | 60 | 0.34 mV |
| latch | 60 | 0.22 mV |
| MOS load | 60 | 0.07 mV |
| everything else | 60 | under 0.01 mV |
| whole comparator | 120 and 179 | 3.13 and 3.69 mV |

The pair's threshold term alone is 3.49 mV, and the whole offset is
about 3.5 mV. trim_mismatch (30 samples each, reconciled netlist) gave
3.08 mV at ss and 3.33 mV at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| nominal step | 0.81 mV | 0.336 mV | 0.933 mV |
| smaller reach | | 10.4 mV (2.98 s of the pair alone) | |
| pair I/gm at the integration point | 79 mV | 50 mV | 115 mV |
| δ/C from step / (2·I/gm) | | 0.34 % | 0.41 % |
| 31 to 32 carry with mismatch, sigma of 30 | | 1.25 steps | 1.21 steps |

R was 2.78, so R·s was 9.7 mV, at the edge of the budget, and the reach
at ss was 3.4 s of the whole offset (trim_mismatch at ss). The carry
spread was the larger fault: with carries from -2.0 to +3.5 steps the
residual bound of 0.75 step does not hold at all. Its cause is the
kit's length error, one draw of 2 nm per instance, on bank bits of
0.13 um fingers whose effective channel is about 50 nm long. A +2 nm
length on xbank_b5 alone moved the carry by 0.69 steps at ff (note
"Trim carry error of sample 27 in the third sizing attempt").

Note that the pair is not weakly inverted at ss. The kit's LV NMOS has
a lower threshold at longer channels (at ss, -40 C and 0.43 V of gate
drive, a device of W/L = 20 carries 22 uA at L = 0.35 um, 45 uA at 0.5
um and 106 uA at 1 um), so I/gm of a 0.5 um pair is about 50 mV at ss,
not n·U_T. The reach can therefore grow at ss without the step at ff
growing by the same factor, provided δ/C tracks across corners.

## 2. Sizing

The budget gives the choices below. Each was tried on the extracted
netlist with the sizes edited in place, at ss and ff, before the cell
was redrawn.

| Change | Reason |
|---|---|
| trim unit one 0.15 x 0.5 um finger, bits 1 to 5 fingers of 0.3 x 0.5 um, each bit one device | length error of a bit under 0.5 % of its capacitance, carry sigma about 0.14 step |
| MOS load 10 x 0.5 um on each preamp node | sets the step at ss near 0.5 mV; of the unit's channel, so δ/C tracks Cox between corners |
| input pair 14 x 0.35 um (4.9 um²) | pair offset sigma 2.5 mV, and the current that the larger node needs at ss |
| tail 6 x 0.5 um | decision time; it still limits the current at ff |
| gain stage 4 x 0.26 um, wider SR latch and evaluate drivers | decision time |

A larger unit step alone would have met the reach but not the step at
ff, and a longer unit without the load gave a step of 1.15 mV at ss.
A PMOS input pair was not needed.

## 3. The comparator after resizing

Figures from the drawn and extracted cell. Offset sigmas by stage come
from the same cut resolve deck with 60 samples per stage and corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| input pair offset sigma | 2.83 mV | 2.89 mV | 2.80 mV |
| all other devices | 0.72 mV | 0.36 mV | 1.38 mV |
| whole offset sigma, 30 samples | 2.70 mV (calibrate) | 2.88 mV (trim_mismatch) | 2.94 mV (trim_mismatch) |
| nominal step, trim_sweep | 0.824 mV | 0.48 mV | 1.221 mV |
| smaller reach | 25.6 mV | 14.9 mV | 37.9 mV |
| pair I/gm at the integration point | 77 mV | 46 mV | 114 mV |
| δ/C from step / (2·I/gm) | 0.53 % | 0.52 % | 0.54 % |
| 31 to 32 carry with mismatch, range of 30 | | 0.68 to 1.21 steps | 0.68 to 1.21 steps |
| offset after trim, worst of 30 (calibrate) | 0.62 mV | 0.37 mV | 0.93 mV |

R is now 2.54 and R·s 7.3 mV. The reach at ss is 5.3 s of the whole
offset (trim_reach_slow, 30 samples). The residual bound at ff is
0.75 · 1.22 = 0.92 mV.
