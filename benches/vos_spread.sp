* upset cell stare offset
.param vdd=3.3 vref=2.4
.include ../cells/upset_array.spice

* cell in the sensitive state, bit lines at VDD, word line off
* VC sits at the stare supply's tap, VREF 72/96, from an ideal source, so that only the cell's own
* mismatch moves its V_OS.
vdd bitline 0 {vdd}
vvc vc 0 {vref*72/96}
vv0 v0 0 1.5
xcell bitline bitline 0 vc v0 0 upset_cell
.nodeset v(xcell.b)=1.5 v(xcell.a)=0

.control
set num_threads=1

* sweep V0 down from the sensitive state until B falls
dc vv0 1.5 0.1 -0.2m

* V_OS starts at 0 mV, which fails the row, until its measure runs
let vos = 0
let b_start = v(xcell.b)[0]
let margin = v(xcell.b) - 0.5*v(v0)
meas dc vos_v find v(v0) when margin=0 fall=1
if b_start > 1.35
  let vos = vos_v
else
  echo "the cell did not start in the sensitive state"
end
let vos_mv = 1000*vos
print vos_mv
.endc
.end
