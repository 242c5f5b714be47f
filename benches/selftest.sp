* alamon self-test run by the sequencer
.param vdd=3.3 vccd=1.8 dose=0 trim2=1 trim1=0 trim0=0
.include macro_bench.spice
.include sky130_fd_sc_hd__buf_2.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* 10 MHz clock
* The clock stays an event node, so the analog solver sees only the few edges of PD, TEST and SEL.
aclock 0 clock clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg]

* reset released at 20 us
* One threshold for both levels, so that the bridge never passes an unknown state to Icarus.
v_reset reset_source 0 pwl(0 0 20u 0 20.01u 1)
areset [reset_source] [reset_n] reset_bridge
.model reset_bridge adc_bridge in_low=0.5 in_high=0.5

* sequencer in Icarus
* The script builds alamon_selftest.vvp in the run folder, where ngspice runs.
asequencer [clock reset_n] [pd_bit test_bit sel1_bit sel0_bit valid_bit done_bit] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["alamon_selftest.vvp"]

* bridges to VCCD levels
abridge [pd_bit test_bit sel1_bit sel0_bit valid_bit done_bit]
+ [pd_cell test_cell sel1_cell sel0_cell vo_valid done] vccd_bridge
.model vccd_bridge dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n

* kit buffers on VCCD into the bench inputs
xbuffer_pd pd_cell 0 0 vccd vccd pd_source sky130_fd_sc_hd__buf_2
xbuffer_test test_cell 0 0 vccd vccd test_source sky130_fd_sc_hd__buf_2
xbuffer_sel1 sel1_cell 0 0 vccd vccd sel1_source sky130_fd_sc_hd__buf_2
xbuffer_sel0 sel0_cell 0 0 vccd vccd sel0_source sky130_fd_sc_hd__buf_2

* trim code from the bench
v_trim2 trim2_source 0 pwl(0 0 2u {trim2*vccd})
v_trim1 trim1_source 0 pwl(0 0 2u {trim1*vccd})
v_trim0 trim0_source 0 pwl(0 0 2u {trim0*vccd})

.option method=gear
.save v(vo) v(vo_valid) v(done) v(pd) v(sel1) v(sel0) v(vccd) v(reset_source)
.control
set num_threads=1
set xtrtol=7

* set distinct doses on sensors 1 to 3
* A sensor read out of turn then moves VO by hundreds of millivolts against the static run.
let shift2 = 0.5*(1 - exp(-118.9/118.9))
let shift3 = 0.5*(1 - exp(-356.7/118.9))
alter @v.xsensors.vdose1[dc] = 0
alter @v.xsensors.vdose2[dc] = $&shift2
alter @v.xsensors.vdose3[dc] = $&shift3
tran 1u 845u uic

* count edges of PD, VO-valid and done
* Edges are counted on the timepoints, because a measure that finds no edge stops the run.
let vccd_now = -1
meas tran vccd_now find v(vccd) at=10u
let vccd_level = vccd_now
let threshold = vccd_level/2
let steps = length(time) - 1
let before = steps - 1
let pd_high = v(pd) gt threshold
let valid_high = v(vo_valid) gt threshold
let done_high = v(done) gt threshold
let pd_falls = mean(pd_high[0,$&before] gt pd_high[1,$&steps])*steps
let valid_rises = mean(valid_high[1,$&steps] gt valid_high[0,$&before])*steps
let valid_falls = mean(valid_high[0,$&before] gt valid_high[1,$&steps])*steps
let done_rises = mean(done_high[1,$&steps] gt done_high[0,$&before])*steps

* find the release, the lowest PD before it and the PD fall
let t_release = -1
let pd_lowest = -100
let t_pd_fall = -1
meas tran t_release when v(reset_source)=0.5 rise=1
if t_release > 2u
  meas tran pd_lowest min v(pd) from=2u to=$&t_release
end
let pd_floor = pd_lowest
if pd_falls > 0.5
  meas tran t_pd_fall when v(pd)=$&threshold fall=1
end

* find the end of the run and each VO-valid window
let t_done = -1
if done_rises > 0.5
  meas tran t_done when v(done)=$&threshold rise=1
end
let valid_start = 0*vector(4) - 1
let valid_end = 0*vector(4) - 1
foreach channel 1 2 3 4
  let index = $channel - 1
  let t_start = -1
  let t_end = -1
  if valid_rises > index + 0.5
    meas tran t_start when v(vo_valid)=$&threshold rise=$channel
  end
  if $channel < 4
    if valid_falls > index + 0.5
      meas tran t_end when v(vo_valid)=$&threshold fall=$channel
    end
  else
    let t_end = t_done
  end
  let valid_start[index] = t_start
  let valid_end[index] = t_end
end

* sample VO at the first clock, the middle and the last clock of each window
let vo_sample = vector(12)
let bad_samples = 0
foreach channel 1 2 3 4
  let index = $channel - 1
  if valid_start[index] > 0 and valid_end[index] > valid_start[index] + 200n
    let t_points = vector(3)
    let t_points[0] = valid_start[index] + 100n
    let t_points[1] = (valid_start[index] + valid_end[index])/2
    let t_points[2] = valid_end[index] - 100n
    foreach point 0 1 2
      let t_sample = t_points[$point]
      let vo_now = -100
      let pd_now = -100
      let sel1_now = -100
      let sel0_now = -100
      meas tran vo_now find v(vo) at=$&t_sample
      meas tran pd_now find v(pd) at=$&t_sample
      meas tran sel1_now find v(sel1) at=$&t_sample
      meas tran sel0_now find v(sel0) at=$&t_sample
      let slot = 3*index + $point
      let vo_sample[slot] = vo_now
      if vo_now = -100
        let bad_samples = bad_samples + 1
      end

      * check that the pins read this channel, with PD low
      let sel_code = (sel1_now gt threshold)*2 + (sel0_now gt threshold)
      if sel_code ne index
        let bad_samples = bad_samples + 1
      end
      if pd_now gt 0.2
        let bad_samples = bad_samples + 1
      end
      let t_us = 1e6*t_sample
      echo "progress: channel $channel sampled at $&t_us us, VO $&vo_now V, SEL1 $&sel1_now V, SEL0 $&sel0_now V, PD $&pd_now V"
    end
  else
    let bad_samples = bad_samples + 1
  end
end

* print nothing if an edge, a window or a sample is missing
if t_done <= 0 or t_release <= 0 or pd_floor = -100 or vccd_level <= 0
  echo "no figures: done never rose, or the release or PD before it was not found"
else
  if bad_samples > 0
    echo "no figures: a window was not found, or the pins did not match its channel"
  else
    let done_us = 1e6*t_done
    let release_us = 1e6*t_release
    let pd_fall_us = 1e6*t_pd_fall
    let window_start_us = 1e6*valid_start
    let window_end_us = 1e6*valid_end
    let start_ch1 = window_start_us[0]
    let start_ch2 = window_start_us[1]
    let start_ch3 = window_start_us[2]
    let start_ch4 = window_start_us[3]
    let end_ch1 = window_end_us[0]
    let end_ch2 = window_end_us[1]
    let end_ch3 = window_end_us[2]
    let end_ch4 = window_end_us[3]
    let selftest_vo_ch1_first = vo_sample[0]
    let selftest_vo_ch1_middle = vo_sample[1]
    let selftest_vo_ch1_last = vo_sample[2]
    let selftest_vo_ch2_first = vo_sample[3]
    let selftest_vo_ch2_middle = vo_sample[4]
    let selftest_vo_ch2_last = vo_sample[5]
    let selftest_vo_ch3_first = vo_sample[6]
    let selftest_vo_ch3_middle = vo_sample[7]
    let selftest_vo_ch3_last = vo_sample[8]
    let selftest_vo_ch4_first = vo_sample[9]
    let selftest_vo_ch4_middle = vo_sample[10]
    let selftest_vo_ch4_last = vo_sample[11]

    * print rather than echo, for ten digits
    set numdgt=10
    print vccd_level pd_floor pd_falls pd_fall_us release_us valid_rises valid_falls done_rises done_us
    print start_ch1 start_ch2 start_ch3 start_ch4 end_ch1 end_ch2 end_ch3 end_ch4
    print selftest_vo_ch1_first selftest_vo_ch1_middle selftest_vo_ch1_last
    print selftest_vo_ch2_first selftest_vo_ch2_middle selftest_vo_ch2_last
    print selftest_vo_ch3_first selftest_vo_ch3_middle selftest_vo_ch3_last
    print selftest_vo_ch4_first selftest_vo_ch4_middle selftest_vo_ch4_last
  end
end
.endc
.end
