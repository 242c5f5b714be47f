* alamon test pad pair
.subckt pad_pair ATB_FORCE ATB_SENSE FORCE_INT SENSE_INT VDD VSS

* Every diode takes rs_int=111 (ohm um2), because the kit divides rs_int by the area. That is
* the 1.11 ohm that the kit's ESD diode model puts in series with each device, taken for each
* 50 x 2 um stripe as drawn, so a four-stripe diode has 0.28 ohm. The kit's own rs_int is
* sub-nanohm, which made the HBM transient sixty times slower. The diode subcircuits take
* perim=, and silently ignore pj=.

* force pad primary diodes
* Four 50 x 2 um stripes carry the 1.3 A HBM peak into the rails
xforce_up ATB_FORCE VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=416 rs_int=111
xforce_down VSS ATB_FORCE sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=416 rs_int=111

* force series resistor
xforce_res ATB_FORCE FORCE_INT sky130_fd_pr__res_generic_po w=2 l=21  $ 10.4 squares, 520 ohm

* force secondary clamp
* One 25 x 2 um stripe each; a few mA through the resistor at most
xforce_up_inner FORCE_INT VDD sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=54 rs_int=111
xforce_down_inner VSS FORCE_INT sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=54 rs_int=111

* sense pad primary diodes
* Four 50 x 2 um stripes carry the 1.3 A HBM peak into the rails
xsense_up ATB_SENSE VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=416 rs_int=111
xsense_down VSS ATB_SENSE sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=416 rs_int=111

* sense series resistor
xsense_res ATB_SENSE SENSE_INT sky130_fd_pr__res_generic_po w=2 l=21  $ 10.4 squares, 520 ohm

* sense secondary clamp
* One 25 x 2 um stripe each; a few mA through the resistor at most
xsense_up_inner SENSE_INT VDD sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=54 rs_int=111
xsense_down_inner VSS SENSE_INT sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=54 rs_int=111

* trigger network
xtrigger_res VDD trigger VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ about 500 kohm
xtrigger_cap trigger VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, 1.0 us at tt

* inverter chain
* Each stage about ten times the last, so the clamp gate follows VDD within 2 ns in a zap.
* The second stage's nMOS, off in normal operation, takes L=1 for leakage.
xinv1_p first trigger VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
xinv1_n first trigger VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xinv2_p second first VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=121 ps=121
xinv2_n second first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
xinv3_p gate second VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 ad=300 as=300 pd=1201 ps=1201
xinv3_n gate second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=201 ps=201

* rail clamp
* 16 x 500 um: 1.2 A at about 4.1 V. L=2 halves the off-state leakage per amp of L=1,
* 7.4 nA in all at ff 70 C. Split at 500 um because the model bins stop at 1010 um.
xclamp1 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp2 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp3 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp4 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp5 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp6 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp7 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp8 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp9 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp10 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp11 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp12 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp13 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp14 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp15 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
xclamp16 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=2 ad=250 as=250 pd=1001 ps=1001
.ends pad_pair
