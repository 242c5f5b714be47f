* check resistor R4 at the trim ends
.include ../cells/tid_sensors.spice
.param vdd=3.3 vccd=1.8

* R4 alone: its top at 2.4 V, its low end held at 0.5 V
vtop s4 0 2.4
vlow g4 0 0.5
xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 tid_sensors
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
rg1 g1 0 1meg
rg2 g2 0 1meg
rg3 g3 0 1meg

.control
set num_threads=1
op
let r4 = 1.9/i(vlow)
let r4_kohm = r4/1000
let drop_code7 = 2.875u*r4
let low_end_code0 = 2.4 - 2.0u*r4
echo "r4_kohm = $&r4_kohm"
echo "drop_code7_v = $&drop_code7"
echo "low_end_code0_v = $&low_end_code0"
.endc
.end
