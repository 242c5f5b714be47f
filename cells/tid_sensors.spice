* alamon dose sensors
.subckt tid_sensors S1 G1 S2 G2 S3 G3 S4 G4 VSS

* The layout's dummies are not listed: each island's end pFETs have every terminal on the
* island's source, and R4's outer strips have both heads on VSS, so LVS drops them as shorted.

* sensor 1
* Eight narrow, long instances: W=0.5 keeps VSG_ZTC at 1.77 V at ss, and 8 x 8 um2 = 64 um2 sets the spread.
xp1_1 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_2 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_3 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_4 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_5 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_6 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_7 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp1_8 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2

* sensor 2
xp2_1 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_2 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_3 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_4 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_5 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_6 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_7 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp2_8 VSS G2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2

* sensor 3
xp3_1 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_2 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_3 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_4 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_5 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_6 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_7 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xp3_8 VSS G3 S3 S3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2

* check resistor
* 6 x 106.8 um: R4 x I_F is 2.23 V at trim 7, ff with high passives, 70 C (under 2.25 V), and the
* low end 1.28 V at trim 0, ff with low passives, 0 C (under 1.3 V). The strip's width follows
* the poly CD corner, so ss with low passives at 0 C reads 1.35 V there.
xr4_1 S4 r4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=106.8
xr4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=106.8
xr4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=106.8
xr4_4 r4_3 r4_4 VSS sky130_fd_pr__res_high_po w=0.35 l=106.8
xr4_5 r4_4 r4_5 VSS sky130_fd_pr__res_high_po w=0.35 l=106.8
xr4_6 r4_5 G4 VSS sky130_fd_pr__res_high_po w=0.35 l=106.8
.ends tid_sensors
