* irradiated sensors stand-in
* Each readout gate sits at 0.65 V less the bench's dose shift, taken through the same three dose
* sources as the real subcircuit, so a bench that alters them moves the stand-in's gates.
.subckt irradiated_sensors S1 G1 S2 G2 S3 G3 S4 G4 VSS dose=0
vlevel1 transistor_gate1 VSS 0.65
vlevel2 transistor_gate2 VSS 0.65
vlevel3 transistor_gate3 VSS 0.65
vdose1 transistor_gate1 G1 dc {0.5*(1-exp(-dose/118.9))}
vdose2 transistor_gate2 G2 dc {0.5*(1-exp(-dose/118.9))}
vdose3 transistor_gate3 G3 dc {0.5*(1-exp(-dose/118.9))}
rsource1 S1 VSS 1meg
rsource2 S2 VSS 1meg
rsource3 S3 VSS 1meg
rsource4 S4 VSS 1meg
rgate4 G4 VSS 1meg
.ends irradiated_sensors
