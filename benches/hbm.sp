* HBM zap of the test pads
.include ../cells/pad_pair.spice

* A step in series with an uncharged 100 pF stands for the charged 100 pF switched onto
* the pad at t=0, so the operating point is all zero. Each zap returns to node 0, and the
* other rail floats behind 1 nF.

* force pad, pos zap, VSS return
vzap_force_vss_pos charge_force_vss_pos 0 pwl(0 0 0.1n 2000)
czap_force_vss_pos charge_force_vss_pos body_force_vss_pos 100p
rzap_force_vss_pos body_force_vss_pos series_force_vss_pos 1.5k
lzap_force_vss_pos series_force_vss_pos zap_force_vss_pos 7.5u
cstray_force_vss_pos zap_force_vss_pos 0 1p
crail_force_vss_pos rail_force_vss_pos 0 1n
xdut_force_vss_pos zap_force_vss_pos idle_force_vss_pos int_force_vss_pos idle_int_force_vss_pos rail_force_vss_pos 0 pad_pair
cload_force_vss_pos int_force_vss_pos 0 0.3p  $ estimated switch junction and wire
cload_idle_force_vss_pos idle_int_force_vss_pos 0 0.3p  $ estimated switch junction and wire

* force pad, neg zap, VSS return
vzap_force_vss_neg charge_force_vss_neg 0 pwl(0 0 0.1n -2000)
czap_force_vss_neg charge_force_vss_neg body_force_vss_neg 100p
rzap_force_vss_neg body_force_vss_neg series_force_vss_neg 1.5k
lzap_force_vss_neg series_force_vss_neg zap_force_vss_neg 7.5u
cstray_force_vss_neg zap_force_vss_neg 0 1p
crail_force_vss_neg rail_force_vss_neg 0 1n
xdut_force_vss_neg zap_force_vss_neg idle_force_vss_neg int_force_vss_neg idle_int_force_vss_neg rail_force_vss_neg 0 pad_pair
cload_force_vss_neg int_force_vss_neg 0 0.3p  $ estimated switch junction and wire
cload_idle_force_vss_neg idle_int_force_vss_neg 0 0.3p  $ estimated switch junction and wire

* force pad, pos zap, VDD return
vzap_force_vdd_pos charge_force_vdd_pos 0 pwl(0 0 0.1n 2000)
czap_force_vdd_pos charge_force_vdd_pos body_force_vdd_pos 100p
rzap_force_vdd_pos body_force_vdd_pos series_force_vdd_pos 1.5k
lzap_force_vdd_pos series_force_vdd_pos zap_force_vdd_pos 7.5u
cstray_force_vdd_pos zap_force_vdd_pos 0 1p
crail_force_vdd_pos rail_force_vdd_pos 0 1n
xdut_force_vdd_pos zap_force_vdd_pos idle_force_vdd_pos int_force_vdd_pos idle_int_force_vdd_pos 0 rail_force_vdd_pos pad_pair
cload_force_vdd_pos int_force_vdd_pos rail_force_vdd_pos 0.3p  $ estimated switch junction and wire
cload_idle_force_vdd_pos idle_int_force_vdd_pos rail_force_vdd_pos 0.3p  $ estimated switch junction and wire

* force pad, neg zap, VDD return
vzap_force_vdd_neg charge_force_vdd_neg 0 pwl(0 0 0.1n -2000)
czap_force_vdd_neg charge_force_vdd_neg body_force_vdd_neg 100p
rzap_force_vdd_neg body_force_vdd_neg series_force_vdd_neg 1.5k
lzap_force_vdd_neg series_force_vdd_neg zap_force_vdd_neg 7.5u
cstray_force_vdd_neg zap_force_vdd_neg 0 1p
crail_force_vdd_neg rail_force_vdd_neg 0 1n
xdut_force_vdd_neg zap_force_vdd_neg idle_force_vdd_neg int_force_vdd_neg idle_int_force_vdd_neg 0 rail_force_vdd_neg pad_pair
cload_force_vdd_neg int_force_vdd_neg rail_force_vdd_neg 0.3p  $ estimated switch junction and wire
cload_idle_force_vdd_neg idle_int_force_vdd_neg rail_force_vdd_neg 0.3p  $ estimated switch junction and wire

* sense pad, pos zap, VSS return
vzap_sense_vss_pos charge_sense_vss_pos 0 pwl(0 0 0.1n 2000)
czap_sense_vss_pos charge_sense_vss_pos body_sense_vss_pos 100p
rzap_sense_vss_pos body_sense_vss_pos series_sense_vss_pos 1.5k
lzap_sense_vss_pos series_sense_vss_pos zap_sense_vss_pos 7.5u
cstray_sense_vss_pos zap_sense_vss_pos 0 1p
crail_sense_vss_pos rail_sense_vss_pos 0 1n
xdut_sense_vss_pos idle_sense_vss_pos zap_sense_vss_pos idle_int_sense_vss_pos int_sense_vss_pos rail_sense_vss_pos 0 pad_pair
cload_sense_vss_pos int_sense_vss_pos 0 0.3p  $ estimated switch junction and wire
cload_idle_sense_vss_pos idle_int_sense_vss_pos 0 0.3p  $ estimated switch junction and wire

* sense pad, neg zap, VSS return
vzap_sense_vss_neg charge_sense_vss_neg 0 pwl(0 0 0.1n -2000)
czap_sense_vss_neg charge_sense_vss_neg body_sense_vss_neg 100p
rzap_sense_vss_neg body_sense_vss_neg series_sense_vss_neg 1.5k
lzap_sense_vss_neg series_sense_vss_neg zap_sense_vss_neg 7.5u
cstray_sense_vss_neg zap_sense_vss_neg 0 1p
crail_sense_vss_neg rail_sense_vss_neg 0 1n
xdut_sense_vss_neg idle_sense_vss_neg zap_sense_vss_neg idle_int_sense_vss_neg int_sense_vss_neg rail_sense_vss_neg 0 pad_pair
cload_sense_vss_neg int_sense_vss_neg 0 0.3p  $ estimated switch junction and wire
cload_idle_sense_vss_neg idle_int_sense_vss_neg 0 0.3p  $ estimated switch junction and wire

* sense pad, pos zap, VDD return
vzap_sense_vdd_pos charge_sense_vdd_pos 0 pwl(0 0 0.1n 2000)
czap_sense_vdd_pos charge_sense_vdd_pos body_sense_vdd_pos 100p
rzap_sense_vdd_pos body_sense_vdd_pos series_sense_vdd_pos 1.5k
lzap_sense_vdd_pos series_sense_vdd_pos zap_sense_vdd_pos 7.5u
cstray_sense_vdd_pos zap_sense_vdd_pos 0 1p
crail_sense_vdd_pos rail_sense_vdd_pos 0 1n
xdut_sense_vdd_pos idle_sense_vdd_pos zap_sense_vdd_pos idle_int_sense_vdd_pos int_sense_vdd_pos 0 rail_sense_vdd_pos pad_pair
cload_sense_vdd_pos int_sense_vdd_pos rail_sense_vdd_pos 0.3p  $ estimated switch junction and wire
cload_idle_sense_vdd_pos idle_int_sense_vdd_pos rail_sense_vdd_pos 0.3p  $ estimated switch junction and wire

* sense pad, neg zap, VDD return
vzap_sense_vdd_neg charge_sense_vdd_neg 0 pwl(0 0 0.1n -2000)
czap_sense_vdd_neg charge_sense_vdd_neg body_sense_vdd_neg 100p
rzap_sense_vdd_neg body_sense_vdd_neg series_sense_vdd_neg 1.5k
lzap_sense_vdd_neg series_sense_vdd_neg zap_sense_vdd_neg 7.5u
cstray_sense_vdd_neg zap_sense_vdd_neg 0 1p
crail_sense_vdd_neg rail_sense_vdd_neg 0 1n
xdut_sense_vdd_neg idle_sense_vdd_neg zap_sense_vdd_neg idle_int_sense_vdd_neg int_sense_vdd_neg 0 rail_sense_vdd_neg pad_pair
cload_sense_vdd_neg int_sense_vdd_neg rail_sense_vdd_neg 0.3p  $ estimated switch junction and wire
cload_idle_sense_vdd_neg idle_int_sense_vdd_neg rail_sense_vdd_neg 0.3p  $ estimated switch junction and wire

* powered pad pair at the corner's supply, pads at VSS: the clamp stays off and only leaks
vsupply_powered rail_powered 0 {vdd}
xdut_powered 0 0 int_force_powered int_sense_powered rail_powered 0 pad_pair

.control
set num_threads=1
save i(vsupply_powered) v(int_force_vss_pos) v(int_force_vss_neg) v(int_force_vdd_pos) v(int_force_vdd_neg) v(int_sense_vss_pos) v(int_sense_vss_neg) v(int_sense_vdd_pos) v(int_sense_vdd_neg)
tran 0.5n 2u 0 1n

* A failed meas leaves its vector as it was: preset each to -1 and check.
let worst = 0
let failed = 0

let magnitude_force_vss_pos = abs(v(int_force_vss_pos))
let peak_force_vss_pos = -1
meas tran peak_force_vss_pos max magnitude_force_vss_pos
if peak_force_vss_pos le 0
  let failed = 1
else
  if peak_force_vss_pos > worst
    let worst = peak_force_vss_pos
  end
end

let magnitude_force_vss_neg = abs(v(int_force_vss_neg))
let peak_force_vss_neg = -1
meas tran peak_force_vss_neg max magnitude_force_vss_neg
if peak_force_vss_neg le 0
  let failed = 1
else
  if peak_force_vss_neg > worst
    let worst = peak_force_vss_neg
  end
end

let magnitude_force_vdd_pos = abs(v(int_force_vdd_pos))
let peak_force_vdd_pos = -1
meas tran peak_force_vdd_pos max magnitude_force_vdd_pos
if peak_force_vdd_pos le 0
  let failed = 1
else
  if peak_force_vdd_pos > worst
    let worst = peak_force_vdd_pos
  end
end

let magnitude_force_vdd_neg = abs(v(int_force_vdd_neg))
let peak_force_vdd_neg = -1
meas tran peak_force_vdd_neg max magnitude_force_vdd_neg
if peak_force_vdd_neg le 0
  let failed = 1
else
  if peak_force_vdd_neg > worst
    let worst = peak_force_vdd_neg
  end
end

let magnitude_sense_vss_pos = abs(v(int_sense_vss_pos))
let peak_sense_vss_pos = -1
meas tran peak_sense_vss_pos max magnitude_sense_vss_pos
if peak_sense_vss_pos le 0
  let failed = 1
else
  if peak_sense_vss_pos > worst
    let worst = peak_sense_vss_pos
  end
end

let magnitude_sense_vss_neg = abs(v(int_sense_vss_neg))
let peak_sense_vss_neg = -1
meas tran peak_sense_vss_neg max magnitude_sense_vss_neg
if peak_sense_vss_neg le 0
  let failed = 1
else
  if peak_sense_vss_neg > worst
    let worst = peak_sense_vss_neg
  end
end

let magnitude_sense_vdd_pos = abs(v(int_sense_vdd_pos))
let peak_sense_vdd_pos = -1
meas tran peak_sense_vdd_pos max magnitude_sense_vdd_pos
if peak_sense_vdd_pos le 0
  let failed = 1
else
  if peak_sense_vdd_pos > worst
    let worst = peak_sense_vdd_pos
  end
end

let magnitude_sense_vdd_neg = abs(v(int_sense_vdd_neg))
let peak_sense_vdd_neg = -1
meas tran peak_sense_vdd_neg max magnitude_sense_vdd_neg
if peak_sense_vdd_neg le 0
  let failed = 1
else
  if peak_sense_vdd_neg > worst
    let worst = peak_sense_vdd_neg
  end
end

let leakage = -i(vsupply_powered)
meas tran powered_leakage avg leakage from=1u to=2u
let powered_leakage_na = 1e9*powered_leakage
echo "powered_leakage_na = $&powered_leakage_na"

if failed = 0
  echo "internal_peak_v = $&worst"
else
  echo "hbm: a measure failed, no figure"
end
.endc

.end
