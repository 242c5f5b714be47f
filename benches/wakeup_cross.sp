* alamon wake-up at a crossing
.param vdd=3.3 vccd=1.8 dose=356.7 sel0=0 sel1=0 trim2=1 trim1=1 trim0=1 ota_cold=0 buffer_cold=0
.include macro_bench.spice

* supplies up
* The run starts from the power-down operating point, so the supply ramp, which the sequencing
* bench covers, costs no timesteps here.
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* 1 ms of power-down, then PD falls at 1.01 ms on the slowest case of the wake-up bench
v_pd pd_source 0 pwl(0 {vccd} 1.01m {vccd} 1.01001m 0)
v_test test_source 0 0
v_sel0 sel0_source 0 {sel0*vccd}
v_sel1 sel1_source 0 {sel1*vccd}
v_trim2 trim2_source 0 {trim2*vccd}
v_trim1 trim1_source 0 {trim1*vccd}
v_trim0 trim0_source 0 {trim0*vccd}

* cold start
* Charge left on the floating first-stage outputs after minutes of power-down is not known, so
* each is forced to a rail through the power-down and let go as PD falls. VO is read for
* power-down in the last microsecond.
v_ota_cold ota_cold 0 {ota_cold*vdd}
v_buffer_cold buffer_cold 0 {buffer_cold*vdd}
v_cold_hold cold_hold 0 pwl(0 1 1.01m 1 1.01001m 0)
s_ota_cold xdut.xota.first_out ota_cold cold_hold 0 cold_switch
s_buffer_cold xdut.xbuffer.first_out buffer_cold cold_hold 0 cold_switch
.model cold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* timestep marks
* A mark every 4 us after PD falls keeps the settling edge resolved, while power-down, flat from
* its operating point, is crossed in steps of up to 100 us.
v_steps steps 0 pwl(0 0 1.009m 0 1.010m 0 1.014m 1m 1.018m 0 1.022m 1m 1.026m 0 1.030m 1m
+ 1.034m 0 1.038m 1m 1.042m 0 1.046m 1m 1.050m 0 1.054m 1m 1.058m 0 1.062m 1m 1.066m 0 1.070m 1m
+ 1.074m 0 1.078m 1m 1.082m 0 1.086m 1m 1.090m 0 1.094m 1m 1.098m 0 1.102m 1m 1.106m 0 1.110m 1m
+ 1.114m 0 1.118m 1m 1.122m 0 1.126m 1m 1.130m 0 1.134m 1m 1.138m 0 1.142m 1m)
r_steps steps 0 1meg

.csparam vdd_level={vdd}
.option method=gear
.save v(vo) v(s1) v(xdut.force) v(xdut.gate) v(xdut.ibn) v(xdut.ibp) v(xdut.pre)
+ v(xdut.xota.first_out) v(xdut.xbuffer.first_out)
.control
set num_threads=1
* every figure starts at a value that fails its row
let settle = 1e3*unitvec(2)
let force_peak = 1e3*unitvec(2)
let gate_over = 1e3*unitvec(2)
set run = 0

* the OTA from VDD and the buffer from VSS, then the other way round
foreach ota_rail 1 0
  if $ota_rail = 1
    alter v_ota_cold dc = $&vdd_level
    alter v_buffer_cold dc = 0
  else
    alter v_ota_cold dc = 0
    alter v_buffer_cold dc = $&vdd_level
  end
  tran 10u 1.14m 0 100u
  let index = vector(length(time))
  let t_end = time[length(time) - 1]
  if t_end < 1.1399m
    echo "OTA cold rail $ota_rail: the transient stopped at $&t_end s"
    set no_edge = 1
  end

  * refuse a macro whose VO was not at VSS in power-down
  let powered_down = (time ge 1.009m)*(time lt 1.0099m)
  let vo_off = maximum(abs(v(vo))*powered_down)
  if vo_off > 10m
    echo "OTA cold rail $ota_rail: VO $&vo_off V before PD falls, so the macro never powered down"
    set never_off = 1
  end

  * interpolate the last crossing of the 1 mV band round the final VO
  let final_window = time ge 1.13m
  let vo_final = mean(v(vo)*final_window)/mean(final_window)
  let vo_error = abs(v(vo) - vo_final)
  let last = maximum((vo_error gt 1m)*index)
  if last >= length(time) - 1
    set no_edge = 1
    let last = length(time) - 2
  end
  let t_last = time[last] + (vo_error[last] - 1m)/(vo_error[last] - vo_error[last+1])*(time[last+1] - time[last])
  if t_last < 1.01m
    set no_edge = 1
  end
  let settle_now = 1e6*(t_last - 1.01m)

  * bias lines and first-stage outputs as PRE falls, against their final values
  let awake = time ge 1.01m
  let preset = (v(xdut.pre) gt 1.5)*awake
  let pre_end = maximum(preset*index)
  if pre_end < 1
    set no_preset = 1
    let pre_end = 1
  end
  let pre_us = 1e6*(time[pre_end] - 1.01m)
  let ibn_step = 1000*(v(xdut.ibn)[pre_end] - mean(v(xdut.ibn)*final_window)/mean(final_window))
  let ibp_step = 1000*(v(xdut.ibp)[pre_end] - mean(v(xdut.ibp)*final_window)/mean(final_window))
  let ota_step = 1000*(v(xdut.xota.first_out)[pre_end] - mean(v(xdut.xota.first_out)*final_window)/mean(final_window))
  let buffer_step = 1000*(v(xdut.xbuffer.first_out)[pre_end] - mean(v(xdut.xbuffer.first_out)*final_window)/mean(final_window))

  * peaks of the force bus once the channel is on, and of the gate bus over its final value
  let connected = time ge 1.012m
  let force_now = maximum(v(xdut.force)*connected)
  let gate_final = mean(v(xdut.gate)*final_window)/mean(final_window)
  let gate_now = maximum(v(xdut.gate)*awake) - gate_final
  let const.settle[$run] = settle_now
  let const.force_peak[$run] = force_now
  let const.gate_over[$run] = gate_now
  echo "OTA cold rail $ota_rail: settles in $&settle_now us, PRE $&pre_us us, at its fall IBN $&ibn_step mV and IBP $&ibp_step mV from final, first_out of OTA $&ota_step mV and of buffer $&buffer_step mV from final; force bus peak $&force_now V, gate bus $&gate_now V over its final $&gate_final V"
  let next = $run + 1
  set run = "$&next"
end

setplot const
let worst_us = maximum(settle)
let worst_force = maximum(force_peak)
let worst_gate = 1000*maximum(gate_over)
if $?never_off
  echo "no settle_us: VO was not at VSS before PD fell"
else
  if $?no_edge
    echo "no settle_us: a run did not settle inside its window"
  else
    if $?no_preset
      echo "no settle_us: PRE was never seen high after PD fell"
    else
      echo "force_peak_v = $&worst_force"
      echo "gate_overshoot_mv = $&worst_gate"
      echo "settle_us = $&worst_us"
    end
  end
end
.endc
.end
