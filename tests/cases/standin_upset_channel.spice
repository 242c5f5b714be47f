* upset channel stand-in
* Draws no current from VDD or VCCD and holds V0 at the code 28 level, so a bench that measures
* supply current sees the readout stand-in alone.
.subckt upset_channel VDD VCCD VSS VREF ACTIVE SR_EN SR_CLK SR_WE SR_RE SR_STARE
+ SR_ADDR0 SR_ADDR1 SR_ADDR2 SR_ADDR3
+ SR_DIN0 SR_DIN1 SR_DIN2 SR_DIN3 SR_DIN4 SR_DIN5 SR_DIN6 SR_DIN7
+ SR_DIN8 SR_DIN9 SR_DIN10 SR_DIN11 SR_DIN12 SR_DIN13 SR_DIN14 SR_DIN15
+ SR_CODE0 SR_CODE1 SR_CODE2 SR_CODE3 SR_CODE4 SR_CODE5
+ SR_DOUT0 SR_DOUT1 SR_DOUT2 SR_DOUT3 SR_DOUT4 SR_DOUT5 SR_DOUT6 SR_DOUT7
+ SR_DOUT8 SR_DOUT9 SR_DOUT10 SR_DOUT11 SR_DOUT12 SR_DOUT13 SR_DOUT14 SR_DOUT15
v_v0 v0 VSS 1.0
v_vc vc VSS 1.8
.ends upset_channel
