* alamon forcing amplifier
.subckt ota VDD VSS INP INN OUT IBIAS ISINK EN ENB PRE PREB

* bias mirror
* Units of 0.25 uA: four in the tail, six in the output sink.
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail1 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail2 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail3 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail4 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33

* input pair
* Six W=6 L=12 devices in series per side keep W/L at 1/12, so I_tail/gm stays near 0.4 V, with
* 36 times the first cut's area for matching. More gate would load the sense bus and the check
* channel's R4 pole.
xinp1 first_out INP inp_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinp2 inp_1 INP inp_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinp3 inp_2 INP inp_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinp4 inp_3 INP inp_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinp5 inp_4 INP inp_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinp6 inp_5 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinn1 mirror INN inn_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinn2 inn_1 INN inn_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinn3 inn_2 INN inn_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinn4 inn_3 INN inn_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinn5 inn_4 INN inn_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7
xinn6 inn_5 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=3 as=3 pd=7 ps=7

* mirror load
* L=16 for output resistance; VSG stays under 1.5 V at the slow corner.
xload_diode mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xload_out first_out mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9

* output stage
* Three drivers at the load's W/L carry 1.5 uA at the load's VSG, so the pair sees no systematic offset.
xdrive1 OUT first_out drive_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xdrive2 OUT first_out drive_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xdrive3 OUT first_out drive_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xsink1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33

* check channel sink
* 1:1 copy of ISINK, off when ISINK carries nothing.
xcheck_diode ISINK ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcheck_sink OUT ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* miller network
* 12.8 pF for a 30 kHz loop; about 50 kohm moves the zero out of the loop band.
xcomp first_out miller sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xzero miller OUT VSS sky130_fd_pr__res_high_po w=0.35 l=54

* second stage supply
* Closed only in read mode after the preset, so power-down and the preset leave no path through
* the drivers. W=8 drops about 1 mV at 1.5 uA.
xrun_enable drive_enable ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xrun_preset drive_supply PRE drive_enable VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* preset replica
* Eight copies of a driver set first_out to its balanced level while PRE is high. The short
* sinks add little gate to the bias line. The resistor pulls from the start of the preset, before
* the bias line is up, so that Cc is moved from either rail in time.
xreplica1 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica2 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica3 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica4 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica5 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica6 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica7 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica8 replica replica VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica_off replica PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ holds the replica off outside the preset, so no node floats
xreplica_sink1 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink2 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink3 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink4 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink5 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink6 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink7 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_sink8 replica IBIAS replica_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xreplica_foot replica_foot PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xreplica_boost replica replica_foot VSS sky130_fd_pr__res_high_po w=0.35 l=600
xpreset_n first_out PRE replica VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpreset_p first_out PREB replica VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* power down and preset
* first_out floats in power-down. The preset brings it back from either rail while OUT is held at
* VSS, so the replica's pull does not couple through Cc onto the gate bus.
xoff_bias IBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_check ISINK ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_mirror mirror EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_miller miller ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhold_out OUT PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* wiring
c_wire_first first_out VSS 20f  $ estimated wire load
c_wire_tail tail VSS 10f  $ estimated wire load
c_wire_out OUT VSS 30f  $ estimated wire load

.ends ota
