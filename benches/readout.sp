* alamon dose readout
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* One wake-up at 10 us, then 28 readings of 100 us each, read in the last 10 us of each:
*   slots 0 to 3    code 4, 0 krad,     channels 1 2 3 4
*   slots 4 to 7    code 4, 118.9 krad, channels 4 3 2 1 (the dose steps at 410 us)
*   slots 8 to 11   code 4, 356.7 krad, channels 1 2 3 4 (the dose steps at 810 us)
*   slots 12 to 15  code 0, 356.7 krad, channels 4 3 2 1 (TRIM steps at 1210 us)
*   slots 16 to 19  code 0, 0 krad,     channels 1 2 3 4 (the dose steps back at 1610 us)
*   slots 20 to 23  code 7, 0 krad,     channels 4 3 2 1 (TRIM steps at 2010 us)
*   slots 24 to 27  code 7, 356.7 krad, channels 1 2 3 4 (the dose steps at 2410 us)
* Each step comes at the end of a slot, so a reading follows a channel change, a dose step or a
* TRIM step by 90 us; a channel settles within about 40 us.
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 110u 0 110.01u {vccd} 210u {vccd} 210.01u 0 310u 0 310.01u {vccd}
+ 510u {vccd} 510.01u 0 610u 0 610.01u {vccd} 710u {vccd} 710.01u 0 910u 0 910.01u {vccd}
+ 1010u {vccd} 1010.01u 0 1110u 0 1110.01u {vccd} 1310u {vccd} 1310.01u 0 1410u 0 1410.01u {vccd}
+ 1510u {vccd} 1510.01u 0 1710u 0 1710.01u {vccd} 1810u {vccd} 1810.01u 0 1910u 0 1910.01u {vccd}
+ 2110u {vccd} 2110.01u 0 2210u 0 2210.01u {vccd} 2310u {vccd} 2310.01u 0 2510u 0 2510.01u {vccd}
+ 2610u {vccd} 2610.01u 0 2710u 0 2710.01u {vccd})
v_sel1 sel1_source 0 pwl(0 0 210u 0 210.01u {vccd} 610u {vccd} 610.01u 0 1010u 0 1010.01u {vccd}
+ 1410u {vccd} 1410.01u 0 1810u 0 1810.01u {vccd} 2210u {vccd} 2210.01u 0 2610u 0 2610.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {vccd} 1210u {vccd} 1210.01u 0 2010u 0 2010.01u {vccd})
v_trim1 trim1_source 0 pwl(0 0 2010u 0 2010.01u {vccd})
v_trim0 trim0_source 0 pwl(0 0 2010u 0 2010.01u {vccd})

.option method=gear
.save v(vo)
.control
set num_threads=1

* the dose sources inside irradiated_sensors step over 1 us: 0.50 V [1 - exp(-D/118.9 krad)]
let shift_118 = 0.5*(1 - exp(-1))
let shift_356 = 0.5*(1 - exp(-356.7/118.9))
alter @v.xsensors.vdose1[pwl] = [ 0 0 410u 0 411u $&shift_118 810u $&shift_118 811u $&shift_356 1610u $&shift_356 1611u 0 2410u 0 2411u $&shift_356 ]
alter @v.xsensors.vdose2[pwl] = [ 0 0 410u 0 411u $&shift_118 810u $&shift_118 811u $&shift_356 1610u $&shift_356 1611u 0 2410u 0 2411u $&shift_356 ]
alter @v.xsensors.vdose3[pwl] = [ 0 0 410u 0 411u $&shift_118 810u $&shift_118 811u $&shift_356 1610u $&shift_356 1611u 0 2410u 0 2411u $&shift_356 ]
* rows of four channels: 0 to 2 code 4 at 0, 118.9 and 356.7 krad; 3 and 4 code 0 at 0 and
* 356.7 krad; 5 and 6 code 7 at 0 and 356.7 krad
* The transient stops at the end of each slot, so each VO is read and printed as the run goes.
* Every reading starts at 10 V, which no row passes, and stays there unless its measure ran.
let vo_read = 10*unitvec(28)
set failed = 0
set slot = 0
while $slot < 27
  let stop_at = 110u + 100u*$slot
  stop when time = $&stop_at
  let next = $slot + 1
  set slot = "$&next"
end
tran 0.2u 2810u 0 2u uic
set channels = ( 1 2 3 4 4 3 2 1 1 2 3 4 4 3 2 1 1 2 3 4 4 3 2 1 1 2 3 4 )
set rows = ( 0 0 0 0 1 1 1 1 2 2 2 2 4 4 4 4 3 3 3 3 5 5 5 5 6 6 6 6 )
set slot = 0
foreach channel $channels
  set row = $rows[1]
  shift rows
  let from = 100u + 100u*$slot
  let to = from + 9u
  let vo_now = 10
  meas tran vo_now avg v(vo) from=$&from to=$&to
  if vo_now > 5
    set failed = 1
  end
  let const.vo_read[4*$row + $channel - 1] = vo_now
  echo "progress: slot $slot, row $row, channel $channel: VO $&vo_now V"
  let next = $slot + 1
  set slot = "$&next"
  if $slot < 28
    resume
  end
end
let t_end = time[length(time) - 1]
if t_end < 2809.9u
  echo "the transient stopped at $&t_end s"
  set failed = 1
end

* print every channel at every dose of code 4
setplot const
let vo_ch1_0krad = vo_read[0]
let vo_ch2_0krad = vo_read[1]
let vo_ch3_0krad = vo_read[2]
let vo_ch4_0krad = vo_read[3]
let vo_ch1_118krad = vo_read[4]
let vo_ch2_118krad = vo_read[5]
let vo_ch3_118krad = vo_read[6]
let vo_ch4_118krad = vo_read[7]
let vo_ch1_356krad = vo_read[8]
let vo_ch2_356krad = vo_read[9]
let vo_ch3_356krad = vo_read[10]
let vo_ch4_356krad = vo_read[11]
if $failed = 0
  echo "vo_ch1_0krad = $&vo_ch1_0krad"
  echo "vo_ch2_0krad = $&vo_ch2_0krad"
  echo "vo_ch3_0krad = $&vo_ch3_0krad"
  echo "vo_ch4_0krad = $&vo_ch4_0krad"
  echo "vo_ch1_118krad = $&vo_ch1_118krad"
  echo "vo_ch2_118krad = $&vo_ch2_118krad"
  echo "vo_ch3_118krad = $&vo_ch3_118krad"
  echo "vo_ch4_118krad = $&vo_ch4_118krad"
  echo "vo_ch1_356krad = $&vo_ch1_356krad"
  echo "vo_ch2_356krad = $&vo_ch2_356krad"
  echo "vo_ch3_356krad = $&vo_ch3_356krad"
  echo "vo_ch4_356krad = $&vo_ch4_356krad"
end

* dose error of the three sensors against the bench law, at every code
let shift_mid = 0.5*(1 - exp(-1))
let shift_high = 0.5*(1 - exp(-3))
let error_mid = abs(vo_read[0,2] - vo_read[4,6] - shift_mid)
let error_high = abs(vo_read[0,2] - vo_read[8,10] - shift_high)
let error_code0 = abs(vo_read[12,14] - vo_read[16,18] - shift_high)
let error_code7 = abs(vo_read[20,22] - vo_read[24,26] - shift_high)
let worst = maximum(error_mid)
if maximum(error_high) > worst
  let worst = maximum(error_high)
end
if maximum(error_code0) > worst
  let worst = maximum(error_code0)
end
if maximum(error_code7) > worst
  let worst = maximum(error_code7)
end
let worst_mv = 1000*worst
let code0_error_mv = 1000*maximum(error_code0)
let code7_error_mv = 1000*maximum(error_code7)
let swing_ch1_mv = 1000*(vo_ch1_0krad - vo_ch1_356krad)
let swing_ch2_mv = 1000*(vo_ch2_0krad - vo_ch2_356krad)
let swing_ch3_mv = 1000*(vo_ch3_0krad - vo_ch3_356krad)
if $failed = 0
  echo "swing_ch1_mv = $&swing_ch1_mv"
  echo "swing_ch2_mv = $&swing_ch2_mv"
  echo "swing_ch3_mv = $&swing_ch3_mv"
  echo "code0_error_mv = $&code0_error_mv"
  echo "code7_error_mv = $&code7_error_mv"
  echo "dose_error_mv = $&worst_mv"
else
  echo "readout: a reading did not run, no dose_error_mv"
end
.endc
.end
