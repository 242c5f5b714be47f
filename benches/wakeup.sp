* alamon wake-up
.param vdd=3.3 vccd=1.8 dose=0 sel0=0 sel1=0 trim2=1 trim1=0 trim0=0 ota_cold=0 buffer_cold=0
.include macro_bench.spice

* supplies up
* Each run starts from the power-down operating point, so the supply ramp, which the sequencing
* bench covers, costs no timesteps here.
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* 1 ms of power-down, then PD falls at 1.01 ms on a fixed channel and trim code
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
+ 1.114m 0 1.118m 1m 1.122m 0)
r_steps steps 0 1meg

.csparam vccd_level={vccd}
.csparam vdd_level={vdd}
.option method=gear
.save v(vo) v(s1) v(s2) v(s3) v(s4)
.control
set num_threads=1
* every figure starts at a value that fails its row
let settle = 1e3*unitvec(21)
let source_peak = 1e3*unitvec(21)
set run = 0
* alter the sources rather than the parameters, so the netlist is parsed once
foreach code 0 4 7
  let trim2_level = 0
  let trim1_level = 0
  let trim0_level = 0
  if $code = 4
    let trim2_level = vccd_level
  end
  if $code = 7
    let trim2_level = vccd_level
    let trim1_level = vccd_level
    let trim0_level = vccd_level
  end
  alter v_trim2 dc = $&trim2_level
  alter v_trim1 dc = $&trim1_level
  alter v_trim0 dc = $&trim0_level

  * the OTA from VDD and the buffer from VSS at codes 0 and 7, the other way round at code 4
  if $code = 4
    alter v_ota_cold dc = 0
    alter v_buffer_cold dc = $&vdd_level
  else
    alter v_ota_cold dc = $&vdd_level
    alter v_buffer_cold dc = 0
  end
  foreach krad 0 356.7
    * skip the aged check channel
    * The check resistor takes no dose, so its aged run would repeat the fresh one.
    if $krad = 0
      set channels = ( 1 2 3 4 )
    else
      set channels = ( 1 2 3 )
    end
    let shift = 0.5*(1 - exp(-$krad/118.9))
    alter @v.xsensors.vdose1[dc] = $&shift
    alter @v.xsensors.vdose2[dc] = $&shift
    alter @v.xsensors.vdose3[dc] = $&shift
    foreach channel $channels
      let sel1_level = 0
      let sel0_level = 0
      if $channel = 2
        let sel0_level = vccd_level
      end
      if $channel = 3
        let sel1_level = vccd_level
      end
      if $channel = 4
        let sel1_level = vccd_level
        let sel0_level = vccd_level
      end
      alter v_sel1 dc = $&sel1_level
      alter v_sel0 dc = $&sel0_level
      tran 10u 1.12m 0 100u
      let index = vector(length(time))
      let t_end = time[length(time) - 1]
      if t_end < 1.1199m
        echo "channel $channel at $krad krad, code $code: the transient stopped at $&t_end s"
        set no_edge = 1
      end

      * refuse a macro whose VO was not at VSS in power-down
      let powered_down = (time ge 1.009m)*(time lt 1.0099m)
      let vo_off = maximum(abs(v(vo))*powered_down)
      if vo_off > 10m
        echo "channel $channel at $krad krad, code $code: VO $&vo_off V before PD falls, so the macro never powered down"
        set never_off = 1
      end

      * interpolate the last crossing of the 1 mV band round the final VO
      let final_window = time ge 1.115m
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

      * peak of the selected source, which the force bus drives
      let awake = time ge 1.01m
      let peak_now = maximum(v(s$channel)*awake)
      let const.settle[$run] = settle_now
      let const.source_peak[$run] = peak_now
      echo "channel $channel at $krad krad, code $code: settles in $&settle_now us, source peak $&peak_now V, final VO $&vo_final V"
      let next = $run + 1
      set run = "$&next"
    end
  end
end

setplot const
let worst_us = maximum(settle)
let worst_peak = maximum(source_peak)
if $?never_off
  echo "no settle_us: VO was not at VSS before PD fell"
else
  if $?no_edge
    echo "no settle_us: a run did not settle inside its window"
  else
    echo "source_peak_v = $&worst_peak"
    echo "settle_us = $&worst_us"
  end
end
.endc
.end
