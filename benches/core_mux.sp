* sense path resistance of the Kelvin mux
.include ../cells/kelvin_mux.spice
.param vdd=3.3

* channel 1 sense and the tester's sense switch closed, everything else open, the source clamp off
vsupply vdd 0 {vdd}
vfs1 fs1 0 {vdd}
vfsb1 fsb1 0 0
vtt tt 0 {vdd}
vttb ttb 0 0
vopen_fs fs_off 0 0
vopen_fsb fsb_off vdd 0
vgate_off gate_off 0 0
vgate_offb gate_offb vdd 0
vpark z_off 0 0

* 10 uA through K1, SENSE and SENSE_INT, held at 1.7 V; every other node tied
vinternal sense_int 0 1.7
itest 0 k1 10u
vforce force 0 1.7
vforce_int force_int 0 1.7
vbus_gate gate 0 0.5
vf1 f1 0 1.7
vg1 g1 0 0.5
vf2 f2 0 0
vk2 k2 0 0
vg2 g2 0 0
vf3 f3 0 0
vk3 k3 0 0
vg3 g3 0 0
vf4 f4 0 0
vk4 k4 0 0
vg4 g4 0 0
xmux force sense gate f1 k1 g1 f2 k2 g2 f3 k3 g3 f4 k4 g4 force_int sense_int
+ fs1 fsb1 gate_off gate_offb z_off z_off fs_off fsb_off gate_off gate_offb z_off z_off
+ fs_off fsb_off gate_off gate_offb z_off z_off fs_off fsb_off gate_off gate_offb z_off z_off
+ tt ttb vdd 0 z_off kelvin_mux

.control
set num_threads=1
op
let resistance = (v(k1) - v(sense_int)) / 10u
if resistance > 0
  echo "sense_ohm = $&resistance"
else
  echo "core_mux: the sense path does not conduct, no figure"
end
.endc
.end
