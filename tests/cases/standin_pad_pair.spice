* pad pair stand-in with known answers
* Each internal node jumps to a fixed peak for 45 ns while its pad is zapped: force_pos or sense_pos
* for a positive zap, minus force_neg or sense_neg for a negative one. The powered pair leaks leak_na.
.param force_pos=1 force_neg=1 sense_pos=1 sense_neg=1 leak_na=0

.subckt pad_pair ATB_FORCE ATB_SENSE FORCE_INT SENSE_INT VDD VSS
rforce ATB_FORCE 0 1k
rsense ATB_SENSE 0 1k
bforce FORCE_INT 0 v = time > 5n && time < 50n ? (v(ATB_FORCE) > 1 ? force_pos : v(ATB_FORCE) < -1 ? -force_neg : 0) : 0
bsense SENSE_INT 0 v = time > 5n && time < 50n ? (v(ATB_SENSE) > 1 ? sense_pos : v(ATB_SENSE) < -1 ? -sense_neg : 0) : 0
bleak VDD VSS i = leak_na*1n*(v(VDD) - v(VSS) > 1 ? 1 : 0)
.ends pad_pair
