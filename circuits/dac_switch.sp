* ------------------------------------------------------------------
* dac_switch.sp  bottom-plate switch to vref, vcm or vrefn
* ------------------------------------------------------------------

* One cell serves every weight, so the switches are sized for the
* 16 Cu group (about 700 fF with its bottom-plate estimate). The MSB
* step sees roughly 370 fF through the switch, and the vref PMOS of
* about 2 kohm at ss, -40 C settles it with a 0.8 ns time constant, far
* inside the 25 ns settling check. The smaller weights settle faster
* with the same switch, at a few fF of extra gate charge each.

.subckt dac_switch bot set dir pd vdda vss vref vcm vrefn

* ------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------

* power-down inverter
xm1  pd_b   pd     vss    vss   sg13_lv_nmos w=0.2u  l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u   $ minimum logic
xm2  pd_b   pd     vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic

* enable_b = NAND(set, pd_b)
xm3  en_b   set    n_en   vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ two in series
xm4  n_en   pd_b   vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ two in series
xm5  en_b   set    vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm6  en_b   pd_b   vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic

xm7  en     en_b   vss    vss   sg13_lv_nmos w=0.2u  l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u   $ minimum logic
xm8  en     en_b   vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic

* ------------------------------------------------------------------
* Break-before-make
* ------------------------------------------------------------------

* The vcm gate and the two reference gates each wait for the other
* side to be off, which leaves a gap of one gate delay between them.
* It also hides the skew of dir against set, because dir is only read
* once the vcm gate has opened.

* cm_on = NOR(en, gn, gp_b)
xm9  cm_on  en     vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm10 cm_on  gn     vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm11 cm_on  gp_b   vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm12 n_cm1  en     vdda   vdda  sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ three in series drive the 4u gate
xm13 n_cm2  gn     n_cm1  vdda  sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ three in series drive the 4u gate
xm14 cm_on  gp_b   n_cm2  vdda  sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ three in series drive the 4u gate

xm15 cm_off cm_on  vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ drives the 2u gate
xm16 cm_off cm_on  vdda   vdda  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ drives the 2u gate

* gp = NAND(en, dir, cm_off), low turns on the vref PMOS
xm17 gp     en     n_gp1  vss   sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ three in series drive the 2u gate
xm18 n_gp1  dir    n_gp2  vss   sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ three in series drive the 2u gate
xm19 n_gp2  cm_off vss    vss   sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ three in series drive the 2u gate
xm20 gp     en     vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm21 gp     dir    vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm22 gp     cm_off vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic

xm23 gp_b   gp     vss    vss   sg13_lv_nmos w=0.2u  l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u   $ minimum logic
xm24 gp_b   gp     vdda   vdda  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic

* gn = NOR(en_b, dir, cm_on), high turns on the vrefn NMOS
xm25 gn     en_b   vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm26 gn     dir    vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm27 gn     cm_on  vss    vss   sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum logic
xm28 n_gn1  en_b   vdda   vdda  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ three in series drive the 0.5u gate
xm29 n_gn2  dir    n_gn1  vdda  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ three in series drive the 0.5u gate
xm30 gn     cm_on  n_gn2  vdda  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ three in series drive the 0.5u gate

* ------------------------------------------------------------------
* Bottom-plate switches
* ------------------------------------------------------------------

* vref PMOS, about 2 kohm at ss, -40 C
xm31 bot    gp     vref   vdda  sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ 2u: MSB step tau 0.8 ns at ss
* vrefn NMOS, about 1.7 kohm at ss, -40 C
xm32 bot    gn     vrefn  vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ 0.5u: matches the vref PMOS

* At ss, -40 C and 1.08 V the PMOS of the vcm gate sees only 0.45 V
* and is off near vcm, so the NMOS carries the charge there (about
* 8 kohm at 4u). The PMOS still helps a plate coming down from vref.
* The switch row's 1 um actives split the three large switches into
* fingers of 1 um, which at ss conduct 40 % less than one wide finger
* near vcm, so ng follows the drawn fingers.
xm33 bot    cm_on  vcm    vss   sg13_lv_nmos w=4u    l=0.13u ng=4 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u   $ 4u: carries vcm alone at ss
xm34 bot    cm_off vcm    vdda  sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ 2u: pulls down from vref

.ends dac_switch
