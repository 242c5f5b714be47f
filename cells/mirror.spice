* alamon force current mirror
.subckt mirror VDD VSS IREF FORCE ISK IBN IBP EN ENB CHK CHKB T2 T2B T1 T1B T0 T0B FON FONB

* reference branch, 8 units
* Every output is built from the same unit, W=2 L=4 over a W=8 L=4 cascode at 0.125 uA, so the
* ratios hold across the width bins of the model.
xref_m1 ref_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c1 PB PC ref_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m2 ref_x2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c2 PB PC ref_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m3 ref_x3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c3 PB PC ref_x3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m4 ref_x4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c4 PB PC ref_x4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m5 ref_x5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c5 PB PC ref_x5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m6 ref_x6 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c6 PB PC ref_x6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m7 ref_x7 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c7 PB PC ref_x7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xref_m8 ref_x8 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xref_c8 PB PC ref_x8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
* 2 x 110 um of res_high_po drops about 0.2 V at 1 uA, the low-voltage cascode's headroom.
xref_r1 PB ref_mid VDD sky130_fd_pr__res_high_po w=0.35 l=110
xref_r2 ref_mid PC VDD sky130_fd_pr__res_high_po w=0.35 l=110
xref_sw PC EN IREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* power-down
* IREF is cut from the mirror and held at VSS, so the bench sink returns through VSS, not VDD.
xclamp IREF ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xoff_pb PB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xoff_pc PC EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* force output, base 0.8 x I0, 16 units
xforce_m1 force_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c1 force_out PC force_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m2 force_x2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c2 force_out PC force_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m3 force_x3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c3 force_out PC force_x3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m4 force_x4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c4 force_out PC force_x4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m5 force_x5 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c5 force_out PC force_x5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m6 force_x6 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c6 force_out PC force_x6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m7 force_x7 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c7 force_out PC force_x7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m8 force_x8 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c8 force_out PC force_x8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m9 force_x9 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c9 force_out PC force_x9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m10 force_x10 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c10 force_out PC force_x10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m11 force_x11 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c11 force_out PC force_x11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m12 force_x12 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c12 force_out PC force_x12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m13 force_x13 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c13 force_out PC force_x13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m14 force_x14 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c14 force_out PC force_x14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m15 force_x15 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c15 force_out PC force_x15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xforce_m16 force_x16 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xforce_c16 force_out PC force_x16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* trim legs, 0.05, 0.10 and 0.20 x I0
* Each leg is switched at its cascode gates, so no switch sits in the 0.6 V of headroom.
xleg0_m1 leg0_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg0_c1 force_out cg0 leg0_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xleg1_m1 leg1_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg1_c1 force_out cg1 leg1_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xleg1_m2 leg1_x2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg1_c2 force_out cg1 leg1_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xleg2_m1 leg2_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg2_c1 force_out cg2 leg2_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xleg2_m2 leg2_x2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg2_c2 force_out cg2 leg2_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xleg2_m3 leg2_x3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg2_c3 force_out cg2 leg2_x3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xleg2_m4 leg2_x4 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xleg2_c4 force_out cg2 leg2_x4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* force steering
* Between channels the force current goes to a dump held near 2 V, so the bus keeps its charge
* and the mirror and its cascode gates run on undisturbed.
xsteer_on FORCE FONB force_out VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17  $ as the F switch, 3.5 mV at I_F
xsteer_dump dump FON force_out VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ narrow, so it leaks little of I_F while off
xdump_upper dump dump dump_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33  $ near 2 V at I_F, near the bus at the gap and inside the cascode's range at 3.0 V
xdump_lower dump_mid dump_mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33

* trim gate switches
xcg0_n PC T0 cg0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg0_p PC T0B cg0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg0_off cg0 T0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg1_n PC T1 cg1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg1_p PC T1B cg1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg1_off cg1 T1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg2_n PC T2 cg2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg2_p PC T2B cg2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcg2_off cg2 T2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* check-channel copy of I_F into the OTA sink
* The copy repeats the base and legs and shares the trimmed cascode gates, so it tracks the trim.
xcopy_sw_n PB CHK pb_copy VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcopy_sw_p PB CHKB pb_copy VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcopy_off pb_copy CHK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcopy_m1 copy_x1 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c1 ISK PC copy_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m2 copy_x2 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c2 ISK PC copy_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m3 copy_x3 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c3 ISK PC copy_x3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m4 copy_x4 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c4 ISK PC copy_x4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m5 copy_x5 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c5 ISK PC copy_x5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m6 copy_x6 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c6 ISK PC copy_x6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m7 copy_x7 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c7 ISK PC copy_x7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m8 copy_x8 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c8 ISK PC copy_x8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m9 copy_x9 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c9 ISK PC copy_x9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m10 copy_x10 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c10 ISK PC copy_x10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m11 copy_x11 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c11 ISK PC copy_x11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m12 copy_x12 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c12 ISK PC copy_x12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m13 copy_x13 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c13 ISK PC copy_x13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m14 copy_x14 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c14 ISK PC copy_x14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m15 copy_x15 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c15 ISK PC copy_x15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy_m16 copy_x16 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy_c16 ISK PC copy_x16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy0_m1 copy0_x1 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy0_c1 ISK cg0 copy0_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy1_m1 copy1_x1 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy1_c1 ISK cg1 copy1_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy1_m2 copy1_x2 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy1_c2 ISK cg1 copy1_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy2_m1 copy2_x1 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy2_c1 ISK cg2 copy2_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy2_m2 copy2_x2 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy2_c2 ISK cg2 copy2_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy2_m3 copy2_x3 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy2_c3 ISK cg2 copy2_x3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcopy2_m4 copy2_x4 pb_copy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xcopy2_c4 ISK cg2 copy2_x4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* OTA bias, 0.25 uA sourced
xbias_n_m1 bias_n_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbias_n_c1 IBN PC bias_n_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xbias_n_m2 bias_n_x2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbias_n_c2 IBN PC bias_n_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* buffer bias, 0.25 uA sunk
xbias_p_m1 bias_p_x1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbias_p_c1 NB PC bias_p_x1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xbias_p_m2 bias_p_x2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbias_p_c2 NB PC bias_p_x2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xbias_p_diode NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5  $ L=8 for output resistance
xbias_p_out IBP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xoff_nb NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* wiring
c_wire_pb PB VDD 50f  $ estimated wire load
c_wire_pc PC VDD 50f  $ estimated wire load
c_wire_force FORCE VSS 50f  $ estimated wire load
.ends mirror
