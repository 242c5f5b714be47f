* readout stand-in for the supply-sequencing bench
* Source k sits at below_k while VDD is under 0.8 V, at 0 V from 0.8 to 1.6 V and at after_k above
* 1.6 V. Gate 2 also carries dip_bump while VDD is between 1.05 and 1.5 V from 30 to 100 us, which
* only the dip of VDD to 1 V reaches. Every other gate is at 0 V.
.param below1=0 below2=0 below3=0 below4=0 after1=0 after2=0 after3=0 after4=0 dip_bump=0

.subckt readout VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 EN
ren EN VSS 1meg
bsource1 F1 VSS v = v(VDD) < 0.8 ? below1 : v(VDD) < 1.6 ? 0 : after1
bsource2 F2 VSS v = v(VDD) < 0.8 ? below2 : v(VDD) < 1.6 ? 0 : after2
bsource3 F3 VSS v = v(VDD) < 0.8 ? below3 : v(VDD) < 1.6 ? 0 : after3
bsource4 F4 VSS v = v(VDD) < 0.8 ? below4 : v(VDD) < 1.6 ? 0 : after4
vgate1 G1 VSS 0
bgate2 G2 VSS v = (time > 30u && time < 100u && v(VDD) > 1.05 && v(VDD) < 1.5) ? dip_bump : 0
vgate3 G3 VSS 0
vgate4 G4 VSS 0
rvo VO VSS 1meg
.ends readout
