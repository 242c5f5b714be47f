* alamon supply current
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice
.include ../cells/upset_channel.spice

* VDD stays up; VCCD rises in 2 us and falls to 0 at 1.1 ms
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd} 1.1m {vccd} 1.102m 0)

* power-down until 300 us, 150 us on each channel, power-down again from 900 us
* The IREF sink keeps running in power-down, as on the tester.
v_pd pd_source 0 pwl(0 0 2u {vccd} 300u {vccd} 300.01u 0 900u 0 900.01u {vccd} 1.1m {vccd} 1.102m 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 450u 0 450.01u {vccd} 600u {vccd} 600.01u 0 750u 0 750.01u {vccd} 1.1m {vccd} 1.102m 0)
v_sel1 sel1_source 0 pwl(0 0 600u 0 600.01u {vccd} 1.1m {vccd} 1.102m 0)
v_trim2 trim2_source 0 pwl(0 0 2u {vccd} 1.1m {vccd} 1.102m 0)
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

* upset channel beside the readout, run only while the readout is enabled
* SR_EN is raised in power-down, and SR_STARE stays high to the end, so power-down must override
* both. Every word is written with the sensitive state from 303 us, where inverter 1 draws the most.
* SR_STARE rises 102 us after PD falls, once the stare supply has settled, and the stare at code 28
* covers all four channel windows.
xsram vdd vccd 0 vref en sr_en sr_clk sr_we sr_re sr_stare address0 address1 address2 address3
+ din din din din din din din din din din din din din din din din
+ code0 code1 code2 code3 code4 code5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ upset_channel
v_sr_en sr_en_source 0 pwl(0 0 2u 0 100u 0 100.01u {vccd} 1.1m {vccd} 1.102m 0)
v_sr_stare sr_stare_source 0 pwl(0 0 402u 0 402.01u {vccd} 1.1m {vccd} 1.102m 0)
v_sr_clk sr_clk_source 0 pulse(0 {vccd} 303.05u 10n 10n 40n 100n 16)
v_sr_we sr_we_source 0 pwl(0 0 303u 0 303.01u {vccd} 304.6u {vccd} 304.61u 0)
v_sr_re sr_re_source 0 0
v_din din_source 0 pwl(0 0 2u {vccd} 1.1m {vccd} 1.102m 0)
v_address0 address0_source 0 pwl(0 0 303.10u 0 303.11u {vccd} 303.20u {vccd} 303.21u 0 303.30u 0
+ 303.31u {vccd} 303.40u {vccd} 303.41u 0 303.50u 0 303.51u {vccd} 303.60u {vccd} 303.61u 0 303.70u 0
+ 303.71u {vccd} 303.80u {vccd} 303.81u 0 303.90u 0 303.91u {vccd} 304.00u {vccd} 304.01u 0 304.10u 0
+ 304.11u {vccd} 304.20u {vccd} 304.21u 0 304.30u 0 304.31u {vccd} 304.40u {vccd} 304.41u 0 304.50u 0
+ 304.51u {vccd} 304.60u {vccd} 304.61u 0)
v_address1 address1_source 0 pwl(0 0 303.20u 0 303.21u {vccd} 303.40u {vccd} 303.41u 0 303.60u 0
+ 303.61u {vccd} 303.80u {vccd} 303.81u 0 304.00u 0 304.01u {vccd} 304.20u {vccd} 304.21u 0 304.40u 0
+ 304.41u {vccd} 304.60u {vccd} 304.61u 0)
v_address2 address2_source 0 pwl(0 0 303.40u 0 303.41u {vccd} 303.80u {vccd} 303.81u 0 304.20u 0
+ 304.21u {vccd} 304.60u {vccd} 304.61u 0)
v_address3 address3_source 0 pwl(0 0 303.80u 0 303.81u {vccd} 304.60u {vccd} 304.61u 0)
v_code_high code_high_source 0 pwl(0 0 2u {vccd} 1.1m {vccd} 1.102m 0)
r_sr_en sr_en_source sr_en 1k
r_sr_stare sr_stare_source sr_stare 1k
r_sr_clk sr_clk_source sr_clk 1k
r_sr_we sr_we_source sr_we 1k
r_sr_re sr_re_source sr_re 1k
r_din din_source din 1k
r_address0 address0_source address0 1k
r_address1 address1_source address1 1k
r_address2 address2_source address2 1k
r_address3 address3_source address3 1k
r_code0 0 code0 1k
r_code1 0 code1 1k
r_code2 code_high_source code2 1k
r_code3 code_high_source code3 1k
r_code4 code_high_source code4 1k
r_code5 0 code5 1k

* A 5 us step limit in place of the 0.5 us that tstep alone would set lets the quiet phases pass
* in long steps. KLU, bypass over the idle cells of the upset array and a 0.1 mV and 1 nA Newton
* tolerance took the run at tt from 16.6 to 3.8 minutes on a loaded machine, with the currents the
* same to 1 %.
.option method=gear klu bypass=1 vntol=1e-4 abstol=1e-9
.save v(iref) i(vdd) i(vccd) v(en) v(xsram.v0) v(xsram.vc) v(dout0)
.control
set num_threads=1
tran 0.5u 1.5m 0 5u uic
let t_end = time[length(time) - 1]
set failed = 0
if t_end < 1.4999m
  echo "the transient stopped at $&t_end s"
  set failed = 1
end

* every measure starts from a value that fails its row
let pd_vccd_up = 1
let active_ch1 = 1
let active_ch2 = 1
let active_ch3 = 1
let active_ch4 = 1
let pd_vccd_absent = 1
let iref_pd = 1
let supply = -i(vdd) - i(vccd)
meas tran pd_vccd_up avg supply from=250u to=300u
meas tran active_ch1 avg supply from=430u to=450u
meas tran active_ch2 avg supply from=580u to=600u
meas tran active_ch3 avg supply from=730u to=750u
meas tran active_ch4 avg supply from=880u to=900u
meas tran pd_vccd_absent avg supply from=1.45m to=1.5m
meas tran iref_pd avg v(iref) from=250u to=300u
let active = vector(4)
let active[0] = active_ch1
let active[1] = active_ch2
let active[2] = active_ch3
let active[3] = active_ch4
let active_ua = 1e6*maximum(active)
let active_ch1_ua = 1e6*active_ch1
let active_ch4_ua = 1e6*active_ch4
let pd_na = 1e9*pd_vccd_up
if pd_vccd_absent > pd_vccd_up
  let pd_na = 1e9*pd_vccd_absent
end
let pd_up_na = 1e9*pd_vccd_up
let pd_absent_na = 1e9*pd_vccd_absent
let iref_pd_mv = 1000*iref_pd

* check that the upset channel stares at code 28 in every channel window
let stare_low = 10
let stare_high = 10
meas tran stare_low min v(xsram.v0) from=430u to=900u
meas tran stare_high max v(xsram.v0) from=430u to=900u
if stare_low < 0.95 or stare_high > 1.05
  echo "supply: V0 leaves the code 28 level in the channel windows, $&stare_low to $&stare_high V"
  set failed = 1
end
if $failed = 0
  echo "active_ch1_ua = $&active_ch1_ua"
  echo "active_ch4_ua = $&active_ch4_ua"
  echo "pd_vccd_up_na = $&pd_up_na"
  echo "pd_vccd_absent_na = $&pd_absent_na"
  echo "iref_pd_mv = $&iref_pd_mv"
  echo "stare_v0_low_v = $&stare_low"
  echo "active_ua = $&active_ua"
  echo "pd_na = $&pd_na"
else
  echo "supply: no figure from a stopped transient"
end
.endc
.end
