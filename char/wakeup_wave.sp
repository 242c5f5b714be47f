* alamon wake-up and trim step for the datasheet
.param vdd=3.3 vccd=1.8 dose=0
.include ../benches/macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* 200 us of power-down, then PD falls on channel 1 at trim code 4; code 5 from 350 us
v_pd pd_source 0 pwl(0 0 2u {vccd} 200u {vccd} 200.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 0
v_sel1 sel1_source 0 0
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 pwl(0 0 350u 0 350.01u {vccd})

.option method=gear
.save v(vo) v(pd) v(xdut.gate) v(s1)
.control
set num_threads=1
tran 0.1u 500u 0 0.5u uic
let time_us = 1e6*(time - 200u)

* settling to 1 mV after PD falls and after the trim step
meas tran vo_code4 avg v(vo) from=340u to=349u
meas tran vo_code5 avg v(vo) from=490u to=499u
let late = (time gt 200u)*(time lt 350u)*(abs(v(vo) - vo_code4) gt 1m)*time
let wake_us = 1e6*(maximum(late) - 200u)
let late = (time gt 350u)*(abs(v(vo) - vo_code5) gt 1m)*time
let trim_us = 1e6*(maximum(late) - 350u)
echo "vo_code4_v = $&vo_code4"
echo "vo_code5_v = $&vo_code5"
echo "wake_us = $&wake_us"
echo "trim_step_us = $&trim_us"
wrdata wakeup_wave.txt time_us v(vo) v(pd) v(s1)
.endc
.end
