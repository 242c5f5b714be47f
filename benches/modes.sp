* alamon mode changes
.param vdd=3.3 vccd=1.8 dose=356.7
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 10 us on channel 1, then steps 1 to 2, 2 to 3, 3 to 4 and 4 to 1 every 80 us;
* TEST from 430 to 480 us and again from 481.5 to 520 us, and PD from 560 to 600 us, while
* channel 1 is read
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0 560u 0 560.01u {vccd} 600u {vccd} 600.01u 0)
v_test test_source 0 pwl(0 0 430u 0 430.01u {vccd} 480u {vccd} 480.01u 0 481.5u 0 481.51u {vccd} 520u {vccd}
+ 520.01u 0)
v_sel0 sel0_source 0 pwl(0 0 110u 0 110.01u {vccd} 190u {vccd} 190.01u 0 270u 0 270.01u {vccd}
+ 350u {vccd} 350.01u 0)
v_sel1 sel1_source 0 pwl(0 0 190u 0 190.01u {vccd} 350u {vccd} 350.01u 0)
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

* tester, forcing from the first TEST entry to the last exit: 2.5 uA from 100 Mohm and 100 pF,
* sense into 10 Mohm and 100 pF
i_force 0 atb_force pwl(0 0 430u 0 430.01u 2.5u 520u 2.5u 520.01u 0)
r_force atb_force 0 100meg
c_force atb_force 0 100p
r_sense atb_sense 0 10meg
c_sense atb_sense 0 100p

.option method=gear
.save v(vo) v(vref) v(s1) v(s2) v(s3) v(s4) v(g1) v(g2) v(g3) v(g4)
+ v(xsensors.transistor_gate1) v(xsensors.transistor_gate2) v(xsensors.transistor_gate3)
.control
set num_threads=1
let settle = vector(4)
let source_peak = vector(4)*0 - 1e3
let vo_peak = vector(4)*0 - 1e3
let lowest_mv = 0
tran 0.1u 680u 0 0.5u uic
set failed = 0

* lowest terminal voltage once the supplies are up
* Before 2 us the dose sources share their charge between the two sides of each gate.
let lowest = 1e3
foreach node s1 s2 s3 s4 g1 g2 g3 g4 xsensors.transistor_gate1 xsensors.transistor_gate2 xsensors.transistor_gate3
  let low = 1e3
  meas tran low min v($node) from=2u to=680u
  if low > 100
    set failed = 1
  end
  if low < lowest
    let lowest = low
  end
end
let const.lowest_mv = 1000*lowest

* settling of VO to 1 mV of the value at the end of each 80 us dwell
set index = 0
compose new_channels values 2 3 4 1
foreach change 110u 190u 270u 350u
  let dwell_end = $change + 80u
  let window_start = dwell_end - 5u
  let final = 1e3
  meas tran final avg v(vo) from=$&window_start to=$&dwell_end
  if final > 100
    set failed = 1
  end
  let inside = (time ge $change)*(time le dwell_end)
  let outside = abs(v(vo) - final*unitvec(length(time))) gt 1m
  let late = (time - $change)*outside*inside
  let const.settle[$index] = 1e6*maximum(late)

  * peak of the new channel's source above VREF, and of VO, over the dwell
  let channel_number = new_channels[$index]
  set channel = "$&channel_number"
  let above = v(s$channel) - v(vref)
  let source_high = -1e3
  let vo_high = -1e3
  meas tran source_high max above from=$change to=$&dwell_end
  meas tran vo_high max v(vo) from=$change to=$&dwell_end
  if source_high < -100
    set failed = 1
  end
  if vo_high < -100
    set failed = 1
  end
  let const.source_peak[$index] = 1e3*source_high
  let const.vo_peak[$index] = vo_high
  let next = $index + 1
  set index = "$&next"
end

setplot const
let settle_step_1_us = settle[0]
let settle_step_2_us = settle[1]
let settle_step_3_us = settle[2]
let settle_step_4_us = settle[3]
let worst_settle_us = maximum(settle)
let source_peak_step_1_mv = source_peak[0]
let source_peak_step_2_mv = source_peak[1]
let source_peak_step_3_mv = source_peak[2]
let source_peak_step_4_mv = source_peak[3]
let vo_peak_step_1_v = vo_peak[0]
let vo_peak_step_2_v = vo_peak[1]
let vo_peak_step_3_v = vo_peak[2]
let vo_peak_step_4_v = vo_peak[3]
if $failed = 0
  echo "settle_step_1_us = $&settle_step_1_us"
  echo "settle_step_2_us = $&settle_step_2_us"
  echo "settle_step_3_us = $&settle_step_3_us"
  echo "settle_step_4_us = $&settle_step_4_us"
  echo "worst_settle_us = $&worst_settle_us"
  echo "source_peak_step_1_mv = $&source_peak_step_1_mv"
  echo "source_peak_step_2_mv = $&source_peak_step_2_mv"
  echo "source_peak_step_3_mv = $&source_peak_step_3_mv"
  echo "source_peak_step_4_mv = $&source_peak_step_4_mv"
  echo "vo_peak_step_1_v = $&vo_peak_step_1_v"
  echo "vo_peak_step_2_v = $&vo_peak_step_2_v"
  echo "vo_peak_step_3_v = $&vo_peak_step_3_v"
  echo "vo_peak_step_4_v = $&vo_peak_step_4_v"
  echo "lowest_mv = $&lowest_mv"
else
  echo "modes: a measure failed, no figure"
end
.endc
.end
