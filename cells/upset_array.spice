* upset array
.include upset_cell.spice

* one word of 16 cells
.subckt upset_word WL VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
xbit0 BL0 BLB0 WL VC V0 VSS upset_cell
xbit1 BL1 BLB1 WL VC V0 VSS upset_cell
xbit2 BL2 BLB2 WL VC V0 VSS upset_cell
xbit3 BL3 BLB3 WL VC V0 VSS upset_cell
xbit4 BL4 BLB4 WL VC V0 VSS upset_cell
xbit5 BL5 BLB5 WL VC V0 VSS upset_cell
xbit6 BL6 BLB6 WL VC V0 VSS upset_cell
xbit7 BL7 BLB7 WL VC V0 VSS upset_cell
xbit8 BL8 BLB8 WL VC V0 VSS upset_cell
xbit9 BL9 BLB9 WL VC V0 VSS upset_cell
xbit10 BL10 BLB10 WL VC V0 VSS upset_cell
xbit11 BL11 BLB11 WL VC V0 VSS upset_cell
xbit12 BL12 BLB12 WL VC V0 VSS upset_cell
xbit13 BL13 BLB13 WL VC V0 VSS upset_cell
xbit14 BL14 BLB14 WL VC V0 VSS upset_cell
xbit15 BL15 BLB15 WL VC V0 VSS upset_cell
.ends upset_word

* 16 words
* Estimated wire loads, for cells of about 12 um across and 10 um down: word lines 200 um of
* poly strapped in metal 1, bit lines 160 um of metal 2, and VC and V0 each a metal 1 line along
* every word with a metal 3 spine, about 0.5 pF of wire apiece. With every cell in the sensitive
* state at V0 = 1.0 V and VC = 1.8 V, V0 carries 18.4 pF, most of it the B nodes' collection diodes
* seen through Mp2, and VC 1.3 pF (ac at 1 MHz, tt, schematic).
.subckt upset_array VC V0 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
xword0 WL0 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword1 WL1 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword2 WL2 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword3 WL3 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword4 WL4 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword5 WL5 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword6 WL6 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword7 WL7 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword8 WL8 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword9 WL9 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword10 WL10 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword11 WL11 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword12 WL12 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword13 WL13 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword14 WL14 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word
xword15 WL15 VC V0 VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 upset_word

* estimated wire loads
c_wire_wl0 WL0 VSS 40f
c_wire_wl1 WL1 VSS 40f
c_wire_wl2 WL2 VSS 40f
c_wire_wl3 WL3 VSS 40f
c_wire_wl4 WL4 VSS 40f
c_wire_wl5 WL5 VSS 40f
c_wire_wl6 WL6 VSS 40f
c_wire_wl7 WL7 VSS 40f
c_wire_wl8 WL8 VSS 40f
c_wire_wl9 WL9 VSS 40f
c_wire_wl10 WL10 VSS 40f
c_wire_wl11 WL11 VSS 40f
c_wire_wl12 WL12 VSS 40f
c_wire_wl13 WL13 VSS 40f
c_wire_wl14 WL14 VSS 40f
c_wire_wl15 WL15 VSS 40f
c_wire_bl0 BL0 VSS 30f
c_wire_bl1 BL1 VSS 30f
c_wire_bl2 BL2 VSS 30f
c_wire_bl3 BL3 VSS 30f
c_wire_bl4 BL4 VSS 30f
c_wire_bl5 BL5 VSS 30f
c_wire_bl6 BL6 VSS 30f
c_wire_bl7 BL7 VSS 30f
c_wire_bl8 BL8 VSS 30f
c_wire_bl9 BL9 VSS 30f
c_wire_bl10 BL10 VSS 30f
c_wire_bl11 BL11 VSS 30f
c_wire_bl12 BL12 VSS 30f
c_wire_bl13 BL13 VSS 30f
c_wire_bl14 BL14 VSS 30f
c_wire_bl15 BL15 VSS 30f
c_wire_blb0 BLB0 VSS 30f
c_wire_blb1 BLB1 VSS 30f
c_wire_blb2 BLB2 VSS 30f
c_wire_blb3 BLB3 VSS 30f
c_wire_blb4 BLB4 VSS 30f
c_wire_blb5 BLB5 VSS 30f
c_wire_blb6 BLB6 VSS 30f
c_wire_blb7 BLB7 VSS 30f
c_wire_blb8 BLB8 VSS 30f
c_wire_blb9 BLB9 VSS 30f
c_wire_blb10 BLB10 VSS 30f
c_wire_blb11 BLB11 VSS 30f
c_wire_blb12 BLB12 VSS 30f
c_wire_blb13 BLB13 VSS 30f
c_wire_blb14 BLB14 VSS 30f
c_wire_blb15 BLB15 VSS 30f
c_wire_vc VC VSS 0.5p
c_wire_v0 V0 VSS 0.5p
.ends upset_array
