* alamon tester access
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* test mode from 10 us, 400 us on the first channel, 200 us on each other sensor and 600 us on the
* check resistor, whose 0.66 Mohm and the tester's 100 pF settle slowest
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
tran 0.2u 1410u 0 1u uic
let t_end = time[length(time) - 1]
set failed = 0
if t_end < 1409.9u
  echo "the transient stopped at $&t_end s"
  set failed = 1
end

* every measure starts from a value that fails its row
let error_ch1 = 1
let error_ch2 = 1
let error_ch3 = 1
let error_ch4 = 1
let source_ch1 = -1
let source_ch4 = -1
let error = v(atb_sense) - v(s1)
meas tran error_ch1 avg error from=400u to=409u
let error = v(atb_sense) - v(s2)
meas tran error_ch2 avg error from=600u to=609u
let error = v(atb_sense) - v(s3)
meas tran error_ch3 avg error from=800u to=809u
let error = v(atb_sense) - v(s4)
meas tran error_ch4 avg error from=1400u to=1409u
meas tran source_ch1 avg v(s1) from=400u to=409u
meas tran source_ch4 avg v(s4) from=1400u to=1409u

* settling of ATB_SENSE to 1 mV of its reading after each channel step
let settle_us = 1e3*unitvec(4)
foreach slot 0 1 2 3
  let channel = $slot + 1
  let start = 10u
  let stop = 409u
  if $slot = 1
    let start = 410u
    let stop = 609u
  end
  if $slot = 2
    let start = 610u
    let stop = 809u
  end
  if $slot = 3
    let start = 810u
    let stop = 1409u
  end
  let window_start = stop - 9u
  meas tran reading avg v(atb_sense) from=$&window_start to=$&stop
  let band = abs(v(atb_sense) - reading)
  let late = (time gt start)*(time le stop)*(band gt 1m)*time
  let settle_now = 1e6*(maximum(late) - start)
  let settle_us[$slot] = settle_now
  echo "progress: channel $&channel reads $&reading V on ATB_SENSE, within 1 mV of it $&settle_now us after the step"
end
let errors_mv = vector(4)
let errors_mv[0] = 1000*abs(error_ch1)
let errors_mv[1] = 1000*abs(error_ch2)
let errors_mv[2] = 1000*abs(error_ch3)
let errors_mv[3] = 1000*abs(error_ch4)
let worst_mv = maximum(errors_mv)
let worst_settle_us = maximum(settle_us)
if $failed = 0
  echo "atb_settle_us = $&worst_settle_us"
  echo "sensed_source_ch1_v = $&source_ch1"
  echo "sensed_source_ch4_v = $&source_ch4"
  echo "atb_error_mv = $&worst_mv"
else
  echo "testmode: no figure from a stopped transient"
end
.endc
.end
