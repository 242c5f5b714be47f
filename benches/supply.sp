* alamon supply current
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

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

.option method=gear
.save v(iref) i(vdd) i(vccd)
.control
set num_threads=1
tran 0.5u 1.5m uic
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
if $failed = 0
  echo "active_ch1_ua = $&active_ch1_ua"
  echo "active_ch4_ua = $&active_ch4_ua"
  echo "pd_vccd_up_na = $&pd_up_na"
  echo "pd_vccd_absent_na = $&pd_absent_na"
  echo "iref_pd_mv = $&iref_pd_mv"
  echo "active_ua = $&active_ua"
  echo "pd_na = $&pd_na"
else
  echo "supply: no figure from a stopped transient"
end
.endc
.end
