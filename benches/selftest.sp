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
* The script builds alamon_selftest.vvp in the run folder and writes its absolute path here.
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
.save v(vo) v(vo_valid) v(done) v(pd) v(sel1) v(sel0)
.control
set num_threads=1
set xtrtol=7
tran 1u 845u uic

* find the end of the run and each VO-valid window
let t_done = -1
meas tran t_done when v(done)=0.8 rise=1
let valid_start = 0*vector(4) - 1
let valid_end = 0*vector(4) - 1
foreach channel 1 2 3 4
  let t_start = -1
  let t_end = -1
  meas tran t_start when v(vo_valid)=0.8 rise=$channel
  if $channel < 4
    meas tran t_end when v(vo_valid)=0.8 fall=$channel
  else
    let t_end = t_done
  end
  let index = $channel - 1
  let valid_start[index] = t_start
  let valid_end[index] = t_end
end

* sample VO in the middle of each window
let vo_sample = vector(4)
let bad_samples = 0
if t_done > 0
  foreach channel 1 2 3 4
    let index = $channel - 1
    let t_sample = (valid_start[index] + valid_end[index])/2
    if valid_start[index] > 0
      let vo_now = -100
      let pd_now = -100
      let sel1_now = -100
      let sel0_now = -100
      meas tran vo_now find v(vo) at=$&t_sample
      meas tran pd_now find v(pd) at=$&t_sample
      meas tran sel1_now find v(sel1) at=$&t_sample
      meas tran sel0_now find v(sel0) at=$&t_sample
      let vo_sample[index] = vo_now
      if vo_now = -100
        let bad_samples = bad_samples + 1
      end

      * check that the pins read this channel, with PD low
      let sel_code = (sel1_now gt 0.8)*2 + (sel0_now gt 0.8)
      if sel_code ne index
        let bad_samples = bad_samples + 1
      end
      if pd_now gt 0.2
        let bad_samples = bad_samples + 1
      end
      let t_us = 1e6*t_sample
      echo "progress: channel $channel sampled at $&t_us us, VO $&vo_now V, SEL1 $&sel1_now V, SEL0 $&sel0_now V, PD $&pd_now V"
    end
  end
end

* print nothing if a window, a sample or done is missing
let first_start = minimum(valid_start)
let first_end = minimum(valid_end)
if t_done <= 0
  echo "no VO: done never rose"
else
  if first_start <= 0 or first_end <= 0 or bad_samples > 0
    echo "no VO: a window was not found, or the pins did not match its channel"
  else
    let done_us = 1e6*t_done
    let selftest_vo_ch1 = vo_sample[0]
    let selftest_vo_ch2 = vo_sample[1]
    let selftest_vo_ch3 = vo_sample[2]
    let selftest_vo_ch4 = vo_sample[3]

    * print rather than echo, for ten digits
    set numdgt=10
    print done_us selftest_vo_ch1 selftest_vo_ch2 selftest_vo_ch3 selftest_vo_ch4
  end
end
.endc
.end
