* OTA open-loop gain against output level
.include ../cells/ota.spice
.param vdd=3.3 vccd=1.8 vtarget_mv=400
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* ideal bias and a DC-only feedback that parks the output at vtarget
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
ibias vdd ibias 0.25u
isink vdd isink 0
vref inp 0 2.4
xota vdd 0 inp inn out ibias isink en enb pre preb ota
cload out 0 0.5p
bfeedback feedback 0 v = 2.4 + v(out) - vtarget_mv/1000
lfeedback feedback inn 1e9
cinput inn ac_in 1e3
vinput ac_in 0 dc 0 ac 1

.control
set num_threads=1
foreach level 50 150 400 1600
  alterparam vtarget_mv = $level
  reset
  ac dec 10 0.01 1e7
  let gain_db = db(-v(out)/v(inn))
  meas ac gain_low find gain_db at=0.1
  echo "gain_db_at_{$level}mv = $&gain_low"
end
.endc
.end
