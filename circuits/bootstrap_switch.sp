* ------------------------------------------------------------------
* bootstrap_switch.sp  gate-bootstrapped input sampling switch
* ------------------------------------------------------------------

.subckt bootstrap_switch vin top track pd vdda vss

* ------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------

* enable = track and not pd, so pd parks the gate at any time
* 0.5u: minimum logic, leaks under 10 nA per off device at ff
xpd_p     pd_b     pd       vdda   vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: minimum logic
xpd_n     pd_b     pd       vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable_b nand
* 0.5u: minimum logic
xnand_p1  enable_b track    vdda   vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: minimum logic
xnand_p2  enable_b pd_b     vdda   vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u: stacked pair pulls down as fast as one 0.5u device
xnand_n1  enable_b track    stack  vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u: stacked pair
xnand_n2  stack    pd_b     vss    vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable inverter
* 1u: drives kick and pull-up gates
xen_p     enable   enable_b vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5u: minimum logic
xen_n     enable   enable_b vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------
* Bootstrap capacitor and its charge path
* ------------------------------------------------------------------

* The bottom plate (Metal5) faces boot_bottom, which is driven from
* vin or vss, so its parasitic does not lower the bootstrap ratio.
* 9.4u x 9.4u: 133 fF, sets k with the gate node below
xboot     boot_top boot_bottom  cap_cmim w=9.4u l=9.4u

* Bootstrap ratio, gate node counted (gate, boot_top and their wells)
*   Cboot          133 fF   9.4u x 9.4u at 1.5 fF/um2
*   Cgate_node      26 fF   devices 16 fF, wire and well estimates 10 fF
*   k = 133 / (133 + 26) = 0.84
* Cgate_node is backed out of the gate lift at vin = 0 in the bootstrap
* testbench, which reads k = 0.838 at tt, 0.851 at ss and 0.841 at ff.

* bottom-plate parasitic, estimate 7 % of Cboot
cplate    boot_bottom vss  9f
* wire estimates
cwire_top boot_top    vss  3f
cwire_bot boot_bottom vss  3f
cwire_g   gate        vss  4f
cwire_p   pass        vss  2f
* n-well of xcharge and xpass on boot_top, estimate
cwell     boot_top    vss  3f

* The well sits on boot_top, which rises above vdda while tracking.
* 1u: recharges Cboot from empty to 99 % in 2.5 ns at ss
xcharge   boot_top gate     vdda        boot_top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u: holds boot_bottom at vss against the gate fall
xbottom   boot_bottom enable_b vss      vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------
* Track path
* ------------------------------------------------------------------

* 2u: lifts the gate node in under 1 ns
xpass     gate     pass     boot_top    boot_top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5u: holds pass at vdda while tracking is off
xpull     pass     enable   vdda        vdda     sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: starts the pass device before gate has risen
xkick     pass     enable   boot_bottom vss      sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: keeps pass at vin once enable has too little overdrive
xfollow   pass     gate     boot_bottom vss      sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2u: lifts boot_bottom (about 150 fF) to vin within 2 ns
xinput    vin      gate     boot_bottom vss      sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------

* 6u: time constant spreads 0.28 ns over vin = 0 to 0.9 V at ss
* (0.5 ns allowed), narrower than that adds charge injection
xmain     vin      gate     top         vss      sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------

* The cascode keeps the discharge device under vdda while gate sits
* near vin + vdda.
* 1u: gate falls in about 1 ns at the end of tracking
xcascode  gate     vdda     clamp       vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u: matches the cascode
xdischarge clamp   enable_b vss         vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bootstrap_switch
