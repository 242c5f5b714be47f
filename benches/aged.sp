* alamon sense error with the readout's pFETs aged
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 10 us, then sensors 1, 2 and 3 at code 4, read in the last 10 us of each slot
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 150u 0 150.01u {vccd} 250u {vccd} 250.01u 0)
v_sel1 sel1_source 0 pwl(0 0 250u 0 250.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

.option method=gear
.save v(vo) v(vref) v(s1) v(g1) v(s2) v(g2) v(s3) v(g3)
+ v(xsensors.transistor_gate1) v(xsensors.transistor_gate2) v(xsensors.transistor_gate3)
.end
