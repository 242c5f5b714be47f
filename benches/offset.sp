* alamon raw offset
.param vdd=3.3 vccd=1.8 dose=0
.include macro_bench.spice

* supplies rise in 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vccd vccd 0 pwl(0 0 2u {vccd})

* wake at 5 us on sensor 1, trim code 4
v_pd pd_source 0 pwl(0 0 2u {vccd} 5u {vccd} 5.01u 0)
v_test test_source 0 0
v_sel0 sel0_source 0 0
v_sel1 sel1_source 0 0
v_trim2 trim2_source 0 pwl(0 0 2u {vccd})
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

.option method=gear
.save v(vo) v(vref) v(s1) v(g1)
.control
set num_threads=1
tran 1u 160u uic
let t_end = time[length(time) - 1]

* VSG is taken at the readout gate, on the far side of the dose source
let error = v(vref) - v(vo) - (v(s1) - v(g1))
let window = time ge 140u
let error_v = mean(error*window)/mean(window)
let drift = maximum(abs(error - error_v)*window)
if t_end < 159.9u
  echo "no error_mv: the transient stopped at $&t_end s"
else
  if drift > 50u
    echo "no error_mv: the reading still moves by $&drift V at the end of the run"
  else
    let error_mv = 1000*error_v
    echo "error_mv = $&error_mv"
  end
end
.endc
.end
