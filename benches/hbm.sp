* HBM zap of the test pads
.include ../cells/pad_pair.spice

* A step in series with an uncharged 100 pF stands for the charged 100 pF switched onto
* the pad at t=0, so the operating point is all zero. Each zap returns to node 0, and the
* other rail floats behind 1 nF.
.subckt zap PAD RETURN volts=2000
vcharge charge RETURN pwl(0 0 0.1n {volts})
chbm charge body 100p
rhbm body series 1.5k
lhbm series PAD 7.5u
cstray PAD RETURN 1p
.ends zap

* force pad, pos zap, VSS return
xzap_force_vss_pos zap_force_vss_pos 0 zap volts=2000
crail_force_vss_pos rail_force_vss_pos 0 1n
xdut_force_vss_pos zap_force_vss_pos idle_force_vss_pos int_force_vss_pos idle_int_force_vss_pos rail_force_vss_pos 0 pad_pair
cload_force_vss_pos int_force_vss_pos 0 0.3p  $ estimated switch junction and wire
cload_idle_force_vss_pos idle_int_force_vss_pos 0 0.3p

* force pad, neg zap, VSS return
xzap_force_vss_neg zap_force_vss_neg 0 zap volts=-2000
crail_force_vss_neg rail_force_vss_neg 0 1n
xdut_force_vss_neg zap_force_vss_neg idle_force_vss_neg int_force_vss_neg idle_int_force_vss_neg rail_force_vss_neg 0 pad_pair
cload_force_vss_neg int_force_vss_neg 0 0.3p  $ estimated switch junction and wire
cload_idle_force_vss_neg idle_int_force_vss_neg 0 0.3p

* force pad, pos zap, VDD return
xzap_force_vdd_pos zap_force_vdd_pos 0 zap volts=2000
crail_force_vdd_pos rail_force_vdd_pos 0 1n
xdut_force_vdd_pos zap_force_vdd_pos idle_force_vdd_pos int_force_vdd_pos idle_int_force_vdd_pos 0 rail_force_vdd_pos pad_pair
cload_force_vdd_pos int_force_vdd_pos rail_force_vdd_pos 0.3p  $ estimated switch junction and wire
cload_idle_force_vdd_pos idle_int_force_vdd_pos rail_force_vdd_pos 0.3p

* force pad, neg zap, VDD return
xzap_force_vdd_neg zap_force_vdd_neg 0 zap volts=-2000
crail_force_vdd_neg rail_force_vdd_neg 0 1n
xdut_force_vdd_neg zap_force_vdd_neg idle_force_vdd_neg int_force_vdd_neg idle_int_force_vdd_neg 0 rail_force_vdd_neg pad_pair
cload_force_vdd_neg int_force_vdd_neg rail_force_vdd_neg 0.3p  $ estimated switch junction and wire
cload_idle_force_vdd_neg idle_int_force_vdd_neg rail_force_vdd_neg 0.3p

* sense pad, pos zap, VSS return
xzap_sense_vss_pos zap_sense_vss_pos 0 zap volts=2000
crail_sense_vss_pos rail_sense_vss_pos 0 1n
xdut_sense_vss_pos idle_sense_vss_pos zap_sense_vss_pos idle_int_sense_vss_pos int_sense_vss_pos rail_sense_vss_pos 0 pad_pair
cload_sense_vss_pos int_sense_vss_pos 0 0.3p  $ estimated switch junction and wire
cload_idle_sense_vss_pos idle_int_sense_vss_pos 0 0.3p

* sense pad, neg zap, VSS return
xzap_sense_vss_neg zap_sense_vss_neg 0 zap volts=-2000
crail_sense_vss_neg rail_sense_vss_neg 0 1n
xdut_sense_vss_neg idle_sense_vss_neg zap_sense_vss_neg idle_int_sense_vss_neg int_sense_vss_neg rail_sense_vss_neg 0 pad_pair
cload_sense_vss_neg int_sense_vss_neg 0 0.3p  $ estimated switch junction and wire
cload_idle_sense_vss_neg idle_int_sense_vss_neg 0 0.3p

* sense pad, pos zap, VDD return
xzap_sense_vdd_pos zap_sense_vdd_pos 0 zap volts=2000
crail_sense_vdd_pos rail_sense_vdd_pos 0 1n
xdut_sense_vdd_pos idle_sense_vdd_pos zap_sense_vdd_pos idle_int_sense_vdd_pos int_sense_vdd_pos 0 rail_sense_vdd_pos pad_pair
cload_sense_vdd_pos int_sense_vdd_pos rail_sense_vdd_pos 0.3p  $ estimated switch junction and wire
cload_idle_sense_vdd_pos idle_int_sense_vdd_pos rail_sense_vdd_pos 0.3p

* sense pad, neg zap, VDD return
xzap_sense_vdd_neg zap_sense_vdd_neg 0 zap volts=-2000
crail_sense_vdd_neg rail_sense_vdd_neg 0 1n
xdut_sense_vdd_neg idle_sense_vdd_neg zap_sense_vdd_neg idle_int_sense_vdd_neg int_sense_vdd_neg 0 rail_sense_vdd_neg pad_pair
cload_sense_vdd_neg int_sense_vdd_neg rail_sense_vdd_neg 0.3p  $ estimated switch junction and wire
cload_idle_sense_vdd_neg idle_int_sense_vdd_neg rail_sense_vdd_neg 0.3p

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
foreach case force_vss_pos force_vss_neg force_vdd_pos force_vdd_neg sense_vss_pos sense_vss_neg sense_vdd_pos sense_vdd_neg
  let magnitude = abs(v(int_$case))
  let peak = -1
  meas tran peak max magnitude
  if peak le 0
    let failed = 1
  else
    echo "progress: $case peak $&peak V"
    if peak > worst
      let worst = peak
    end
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
