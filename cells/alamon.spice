* alamon macro
.include readout.spice
.include tid_sensors.spice
.include upset_channel.spice

* The upset channel returns on SR_VSS, its own wire to the VSS pad, so that its write and read
* currents stay out of the sensors' drain return. It runs only while the readout is enabled.
.subckt alamon VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ SR_VSS SR_EN SR_CLK SR_WE SR_RE SR_STARE SR_ADDR0 SR_ADDR1 SR_ADDR2 SR_ADDR3
+ SR_DIN0 SR_DIN1 SR_DIN2 SR_DIN3 SR_DIN4 SR_DIN5 SR_DIN6 SR_DIN7
+ SR_DIN8 SR_DIN9 SR_DIN10 SR_DIN11 SR_DIN12 SR_DIN13 SR_DIN14 SR_DIN15
+ SR_CODE0 SR_CODE1 SR_CODE2 SR_CODE3 SR_CODE4 SR_CODE5
+ SR_DOUT0 SR_DOUT1 SR_DOUT2 SR_DOUT3 SR_DOUT4 SR_DOUT5 SR_DOUT6 SR_DOUT7
+ SR_DOUT8 SR_DOUT9 SR_DOUT10 SR_DOUT11 SR_DOUT12 SR_DOUT13 SR_DOUT14 SR_DOUT15

* dose channel
xreadout VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ s1 s1 g1 s2 s2 g2 s3 s3 g3 s4 s4 g4 read_enable readout
xsensors s1 g1 s2 g2 s3 g3 s4 g4 VSS tid_sensors

* upset channel
xupset VDD VCCD SR_VSS VREF read_enable SR_EN SR_CLK SR_WE SR_RE SR_STARE
+ SR_ADDR0 SR_ADDR1 SR_ADDR2 SR_ADDR3
+ SR_DIN0 SR_DIN1 SR_DIN2 SR_DIN3 SR_DIN4 SR_DIN5 SR_DIN6 SR_DIN7
+ SR_DIN8 SR_DIN9 SR_DIN10 SR_DIN11 SR_DIN12 SR_DIN13 SR_DIN14 SR_DIN15
+ SR_CODE0 SR_CODE1 SR_CODE2 SR_CODE3 SR_CODE4 SR_CODE5
+ SR_DOUT0 SR_DOUT1 SR_DOUT2 SR_DOUT3 SR_DOUT4 SR_DOUT5 SR_DOUT6 SR_DOUT7
+ SR_DOUT8 SR_DOUT9 SR_DOUT10 SR_DOUT11 SR_DOUT12 SR_DOUT13 SR_DOUT14 SR_DOUT15
+ upset_channel
.ends alamon
