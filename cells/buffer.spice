* alamon output buffer
.subckt buffer VDD VSS IN FB OUT IBIAS EN ENB PRE PREB

* bias mirror
* Units of 0.25 uA: three in the tail, seven in the output source. The output slews
* faster than the Miller node, so a rising step does not drive first_out to VSS and overshoot.
xbias IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xtail1 tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xtail2 tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xtail3 tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* input pair
* Four W=64 L=4 devices in series per side keep W/L at 4 for a low VSG, so a 1.6 V input leaves the
* tail device in saturation at 3.0 V, with 16 times the first cut's area for matching. The n-well is
* on the tail.
xin1 first_out IN in_1 tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xin2 in_1 IN in_2 tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xin3 in_2 IN in_3 tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xin4 in_3 IN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xfeedback1 mirror FB feedback_1 tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xfeedback2 feedback_1 FB feedback_2 tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xfeedback3 feedback_2 FB feedback_3 tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65
xfeedback4 feedback_3 FB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=65 ps=65

* mirror load
* Two W=24 L=4 devices in series keep W/L at 3, the drivers' current density, with four times the
* first cut's area.
xload_diode1 mirror mirror load_diode_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=12 as=12 pd=25 ps=25
xload_diode2 load_diode_1 mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=12 as=12 pd=25 ps=25
xload_out1 first_out mirror load_out_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=12 as=12 pd=25 ps=25
xload_out2 load_out_1 mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=12 as=12 pd=25 ps=25

* output stage
xdrive1 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdrive2 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdrive3 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdrive4 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdrive5 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdrive6 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xdrive7 OUT first_out drive_return VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource1 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource2 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource4 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource5 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource6 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xsource7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* miller network
* 7 pF and about 65 kohm: 65 deg at ff into 10 pF through the OTA's 150 kohm, where 5 pF gave
* 55 deg because the load pole sat too near the crossover.
xcomp first_out miller sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xzero miller OUT VSS sky130_fd_pr__res_high_po w=0.35 l=70

* second stage return
* Closed only in read mode after the preset. W=8 drops under 1 mV at 1.75 uA.
xrun_enable drive_return EN drive_enable VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xrun_preset drive_enable PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* preset replica
* Four copies of a driver at the drivers' current density. The sources are short, so the bias
* line sees little extra gate.
xreplica1 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xreplica2 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xreplica3 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xreplica4 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xreplica_off replica PREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ holds the replica off outside the preset, so no node floats
xreplica_source1 replica IBIAS replica_head VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreplica_source2 replica IBIAS replica_head VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreplica_source3 replica IBIAS replica_head VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreplica_source4 replica IBIAS replica_head VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreplica_head replica_head PREB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xpreset_n first_out PRE replica VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xpreset_p first_out PREB replica VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* power down
* VO is held at VSS through power-down and the preset. first_out floats.
xoff_bias IBIAS EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_mirror mirror ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_out OUT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xhold_out OUT PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* wiring
c_wire_first first_out VSS 20f  $ estimated wire load
c_wire_tail tail VDD 10f  $ estimated wire load
c_wire_out OUT VSS 50f  $ estimated wire load, VO to the macro pin

.ends buffer
