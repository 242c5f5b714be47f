* alamon wake-up
.param vdd=3.3 vccd=1.8 dose=0 sel0=0 sel1=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* 1 ms of power-down, then PD falls at 1.01 ms on a fixed channel
v_pd pd_source 0 pwl(0 0 2u {vccd} 1.01m {vccd} 1.01001m 0)
v_test test_source 0 0
v_sel0 sel0_source 0 pwl(0 0 2u {sel0*vccd})
v_sel1 sel1_source 0 pwl(0 0 2u {sel1*vccd})
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

.option method=gear
.save v(vo)
.control
set num_threads=1
let settle = vector(8)
set run = 0
foreach krad 0 356.7
  foreach channel 1 2 3 4
    alterparam dose = $krad
    if $channel = 1
      alterparam sel1 = 0
      alterparam sel0 = 0
    end
    if $channel = 2
      alterparam sel1 = 0
      alterparam sel0 = 1
    end
    if $channel = 3
      alterparam sel1 = 1
      alterparam sel0 = 0
    end
    if $channel = 4
      alterparam sel1 = 1
      alterparam sel0 = 1
    end
    reset
    tran 0.5u 1.26m 0 0.5u uic

    * the last moment VO is more than 1 mV from its final value
    meas tran vo_final avg v(vo) from=1.25m to=1.26m
    let outside = abs(v(vo) - vo_final*unitvec(length(time))) gt 1m
    let late = (time - 1.01m)*outside
    let settle_now = 1e6*maximum(late)
    let const.settle[$run] = settle_now
    echo "channel $channel at $krad krad settles in $&settle_now us"
    let next = $run + 1
    set run = "$&next"
  end
end

setplot const
let worst_us = maximum(settle)
echo "settle_us = $&worst_us"
.endc
.end
