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
* Narrow and long for strong inversion: I_tail/gm near 0.4 V keeps Cc near 13 pF.
xinp first_out INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3
xinn mirror INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3

* mirror load
* L=16 for output resistance; VSG stays under 1.5 V at the slow corner.
xload_diode mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xload_out first_out mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9

* output stage
* Three copies of the load device give the same VSG at 1.5 uA, so the pair sees no systematic offset.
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
xreplica1 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica2 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica3 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica4 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica5 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica6 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica7 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica8 replica replica replica_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xreplica_supply replica_supply PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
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
