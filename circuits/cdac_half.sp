* ------------------------------------------------------------------
* cdac_half.sp  one side of the split MCS capacitor DAC
* ------------------------------------------------------------------

* Cu is a cap_cmim of 5.2 um x 5.2 um, 40.6 fF at typical (1.5 fF/um2
* over 27.04 um2; the kit's perimeter term is 40e-18 F/m and adds
* nothing), so Ctot = 32 Cu = 1.30 pF.
*
* The cell is drawn by layout/cdac_half.py and every bench simulates
* its extraction, so the plate and wire loads are Magic's: about 15 fF
* on top and 12 fF on lsbtop besides the units' own plates. The bridge
* of 5.41 um x 5.41 um (43.9 fF) is (16 Cu + Cp_lsb) / 15 less its own
* coupling of 1.1 fF between top and lsbtop, so that the LSB segment
* weighs one unit.

.include dac_switch.sp

.subckt cdac_half top lsbtop
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0
+ reset pd vdda vss vref vcm vrefn

* ------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------

xsw8  bot8 set8 dir8 pd vdda vss vref vcm vrefn dac_switch
xsw7  bot7 set7 dir7 pd vdda vss vref vcm vrefn dac_switch
xsw6  bot6 set6 dir6 pd vdda vss vref vcm vrefn dac_switch
xsw5  bot5 set5 dir5 pd vdda vss vref vcm vrefn dac_switch
xsw4  bot4 set4 dir4 pd vdda vss vref vcm vrefn dac_switch
xsw3  bot3 set3 dir3 pd vdda vss vref vcm vrefn dac_switch
xsw2  bot2 set2 dir2 pd vdda vss vref vcm vrefn dac_switch
xsw1  bot1 set1 dir1 pd vdda vss vref vcm vrefn dac_switch
xsw0  bot0 set0 dir0 pd vdda vss vref vcm vrefn dac_switch

* ------------------------------------------------------------------
* MSB segment, bits 8 to 4
* ------------------------------------------------------------------

xc8_01  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_02  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_03  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_04  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_05  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_06  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_07  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_08  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_09  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_10  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_11  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_12  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_13  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_14  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_15  top    bot8  cap_cmim w=5.2u l=5.2u
xc8_16  top    bot8  cap_cmim w=5.2u l=5.2u

xc7_01  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_02  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_03  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_04  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_05  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_06  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_07  top    bot7  cap_cmim w=5.2u l=5.2u
xc7_08  top    bot7  cap_cmim w=5.2u l=5.2u

xc6_01  top    bot6  cap_cmim w=5.2u l=5.2u
xc6_02  top    bot6  cap_cmim w=5.2u l=5.2u
xc6_03  top    bot6  cap_cmim w=5.2u l=5.2u
xc6_04  top    bot6  cap_cmim w=5.2u l=5.2u

xc5_01  top    bot5  cap_cmim w=5.2u l=5.2u
xc5_02  top    bot5  cap_cmim w=5.2u l=5.2u

xc4_01  top    bot4  cap_cmim w=5.2u l=5.2u

* ------------------------------------------------------------------
* LSB segment, bits 3 to 0
* ------------------------------------------------------------------

xc3_01  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_02  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_03  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_04  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_05  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_06  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_07  lsbtop bot3  cap_cmim w=5.2u l=5.2u
xc3_08  lsbtop bot3  cap_cmim w=5.2u l=5.2u

xc2_01  lsbtop bot2  cap_cmim w=5.2u l=5.2u
xc2_02  lsbtop bot2  cap_cmim w=5.2u l=5.2u
xc2_03  lsbtop bot2  cap_cmim w=5.2u l=5.2u
xc2_04  lsbtop bot2  cap_cmim w=5.2u l=5.2u

xc1_01  lsbtop bot1  cap_cmim w=5.2u l=5.2u
xc1_02  lsbtop bot1  cap_cmim w=5.2u l=5.2u

xc0_01  lsbtop bot0  cap_cmim w=5.2u l=5.2u

* termination
xc_term lsbtop vcm   cap_cmim w=5.2u l=5.2u

* The bridge has its bottom plate on top, where its parasitic only adds
* to Cp (a gain error), and not on lsbtop, where it would skew the
* bridge weight.
xc_bridge lsbtop top cap_cmim w=5.41u l=5.41u

* ------------------------------------------------------------------
* Reset and park of top and lsbtop
* ------------------------------------------------------------------

* short = reset OR pd
xm1  short_b reset  vss     vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm2  short_b pd     vss     vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm3  n_short reset  vdda    vdda  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ two in series
xm4  short_b pd     n_short vdda  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ two in series
xm5  short   short_b vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm6  short   short_b vdda   vdda  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ drives 3u of NMOS gate

* The top switch clears comparator kickback to 0.1 mV within one reset
* cycle during calibration at ss, -40 C (1.37 pF through about 10
* kohm). Its junctions are the 2 fF of Cp budgeted above.
xm7  top     short  vcm     vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ 2u: tau 14 ns at ss
xm8  top     short_b vcm    vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 1u: large swings only

* lsbtop floats from the end of reset, so it must reach vcm within the
* cycle. Half the top switch for half the load keeps lsbtop light.
xm9  lsbtop  short  vcm     vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 1u: tau 14 ns at ss
xm10 lsbtop  short_b vcm    vdda  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ 0.5u: large swings only

* ------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------

* 5 pF per reference in each half, 10 pF for the pair. Every bit step
* takes charge from vref and returns it to vrefn, so the vref cap sits
* across the pair. With 100 ohm at each pin the pair recovers with a
* 2 ns time constant, and the MSB droop (150 fC in 10 pF, 15 mV) is
* gone to 0.1 LSB about 10 ns after the edge, well before the strobe.
xc_dec_ref   vref    vrefn  cap_cmim w=57.7u l=57.7u
xc_dec_cm    vcm     vss    cap_cmim w=57.7u l=57.7u

.ends cdac_half
