* ------------------------------------------------------------------
* comparator_pair.sp  input pair and tail of the comparator preamp
* ------------------------------------------------------------------

* A cell of its own so that the noise bench can hold its drains at the
* integration point.

* The tail limits the current instead of only switching it. It
* saturates at ff and lowers the pair's gate drive there, so the trim
* step, which follows the pair's I/gm, spreads less between corners.

.subckt comparator_pair inp inn evaluate preamp_a preamp_b vss
xin_a       preamp_a    inp         tail      vss   sg13_lv_nmos w=14u    l=0.35u  ng=8  as=3.19p   ad=2.66p   ps=21.1u   pd=17u     $ 4.9 um2 for 2.5 mV sigma, 21 fF input
xin_b       preamp_b    inn         tail      vss   sg13_lv_nmos w=14u    l=0.35u  ng=8  as=3.19p   ad=2.66p   ps=21.1u   pd=17u     $ 4.9 um2 for 2.5 mV sigma, 21 fF input
xtail       tail        evaluate    vss       vss   sg13_lv_nmos w=6u     l=0.5u   ng=4  as=1.59p   ad=1.14p   ps=11.1u   pd=7.52u   $ saturates at ff to hold the trim step down, 3.7 ns at ss
.ends comparator_pair
