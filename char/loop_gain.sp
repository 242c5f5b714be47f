* alamon forcing-loop gain for the datasheet
.param vdd=3.3 vccd=1.8 dose=0 vinj=1 iinj=0
.include ../benches/irradiated_sensors.spice
.include ../cells/readout.spice

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
.include ../benches/bench_sources.spice

* channel 1 read at trim code 4
v_sel1 sel1_source 0 0
v_sel0 sel0_source 0 0
v_pd pd_source 0 0
v_test test_source 0 0
v_trim2 trim2_source 0 {vccd}
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

* the readout opened at the OTA output, as in the stability bench
xctrl vdd vccd 0 sel1 sel0 pd test trim2 trim1 trim0 en enb chk chkb tt ttb
+ fs1 fsb1 gon1 gonb1 zg1 zs1 fs2 fsb2 gon2 gonb2 zg2 zs2
+ fs3 fsb3 gon3 gonb3 zg3 zs3 fs4 fsb4 gon4 gonb4 zg4 zs4
+ t2 t2b t1 t1b t0 t0b fon fonb pre preb ibp park ctrl
xmirror vdd 0 iref force isk ibn ibp en enb chk chkb t2 t2b t1 t1b t0 t0b fon fonb mirror
xota vdd 0 vref sense ota_out ibn isk en enb pre preb ota
xmux force sense gate s1 s1 g1 s2 s2 g2 s3 s3 g3 s4 s4 g4 force_int sense_int
+ fs1 fsb1 gon1 gonb1 zg1 zs1 fs2 fsb2 gon2 gonb2 zg2 zs2
+ fs3 fsb3 gon3 gonb3 zg3 zs3 fs4 fsb4 gon4 gonb4 zg4 zs4
+ tt ttb vdd 0 park kelvin_mux
xbuffer vdd 0 gate vo vo ibp en enb pre preb buffer
xpads atb_force atb_sense force_int sense_int vdd 0 pad_pair
xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 irradiated_sensors dose={dose}
cload vo 0 10p
rload vo 0 10meg

* two-injection probe at the gate bus
vprobe gate ota_out dc 0 ac {vinj}
iprobe 0 gate dc 0 ac {iinj}

.control
set num_threads=1

* operating point from a transient, as Newton finds no read state of ctrl
optran 0 0 0 500n 60u 0
ac dec 20 1 10meg
let voltage_ratio = -v(ota_out)/v(gate)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10meg
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loop = 1/(1/(1 + {$voltage_plot}.voltage_ratio) + 1/(1 + current_ratio)) - 1
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac crossover when gain_db=0 fall=1
meas ac phase_at find phase_deg at=crossover
let margin = 180 + phase_at
echo "crossover_hz = $&crossover"
echo "margin_deg = $&margin"
wrdata loop_gain.txt gain_db phase_deg
.endc
.end
