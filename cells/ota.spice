* alamon forcing amplifier
.subckt ota VDD VSS INP INN OUT IBIAS ISINK EN ENB PRE PREB

* bias mirror
* Units of 0.25 uA: two in the tail, a quarter in the fold bias.
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail1 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail2 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33

* input pair
* Eight W=4 L=16 devices in series per side keep I_tail/gm at 0.4 V or more at 0.5 uA, with
* about the area of the earlier pair, so the sense bus sees little more gate.
xinp1 fold_right INP inp_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp2 inp_1 INP inp_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp3 inp_2 INP inp_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp4 inp_3 INP inp_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp5 inp_4 INP inp_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp6 inp_5 INP inp_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp7 inp_6 INP inp_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinp8 inp_7 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn1 fold_left INN inn_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn2 inn_1 INN inn_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn3 inn_2 INN inn_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn4 inn_3 INN inn_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn5 inn_4 INN inn_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn6 inn_5 INN inn_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn7 inn_6 INN inn_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xinn8 inn_7 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9

* fold sources
* Each side is a long source under a wide cascode on one gate line, so the fold node sits a
* fraction of the overdrive below VDD whatever the pFET threshold. The bias branch is the same
* pair at a tenth of the width over length and 0.0625 uA.
xsource_left1 source_left_1 top_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xsource_left2 fold_left top_bias source_left_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xcascode_left cascode_left top_bias fold_left VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17
xsource_right1 source_right_1 top_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xsource_right2 fold_right top_bias source_right_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xcascode_right first_out top_bias fold_right VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17
xtop_source1 top_source_1 top_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
xtop_source2 top_source_2 top_bias top_source_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
xtop_source3 top_source_3 top_bias top_source_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
xtop_source4 top_source_4 top_bias top_source_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
xtop_source5 top_source_5 top_bias top_source_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
xtop_cascode top_bias top_bias top_source_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
xtop_sink top_bias IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.8 l=4 ad=1.9 as=1.9 pd=8.6 ps=8.6

* fold mirror
* A lower device under a wide upper one on one gate line, at the drivers' current density, so the
* mirror's diode sits at the level of first_out and the right side holds its current down to about
* 0.2 V.
xmirror_upper_left cascode_left cascode_left mirror_left VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 ad=32 as=32 pd=129 ps=129
xmirror_lower_left mirror_left cascode_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65
xmirror_upper_right first_out cascode_left mirror_right VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 ad=32 as=32 pd=129 ps=129
xmirror_lower_right mirror_right cascode_left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65

* output stage
* The driver is an nMOS at the fold mirror's current density, so first_out balances at the mirror's
* own diode level whatever the pFET threshold. Its source, on the fold bias line, carries 1.5 uA.
xdrive1 OUT first_out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xdrive2 OUT first_out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xdrive3 OUT first_out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xload load_1 top_bias drive_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=3 as=3 pd=13 ps=13
xload_cascode OUT top_bias load_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=6 as=6 pd=25 ps=25

* check channel sink
* 1:1 copy of ISINK, off when ISINK carries nothing.
xcheck_diode ISINK ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcheck_sink OUT ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* miller network
* 5 pF for a 30 kHz loop at the halved input pair current. About 150 kohm stays well above 1/gm2
* of the drivers (about 40 kohm at slow), so the zero stays in the left half plane.
xcomp first_out miller sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xzero miller OUT VSS sky130_fd_pr__res_high_po w=0.35 l=162

* second stage supply
* Closed only in read mode after the preset, so power-down and the preset leave no path through
* the drivers. W=8 drops about 1 mV at 1.5 uA.
xrun_enable drive_enable ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xrun_preset drive_supply PRE drive_enable VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* preset replica
* A copy of the drivers, fed by a copy of their source switched in by the preset, sets first_out to
* its balanced level while PRE is high. Its current is a copy of the bias line, so the level holds
* at any VDD.
xreplica1 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xreplica2 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xreplica3 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xreplica_off replica PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ holds the replica off outside the preset, so no node floats
xreplica_head replica_head PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xreplica_source replica_1 top_bias replica_head VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=3 as=3 pd=13 ps=13
xreplica_cascode replica top_bias replica_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=6 as=6 pd=25 ps=25
xpreset_n first_out PRE replica VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpreset_p first_out PREB replica VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* fold bias start
* The fold bias line carries 0.06 uA into several picofarads of gate, so it would take about
* 100 us to fall from VDD. During the preset a short copy of its branch at about 14 times the
* width over length and current pulls it down within a few microseconds to nearly its own level.
xboost_head boost_head PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xboost_source1 boost_1 top_bias boost_head VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xboost_source2 boost_2 top_bias boost_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xboost_source3 boost_3 top_bias boost_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xboost_source4 boost_4 top_bias boost_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xboost_source5 boost_5 top_bias boost_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xboost_cascode top_bias top_bias boost_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xboost_sink1 top_bias IBIAS boost_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=4 ad=7 as=7 pd=29 ps=29
xboost_sink2 top_bias IBIAS boost_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=4 ad=7 as=7 pd=29 ps=29
xboost_sink3 top_bias IBIAS boost_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=4 ad=7 as=7 pd=29 ps=29
xboost_sink4 top_bias IBIAS boost_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=4 ad=7 as=7 pd=29 ps=29
xboost_foot boost_foot PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* power down and preset
* first_out floats in power-down. The preset brings it back from either rail while OUT is held at
* VSS, so the replica's pull does not couple through Cc onto the gate bus.
xoff_bias IBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_check ISINK ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_top top_bias EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_miller miller ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhold_out OUT PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* wiring
c_wire_first first_out VSS 20f  $ estimated wire load
c_wire_tail tail VSS 10f  $ estimated wire load
c_wire_out OUT VSS 30f  $ estimated wire load

.ends ota
