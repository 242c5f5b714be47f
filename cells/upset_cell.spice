* upset cell

* Inverter 1 (Mp1, Mn1) runs from the cell rail VC and senses B; inverter 2 (Mp2, Mn2) drives B
* from the stare supply V0. The sensitive state is B high, A low. Only BLB is read, so the A side's
* access device is as long as inverter 1 and cannot lift A past inverter 2's trip in a read.
.subckt upset_cell BL BLB WL VC V0 VSS
xmp1 A B VC VC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ long: a few nA of crowbar with B at V0 in stare, small VT1 mismatch
xmn1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ long, as Mp1
xmp2 B A V0 V0 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ restores B after a strike; its drive against the diode's charge sets Qc
xmn2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ L 1 um for leakage in power-down; twice the B access device, so a read holds B low
xaccess_a BL WL A VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ as weak as Mn1, so a read leaves A low
xaccess_b BLB WL B VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ L 1 um for leakage; reads B onto BLB

* collection diode, the enlarged drain that sets the cross-section and most of B's capacitance
xcollect VSS B sky130_fd_pr__diode_pw2nd_05v5 area=64 perim=32
.ends upset_cell
