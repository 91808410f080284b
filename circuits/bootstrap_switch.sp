* ------------------------------------------------------------------
* bootstrap_switch.sp  gate-bootstrapped input sampling switch
* ------------------------------------------------------------------

.subckt bootstrap_switch vin top vcm track pd vdda vss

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
* 13u x 13u: 254 fF, sets k with the gate node below
xboot     boot_top boot_bottom  cap_cmim w=13u l=13u

* Bootstrap ratio, gate node counted (gate, boot_top and their wells)
*   Cboot          254 fF   13u x 13u at 1.5 fF/um2
*   Cgate_node      48 fF   devices 38 fF, wire and well estimates 10 fF
*   k = 254 / (254 + 48) = 0.84

* bottom-plate parasitic, estimate 7 % of Cboot
cplate    boot_bottom vss  18f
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

* Two devices in series, their middle node tied to vcm in hold. A lone
* device with its input pin near 0 V leaked up to 33 nA out of the top
* plate at ff and 125 C, as its gate-source voltage in hold was zero.
* The device on the top plate now sees -0.45 V once the plate is near
* vcm.
* 8u each: twice 0.75 of the single 6u device's resistance
xmain_in  vin      gate     middle      vss      sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 8u: as the input device
xmain_top middle   gate     top         vss      sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1u: sets the middle node's few fF to vcm within a few ns of hold
xtie      middle   tie      vcm         vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_m   middle   vss  2f

* The tie must wait until both series devices are off. Tied at the fall
* of track, it pulled the middle node to vcm while the top device still
* conducted, and the sampled error grew with the input (THD of -53 dBc
* at ff). tie = not enable and not settled, where settled follows
* enable_b through a slow inverter, so the tie opens at once when
* tracking starts and closes 1.1 ns (ff), 1.2 ns (tt) and 1.6 ns (ss)
* into hold, from track to tie through 0.6 V (bootstrap bench, first
* hold).
* 0.5u: pulls settled up as tracking starts
xsettle_p settled  enable_b vdda        vdda     sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u x 2u: weak pull-down, slow with the capacitor below
xsettle_n settled  enable_b vss         vss      sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4u x 4u: 24 fF of delay load
xdelay    settled  vss      cap_cmim w=4u l=4u
* tie nor, minimum logic
* 0.5u: series pair of the nor
xtie_p1   tie_p    enable   vdda        vdda     sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: series pair of the nor
xtie_p2   tie      settled  tie_p       vdda     sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: minimum logic
xtie_n1   tie      enable   vss         vss      sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: minimum logic
xtie_n2   tie      settled  vss         vss      sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------

* The cascode keeps the discharge device under vdda while gate sits
* near vin + vdda.
* 2u: gate falls in about 1 ns at the end of tracking
xcascode  gate     vdda     clamp       vss      sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u: matches the cascode
xdischarge clamp   enable_b vss         vss      sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bootstrap_switch
