* alamon dose readout
.param vdd=3.3 vccd=1.8 dose=0 trim2=1 trim1=0 trim0=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 10 us, then 100 us on each channel, which settles within about 40 us
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 110u 0 110.01u {vccd} 210u {vccd} 210.01u 0 310u 0 310.01u {vccd})
v_sel1 sel1_source 0 pwl(0 0 210u 0 210.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {trim2*vccd})
v_trim1 trim1_source 0 pwl(0 0 2u {trim1*vccd})
v_trim0 trim0_source 0 pwl(0 0 2u {trim0*vccd})

.csparam vccd_level={vccd}
.option method=gear
.save v(vo)
.control
set num_threads=1

* rows 0 to 2: trim code 4 at 0, 118.9 and 356.7 krad; rows 3 and 4: code 0; rows 5 and 6: code 7
let vo_read = vector(28)
set run = 0
foreach code 4 0 7
  let trim2_level = 0
  let trim1_level = 0
  let trim0_level = 0
  if $code = 4
    let trim2_level = vccd_level
    set doses = ( 0 118.9 356.7 )
  end
  if $code = 0
    set doses = ( 0 356.7 )
  end
  if $code = 7
    let trim2_level = vccd_level
    let trim1_level = vccd_level
    let trim0_level = vccd_level
    set doses = ( 0 356.7 )
  end

  * alter the sources rather than the parameters, so the netlist is parsed once
  alter @v_trim2[pwl] = [ 0 0 2u $&trim2_level ]
  alter @v_trim1[pwl] = [ 0 0 2u $&trim1_level ]
  alter @v_trim0[pwl] = [ 0 0 2u $&trim0_level ]
  foreach krad $doses
    let shift = 0.5*(1 - exp(-$krad/118.9))
    alter @v.xsensors.vdose1[dc] = $&shift
    alter @v.xsensors.vdose2[dc] = $&shift
    alter @v.xsensors.vdose3[dc] = $&shift
    tran 0.2u 410u 0 2u uic
    meas tran vo_ch1 avg v(vo) from=100u to=109u
    meas tran vo_ch2 avg v(vo) from=200u to=209u
    meas tran vo_ch3 avg v(vo) from=300u to=309u
    meas tran vo_ch4 avg v(vo) from=400u to=409u
    echo "progress: code $code, $krad krad, VO of channels 1 to 4: $&vo_ch1 $&vo_ch2 $&vo_ch3 $&vo_ch4 V"
    let const.vo_read[4*$run] = vo_ch1
    let const.vo_read[4*$run+1] = vo_ch2
    let const.vo_read[4*$run+2] = vo_ch3
    let const.vo_read[4*$run+3] = vo_ch4
    let next = $run + 1
    set run = "$&next"
  end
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
echo "swing_ch1_mv = $&swing_ch1_mv"
echo "swing_ch2_mv = $&swing_ch2_mv"
echo "swing_ch3_mv = $&swing_ch3_mv"
echo "code0_error_mv = $&code0_error_mv"
echo "code7_error_mv = $&code7_error_mv"
echo "dose_error_mv = $&worst_mv"
.endc
.end
