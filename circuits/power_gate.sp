* ------------------------------------------------------------------
* power_gate.sp  asynchronous park decode of the pd pin
* ------------------------------------------------------------------

* park drives the pd input of every analog block: the bottom plates and
* both top plates go to vcm, the comparator is held in reset and the
* bootstrap gates are pulled low. No clock is involved, so the park
* holds with the clock stopped.

.subckt power_gate pd park park_b vdda vss

* input inverter
* 0.3u: one gate load, low leakage in power-down
xin_n    park_b  pd      vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.6u: matches the NMOS drive
xin_p    park_b  pd      vdda  vdda  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* park driver
* 1u: about 60 fF of pd gates and route, edge near 1 ns at ss
xout_n   park    park_b  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* 2u: matches the NMOS drive
xout_p   park    park_b  vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* wire estimates
cwire_park   park    vss  20f
cwire_park_b park_b  vss  2f

.ends power_gate
