* readout stand-in with known answers
* Each sensor reads its gate (0.65 V less the dose shift from standin_sensors.spice) with the shift
* scaled by (1 + gain_k), plus code7_gain while TRIM0 is high, every source at 2.4 V,
* VO follows the selected gate plus offset_k and ATB_SENSE sits offset_k above 2.4 V. VO is 0 while PD is
* high and wakes with a first-order step of time constant tau_k from the moment PD falls, or never powers
* down at all with never_off=1. The supply draws active_k on channel k, pd_current in power-down and
* absent_current while VCCD is missing.
.param gain1=0 gain2=0 gain3=0 offset1=0 offset2=0 offset3=0 offset4=0
.param tau1=1u tau2=1u tau3=1u tau4=1u code7_gain=0 never_off=0
.param active1=0 active2=0 active3=0 active4=0 pd_current=0 absent_current=0

.subckt readout VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 EN
ren EN VSS 1meg
vsource1 F1 VSS 2.4
vsource2 F2 VSS 2.4
vsource3 F3 VSS 2.4
vsource4 F4 VSS 2.4
bread1 read1 VSS v = v(G1) - (gain1 + (v(TRIM0) > 0.9 ? code7_gain : 0))*(0.65 - v(G1))
bread2 read2 VSS v = v(G2) - (gain2 + (v(TRIM0) > 0.9 ? code7_gain : 0))*(0.65 - v(G2))
bread3 read3 VSS v = v(G3) - (gain3 + (v(TRIM0) > 0.9 ? code7_gain : 0))*(0.65 - v(G3))
vgate4 G4 VSS 0.74
bselect channel VSS v = (v(SEL1) > 0.9 ? 2 : 0) + (v(SEL0) > 0.9 ? 1 : 0)
bgate gate VSS v = v(channel) < 0.5 ? v(read1) + offset1 : v(channel) < 1.5 ? v(read2) + offset2 :
+ v(channel) < 2.5 ? v(read3) + offset3 : v(G4) + offset4
btau tau VSS v = v(channel) < 0.5 ? tau1 : v(channel) < 1.5 ? tau2 : v(channel) < 2.5 ? tau3 : tau4
bawake awake VSS i = v(PD) < 0.9 ? -1u : 1k*v(awake)
cawake awake VSS 1u
bvo VO VSS v = never_off ? v(gate) : v(PD) > 0.9 ? 0 : v(gate)*(1 - exp(-v(awake)/v(tau)))
rforce ATB_FORCE VSS 1meg
bsupply VDD VSS i = v(VCCD) < 0.9 ? absent_current : v(PD) > 0.9 ? pd_current :
+ v(channel) < 0.5 ? active1 : v(channel) < 1.5 ? active2 : v(channel) < 2.5 ? active3 : active4
bsense ATB_SENSE VSS v = 2.4 + (v(channel) < 0.5 ? offset1 : v(channel) < 1.5 ? offset2 : v(channel) < 2.5 ? offset3 : offset4)
.ends readout
