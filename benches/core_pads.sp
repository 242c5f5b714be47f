* HBM zap of the force pad against VSS
.include ../cells/pad_pair.spice
.param vdd=3.3

* A step in series with an uncharged 100 pF stands for the charged 100 pF switched onto the
* pad at t=0, so the operating point is all zero. VDD floats behind 1 nF.
vzap charge 0 pwl(0 0 0.1n 2000)
czap charge body 100p
rzap body series 1.5k
lzap series zap 7.5u
cstray zap 0 1p
crail rail 0 1n
xzapped zap sense_pad force_int sense_int rail 0 pad_pair
cload force_int 0 0.3p  $ estimated switch junction and wire
cload_idle sense_int 0 0.3p  $ estimated switch junction and wire

* powered pair at the corner's supply, pads at VSS, for its leakage
vsupply supply 0 {vdd}
xpowered 0 0 force_powered sense_powered supply 0 pad_pair

.control
set num_threads=1
save v(force_int) i(vsupply)
tran 0.5n 2u 0 1n

* a failed meas keeps its old value, so preset and check
let magnitude = abs(v(force_int))
let peak = -1
meas tran peak max magnitude
let leakage = -i(vsupply)
meas tran powered_leakage avg leakage from=1u to=2u
let powered_leakage_na = 1e9*powered_leakage
echo "powered_leakage_na = $&powered_leakage_na"
if peak > 0
  echo "internal_peak_v = $&peak"
else
  echo "core_pads: the peak measure failed, no figure"
end
.endc
.end
