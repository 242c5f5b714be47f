* forcing loop stand-in with a known phase margin
* The readout's blocks, behavioural. The OTA is a transconductance into two poles behind 50 kohm,
* the gate bus is loaded by 200 kohm, and the selected channel, the one whose FS is high, returns
* loop_k times the gate swing to the sense bus, so the loop gain is
* A0 loop_k RL/(RL + Ro)/((1 + s/p1)(1 + s/p2)).
* The buffer is a single pole behind 1 kohm into the bench's VO load and its own 1 pF input.
* loop_open=1 cuts the sense bus from the gate.
.param loop_k1=1 loop_k2=1 loop_k3=1 loop_k4=1 loop_open=0
.param ota_gain=1000 ota_f1=30 ota_f2=60k buffer_gain=100 buffer_f1=1k

.subckt mirror VDD VSS IREF FORCE ISK IBN IBP EN ENB CHK CHKB T2 T2B T1 T1B T0 T0B FON FONB
rforce FORCE VSS 1meg
.ends mirror

.subckt ota VDD VSS INP INN OUT IBIAS ISINK EN ENB PRE PREB
gfirst VSS first INP INN {ota_gain/100k}
rfirst first VSS 100k
cfirst first VSS {1/(6.283185307*100k*ota_f1)}
esecond second_in VSS first VSS 1
rsecond second_in second 100k
csecond second VSS {1/(6.283185307*100k*ota_f2)}
eout out_source VSS second VSS 1
rout out_source OUT 50k
.ends ota

.subckt kelvin_mux FORCE SENSE GATE F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 FORCE_INT SENSE_INT
+ FS1 FSB1 G1ON G1ONB ZG1 ZS1 FS2 FSB2 G2ON G2ONB ZG2 ZS2 FS3 FSB3 G3ON G3ONB ZG3 ZS3
+ FS4 FSB4 G4ON G4ONB ZG4 ZS4 TT TTB VDD VSS PARK
rgate GATE VSS 200k
bsense SENSE VSS v = 2.4 + (loop_open ? 0 : ((v(FS1) > 1 ? loop_k1 : 0) + (v(FS2) > 1 ? loop_k2 : 0)
+ + (v(FS3) > 1 ? loop_k3 : 0) + (v(FS4) > 1 ? loop_k4 : 0))*(v(GATE) - 0.65))
rf1 F1 VSS 1meg
rf2 F2 VSS 1meg
rf3 F3 VSS 1meg
rf4 F4 VSS 1meg
rg1 G1 VSS 1meg
rg2 G2 VSS 1meg
rg3 G3 VSS 1meg
rg4 G4 VSS 1meg
.ends kelvin_mux

.subckt buffer VDD VSS IN FB OUT IBIAS EN ENB PRE PREB
gfirst VSS first IN FB {buffer_gain/100k}
rfirst first VSS 100k
cfirst first VSS {1/(6.283185307*100k*buffer_f1)}
eout out_source VSS first VSS 1
rout out_source OUT 1k
cinput FB VSS 1p
.ends buffer

.subckt pad_pair ATB_FORCE ATB_SENSE FORCE_INT SENSE_INT VDD VSS
rforce ATB_FORCE VSS 1meg
rsense ATB_SENSE VSS 1meg
.ends pad_pair
