* alamon channel spread
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 10 us on sensor 1, sensor 2 from 160 us
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 160u 0 160.01u {vccd})
v_sel1 sel1_source 0 0
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

.option method=gear
.save v(vo)
.control
set num_threads=1
tran 0.2u 310u uic

* both readings start 20 V apart, which fails the row, until their measures run
let vo_ch1 = -10
let vo_ch2 = 10
meas tran vo_ch1 avg v(vo) from=150u to=159u
meas tran vo_ch2 avg v(vo) from=300u to=309u
let spread = 1000*(vo_ch2 - vo_ch1)
let t_end = time[length(time) - 1]
if t_end < 309.9u
  echo "mismatch: the transient stopped at $&t_end s, no figure"
else
  echo "spread_mv = $&spread"
end
.endc
.end
