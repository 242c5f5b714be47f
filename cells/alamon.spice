* alamon macro
.include readout.spice
.include tid_sensors.spice

.subckt alamon VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
xreadout VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ s1 s1 g1 s2 s2 g2 s3 s3 g3 s4 s4 g4 readout
xsensors s1 g1 s2 g2 s3 g3 s4 g4 VSS tid_sensors
.ends alamon
