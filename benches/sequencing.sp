* alamon supply sequencing
.param vdd=3.3 vccd=1.8 dose=0
.param vdd_start=0 vdd_ramp=1u vccd_start=20u vccd_ramp=1u dip_start=1 dip=0
.include macro_bench.spice

* supplies; each case sets the order, the ramps and the dip to 1 V
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+vdd_ramp} {vdd} {dip_start} {vdd} {dip_start+10u} {vdd-dip*(vdd-1)}
+ {dip_start+20u} {vdd-dip*(vdd-1)} {dip_start+30u} {vdd})
vccd vccd 0 pwl(0 0 {vccd_start} 0 {vccd_start+vccd_ramp} {vccd})

* PD tied high on the VCCD side, every other input low
v_pd pd_source 0 pwl(0 0 {vccd_start} 0 {vccd_start+vccd_ramp} {vccd})
v_test test_source 0 0
v_sel0 sel0_source 0 0
v_sel1 sel1_source 0 0
v_trim2 trim2_source 0 0
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

.option method=gear
.save v(vdd) v(s1) v(s2) v(s3) v(s4) v(g1) v(g2) v(g3) v(g4)
+ v(xsensors.transistor_gate1) v(xsensors.transistor_gate2) v(xsensors.transistor_gate3)
.control
set num_threads=1
set nodes = ( s1 s2 s3 s4 g1 g2 g3 g4 xsensors.transistor_gate1 xsensors.transistor_gate2 xsensors.transistor_gate3 )
let peaks = vector(5)
let peaks_below = vector(5)
set failed = 0
foreach case 0 1 2 3 4
  * cases: VDD first, VCCD first, each with 1 us ramps 20 us apart and with 1 ms ramps one after
  * the other, and a dip of VDD to 1 V with both supplies up
  alterparam dip_start = 1
  alterparam dip = 0
  if $case = 0
    set name = vdd_first_fast
    alterparam vdd_start = 0
    alterparam vdd_ramp = 1u
    alterparam vccd_start = 20u
    alterparam vccd_ramp = 1u
    set end_time = 60u
    set max_step = 0.5u
  end
  if $case = 1
    set name = vccd_first_fast
    alterparam vccd_start = 0
    alterparam vccd_ramp = 1u
    alterparam vdd_start = 20u
    alterparam vdd_ramp = 1u
    set end_time = 60u
    set max_step = 0.5u
  end
  if $case = 2
    set name = vdd_first_slow
    alterparam vdd_start = 0
    alterparam vdd_ramp = 1m
    alterparam vccd_start = 1.02m
    alterparam vccd_ramp = 1m
    set end_time = 2.05m
    set max_step = 5u
  end
  if $case = 3
    set name = vccd_first_slow
    alterparam vccd_start = 0
    alterparam vccd_ramp = 1m
    alterparam vdd_start = 1.02m
    alterparam vdd_ramp = 1m
    set end_time = 2.05m
    set max_step = 5u
  end
  if $case = 4
    set name = vdd_dip
    alterparam vdd_start = 0
    alterparam vdd_ramp = 1u
    alterparam vccd_start = 20u
    alterparam vccd_ramp = 1u
    alterparam dip_start = 40u
    alterparam dip = 1
    set end_time = 120u
    set max_step = 0.5u
  end
  reset
  tran 0.1u $end_time 0 $max_step uic

  * VDD passes 1.2 V: the logic holds its state from there
  let ready = -1
  meas tran ready when v(vdd)=1.2 rise=1
  if ready le 0
    set failed = 1
  end
  let worst = 0
  let worst_below = 0
  foreach node $nodes
    let magnitude = abs(v($node))
    let peak = -1
    let peak_below = -1
    meas tran peak max magnitude from=$&ready to=$end_time
    meas tran peak_below max magnitude from=0 to=$&ready
    if peak < 0
      set failed = 1
    end
    if peak_below < 0
      set failed = 1
    end
    if peak > worst
      let worst = peak
    end
    if peak_below > worst_below
      let worst_below = peak_below
    end
  end
  let worst_mv = 1000*worst
  let worst_below_mv = 1000*worst_below
  echo "case $name: $&worst_mv mV from VDD at 1.2 V, $&worst_below_mv mV before"
  let const.peaks[$case] = worst_mv
  let const.peaks_below[$case] = worst_below_mv
end

setplot const
if $failed = 0
  let peak_mv = maximum(peaks)
  let peak_below_mv = maximum(peaks_below)
  echo "peak_mv = $&peak_mv"
  echo "peak_below_mv = $&peak_below_mv"
else
  echo "sequencing: a measure failed, no figure"
end
.endc
.end
