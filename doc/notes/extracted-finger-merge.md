# Merged fingers changed the extracted comparator

Magic writes every finger of the drawn comparator as a device of its
own (220 devices). layout/reduce.py merges the parallel fingers into one
device each with ng set to their count, because a calibrate sample took
104 s of CPU at typical on Magic's netlist against 28 s merged. The
merge must leave every figure where Magic's netlist puts it. `make all`
writes both netlists from one extraction, which the following table
lists.

| File | Contents |
|---|---|
| build/extracted/comparator.spice | Magic's netlist as extracted |
| build/extracted/comparator_fingers.spice | Magic's fingers unmerged, with every zero junction area written as 1e-18 m² |
| build/extracted/comparator_reduced.spice | the fingers merged, the netlist that every bench holding the comparator simulates |

## 1. Seen

The first merge wrote each device as one finger of the summed width,
and the kit's narrow-width terms then treated a 32-unit bank bit of
0.5 um fingers as one 16 um device. With ng written as the number of
merged fingers, the merged netlist still resolved 1 mV at ss, -40 C,
1.08 V in 4.857 ns against 5.505 ns on Magic's netlist, and drew 351 fJ
a strobe against 392 fJ. Its trip point at code 32 stood at 0.41 mV
against 0.19 mV, because the merge had joined xcal_b (0.75 um) to
xbank_bfix (0.5 um), which share drain, source and gate on preamp_b,
while their images xcal_a and xbank_afix on preamp_a stayed apart.

## 2. Cause

Three differences were found between the two netlists.

1. Fingers of unequal width were merged when they shared every
   terminal, and the merged device then had the wrong finger width.
2. Magic gives the diffusion of a node to one finger and as=0, ps=0 to
   the others. The kit's subcircuit (sg13g2_moslv_mod.lib) puts its own
   as, ad, ps and pd wherever as is at most 1e-50, so those fingers of
   Magic's netlist counted their junctions twice. All of them sit on the
   bank lines, vss or vdda, which hold still through a decision. They
   moved no figure of resolve, and of trim_sweep only the smallest step
   (0.269 mV against 0.273 mV with the areas kept).
3. The kit's LV cards (sg13g2_moslv_parm.lib) set the outer gate fringe
   to cfrw = 2e-16/ng F per um of width (NMOS) and 1e-16/ng (PMOS).
   PSP computes the fringe of one finger and multiplies it by the
   finger count, so a device of ng fingers carries the fringe of a
   single finger, while each of Magic's fingers carries its own. An AC
   run at ss (1 MHz, gate at 0.8 V) gave 32 separate fingers of
   0.5 x 0.13 um 6.08 fF more gate capacitance than one device of
   w=16u ng=32, with source and drain at 0 V and at 1.08 V alike. Each
   preamp node lost 11.2 fF of bank fringe in the merge. This was the
   gap.

## 3. Fix

layout/reduce.py merges only fingers of equal model, length and finger
width (w/ng), so xcal_b and xbank_bfix stay apart (85 devices). It
writes every zero as and ad as 1e-18 m² in both netlists, so the kit
keeps Magic's junctions. Each merged device gets, as two capacitors
from its gate to its drain and its source, the fringe of its other
fingers, (n - 1) x cfrw x (w/ng + dwq) on each side for n merged
instances, with cfrw and dwq of the card at ng=1. The HV cards have no fringe at
pre_layout=0 and get none. tests/test_reduce.py covers the three.

The schematic holds the banks as ng devices too (circuits/comparator.sp),
so it carries the single-finger fringe of the old merge.

## 4. Figures

The table gives the figures at ss, -40 C, 1.08 V, trim code 32. Each
resolve figure came from

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/comparator.toml resolve --corner ss --out DIR -D comparator_netlist=NETLIST
```

and each trim_sweep figure from `signoff sim CONFIG trim_sweep --corner
ss --out DIR` with a copy of signoff/cisar.toml whose [[cell]]
extracted entry names the netlist. `make pex` and `make pex-fingers`
run resolve on the merged and the unmerged netlist. The runs were made
on 2026-12-23 on the layout of commit 08d0156, the first row with
reduce.py as it stood before the fix. The trip point is that of resolve. Blank
cells were not run. trim_sweep took 3 min 16 s of CPU on the merged
netlist and 7 min 19 s on the unmerged one.

| Netlist | Devices | Resolve | Energy a strobe | Trip point | Nominal step | Step ratio | Reach | Calibration shift |
|---|---|---|---|---|---|---|---|---|
| merged, before | 84 | 4.857 ns | 350.6 fJ | 0.41 mV | 0.336 mV | 1.023 | 2.98 | 0.766 steps |
| Magic's netlist | 220 | 5.505 ns | 391.7 fJ | 0.19 mV | 0.282 mV | 1.049 | 2.50 | 0.746 steps |
| merged, finger width only | 85 | 4.861 ns | 350.8 fJ | 0.19 mV | | | | |
| unmerged, zero areas kept | 220 | 5.505 ns | 391.7 fJ | 0.19 mV | 0.282 mV | 1.049 | 2.50 | 0.746 steps |
| merged, after | 85 | 5.507 ns | 392.1 fJ | 0.19 mV | 0.282 mV | 1.054 | 2.50 | 0.747 steps |

The merged and unmerged netlists now agree within 0.1 % in resolve and
energy, and within 0.5 % in the step ratio. With the fringe of every
finger, resolve_1mv reads 5.51 ns against its limit of 5 ns (`signoff
run signoff/comparator.toml` fails on that row alone), and the trim
reach at ss falls from 2.98 to 2.50 sigma. The remaining difference is
not traced. Two differences may hold it: the merge drops Magic's
shorted dummies, and PSP clips at zero a finger's source perimeter less
its gate edge, which differs between ps=0 fingers and their merged sum.
