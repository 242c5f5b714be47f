* alamon tester access
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* test mode from 10 us, 400 us on the first channel and 200 us on each other
* The first channel starts with both tester capacitors empty, so it is given twice the time.
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 pwl(0 0 2u {vccd})
v_sel0 sel0_source 0 pwl(0 0 410u 0 410.01u {vccd} 610u {vccd} 610.01u 0 810u 0 810.01u {vccd})
v_sel1 sel1_source 0 pwl(0 0 610u 0 610.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

* tester: nominal force current from 100 Mohm and 100 pF, sense into 10 Mohm and 100 pF
i_force 0 atb_force 2.5u
r_force atb_force 0 100meg
c_force atb_force 0 100p
r_sense atb_sense 0 10meg
c_sense atb_sense 0 100p

.option method=gear
.save v(atb_sense) v(s1) v(s2) v(s3) v(s4)
.control
set num_threads=1
tran 0.2u 1010u uic
let error = v(atb_sense) - v(s1)
meas tran error_ch1 avg error from=400u to=409u
let error = v(atb_sense) - v(s2)
meas tran error_ch2 avg error from=600u to=609u
let error = v(atb_sense) - v(s3)
meas tran error_ch3 avg error from=800u to=809u
let error = v(atb_sense) - v(s4)
meas tran error_ch4 avg error from=1000u to=1009u
meas tran source_ch1 avg v(s1) from=400u to=409u
meas tran source_ch4 avg v(s4) from=1000u to=1009u
let errors_mv = 1000*abs(vector(4))
let errors_mv[0] = 1000*abs(error_ch1)
let errors_mv[1] = 1000*abs(error_ch2)
let errors_mv[2] = 1000*abs(error_ch3)
let errors_mv[3] = 1000*abs(error_ch4)
print errors_mv
let worst_mv = maximum(errors_mv)
echo "sensed_source_ch1_v = $&source_ch1"
echo "sensed_source_ch4_v = $&source_ch4"
echo "atb_error_mv = $&worst_mv"
.endc
.end
