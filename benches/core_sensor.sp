* sensor 1 VSG at the force current
.include ../cells/tid_sensors.spice

* source held at VREF, gate swept, the other sensors parked
vsource s1 0 2.4
vgate g1 0 0.3
vpark_s2 s2 0 0
vpark_g2 g2 0 0
vpark_s3 s3 0 0
vpark_g3 g3 0 0
vpark_s4 s4 0 0
vpark_g4 g4 0 0
xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 tid_sensors

.control
set num_threads=1
dc vgate 0 1.2 1m

* find the gate at 2.5 uA; a failed meas keeps its old value, so preset and check
let isource = -i(vsource)
let gate_v = -1
meas dc gate_v find v(g1) when isource=2.5u
if gate_v < 0
  echo "core_sensor: the sensor never carries 2.5 uA, no figure"
else
  let vsg = 2.4 - gate_v
  echo "vsg_v = $&vsg"
end
.endc
.end
