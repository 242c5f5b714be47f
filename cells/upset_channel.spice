* alamon upset-counting channel
.include upset_array.spice
.include upset_periphery.spice
.include stare_supply.spice

.subckt upset_channel VDD VCCD VSS VREF ACTIVE SR_EN SR_CLK SR_WE SR_RE SR_STARE
+ SR_ADDR0 SR_ADDR1 SR_ADDR2 SR_ADDR3
+ SR_DIN0 SR_DIN1 SR_DIN2 SR_DIN3 SR_DIN4 SR_DIN5 SR_DIN6 SR_DIN7
+ SR_DIN8 SR_DIN9 SR_DIN10 SR_DIN11 SR_DIN12 SR_DIN13 SR_DIN14 SR_DIN15
+ SR_CODE0 SR_CODE1 SR_CODE2 SR_CODE3 SR_CODE4 SR_CODE5
+ SR_DOUT0 SR_DOUT1 SR_DOUT2 SR_DOUT3 SR_DOUT4 SR_DOUT5 SR_DOUT6 SR_DOUT7
+ SR_DOUT8 SR_DOUT9 SR_DOUT10 SR_DOUT11 SR_DOUT12 SR_DOUT13 SR_DOUT14 SR_DOUT15

* logic, decoder, bit-line circuits
xperiphery VDD VCCD VSS ACTIVE SR_EN SR_CLK SR_WE SR_RE SR_STARE
+ SR_ADDR0 SR_ADDR1 SR_ADDR2 SR_ADDR3
+ SR_DIN0 SR_DIN1 SR_DIN2 SR_DIN3 SR_DIN4 SR_DIN5 SR_DIN6 SR_DIN7
+ SR_DIN8 SR_DIN9 SR_DIN10 SR_DIN11 SR_DIN12 SR_DIN13 SR_DIN14 SR_DIN15
+ SR_CODE0 SR_CODE1 SR_CODE2 SR_CODE3 SR_CODE4 SR_CODE5
+ SR_DOUT0 SR_DOUT1 SR_DOUT2 SR_DOUT3 SR_DOUT4 SR_DOUT5 SR_DOUT6 SR_DOUT7
+ SR_DOUT8 SR_DOUT9 SR_DOUT10 SR_DOUT11 SR_DOUT12 SR_DOUT13 SR_DOUT14 SR_DOUT15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ supply_on supply_on_b stare stare_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b
+ upset_periphery

* memory
xarray vc v0 VSS
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ upset_array

* stare and read rails
xsupply VDD VSS VREF supply_on supply_on_b stare stare_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b
+ v0 vc stare_supply
.ends upset_channel
