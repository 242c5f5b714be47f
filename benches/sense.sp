* alamon sense error
.param vdd=3.3 vccd=1.8 dose=0 trim2=1 trim1=0 trim0=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 10 us, then 100 us on each sensor, which settles within about 40 us
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 110u 0 110.01u {vccd} 210u {vccd} 210.01u 0)
v_sel1 sel1_source 0 pwl(0 0 210u 0 210.01u {vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {trim2*vccd})
v_trim1 trim1_source 0 pwl(0 0 2u {trim1*vccd})
v_trim0 trim0_source 0 pwl(0 0 2u {trim0*vccd})

.csparam vccd_level={vccd}
.option method=gear
.save v(vo) v(vref) v(s1) v(g1) v(s2) v(g2) v(s3) v(g3)
.control
set num_threads=1
* trim code 4 at three doses, codes 0 and 7 at 356.7 krad, where the gate bus is lowest
let errors = vector(15)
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
    set doses = ( 356.7 )
  end
  if $code = 7
    let trim2_level = vccd_level
    let trim1_level = vccd_level
    let trim0_level = vccd_level
    set doses = ( 356.7 )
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
    tran 0.2u 310u 0 2u uic

    * VSG is taken at the readout gate, on the far side of the dose source
    let error = v(vref) - v(vo) - (v(s1) - v(g1))
    meas tran error_ch1 avg error from=100u to=109u
    let error = v(vref) - v(vo) - (v(s2) - v(g2))
    meas tran error_ch2 avg error from=200u to=209u
    let error = v(vref) - v(vo) - (v(s3) - v(g3))
    meas tran error_ch3 avg error from=300u to=309u
    echo "progress: code $code, $krad krad, errors of sensors 1 to 3: $&error_ch1 $&error_ch2 $&error_ch3 V"
    let const.errors[3*$run] = error_ch1
    let const.errors[3*$run+1] = error_ch2
    let const.errors[3*$run+2] = error_ch3
    let next = $run + 1
    set run = "$&next"
  end
end

setplot const
let errors_mv = 1000*errors
let worst_mv = maximum(abs(errors_mv))
echo "error_mv = $&worst_mv"
.endc
.end
