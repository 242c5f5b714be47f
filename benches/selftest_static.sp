* alamon self-test reference on static inputs
.param vdd=3.3 vccd=1.8 dose=0 sel1=0 sel0=0 trim2=1 trim1=0 trim0=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 10 us on a fixed channel
v_pd pd_source 0 pwl(0 0 2u {vccd} 10u {vccd} 10.01u 0)
v_test test_source 0 0
v_sel1 sel1_source 0 pwl(0 0 2u {sel1*vccd})
v_sel0 sel0_source 0 pwl(0 0 2u {sel0*vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {trim2*vccd})
v_trim1 trim1_source 0 pwl(0 0 2u {trim1*vccd})
v_trim0 trim0_source 0 pwl(0 0 2u {trim0*vccd})

.option method=gear
.save v(vo)
.control
set num_threads=1
let vo_static = vector(4)
let missing = 0
set index = 0
foreach channel 1 2 3 4
  alterparam sel1 = 0
  alterparam sel0 = 0
  if $channel = 2
    alterparam sel0 = 1
  end
  if $channel = 3
    alterparam sel1 = 1
  end
  if $channel = 4
    alterparam sel1 = 1
    alterparam sel0 = 1
  end
  reset

  * set the self-test run's doses on sensors 1 to 3
  * The reset reloads the circuit from its netlist and drops any earlier alter.
  let shift2 = 0.5*(1 - exp(-118.9/118.9))
  let shift3 = 0.5*(1 - exp(-356.7/118.9))
  alter @v.xsensors.vdose1[dc] = 0
  alter @v.xsensors.vdose2[dc] = $&shift2
  alter @v.xsensors.vdose3[dc] = $&shift3
  tran 1u 300u uic

  * VO after settling
  * An average over a window past the end of the run reads 0 without an error, so the end is checked.
  let vo_now = -100
  meas tran vo_now avg v(vo) from=290u to=300u
  let t_last = time[length(time) - 1]
  if vo_now = -100 or t_last < 299.9u
    let const.missing = const.missing + 1
  end
  let const.vo_static[$index] = vo_now
  echo "progress: channel $channel held static, VO $&vo_now V"
  let next = $index + 1
  set index = "$&next"
end

setplot const
if missing > 0
  echo "no VO: a static measure failed"
else
  let static_vo_ch1 = vo_static[0]
  let static_vo_ch2 = vo_static[1]
  let static_vo_ch3 = vo_static[2]
  let static_vo_ch4 = vo_static[3]

  * print rather than echo, for ten digits
  set numdgt=10
  print static_vo_ch1 static_vo_ch2 static_vo_ch3 static_vo_ch4
end
.endc
.end
