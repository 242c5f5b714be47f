* alamon sense error
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* One wake-up at 10 us, then fifteen readings of 100 us each, read in the last 10 us of each:
*   slots 0 to 2    code 4,   0 krad,     sensors 1 2 3
*   slots 3 to 5    code 4,   118.9 krad, sensors 3 2 1 (the dose steps at 310 us)
*   slots 6 to 8    code 4,   356.7 krad, sensors 1 2 3 (the dose steps at 610 us)
*   slots 9 to 11   code 0,   356.7 krad, sensors 3 2 1 (TRIM steps at 910 us)
*   slots 12 to 14  code 7,   356.7 krad, sensors 1 2 3 (TRIM steps at 1210 us)
* Each step comes at the end of a slot, so a reading follows a channel change, a dose step or a
* TRIM step by 90 us; a channel settles within about 40 us. Codes 0 and 7 are read at 356.7 krad,
* where the gate bus is lowest.
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 110u 0 110.01u {vccd} 210u {vccd} 210.01u 0
+ 410u 0 410.01u {vccd} 510u {vccd} 510.01u 0 710u 0 710.01u {vccd} 810u {vccd} 810.01u 0
+ 1010u 0 1010.01u {vccd} 1110u {vccd} 1110.01u 0 1310u 0 1310.01u {vccd} 1410u {vccd} 1410.01u 0)
v_sel1 sel1_source 0 pwl(0 0 210u 0 210.01u {vccd} 410u {vccd} 410.01u 0
+ 810u 0 810.01u {vccd} 1010u {vccd} 1010.01u 0 1410u 0 1410.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {vccd} 910u {vccd} 910.01u 0 1210u 0 1210.01u {vccd})
v_trim1 trim1_source 0 pwl(0 0 1210u 0 1210.01u {vccd})
v_trim0 trim0_source 0 pwl(0 0 1210u 0 1210.01u {vccd})

.option method=gear
.save v(vo) v(vref) v(s1) v(g1) v(s2) v(g2) v(s3) v(g3)
.control
set num_threads=1

* the dose sources inside irradiated_sensors step over 1 us: 0.50 V [1 - exp(-D/118.9 krad)]
let shift_118 = 0.5*(1 - exp(-1))
let shift_356 = 0.5*(1 - exp(-356.7/118.9))
alter @v.xsensors.vdose1[pwl] = [ 0 0 310u 0 311u $&shift_118 610u $&shift_118 611u $&shift_356 ]
alter @v.xsensors.vdose2[pwl] = [ 0 0 310u 0 311u $&shift_118 610u $&shift_118 611u $&shift_356 ]
alter @v.xsensors.vdose3[pwl] = [ 0 0 310u 0 311u $&shift_118 610u $&shift_118 611u $&shift_356 ]
tran 0.2u 1510u 0 2u uic

* VSG is taken at the readout gate, on the far side of the dose source
let error1 = v(vref) - v(vo) - (v(s1) - v(g1))
let error2 = v(vref) - v(vo) - (v(s2) - v(g2))
let error3 = v(vref) - v(vo) - (v(s3) - v(g3))
let t_end = time[length(time) - 1]
set failed = 0
if t_end < 1509.9u
  echo "the transient stopped at $&t_end s"
  set failed = 1
end

* every error starts at 1 V, which no row passes, and stays there unless its measure ran
let errors = unitvec(15)
set slots = ( 1 2 3 3 2 1 1 2 3 3 2 1 1 2 3 )
set slot = 0
foreach sensor $slots
  let from = 100u + 100u*$slot
  let to = from + 9u
  let error_now = 1
  meas tran error_now avg error$sensor from=$&from to=$&to
  if abs(error_now) > 0.5
    set failed = 1
  end
  let errors[$slot] = error_now
  echo "progress: slot $slot, sensor $sensor: error $&error_now V"
  let next = $slot + 1
  set slot = "$&next"
end
let errors_mv = 1000*errors
let worst_mv = maximum(abs(errors_mv))
if $failed = 0
  echo "error_mv = $&worst_mv"
else
  echo "sense: a reading did not run, no error_mv"
end
.endc
.end
