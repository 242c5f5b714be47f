* alamon readout
.include ctrl.spice
.include mirror.spice
.include ota.spice
.include buffer.spice
.include kelvin_mux.spice
.include pad_pair.spice

.subckt readout VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 EN

* control
xctrl VDD VCCD VSS SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 en enb chk chkb tt ttb
+ fs1 fsb1 gon1 gonb1 zg1 zs1 fs2 fsb2 gon2 gonb2 zg2 zs2
+ fs3 fsb3 gon3 gonb3 zg3 zs3 fs4 fsb4 gon4 gonb4 zg4 zs4
+ t2 t2b t1 t1b t0 t0b fon fonb pre preb ibp park ctrl

* forcing loop
xmirror VDD VSS IREF force isk ibn ibp en enb chk chkb t2 t2b t1 t1b t0 t0b fon fonb mirror
xota VDD VSS VREF sense gate ibn isk en enb pre preb ota
xmux force sense gate F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 force_int sense_int
+ fs1 fsb1 gon1 gonb1 zg1 zs1 fs2 fsb2 gon2 gonb2 zg2 zs2
+ fs3 fsb3 gon3 gonb3 zg3 zs3 fs4 fsb4 gon4 gonb4 zg4 zs4
+ tt ttb VDD VSS park kelvin_mux

* output, a follower
xbuffer VDD VSS gate VO VO ibp en enb pre preb buffer

* test pads
xpads ATB_FORCE ATB_SENSE force_int sense_int VDD VSS pad_pair
.ends readout
