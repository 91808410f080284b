* ------------------------------------------------------------------
* comparator.sp  three-stage dynamic comparator with offset trim
* ------------------------------------------------------------------

* The preamp discharges preamp_a and preamp_b from vdda at a rate set
* by the input pair. The gain stage turns their difference into a race
* of gain_a and gain_b up from vss, the latch resolves it, and the SR
* latch keeps the result while every stage is reset.

.subckt comparator inp inn strobe cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 pd vdda vss

* ------------------------------------------------------------------
* Clock gating
* ------------------------------------------------------------------

* evaluate = strobe and not pd
xpd_p       pd_b        pd          vdda      vdda  sg13_lv_pmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ minimum logic
xpd_n       pd_b        pd          vss       vss   sg13_lv_nmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum logic
xeval_p1    evaluate_b  strobe      vdda      vdda  sg13_lv_pmos w=0.5u   l=0.13u        as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ reset edge is not critical
xeval_p2    evaluate_b  pd_b        vdda      vdda  sg13_lv_pmos w=0.5u   l=0.13u        as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ reset edge is not critical
xeval_n1    evaluate_b  strobe      stack_e   vss   sg13_lv_nmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ stack of two, fast strobe edge
xeval_n2    stack_e     pd_b        vss       vss   sg13_lv_nmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ stack of two, fast strobe edge
xeval_p     evaluate    evaluate_b  vdda      vdda  sg13_lv_pmos w=6u     l=0.13u  ng=4  as=1.59p   ad=1.14p   ps=11.1u   pd=7.52u   $ about 70 fF of tail and reset gates
xeval_n     evaluate    evaluate_b  vss       vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ reset edge is not critical

* ------------------------------------------------------------------
* Integrating preamp
* ------------------------------------------------------------------

xpair       inp         inn         evaluate preamp_a preamp_b vss comparator_pair
xreset_pa   preamp_a    evaluate    vdda      vdda  sg13_lv_pmos w=0.6u   l=0.13u        as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   $ recharges 150 fF within 10 ns at ss
xreset_pb   preamp_b    evaluate    vdda      vdda  sg13_lv_pmos w=0.6u   l=0.13u        as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   $ recharges 150 fF within 10 ns at ss

* The MOS load sets the trim step. It has the trim unit's channel, so
* the unit's share of the node, and with it the step, follows Cox
* alike at every corner.
xload_a     vss         preamp_a    vss       vss   sg13_lv_nmos w=10u    l=0.5u   ng=5  as=2.2p    ad=2.2p    ps=14.2u   pd=14.2u   $ 0.48 mV step at ss, 1.22 mV at ff
xload_b     vss         preamp_b    vss       vss   sg13_lv_nmos w=10u    l=0.5u   ng=5  as=2.2p    ad=2.2p    ps=14.2u   pd=14.2u   $ 0.48 mV step at ss, 1.22 mV at ff

* ------------------------------------------------------------------
* Dynamic gain stage
* ------------------------------------------------------------------

xgain_a     gain_a      preamp_a    vdda      vdda  sg13_lv_pmos w=4u     l=0.26u  ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u   $ 1 um2, its offset divided by the preamp gain
xgain_b     gain_b      preamp_b    vdda      vdda  sg13_lv_pmos w=4u     l=0.26u  ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u   $ 1 um2, its offset divided by the preamp gain
xreset_ga   gain_a      evaluate_b  vss       vss   sg13_lv_nmos w=0.5u   l=0.13u        as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ reset only
xreset_gb   gain_b      evaluate_b  vss       vss   sg13_lv_nmos w=0.5u   l=0.13u        as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ reset only

* ------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------

xlatch_ia   source_a    gain_a      vss       vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ 1 ns to a rail at ss
xlatch_ib   source_b    gain_b      vss       vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ 1 ns to a rail at ss
xlatch_na   latch_a     latch_b     source_a  vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ regeneration
xlatch_nb   latch_b     latch_a     source_b  vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ regeneration
xlatch_pa   latch_a     latch_b     vdda      vdda  sg13_lv_pmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ regeneration
xlatch_pb   latch_b     latch_a     vdda      vdda  sg13_lv_pmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ regeneration
xreset_la   latch_a     evaluate    vdda      vdda  sg13_lv_pmos w=0.5u   l=0.13u        as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ reset only
xreset_lb   latch_b     evaluate    vdda      vdda  sg13_lv_pmos w=0.5u   l=0.13u        as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ reset only
xreset_sa   source_a    evaluate    vdda      vdda  sg13_lv_pmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ clears the last decision
xreset_sb   source_b    evaluate    vdda      vdda  sg13_lv_pmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ clears the last decision

* ------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------

* The latch nodes see only these two equal inverters. With the SR gates
* on them directly, their load followed the held decision and gave
* over 1 mV of hysteresis.
xdecide_pa  decide_a    latch_a     vdda      vdda  sg13_lv_pmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ drives one NOR input
xdecide_na  decide_a    latch_a     vss       vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ drives one NOR input
xdecide_pb  decide_b    latch_b     vdda      vdda  sg13_lv_pmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ drives one NOR input
xdecide_nb  decide_b    latch_b     vss       vss   sg13_lv_nmos w=1u     l=0.13u        as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ drives one NOR input

* outp = nor(decide_b, outn, pd), low in power-down
xsetp_p1    stack_p1    pd          vdda      vdda  sg13_lv_pmos w=6u     l=0.13u  ng=4  as=1.59p   ad=1.14p   ps=11.1u   pd=7.52u   $ stack of three, 20 fF load
xsetp_p2    stack_p2    outn        stack_p1  vdda  sg13_lv_pmos w=6u     l=0.13u  ng=4  as=1.59p   ad=1.14p   ps=11.1u   pd=7.52u   $ stack of three, 20 fF load
xsetp_p3    outp        decide_b    stack_p2  vdda  sg13_lv_pmos w=6u     l=0.13u  ng=4  as=1.59p   ad=1.14p   ps=11.1u   pd=7.52u   $ stack of three, 20 fF load
xsetp_n1    outp        decide_b    vss       vss   sg13_lv_nmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ 20 fF load
xsetp_n2    outp        outn        vss       vss   sg13_lv_nmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ 20 fF load
xsetp_n3    outp        pd          vss       vss   sg13_lv_nmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ power-down level only

* outn = nor(decide_a, outp)
xsetn_p1    stack_n1    outp        vdda      vdda  sg13_lv_pmos w=4u     l=0.13u  ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u   $ stack of two, 20 fF load
xsetn_p2    outn        decide_a    stack_n1  vdda  sg13_lv_pmos w=4u     l=0.13u  ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u   $ stack of two, 20 fF load
xsetn_n1    outn        decide_a    vss       vss   sg13_lv_nmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ 20 fF load
xsetn_n2    outn        outp        vss       vss   sg13_lv_nmos w=2u     l=0.13u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ 20 fF load

* ------------------------------------------------------------------
* Trim drivers
* ------------------------------------------------------------------

* bank_bK = not trimK, bank_aK = trimK. Each driver is sized with the
* units of its bit, high side too. The falling preamp output kicks
* every line, and with one fixed driver size the larger bits lost more
* swing, so the 31 to 32 step came out at three nominal steps.
xdrive_pb5  bank_b5     trim5       vdda      vdda  sg13_lv_pmos w=2.4u   l=0.13u        as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u   $ 32 units
xdrive_nb5  bank_b5     trim5       vss       vss   sg13_lv_nmos w=2.4u   l=0.13u        as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u   $ 32 units
xdrive_pa5  bank_a5     bank_b5     vdda      vdda  sg13_lv_pmos w=2.4u   l=0.13u        as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u   $ 32 units
xdrive_na5  bank_a5     bank_b5     vss       vss   sg13_lv_nmos w=2.4u   l=0.13u        as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u   $ 32 units
xdrive_pb4  bank_b4     trim4       vdda      vdda  sg13_lv_pmos w=1.2u   l=0.13u        as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   $ 16 units
xdrive_nb4  bank_b4     trim4       vss       vss   sg13_lv_nmos w=1.2u   l=0.13u        as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   $ 16 units
xdrive_pa4  bank_a4     bank_b4     vdda      vdda  sg13_lv_pmos w=1.2u   l=0.13u        as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   $ 16 units
xdrive_na4  bank_a4     bank_b4     vss       vss   sg13_lv_nmos w=1.2u   l=0.13u        as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   $ 16 units
xdrive_pb3  bank_b3     trim3       vdda      vdda  sg13_lv_pmos w=0.6u   l=0.13u        as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   $ 8 units
xdrive_nb3  bank_b3     trim3       vss       vss   sg13_lv_nmos w=0.6u   l=0.13u        as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   $ 8 units
xdrive_pa3  bank_a3     bank_b3     vdda      vdda  sg13_lv_pmos w=0.6u   l=0.13u        as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   $ 8 units
xdrive_na3  bank_a3     bank_b3     vss       vss   sg13_lv_nmos w=0.6u   l=0.13u        as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   $ 8 units
xdrive_pb2  bank_b2     trim2       vdda      vdda  sg13_lv_pmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ 4 units
xdrive_nb2  bank_b2     trim2       vss       vss   sg13_lv_nmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ 4 units
xdrive_pa2  bank_a2     bank_b2     vdda      vdda  sg13_lv_pmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ 4 units
xdrive_na2  bank_a2     bank_b2     vss       vss   sg13_lv_nmos w=0.3u   l=0.13u        as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ 4 units
xdrive_pb1  bank_b1     trim1       vdda      vdda  sg13_lv_pmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ 2 units
xdrive_nb1  bank_b1     trim1       vss       vss   sg13_lv_nmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ 2 units
xdrive_pa1  bank_a1     bank_b1     vdda      vdda  sg13_lv_pmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ 2 units
xdrive_na1  bank_a1     bank_b1     vss       vss   sg13_lv_nmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ 2 units
xdrive_pb0  bank_b0     trim0       vdda      vdda  sg13_lv_pmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum width
xdrive_nb0  bank_b0     trim0       vss       vss   sg13_lv_nmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum width
xdrive_pa0  bank_a0     bank_b0     vdda      vdda  sg13_lv_pmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum width
xdrive_na0  bank_a0     bank_b0     vss       vss   sg13_lv_nmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum width
xdrive_pc   bank_cal    cal         vdda      vdda  sg13_lv_pmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum width
xdrive_nc   bank_cal    cal         vss       vss   sg13_lv_nmos w=0.15u  l=0.13u        as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ minimum width

* ------------------------------------------------------------------
* Trim banks
* ------------------------------------------------------------------

* A unit adds its gate capacitance to the preamp output while its
* source and drain sit at vss, and only overlap while they sit at
* vdda. Code c turns on c units on preamp_b and 63 - c on preamp_a,
* so the total load does not change with the code. The unit is one
* finger of 0.15 x 0.5 um and bits 1 to 5 are fingers of twice its
* width. Each bit is one device, and the kit draws one length error for
* each device, so the channel is long: at 0.13 um a 2 nm error of bit 5
* moved the 31 to 32 carry by 0.7 step.
xbank_a5    bank_a5     preamp_a    bank_a5   vss   sg13_lv_nmos w=4.8u   l=0.5u   ng=16 as=1p      ad=0.912p  ps=12.1u   pd=10.9u   $ 32 units
xbank_a4    bank_a4     preamp_a    bank_a4   vss   sg13_lv_nmos w=2.4u   l=0.5u   ng=8  as=0.546p  ad=0.456p  ps=6.64u   pd=5.44u   $ 16 units
xbank_a3    bank_a3     preamp_a    bank_a3   vss   sg13_lv_nmos w=1.2u   l=0.5u   ng=4  as=0.318p  ad=0.228p  ps=3.92u   pd=2.72u   $ 8 units
xbank_a2    bank_a2     preamp_a    bank_a2   vss   sg13_lv_nmos w=0.6u   l=0.5u   ng=2  as=0.204p  ad=0.114p  ps=2.56u   pd=1.36u   $ 4 units
xbank_a1    bank_a1     preamp_a    bank_a1   vss   sg13_lv_nmos w=0.3u   l=0.5u         as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ 2 units
xbank_a0    bank_a0     preamp_a    bank_a0   vss   sg13_lv_nmos w=0.15u  l=0.5u         as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ unit
xbank_afix  vss         preamp_a    vss       vss   sg13_lv_nmos w=0.15u  l=0.5u         as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ always on, balances code 32
xbank_b5    bank_b5     preamp_b    bank_b5   vss   sg13_lv_nmos w=4.8u   l=0.5u   ng=16 as=1p      ad=0.912p  ps=12.1u   pd=10.9u   $ 32 units
xbank_b4    bank_b4     preamp_b    bank_b4   vss   sg13_lv_nmos w=2.4u   l=0.5u   ng=8  as=0.546p  ad=0.456p  ps=6.64u   pd=5.44u   $ 16 units
xbank_b3    bank_b3     preamp_b    bank_b3   vss   sg13_lv_nmos w=1.2u   l=0.5u   ng=4  as=0.318p  ad=0.228p  ps=3.92u   pd=2.72u   $ 8 units
xbank_b2    bank_b2     preamp_b    bank_b2   vss   sg13_lv_nmos w=0.6u   l=0.5u   ng=2  as=0.204p  ad=0.114p  ps=2.56u   pd=1.36u   $ 4 units
xbank_b1    bank_b1     preamp_b    bank_b1   vss   sg13_lv_nmos w=0.3u   l=0.5u         as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ 2 units
xbank_b0    bank_b0     preamp_b    bank_b0   vss   sg13_lv_nmos w=0.15u  l=0.5u         as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ unit
xbank_bfix  vdda        preamp_b    vdda      vss   sg13_lv_nmos w=0.15u  l=0.5u         as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   $ always off, matches xbank_afix

* ------------------------------------------------------------------
* Calibration capacitor
* ------------------------------------------------------------------

xcal_a      bank_cal    preamp_a    bank_cal  vss   sg13_lv_nmos w=0.225u l=0.5u         as=0.0765p ad=0.0765p ps=1.13u   pd=1.13u   $ 1.5 units, 0.75 step
xcal_b      vdda        preamp_b    vdda      vss   sg13_lv_nmos w=0.225u l=0.5u         as=0.0765p ad=0.0765p ps=1.13u   pd=1.13u   $ always off, matches xcal_a

.ends comparator
