* mux, pad pair and OTA stand-ins with known answers
* Source 1 leaks to VSS through 1 Gohm, so channel 1 loses 2.40 nA at 2.4 V and the others lose nothing.
* The closed gate switch of channel n is an ideal ron_n, and a parked gate goes to VSS through 1 kohm.
* The OTA is out = 0.8 V + ota_gain (INP - INN + ota_offset), so INN - INP is ota_offset at 0.8 V.
.param ron1=400 ron2=500 ron3=600 ron4=700 ota_gain=1e4 ota_offset=1.5m

.subckt kelvin_mux FORCE SENSE GATE F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 FORCE_INT SENSE_INT
+ FS1 FSB1 G1ON G1ONB ZG1 ZS1 FS2 FSB2 G2ON G2ONB ZG2 ZS2 FS3 FSB3 G3ON G3ONB ZG3 ZS3
+ FS4 FSB4 G4ON G4ONB ZG4 ZS4 TT TTB VDD VSS PARK
rleak F1 VSS 1g

* force switches
bforce1 FORCE F1 i = v(FS1, VSS) > 1.5 ? (v(FORCE) - v(F1))/1k : 0
bforce2 FORCE F2 i = v(FS2, VSS) > 1.5 ? (v(FORCE) - v(F2))/1k : 0
bforce3 FORCE F3 i = v(FS3, VSS) > 1.5 ? (v(FORCE) - v(F3))/1k : 0
bforce4 FORCE F4 i = v(FS4, VSS) > 1.5 ? (v(FORCE) - v(F4))/1k : 0

* gate switches
bgate1 GATE G1 i = v(G1ON, VSS) > 1.5 ? (v(GATE) - v(G1))/ron1 : 0
bgate2 GATE G2 i = v(G2ON, VSS) > 1.5 ? (v(GATE) - v(G2))/ron2 : 0
bgate3 GATE G3 i = v(G3ON, VSS) > 1.5 ? (v(GATE) - v(G3))/ron3 : 0
bgate4 GATE G4 i = v(G4ON, VSS) > 1.5 ? (v(GATE) - v(G4))/ron4 : 0

* gate parks
bpark1 G1 VSS i = v(ZG1, VSS) > 1.5 ? v(G1, VSS)/1k : 0
bpark2 G2 VSS i = v(ZG2, VSS) > 1.5 ? v(G2, VSS)/1k : 0
bpark3 G3 VSS i = v(ZG3, VSS) > 1.5 ? v(G3, VSS)/1k : 0
bpark4 G4 VSS i = v(ZG4, VSS) > 1.5 ? v(G4, VSS)/1k : 0

* buses that carry no current
rsense SENSE FORCE 1k
rforce_int FORCE_INT FORCE 1k
rsense_int SENSE_INT SENSE 1k
.ends kelvin_mux

.subckt pad_pair ATB_FORCE ATB_SENSE FORCE_INT SENSE_INT VDD VSS
rforce ATB_FORCE FORCE_INT 1k
rsense ATB_SENSE SENSE_INT 1k
.ends pad_pair

.subckt ota VDD VSS INP INN OUT IBIAS ISINK EN ENB PRE PREB
bout OUT VSS v = 0.8 + ota_gain*(v(INP) - v(INN) + ota_offset)
rbias IBIAS VSS 100k
rsink ISINK VSS 100k
.ends ota
