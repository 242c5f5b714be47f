* stare supply into the upset array
.param vdd=3.3 vccd=1.8
.include ../cells/upset_array.spice
.include ../cells/stare_supply.spice

* supplies
* The stare supply has its own VDD source, so that its current is read apart from the bit lines'.
vdd vdd 0 {vdd}
vdd_stare vdd_stare 0 {vdd}

* reference, as in bench_sources
vref_source vref_source 0 2.4
rvref vref_source vref 1k
cvref vref 0 10p

* controls through 1 kohm
* The transient: power-down to 10 us, stare at code 32 from 110 us, one LSB down at 170 us, out of
* stare at 210 us, code 24 at 215 us, stare again from 250 us to the end at 320 us. The dc and ac
* analyses take the dc values: powered, in stare, at the code on v_code.
v_supply_on supply_on_source 0 dc {vdd} pwl(0 0 10u 0 10.01u {vdd})
v_supply_on_b supply_on_b_source 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
v_stare stare_source 0 dc {vdd} pwl(0 0 110u 0 110.01u {vdd} 210u {vdd} 210.01u 0 250u 0 250.01u {vdd})
v_code code 0 dc 32 pwl(0 32 170u 32 170.01u 31 215u 31 215.01u 24)
r_supply_on supply_on_source supply_on 1k
r_supply_on_b supply_on_b_source supply_on_b 1k
r_stare stare_source stare 1k

* code bits
* The bits are decoded from the code's level, so that one dc sweep of v_code steps every code.
b_c0 c0_source 0 v = {vdd}*(floor((v(code) + 0.25)/1) - 2*floor((v(code) + 0.25)/2))
b_c1 c1_source 0 v = {vdd}*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
b_c2 c2_source 0 v = {vdd}*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
b_c3 c3_source 0 v = {vdd}*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
b_c4 c4_source 0 v = {vdd}*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
b_c5 c5_source 0 v = {vdd}*(floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))
b_c0b c0b_source 0 v = {vdd} - v(c0_source)
b_c1b c1b_source 0 v = {vdd} - v(c1_source)
b_c2b c2b_source 0 v = {vdd} - v(c2_source)
b_c3b c3b_source 0 v = {vdd} - v(c3_source)
b_c4b c4b_source 0 v = {vdd} - v(c4_source)
b_c5b c5b_source 0 v = {vdd} - v(c5_source)
r_c0 c0_source c0 1k
r_c1 c1_source c1 1k
r_c2 c2_source c2 1k
r_c3 c3_source c3 1k
r_c4 c4_source c4 1k
r_c5 c5_source c5 1k
r_c0b c0b_source c0b 1k
r_c1b c1b_source c1b 1k
r_c2b c2b_source c2b 1k
r_c3b c3b_source c3b 1k
r_c4b c4b_source c4b 1k
r_c5b c5b_source c5b 1k

* stare supply, wired as stare_supply
* The four blocks are joined as in stare_supply, with a break in each regulator's feedback line. For
* the ac analysis the inductor and the capacitor become 1 GH and 1 F: the loop stays closed at dc and
* opens above, and the capacitor injects.
xreference vdd_stare 0 vref supply_on supply_on_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b code_level cell_level nbias pbias stare_reference
xv0_regulator vdd_stare 0 code_level v0_feedback v0_level pbias supply_on supply_on_b stare_v0_regulator
xvc_regulator vdd_stare 0 cell_level vc_feedback vc_level nbias pbias supply_on supply_on_b stare_vc_regulator
xswitches vdd_stare 0 supply_on stare v0_level vc_level v0 vc stare_switches
l_break_v0 v0_level v0_feedback 1n
c_inject_v0 v0_inject v0_feedback 1f
v_inject_v0 v0_inject 0 dc 0 ac 1
l_break_vc vc_level vc_feedback 1n
c_inject_vc vc_inject vc_feedback 1f
v_inject_vc vc_inject 0 dc 0 ac 1

* array, with meters on V0 and VC
* word lines low, bit lines held at VDD, as the periphery leaves them in stare
v_v0_meter v0 v0_array 0
v_vc_meter vc vc_array 0
xarray vc_array v0_array 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd upset_array

* state keepers
* Tie each cell's A node to VSS through 100 kohm in every operating point and for the first
* microsecond of the transient: Newton otherwise leaves the latches anywhere, and the sensitive
* state is the array's heavier load. In that state A sits at VSS and the keepers carry nothing.
.model keeper sw vt=0.5 vh=0.1 ron=100k roff=1e15
v_keep keep 0 dc 1 pwl(0 1 1u 1 1.01u 0)
s_keep0_0 xarray.xword0.xbit0.a 0 keep 0 keeper
s_keep0_1 xarray.xword0.xbit1.a 0 keep 0 keeper
s_keep0_2 xarray.xword0.xbit2.a 0 keep 0 keeper
s_keep0_3 xarray.xword0.xbit3.a 0 keep 0 keeper
s_keep0_4 xarray.xword0.xbit4.a 0 keep 0 keeper
s_keep0_5 xarray.xword0.xbit5.a 0 keep 0 keeper
s_keep0_6 xarray.xword0.xbit6.a 0 keep 0 keeper
s_keep0_7 xarray.xword0.xbit7.a 0 keep 0 keeper
s_keep0_8 xarray.xword0.xbit8.a 0 keep 0 keeper
s_keep0_9 xarray.xword0.xbit9.a 0 keep 0 keeper
s_keep0_10 xarray.xword0.xbit10.a 0 keep 0 keeper
s_keep0_11 xarray.xword0.xbit11.a 0 keep 0 keeper
s_keep0_12 xarray.xword0.xbit12.a 0 keep 0 keeper
s_keep0_13 xarray.xword0.xbit13.a 0 keep 0 keeper
s_keep0_14 xarray.xword0.xbit14.a 0 keep 0 keeper
s_keep0_15 xarray.xword0.xbit15.a 0 keep 0 keeper
s_keep1_0 xarray.xword1.xbit0.a 0 keep 0 keeper
s_keep1_1 xarray.xword1.xbit1.a 0 keep 0 keeper
s_keep1_2 xarray.xword1.xbit2.a 0 keep 0 keeper
s_keep1_3 xarray.xword1.xbit3.a 0 keep 0 keeper
s_keep1_4 xarray.xword1.xbit4.a 0 keep 0 keeper
s_keep1_5 xarray.xword1.xbit5.a 0 keep 0 keeper
s_keep1_6 xarray.xword1.xbit6.a 0 keep 0 keeper
s_keep1_7 xarray.xword1.xbit7.a 0 keep 0 keeper
s_keep1_8 xarray.xword1.xbit8.a 0 keep 0 keeper
s_keep1_9 xarray.xword1.xbit9.a 0 keep 0 keeper
s_keep1_10 xarray.xword1.xbit10.a 0 keep 0 keeper
s_keep1_11 xarray.xword1.xbit11.a 0 keep 0 keeper
s_keep1_12 xarray.xword1.xbit12.a 0 keep 0 keeper
s_keep1_13 xarray.xword1.xbit13.a 0 keep 0 keeper
s_keep1_14 xarray.xword1.xbit14.a 0 keep 0 keeper
s_keep1_15 xarray.xword1.xbit15.a 0 keep 0 keeper
s_keep2_0 xarray.xword2.xbit0.a 0 keep 0 keeper
s_keep2_1 xarray.xword2.xbit1.a 0 keep 0 keeper
s_keep2_2 xarray.xword2.xbit2.a 0 keep 0 keeper
s_keep2_3 xarray.xword2.xbit3.a 0 keep 0 keeper
s_keep2_4 xarray.xword2.xbit4.a 0 keep 0 keeper
s_keep2_5 xarray.xword2.xbit5.a 0 keep 0 keeper
s_keep2_6 xarray.xword2.xbit6.a 0 keep 0 keeper
s_keep2_7 xarray.xword2.xbit7.a 0 keep 0 keeper
s_keep2_8 xarray.xword2.xbit8.a 0 keep 0 keeper
s_keep2_9 xarray.xword2.xbit9.a 0 keep 0 keeper
s_keep2_10 xarray.xword2.xbit10.a 0 keep 0 keeper
s_keep2_11 xarray.xword2.xbit11.a 0 keep 0 keeper
s_keep2_12 xarray.xword2.xbit12.a 0 keep 0 keeper
s_keep2_13 xarray.xword2.xbit13.a 0 keep 0 keeper
s_keep2_14 xarray.xword2.xbit14.a 0 keep 0 keeper
s_keep2_15 xarray.xword2.xbit15.a 0 keep 0 keeper
s_keep3_0 xarray.xword3.xbit0.a 0 keep 0 keeper
s_keep3_1 xarray.xword3.xbit1.a 0 keep 0 keeper
s_keep3_2 xarray.xword3.xbit2.a 0 keep 0 keeper
s_keep3_3 xarray.xword3.xbit3.a 0 keep 0 keeper
s_keep3_4 xarray.xword3.xbit4.a 0 keep 0 keeper
s_keep3_5 xarray.xword3.xbit5.a 0 keep 0 keeper
s_keep3_6 xarray.xword3.xbit6.a 0 keep 0 keeper
s_keep3_7 xarray.xword3.xbit7.a 0 keep 0 keeper
s_keep3_8 xarray.xword3.xbit8.a 0 keep 0 keeper
s_keep3_9 xarray.xword3.xbit9.a 0 keep 0 keeper
s_keep3_10 xarray.xword3.xbit10.a 0 keep 0 keeper
s_keep3_11 xarray.xword3.xbit11.a 0 keep 0 keeper
s_keep3_12 xarray.xword3.xbit12.a 0 keep 0 keeper
s_keep3_13 xarray.xword3.xbit13.a 0 keep 0 keeper
s_keep3_14 xarray.xword3.xbit14.a 0 keep 0 keeper
s_keep3_15 xarray.xword3.xbit15.a 0 keep 0 keeper
s_keep4_0 xarray.xword4.xbit0.a 0 keep 0 keeper
s_keep4_1 xarray.xword4.xbit1.a 0 keep 0 keeper
s_keep4_2 xarray.xword4.xbit2.a 0 keep 0 keeper
s_keep4_3 xarray.xword4.xbit3.a 0 keep 0 keeper
s_keep4_4 xarray.xword4.xbit4.a 0 keep 0 keeper
s_keep4_5 xarray.xword4.xbit5.a 0 keep 0 keeper
s_keep4_6 xarray.xword4.xbit6.a 0 keep 0 keeper
s_keep4_7 xarray.xword4.xbit7.a 0 keep 0 keeper
s_keep4_8 xarray.xword4.xbit8.a 0 keep 0 keeper
s_keep4_9 xarray.xword4.xbit9.a 0 keep 0 keeper
s_keep4_10 xarray.xword4.xbit10.a 0 keep 0 keeper
s_keep4_11 xarray.xword4.xbit11.a 0 keep 0 keeper
s_keep4_12 xarray.xword4.xbit12.a 0 keep 0 keeper
s_keep4_13 xarray.xword4.xbit13.a 0 keep 0 keeper
s_keep4_14 xarray.xword4.xbit14.a 0 keep 0 keeper
s_keep4_15 xarray.xword4.xbit15.a 0 keep 0 keeper
s_keep5_0 xarray.xword5.xbit0.a 0 keep 0 keeper
s_keep5_1 xarray.xword5.xbit1.a 0 keep 0 keeper
s_keep5_2 xarray.xword5.xbit2.a 0 keep 0 keeper
s_keep5_3 xarray.xword5.xbit3.a 0 keep 0 keeper
s_keep5_4 xarray.xword5.xbit4.a 0 keep 0 keeper
s_keep5_5 xarray.xword5.xbit5.a 0 keep 0 keeper
s_keep5_6 xarray.xword5.xbit6.a 0 keep 0 keeper
s_keep5_7 xarray.xword5.xbit7.a 0 keep 0 keeper
s_keep5_8 xarray.xword5.xbit8.a 0 keep 0 keeper
s_keep5_9 xarray.xword5.xbit9.a 0 keep 0 keeper
s_keep5_10 xarray.xword5.xbit10.a 0 keep 0 keeper
s_keep5_11 xarray.xword5.xbit11.a 0 keep 0 keeper
s_keep5_12 xarray.xword5.xbit12.a 0 keep 0 keeper
s_keep5_13 xarray.xword5.xbit13.a 0 keep 0 keeper
s_keep5_14 xarray.xword5.xbit14.a 0 keep 0 keeper
s_keep5_15 xarray.xword5.xbit15.a 0 keep 0 keeper
s_keep6_0 xarray.xword6.xbit0.a 0 keep 0 keeper
s_keep6_1 xarray.xword6.xbit1.a 0 keep 0 keeper
s_keep6_2 xarray.xword6.xbit2.a 0 keep 0 keeper
s_keep6_3 xarray.xword6.xbit3.a 0 keep 0 keeper
s_keep6_4 xarray.xword6.xbit4.a 0 keep 0 keeper
s_keep6_5 xarray.xword6.xbit5.a 0 keep 0 keeper
s_keep6_6 xarray.xword6.xbit6.a 0 keep 0 keeper
s_keep6_7 xarray.xword6.xbit7.a 0 keep 0 keeper
s_keep6_8 xarray.xword6.xbit8.a 0 keep 0 keeper
s_keep6_9 xarray.xword6.xbit9.a 0 keep 0 keeper
s_keep6_10 xarray.xword6.xbit10.a 0 keep 0 keeper
s_keep6_11 xarray.xword6.xbit11.a 0 keep 0 keeper
s_keep6_12 xarray.xword6.xbit12.a 0 keep 0 keeper
s_keep6_13 xarray.xword6.xbit13.a 0 keep 0 keeper
s_keep6_14 xarray.xword6.xbit14.a 0 keep 0 keeper
s_keep6_15 xarray.xword6.xbit15.a 0 keep 0 keeper
s_keep7_0 xarray.xword7.xbit0.a 0 keep 0 keeper
s_keep7_1 xarray.xword7.xbit1.a 0 keep 0 keeper
s_keep7_2 xarray.xword7.xbit2.a 0 keep 0 keeper
s_keep7_3 xarray.xword7.xbit3.a 0 keep 0 keeper
s_keep7_4 xarray.xword7.xbit4.a 0 keep 0 keeper
s_keep7_5 xarray.xword7.xbit5.a 0 keep 0 keeper
s_keep7_6 xarray.xword7.xbit6.a 0 keep 0 keeper
s_keep7_7 xarray.xword7.xbit7.a 0 keep 0 keeper
s_keep7_8 xarray.xword7.xbit8.a 0 keep 0 keeper
s_keep7_9 xarray.xword7.xbit9.a 0 keep 0 keeper
s_keep7_10 xarray.xword7.xbit10.a 0 keep 0 keeper
s_keep7_11 xarray.xword7.xbit11.a 0 keep 0 keeper
s_keep7_12 xarray.xword7.xbit12.a 0 keep 0 keeper
s_keep7_13 xarray.xword7.xbit13.a 0 keep 0 keeper
s_keep7_14 xarray.xword7.xbit14.a 0 keep 0 keeper
s_keep7_15 xarray.xword7.xbit15.a 0 keep 0 keeper
s_keep8_0 xarray.xword8.xbit0.a 0 keep 0 keeper
s_keep8_1 xarray.xword8.xbit1.a 0 keep 0 keeper
s_keep8_2 xarray.xword8.xbit2.a 0 keep 0 keeper
s_keep8_3 xarray.xword8.xbit3.a 0 keep 0 keeper
s_keep8_4 xarray.xword8.xbit4.a 0 keep 0 keeper
s_keep8_5 xarray.xword8.xbit5.a 0 keep 0 keeper
s_keep8_6 xarray.xword8.xbit6.a 0 keep 0 keeper
s_keep8_7 xarray.xword8.xbit7.a 0 keep 0 keeper
s_keep8_8 xarray.xword8.xbit8.a 0 keep 0 keeper
s_keep8_9 xarray.xword8.xbit9.a 0 keep 0 keeper
s_keep8_10 xarray.xword8.xbit10.a 0 keep 0 keeper
s_keep8_11 xarray.xword8.xbit11.a 0 keep 0 keeper
s_keep8_12 xarray.xword8.xbit12.a 0 keep 0 keeper
s_keep8_13 xarray.xword8.xbit13.a 0 keep 0 keeper
s_keep8_14 xarray.xword8.xbit14.a 0 keep 0 keeper
s_keep8_15 xarray.xword8.xbit15.a 0 keep 0 keeper
s_keep9_0 xarray.xword9.xbit0.a 0 keep 0 keeper
s_keep9_1 xarray.xword9.xbit1.a 0 keep 0 keeper
s_keep9_2 xarray.xword9.xbit2.a 0 keep 0 keeper
s_keep9_3 xarray.xword9.xbit3.a 0 keep 0 keeper
s_keep9_4 xarray.xword9.xbit4.a 0 keep 0 keeper
s_keep9_5 xarray.xword9.xbit5.a 0 keep 0 keeper
s_keep9_6 xarray.xword9.xbit6.a 0 keep 0 keeper
s_keep9_7 xarray.xword9.xbit7.a 0 keep 0 keeper
s_keep9_8 xarray.xword9.xbit8.a 0 keep 0 keeper
s_keep9_9 xarray.xword9.xbit9.a 0 keep 0 keeper
s_keep9_10 xarray.xword9.xbit10.a 0 keep 0 keeper
s_keep9_11 xarray.xword9.xbit11.a 0 keep 0 keeper
s_keep9_12 xarray.xword9.xbit12.a 0 keep 0 keeper
s_keep9_13 xarray.xword9.xbit13.a 0 keep 0 keeper
s_keep9_14 xarray.xword9.xbit14.a 0 keep 0 keeper
s_keep9_15 xarray.xword9.xbit15.a 0 keep 0 keeper
s_keep10_0 xarray.xword10.xbit0.a 0 keep 0 keeper
s_keep10_1 xarray.xword10.xbit1.a 0 keep 0 keeper
s_keep10_2 xarray.xword10.xbit2.a 0 keep 0 keeper
s_keep10_3 xarray.xword10.xbit3.a 0 keep 0 keeper
s_keep10_4 xarray.xword10.xbit4.a 0 keep 0 keeper
s_keep10_5 xarray.xword10.xbit5.a 0 keep 0 keeper
s_keep10_6 xarray.xword10.xbit6.a 0 keep 0 keeper
s_keep10_7 xarray.xword10.xbit7.a 0 keep 0 keeper
s_keep10_8 xarray.xword10.xbit8.a 0 keep 0 keeper
s_keep10_9 xarray.xword10.xbit9.a 0 keep 0 keeper
s_keep10_10 xarray.xword10.xbit10.a 0 keep 0 keeper
s_keep10_11 xarray.xword10.xbit11.a 0 keep 0 keeper
s_keep10_12 xarray.xword10.xbit12.a 0 keep 0 keeper
s_keep10_13 xarray.xword10.xbit13.a 0 keep 0 keeper
s_keep10_14 xarray.xword10.xbit14.a 0 keep 0 keeper
s_keep10_15 xarray.xword10.xbit15.a 0 keep 0 keeper
s_keep11_0 xarray.xword11.xbit0.a 0 keep 0 keeper
s_keep11_1 xarray.xword11.xbit1.a 0 keep 0 keeper
s_keep11_2 xarray.xword11.xbit2.a 0 keep 0 keeper
s_keep11_3 xarray.xword11.xbit3.a 0 keep 0 keeper
s_keep11_4 xarray.xword11.xbit4.a 0 keep 0 keeper
s_keep11_5 xarray.xword11.xbit5.a 0 keep 0 keeper
s_keep11_6 xarray.xword11.xbit6.a 0 keep 0 keeper
s_keep11_7 xarray.xword11.xbit7.a 0 keep 0 keeper
s_keep11_8 xarray.xword11.xbit8.a 0 keep 0 keeper
s_keep11_9 xarray.xword11.xbit9.a 0 keep 0 keeper
s_keep11_10 xarray.xword11.xbit10.a 0 keep 0 keeper
s_keep11_11 xarray.xword11.xbit11.a 0 keep 0 keeper
s_keep11_12 xarray.xword11.xbit12.a 0 keep 0 keeper
s_keep11_13 xarray.xword11.xbit13.a 0 keep 0 keeper
s_keep11_14 xarray.xword11.xbit14.a 0 keep 0 keeper
s_keep11_15 xarray.xword11.xbit15.a 0 keep 0 keeper
s_keep12_0 xarray.xword12.xbit0.a 0 keep 0 keeper
s_keep12_1 xarray.xword12.xbit1.a 0 keep 0 keeper
s_keep12_2 xarray.xword12.xbit2.a 0 keep 0 keeper
s_keep12_3 xarray.xword12.xbit3.a 0 keep 0 keeper
s_keep12_4 xarray.xword12.xbit4.a 0 keep 0 keeper
s_keep12_5 xarray.xword12.xbit5.a 0 keep 0 keeper
s_keep12_6 xarray.xword12.xbit6.a 0 keep 0 keeper
s_keep12_7 xarray.xword12.xbit7.a 0 keep 0 keeper
s_keep12_8 xarray.xword12.xbit8.a 0 keep 0 keeper
s_keep12_9 xarray.xword12.xbit9.a 0 keep 0 keeper
s_keep12_10 xarray.xword12.xbit10.a 0 keep 0 keeper
s_keep12_11 xarray.xword12.xbit11.a 0 keep 0 keeper
s_keep12_12 xarray.xword12.xbit12.a 0 keep 0 keeper
s_keep12_13 xarray.xword12.xbit13.a 0 keep 0 keeper
s_keep12_14 xarray.xword12.xbit14.a 0 keep 0 keeper
s_keep12_15 xarray.xword12.xbit15.a 0 keep 0 keeper
s_keep13_0 xarray.xword13.xbit0.a 0 keep 0 keeper
s_keep13_1 xarray.xword13.xbit1.a 0 keep 0 keeper
s_keep13_2 xarray.xword13.xbit2.a 0 keep 0 keeper
s_keep13_3 xarray.xword13.xbit3.a 0 keep 0 keeper
s_keep13_4 xarray.xword13.xbit4.a 0 keep 0 keeper
s_keep13_5 xarray.xword13.xbit5.a 0 keep 0 keeper
s_keep13_6 xarray.xword13.xbit6.a 0 keep 0 keeper
s_keep13_7 xarray.xword13.xbit7.a 0 keep 0 keeper
s_keep13_8 xarray.xword13.xbit8.a 0 keep 0 keeper
s_keep13_9 xarray.xword13.xbit9.a 0 keep 0 keeper
s_keep13_10 xarray.xword13.xbit10.a 0 keep 0 keeper
s_keep13_11 xarray.xword13.xbit11.a 0 keep 0 keeper
s_keep13_12 xarray.xword13.xbit12.a 0 keep 0 keeper
s_keep13_13 xarray.xword13.xbit13.a 0 keep 0 keeper
s_keep13_14 xarray.xword13.xbit14.a 0 keep 0 keeper
s_keep13_15 xarray.xword13.xbit15.a 0 keep 0 keeper
s_keep14_0 xarray.xword14.xbit0.a 0 keep 0 keeper
s_keep14_1 xarray.xword14.xbit1.a 0 keep 0 keeper
s_keep14_2 xarray.xword14.xbit2.a 0 keep 0 keeper
s_keep14_3 xarray.xword14.xbit3.a 0 keep 0 keeper
s_keep14_4 xarray.xword14.xbit4.a 0 keep 0 keeper
s_keep14_5 xarray.xword14.xbit5.a 0 keep 0 keeper
s_keep14_6 xarray.xword14.xbit6.a 0 keep 0 keeper
s_keep14_7 xarray.xword14.xbit7.a 0 keep 0 keeper
s_keep14_8 xarray.xword14.xbit8.a 0 keep 0 keeper
s_keep14_9 xarray.xword14.xbit9.a 0 keep 0 keeper
s_keep14_10 xarray.xword14.xbit10.a 0 keep 0 keeper
s_keep14_11 xarray.xword14.xbit11.a 0 keep 0 keeper
s_keep14_12 xarray.xword14.xbit12.a 0 keep 0 keeper
s_keep14_13 xarray.xword14.xbit13.a 0 keep 0 keeper
s_keep14_14 xarray.xword14.xbit14.a 0 keep 0 keeper
s_keep14_15 xarray.xword14.xbit15.a 0 keep 0 keeper
s_keep15_0 xarray.xword15.xbit0.a 0 keep 0 keeper
s_keep15_1 xarray.xword15.xbit1.a 0 keep 0 keeper
s_keep15_2 xarray.xword15.xbit2.a 0 keep 0 keeper
s_keep15_3 xarray.xword15.xbit3.a 0 keep 0 keeper
s_keep15_4 xarray.xword15.xbit4.a 0 keep 0 keeper
s_keep15_5 xarray.xword15.xbit5.a 0 keep 0 keeper
s_keep15_6 xarray.xword15.xbit6.a 0 keep 0 keeper
s_keep15_7 xarray.xword15.xbit7.a 0 keep 0 keeper
s_keep15_8 xarray.xword15.xbit8.a 0 keep 0 keeper
s_keep15_9 xarray.xword15.xbit9.a 0 keep 0 keeper
s_keep15_10 xarray.xword15.xbit10.a 0 keep 0 keeper
s_keep15_11 xarray.xword15.xbit11.a 0 keep 0 keeper
s_keep15_12 xarray.xword15.xbit12.a 0 keep 0 keeper
s_keep15_13 xarray.xword15.xbit13.a 0 keep 0 keeper
s_keep15_14 xarray.xword15.xbit14.a 0 keep 0 keeper
s_keep15_15 xarray.xword15.xbit15.a 0 keep 0 keeper

* operating point in stare
* Start Newton near the stare state: the class-AB loop of the VC regulator does not converge
* from zero, and each failed attempt costs a gmin or source stepping run over the whole array.
.nodeset v(v0)=1.1 v(vc)=1.8 v(v0_level)=1.1 v(vc_level)=1.8 v(v0_feedback)=1.1 v(vc_feedback)=1.8
+ v(code_level)=1.1 v(cell_level)=1.8 v(nbias)=0.79 v(pbias)={vdd - 1.04} v(xreference.top)=2.4
+ v(xreference.drive)={vdd - 1.02} v(xv0_regulator.gate)=0.72 v(xvc_regulator.gate_p)={vdd - 0.85} v(xvc_regulator.gate_n)=0.73

.csparam vdd_level={vdd}
.option method=gear klu
.save v(v0) v(vc) v(v0_level) v(vc_level) v(v0_feedback) v(vc_feedback) v(code) v(vref)
+ i(vdd_stare) i(vdd) i(v_v0_meter) i(v_vc_meter)
+ v(xarray.xword0.xbit0.b) v(xarray.xword15.xbit15.b)
.control
set num_threads=1

* results, each starting from a value that fails
let results = vector(8) + 999
let margins = vector(2)
let lsb = 2.4/96
let half = lsb/2
set failed = 0

* DAC error at every code, from one dc sweep in stare
* Run the dc analyses before the transient: a sweep started from the transient's last point
* converged to a wrong state.
* The keepers hold every cell sensitive, so below V_OS they draw crowbar current from VC.
dc v_code 0 63 1
let ideal = v(vref)*(12 + v(code))/96
let errors = abs(v(v0) - ideal)/lsb
let dac_error = maximum(errors)
let vc_error = maximum(abs(v(vc) - v(vref)*72/96)/lsb*(v(code) gt 23.5))
if length(errors) < 64
  echo "the code sweep stopped early"
  set failed = 1
end
let const.results[4] = dac_error
echo "DAC: worst error $&dac_error LSB; VC error from code 24 up $&vc_error LSB"

* loop margins at code 32, both loops broken at once
alter v_code dc = 32
alter l_break_v0 = 1g
alter l_break_vc = 1g
alter c_inject_v0 = 1
alter c_inject_vc = 1
ac dec 10 10 10meg
set case = 0
foreach loop v0 vc
  let loop_gain = -v({$loop}_level)/v({$loop}_feedback)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let crossover = 0
  meas ac crossover when loop_mag=1 fall=1
  if crossover <= 0
    echo "no crossover in the $loop loop"
    set failed = 1
    let crossover = 1k
  end
  let phase_at = -180
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  let dc_gain_db = db(loop_mag[0])
  echo "$loop loop, code 32: crossover $&crossover Hz, margin $&margin deg, gain $&dc_gain_db dB"
  let const.margins[$case] = margin
  let next = $case + 1
  set case = "$&next"
end
let const.results[6] = minimum(const.margins)
alter l_break_v0 = 1n
alter l_break_vc = 1n
alter c_inject_v0 = 1f
alter c_inject_vc = 1f

* transient: power-down, power-up, stare at code 32, one LSB down, out, stare at code 24
tran 0.1u 320u 0 1u
let t_end = time[length(time) - 1]
if t_end < 319u
  echo "the transient stopped at $&t_end s"
  set failed = 1
end
let own = -i(vdd_stare) - i(v_v0_meter) - i(v_vc_meter)
let channel = -i(vdd_stare) - i(vdd)
meas tran off_average avg own from=3u to=10u
meas tran stare_average avg channel from=195u to=210u
meas tran own_average avg own from=195u to=210u
meas tran level_v0 avg v(v0_level) from=160u to=170u
meas tran level_vc avg v(vc_level) from=160u to=170u
meas tran final1 avg v(v0) from=160u to=170u
meas tran final2 avg v(v0) from=200u to=210u
meas tran final3 avg v(v0) from=310u to=320u
meas tran vc_final1 avg v(vc) from=160u to=170u
meas tran vc_final3 avg v(vc) from=310u to=320u
meas tran low1 min v(v0) from=110u to=170u
meas tran low2 min v(v0) from=170u to=210u
meas tran low3 min v(v0) from=250u to=320u
meas tran vc_low1 min v(vc) from=110u to=170u
meas tran vc_low3 min v(vc) from=250u to=320u
meas tran kept_first min v(xarray.xword0.xbit0.b) from=250u to=320u
meas tran kept_last min v(xarray.xword15.xbit15.b) from=250u to=320u

* settle: the last time point outside 1/2 LSB in each window
let outside = (abs(v(v0_level) - level_v0) gt half) * (time gt 10e-6) * (time lt 110e-6)
let settle_on_v0 = maximum(outside*time) - 10u
let outside = (abs(v(vc_level) - level_vc) gt half) * (time gt 10e-6) * (time lt 110e-6)
let settle_on_vc = maximum(outside*time) - 10u
let outside = (abs(v(v0) - final1) gt half) * (time gt 110e-6) * (time lt 170e-6)
let settle_entry1 = maximum(outside*time) - 110u
let outside = (abs(v(vc) - vc_final1) gt half) * (time gt 110e-6) * (time lt 170e-6)
let settle_entry_vc = maximum(outside*time) - 110u
let outside = (abs(v(v0) - final2) gt half) * (time gt 170e-6) * (time lt 210e-6)
let settle_step = maximum(outside*time) - 170u
let outside = (abs(v(v0) - final3) gt half) * (time gt 250e-6) * (time lt 320e-6)
let settle_entry3 = maximum(outside*time) - 250u
let settle_all = vector(6)
let settle_all[0] = settle_on_v0
let settle_all[1] = settle_on_vc
let settle_all[2] = settle_entry1
let settle_all[3] = settle_entry_vc
let settle_all[4] = settle_step
let settle_all[5] = settle_entry3
let undershoot_all = vector(3)
let undershoot_all[0] = (final1 - low1)/lsb
let undershoot_all[1] = (final2 - low2)/lsb
let undershoot_all[2] = (final3 - low3)/lsb
let vc_dip_all = vector(2)
let vc_dip_all[0] = (vc_final1 - vc_low1)/lsb
let vc_dip_all[1] = (vc_final3 - vc_low3)/lsb
let settle_on_v0_us = 1e6*settle_on_v0
let settle_on_vc_us = 1e6*settle_on_vc
let settle_entry_us = 1e6*max(settle_entry1, settle_entry3)
let settle_entry_vc_us = 1e6*settle_entry_vc
let settle_step_us = 1e6*settle_step
let array_ua = 1e6*(stare_average - own_average)
echo "V0 at code 32: $&final1 V, code 31: $&final2 V, code 24: $&final3 V; VC $&vc_final1 V"
let under_entry1 = undershoot_all[0]
let under_step = undershoot_all[1]
let under_entry3 = undershoot_all[2]
let vc_dip_entry1 = vc_dip_all[0]
let vc_dip_entry3 = vc_dip_all[1]
echo "undershoot: entry at 32 $&under_entry1 LSB, step $&under_step LSB, entry at 24 $&under_entry3 LSB"
echo "VC dip: entry at 32 $&vc_dip_entry1 LSB, entry at 24 $&vc_dip_entry3 LSB"
echo "settling: power-up V0 level $&settle_on_v0_us us, VC level $&settle_on_vc_us us, entry $&settle_entry_us us, VC at entry $&settle_entry_vc_us us, code step $&settle_step_us us"
echo "array in stare $&array_ua uA; lowest B of the corner cells at code 24: $&kept_first V, $&kept_last V"
let const.results[0] = off_average
let const.results[1] = stare_average
let const.results[2] = maximum(settle_all)
let const.results[3] = maximum(undershoot_all)
let const.results[5] = maximum(vc_dip_all)

* check that the array kept its sensitive state at code 24
if min(kept_first, kept_last) < final3/2
  echo "cells flipped during the stare at code 24"
  set failed = 1
end

* figures
setplot const
if $failed = 0
  let pm_deg = results[6]
  let settle_us = 1e6*results[2]
  let undershoot_lsb = results[3]
  let vc_dip_lsb = results[5]
  let dac_error_lsb = results[4]
  let stare_ua = 1e6*results[1]
  let off_na = 1e9*results[0]
  echo "pm_deg = $&pm_deg"
  echo "settle_us = $&settle_us"
  echo "undershoot_lsb = $&undershoot_lsb"
  echo "vc_dip_lsb = $&vc_dip_lsb"
  echo "dac_error_lsb = $&dac_error_lsb"
  echo "stare_ua = $&stare_ua"
  echo "off_na = $&off_na"
else
  echo "no figures: an analysis failed"
end
.endc
.end
