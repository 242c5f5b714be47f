* alamon Kelvin mux
.subckt kelvin_mux FORCE SENSE GATE F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 FORCE_INT SENSE_INT FS1 FSB1 G1ON G1ONB ZG1 ZS1 FS2 FSB2 G2ON G2ONB ZG2 ZS2 FS3 FSB3 G3ON G3ONB ZG3 ZS3 FS4 FSB4 G4ON G4ONB ZG4 ZS4 TT TTB VDD VSS PARK

* channel 1
xforce_p1 FORCE FSB1 F1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17  $ pMOS carries I_F at 2.4 V, drop near 3.5 mV
xforce_n1 FORCE FS1 F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ helps only below 2 V (test mode); L=1 for leakage
xsense_p1 SENSE FSB1 K1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97  $ R(S) + R(TS) under 1.5 kohm at ss, 1.7 V
xsense_n1 SENSE FS1 K1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ 4 um keeps R(S) + R(TS) at 1.24 kohm (ss, 1.7 V) and leaks a quarter of 16 um
xgate_n1 GATE G1ON G1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ no DC current; gate bus 0.05 to 1.6 V
xgate_p1 GATE G1ONB G1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xpark_gate1 G1 ZG1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ sinks the oxide current while the source falls
xpark_source1 F1 ZS1 park1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ small, so opening it puts little charge on the source
xpark_source1a park1_1 VDD park1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ four L=20 in series, gates fixed at VDD, limit the park to about 1 uA
xpark_source1b park1_2 VDD park1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source1c park1_3 VDD park1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source1d park1_4 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclamp_source1 F1 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9  $ sinks the well coupling while VDD ramps from 0.9 V
xclamp_gate1 G1 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3  $ the G switch's well couples the gate up as VDD ramps

* channel 2
xforce_p2 FORCE FSB2 F2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xforce_n2 FORCE FS2 F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xsense_p2 SENSE FSB2 K2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97
xsense_n2 SENSE FS2 K2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xgate_n2 GATE G2ON G2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xgate_p2 GATE G2ONB G2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xpark_gate2 G2 ZG2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xpark_source2 F2 ZS2 park2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source2a park2_1 VDD park2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source2b park2_2 VDD park2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source2c park2_3 VDD park2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source2d park2_4 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclamp_source2 F2 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xclamp_gate2 G2 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* channel 3
xforce_p3 FORCE FSB3 F3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xforce_n3 FORCE FS3 F3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xsense_p3 SENSE FSB3 K3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97
xsense_n3 SENSE FS3 K3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xgate_n3 GATE G3ON G3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xgate_p3 GATE G3ONB G3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xpark_gate3 G3 ZG3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xpark_source3 F3 ZS3 park3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source3a park3_1 VDD park3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source3b park3_2 VDD park3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source3c park3_3 VDD park3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source3d park3_4 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclamp_source3 F3 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xclamp_gate3 G3 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* channel 4
xforce_p4 FORCE FSB4 F4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xforce_n4 FORCE FS4 F4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xsense_p4 SENSE FSB4 K4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97
xsense_n4 SENSE FS4 K4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xgate_n4 GATE G4ON G4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97  $ carries I_F, drop under 0.5 mV
xgate_p4 GATE G4ONB G4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
xpark_gate4 G4 ZG4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xpark_source4 F4 ZS4 park4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source4a park4_1 VDD park4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source4b park4_2 VDD park4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source4c park4_3 VDD park4_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpark_source4d park4_4 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclamp_source4 F4 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xclamp_gate4 G4 PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* tester switches
xtf_p FORCE TTB FORCE_INT VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17  $ forced current 2.5 uA
xtf_n FORCE TT FORCE_INT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xts_p SENSE TTB SENSE_INT VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97  $ in series with S for the ATB_SENSE drop
xts_n SENSE TT SENSE_INT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* bus wiring
c_wire_force FORCE VSS 100f  $ estimated wire load
c_wire_sense SENSE VSS 100f  $ estimated wire load
c_wire_gate GATE VSS 100f  $ estimated wire load
.ends kelvin_mux
