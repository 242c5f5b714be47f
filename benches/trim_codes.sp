* alamon trim codes
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* One wake-up at 10 us on code 0, then three readings of 100 us for each code 0 to 7, read in
* the last 10 us of each:
*   slot 3c      sensor 1 at 0 krad, the highest gate
*   slot 3c + 1  the check channel (the dose steps to 356.7 krad in this slot)
*   slot 3c + 2  sensor 1 at 356.7 krad, the lowest gate
* The code steps and the dose steps back to 0 krad at the end of each third slot, 90 us before the
* next reading.
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0
+ 110u 0 110.01u {vccd} 210u {vccd} 210.01u 0 410u 0 410.01u {vccd} 510u {vccd} 510.01u 0
+ 710u 0 710.01u {vccd} 810u {vccd} 810.01u 0 1010u 0 1010.01u {vccd} 1110u {vccd} 1110.01u 0
+ 1310u 0 1310.01u {vccd} 1410u {vccd} 1410.01u 0 1610u 0 1610.01u {vccd} 1710u {vccd} 1710.01u 0
+ 1910u 0 1910.01u {vccd} 2010u {vccd} 2010.01u 0 2210u 0 2210.01u {vccd} 2310u {vccd} 2310.01u 0)
v_sel1 sel1_source 0 pwl(0 0
+ 110u 0 110.01u {vccd} 210u {vccd} 210.01u 0 410u 0 410.01u {vccd} 510u {vccd} 510.01u 0
+ 710u 0 710.01u {vccd} 810u {vccd} 810.01u 0 1010u 0 1010.01u {vccd} 1110u {vccd} 1110.01u 0
+ 1310u 0 1310.01u {vccd} 1410u {vccd} 1410.01u 0 1610u 0 1610.01u {vccd} 1710u {vccd} 1710.01u 0
+ 1910u 0 1910.01u {vccd} 2010u {vccd} 2010.01u 0 2210u 0 2210.01u {vccd} 2310u {vccd} 2310.01u 0)
v_trim0 trim0_source 0 pwl(0 0 310u 0 310.01u {vccd} 610u {vccd} 610.01u 0 910u 0 910.01u {vccd}
+ 1210u {vccd} 1210.01u 0 1510u 0 1510.01u {vccd} 1810u {vccd} 1810.01u 0 2110u 0 2110.01u {vccd})
v_trim1 trim1_source 0 pwl(0 0 610u 0 610.01u {vccd} 1210u {vccd} 1210.01u 0 1810u 0 1810.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 1210u 0 1210.01u {vccd})

.option method=gear
.save v(vo) v(vref) v(s1) v(g1) v(s4)
.control
set num_threads=1

* the dose steps to 356.7 krad in the middle of each check-channel slot and back at each code step
let shift_356 = 0.5*(1 - exp(-356.7/118.9))
alter @v.xsensors.vdose1[pwl] = [ 0 0 160u 0 161u $&shift_356 310u $&shift_356 311u 0 460u 0 461u $&shift_356 610u $&shift_356 611u 0 760u 0 761u $&shift_356 910u $&shift_356 911u 0 1060u 0 1061u $&shift_356 1210u $&shift_356 1211u 0 1360u 0 1361u $&shift_356 1510u $&shift_356 1511u 0 1660u 0 1661u $&shift_356 1810u $&shift_356 1811u 0 1960u 0 1961u $&shift_356 2110u $&shift_356 2111u 0 2260u 0 2261u $&shift_356 ]
tran 0.2u 2410u 0 2u uic
let t_end = time[length(time) - 1]
set failed = 0
if t_end < 2409.9u
  echo "the transient stopped at $&t_end s"
  set failed = 1
end

* each reading starts at a value that fails
let error1 = v(vref) - v(vo) - (v(s1) - v(g1))
let held4 = v(s4) - v(vref)
set slot = 0
foreach code 0 1 2 3 4 5 6 7
  foreach kind 0 1 2
    let from = 100u + 100u*$slot
    let to = from + 9u
    let vo_now = 10
    let error_now = 1
    meas tran vo_now avg v(vo) from=$&from to=$&to
    if $kind = 1
      set reading = check
      meas tran error_now avg held4 from=$&from to=$&to
    else
      set reading = low
      if $kind = 2
        set reading = high
      end
      meas tran error_now avg error1 from=$&from to=$&to
    end
    if vo_now > 5
      set failed = 1
    end
    let error_mv = 1000*abs(error_now)
    if $failed = 0
      echo "vo_v_$reading$code = $&vo_now"
      echo "error_mv_$reading$code = $&error_mv"
    end
    let next = $slot + 1
    set slot = "$&next"
  end
end
if $failed = 1
  echo "trim_codes: a reading did not run, no figure"
end
.endc
.end
