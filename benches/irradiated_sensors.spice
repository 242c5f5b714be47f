* dose sources around the sensors
.include ../cells/tid_sensors.spice

* The gate ports are the readout gates. Each source lifts the transistor's own gate above its
* readout gate by 0.50 V [1 - exp(-D/118.9 krad)], so the threshold moves negative and VO falls.
.subckt irradiated_sensors S1 G1 S2 G2 S3 G3 S4 G4 VSS dose=0
xsensors S1 transistor_gate1 S2 transistor_gate2 S3 transistor_gate3 S4 G4 VSS tid_sensors
vdose1 transistor_gate1 G1 dc {0.5*(1-exp(-dose/118.9))}
vdose2 transistor_gate2 G2 dc {0.5*(1-exp(-dose/118.9))}
vdose3 transistor_gate3 G3 dc {0.5*(1-exp(-dose/118.9))}
.ends irradiated_sensors
