* ------------------------------------------------------------------
* ctrl_buffer.sp  controller output driver on vdda
* ------------------------------------------------------------------

* One cell for every controller output that reaches the analog. out
* follows in, out_b is its inverse (the N half's dir takes it).

.subckt ctrl_buffer in out out_b vdda vss

* first stage
* 0.3u: light load on the controller output
xfirst_n  out_b  in     vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.6u: matches the NMOS drive
xfirst_p  out_b  in     vdda  vdda  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output stage
* 0.6u: 20 fF of gates and route in about 0.5 ns at tt
xout_n    out    out_b  vss   vss   sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1.2u: matches the NMOS drive
xout_p    out    out_b  vdda  vdda  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=2.88u pd=2.88u

.ends ctrl_buffer
