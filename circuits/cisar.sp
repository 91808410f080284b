* ------------------------------------------------------------------
* cisar.sp  cisar converter top level
* ------------------------------------------------------------------

* The controller runs under d_cosim with the model cisar_controller,
* which the deck defines because it names the compiled library. Its
* outputs leave through bridges at vddd and reach the analog through
* ctrl_buffer drivers on vdda.

.subckt cisar vinp vinn vref vcm vrefn vdda vss vddd clk rst_n pd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid cal_done trim5 trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------
* Sampling switches
* ------------------------------------------------------------------

xsample_p  vinp  topp  vcm  track  park  vdda  vss  bootstrap_switch
xsample_n  vinn  topn  vcm  track  park  vdda  vss  bootstrap_switch

* ------------------------------------------------------------------
* DAC halves
* ------------------------------------------------------------------

* The N half takes the inverse of dir, so the plates move apart.
xdac_p  topp  lsbp
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0
+ reset  park  vdda  vss  vref  vcm  vrefn  cdac_half
xdac_n  topn  lsbn
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ dir_b8 dir_b7 dir_b6 dir_b5 dir_b4 dir_b3 dir_b2 dir_b1 dir_b0
+ reset  park  vdda  vss  vref  vcm  vrefn  cdac_half

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------

xcompare  topp  topn  strobe  cal  outp  outn
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0  park  vdda  vss  comparator

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------

xpark  pd  park  park_b  vdda  vss  power_gate

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------

* The pins clk, rst_n and pd are at vddd. comp is read from outp at
* half of vdda, since a level between thresholds would be dropped.
aread_pins  [clk rst_n pd]  [clk_d rst_n_d pd_d]  cisar_pin_in
aread_comp  [outp]          [comp_d]              cisar_comp_in
.model cisar_pin_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model cisar_comp_in adc_bridge in_low={vdd/2}  in_high={vdd/2}  rise_delay=10p fall_delay=10p

* Outputs: analog[21:0], then pins[17:0], each from its highest index
actrl  [clk_d rst_n_d pd_d comp_d]
+ [set8_d set7_d set6_d set5_d set4_d set3_d set2_d set1_d set0_d dir8_d dir7_d dir6_d dir5_d dir4_d dir3_d dir2_d dir1_d dir0_d track_d reset_d
+  strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d cal_done_d]
+ cisar_controller

* Bridge outputs stand for the stdcell output stage at vddd.
.model cisar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.2n t_fall=0.2n input_load=1f

adrive  [set8_d set7_d set6_d set5_d set4_d set3_d set2_d set1_d set0_d dir8_d dir7_d dir6_d dir5_d dir4_d
+  dir3_d dir2_d dir1_d dir0_d track_d reset_d strobe_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [set8_v set7_v set6_v set5_v set4_v set3_v set2_v set1_v set0_v dir8_v dir7_v dir6_v dir5_v dir4_v
+  dir3_v dir2_v dir1_v dir0_v track_v reset_v strobe_v cal_v trim5_v trim4_v trim3_v trim2_v trim1_v trim0_v]  cisar_out
apins  [data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d cal_done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done trim5 trim4 trim3 trim2 trim1 trim0]  cisar_out

* ------------------------------------------------------------------
* Drivers on vdda
* ------------------------------------------------------------------

xbuf_set8  set8_v  set8  set_b8  vdda  vss  ctrl_buffer
xbuf_set7  set7_v  set7  set_b7  vdda  vss  ctrl_buffer
xbuf_set6  set6_v  set6  set_b6  vdda  vss  ctrl_buffer
xbuf_set5  set5_v  set5  set_b5  vdda  vss  ctrl_buffer
xbuf_set4  set4_v  set4  set_b4  vdda  vss  ctrl_buffer
xbuf_set3  set3_v  set3  set_b3  vdda  vss  ctrl_buffer
xbuf_set2  set2_v  set2  set_b2  vdda  vss  ctrl_buffer
xbuf_set1  set1_v  set1  set_b1  vdda  vss  ctrl_buffer
xbuf_set0  set0_v  set0  set_b0  vdda  vss  ctrl_buffer

xbuf_dir8  dir8_v  dir8  dir_b8  vdda  vss  ctrl_buffer
xbuf_dir7  dir7_v  dir7  dir_b7  vdda  vss  ctrl_buffer
xbuf_dir6  dir6_v  dir6  dir_b6  vdda  vss  ctrl_buffer
xbuf_dir5  dir5_v  dir5  dir_b5  vdda  vss  ctrl_buffer
xbuf_dir4  dir4_v  dir4  dir_b4  vdda  vss  ctrl_buffer
xbuf_dir3  dir3_v  dir3  dir_b3  vdda  vss  ctrl_buffer
xbuf_dir2  dir2_v  dir2  dir_b2  vdda  vss  ctrl_buffer
xbuf_dir1  dir1_v  dir1  dir_b1  vdda  vss  ctrl_buffer
xbuf_dir0  dir0_v  dir0  dir_b0  vdda  vss  ctrl_buffer

xbuf_track  track_v  track  track_b  vdda  vss  ctrl_buffer
xbuf_reset  reset_v  reset  reset_b  vdda  vss  ctrl_buffer
xbuf_strobe  strobe_v  strobe  strobe_b  vdda  vss  ctrl_buffer
xbuf_cal  cal_v  cal  cal_b  vdda  vss  ctrl_buffer

xbuf_trim5  trim5_v  trim_a5  trim_b5  vdda  vss  ctrl_buffer
xbuf_trim4  trim4_v  trim_a4  trim_b4  vdda  vss  ctrl_buffer
xbuf_trim3  trim3_v  trim_a3  trim_b3  vdda  vss  ctrl_buffer
xbuf_trim2  trim2_v  trim_a2  trim_b2  vdda  vss  ctrl_buffer
xbuf_trim1  trim1_v  trim_a1  trim_b1  vdda  vss  ctrl_buffer
xbuf_trim0  trim0_v  trim_a0  trim_b0  vdda  vss  ctrl_buffer

* ------------------------------------------------------------------
* Route estimates
* ------------------------------------------------------------------

* Estimates, not extracted: about 0.2 fF/um of route. set and dir
* reach both halves, track both switches.
cset8  set8  vss  10f
cset7  set7  vss  10f
cset6  set6  vss  10f
cset5  set5  vss  10f
cset4  set4  vss  10f
cset3  set3  vss  10f
cset2  set2  vss  10f
cset1  set1  vss  10f
cset0  set0  vss  10f
cdir8  dir8  vss  5f
cdir7  dir7  vss  5f
cdir6  dir6  vss  5f
cdir5  dir5  vss  5f
cdir4  dir4  vss  5f
cdir3  dir3  vss  5f
cdir2  dir2  vss  5f
cdir1  dir1  vss  5f
cdir0  dir0  vss  5f
cdir_b8  dir_b8  vss  5f
cdir_b7  dir_b7  vss  5f
cdir_b6  dir_b6  vss  5f
cdir_b5  dir_b5  vss  5f
cdir_b4  dir_b4  vss  5f
cdir_b3  dir_b3  vss  5f
cdir_b2  dir_b2  vss  5f
cdir_b1  dir_b1  vss  5f
cdir_b0  dir_b0  vss  5f
ctrack   track   vss  15f
creset   reset   vss  15f
cstrobe  strobe  vss  5f
ccal     cal     vss  3f
ctrim5  trim_a5  vss  3f
ctrim4  trim_a4  vss  3f
ctrim3  trim_a3  vss  3f
ctrim2  trim_a2  vss  3f
ctrim1  trim_a1  vss  3f
ctrim0  trim_a0  vss  3f

.ends cisar
