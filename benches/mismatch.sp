* alamon channel spread and raw offset
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 5 us on sensor 1, sensor 2 from 135 us, trim code 4
v_pd pd_source 0 pwl(0 0 2u {vccd} 5u {vccd} 5.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 135u 0 135.01u {vccd})
v_sel1 sel1_source 0 0
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

.option method=gear
.save v(vo) v(vref) v(s1) v(g1)
.control
set num_threads=1
tran 1u 265u uic
let t_end = time[length(time) - 1]

* both readings start 20 V apart, which fails the row, until their measures run
let vo_ch1 = -10
let vo_ch2 = 10
meas tran vo_ch1 avg v(vo) from=125u to=134u
meas tran vo_ch2 avg v(vo) from=255u to=264u
let spread = 1000*(vo_ch2 - vo_ch1)

* settling in each window
let window1 = (time ge 125u)*(time le 134u)
let window2 = (time ge 255u)*(time le 264u)
let drift1 = maximum(abs(v(vo) - vo_ch1)*window1)
let drift2 = maximum(abs(v(vo) - vo_ch2)*window2)

* raw offset on sensor 1, VSG at the readout gate, on the far side of the dose source
let error = v(vref) - v(vo) - (v(s1) - v(g1))
let error_v = mean(error*window1)/mean(window1)
let error_drift = maximum(abs(error - error_v)*window1)

if t_end < 264.9u
  echo "mismatch: the transient stopped at $&t_end s, no figure"
else
  if drift1 > 50u or drift2 > 50u
    echo "no spread_mv: VO still moves by $&drift1 V on sensor 1 and $&drift2 V on sensor 2"
  else
    echo "spread_mv = $&spread"
  end
  if error_drift > 50u
    echo "no offset_mv: the reading still moves by $&error_drift V"
  else
    let offset = 1000*error_v
    echo "offset_mv = $&offset"
  end
end
.endc
.end
