* alamon output noise density for the datasheet
.param vdd=3.3 vccd=1.8 dose=0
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

* the readout as in alamon, with its blocks listed so the gate bus can be named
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

vclosed gate ota_out 0

.control
set num_threads=1

* operating point from a transient, as Newton finds no read state of ctrl
optran 0 0 0 500n 60u 0
alter @vref_source[acmag] = 1
noise v(vo) vref_source dec 10 0.1 1k
setplot noise1
let density_nv = 1e9*onoise_spectrum
wrdata noise_density.txt density_nv
setplot noise2
let total_uvrms = 1e6*onoise_total
echo "onoise_total_uvrms = $&total_uvrms"
.endc
.end
