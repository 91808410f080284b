* ------------------------------------------------------------------
* comparator_pair.sp  input pair and tail of the comparator preamp
* ------------------------------------------------------------------

* A cell of its own so that the noise bench can hold its drains at the
* integration point.

* The tail limits the current instead of only switching it. It
* saturates at ff and lowers the pair's gate drive there, so the trim
* step, which follows the pair's I/gm, spreads less between corners.

.subckt comparator_pair inp inn evaluate preamp_a preamp_b vss
xin_a       preamp_a    inp         tail     vss   sg13_lv_nmos w=5u    l=0.5u  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ 2.5 um2 for 3.5 mV sigma, 15 fF input
xin_b       preamp_b    inn         tail     vss   sg13_lv_nmos w=5u    l=0.5u  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ 2.5 um2 for 3.5 mV sigma, 15 fF input
xtail       tail        evaluate    vss      vss   sg13_lv_nmos w=1.5u  l=0.5u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ saturates at ff to hold the trim step down
.ends comparator_pair
