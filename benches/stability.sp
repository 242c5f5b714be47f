* alamon loop stability
.param vdd=3.3 vccd=1.8 dose=0 vinj=1 iinj=0 buffer_vinj=0 buffer_iinj=0
.include irradiated_sensors.spice
.include ../cells/readout.spice

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
.include bench_sources.spice

* logic inputs, which reach nothing here
v_sel1 sel1_source 0 0
v_sel0 sel0_source 0 0
v_pd pd_source 0 0
v_test test_source 0 0
v_trim2 trim2_source 0 0
v_trim1 trim1_source 0 0
v_trim0 trim0_source 0 0

* ctrl's outputs at their read-mode levels
* Newton finds no read state of ctrl's latches and timers, and the loop's small-signal behaviour
* does not involve the logic, so each output is tied through 1 kohm to its read-mode level for the
* selected channel and trim code, and each case alters those levels. Channel 1 and code 4 here.
v_on1 on1 0 {vdd}
v_off1 off1 0 0
v_on2 on2 0 0
v_off2 off2 0 {vdd}
v_on3 on3 0 0
v_off3 off3 0 {vdd}
v_on4 on4 0 0
v_off4 off4 0 {vdd}
v_t2 t2_level 0 {vdd}
v_t2b t2b_level 0 0
v_t1 t1_level 0 0
v_t1b t1b_level 0 {vdd}
v_t0 t0_level 0 0
v_t0b t0b_level 0 {vdd}
r_en vdd en 1k
r_enb 0 enb 1k
r_chk on4 chk 1k
r_chkb off4 chkb 1k
r_tt 0 tt 1k
r_ttb vdd ttb 1k
r_fs1 on1 fs1 1k
r_fsb1 off1 fsb1 1k
r_gon1 on1 gon1 1k
r_gonb1 off1 gonb1 1k
r_zg1 off1 zg1 1k
r_zs1 off1 zs1 1k
r_fs2 on2 fs2 1k
r_fsb2 off2 fsb2 1k
r_gon2 on2 gon2 1k
r_gonb2 off2 gonb2 1k
r_zg2 off2 zg2 1k
r_zs2 off2 zs2 1k
r_fs3 on3 fs3 1k
r_fsb3 off3 fsb3 1k
r_gon3 on3 gon3 1k
r_gonb3 off3 gonb3 1k
r_zg3 off3 zg3 1k
r_zs3 off3 zs3 1k
r_fs4 on4 fs4 1k
r_fsb4 off4 fsb4 1k
r_gon4 on4 gon4 1k
r_gonb4 off4 gonb4 1k
r_zg4 off4 zg4 1k
r_zs4 off4 zs4 1k
r_t2 t2_level t2 1k
r_t2b t2b_level t2b 1k
r_t1 t1_level t1 1k
r_t1b t1b_level t1b 1k
r_t0 t0_level t0 1k
r_t0b t0b_level t0b 1k
r_fon vdd fon 1k
r_fonb 0 fonb 1k
r_pre 0 pre 1k
r_preb vdd preb 1k
r_park 0 park 1k

* the readout's blocks, with the loop opened at the OTA output
xmirror vdd 0 iref force isk ibn ibp en enb chk chkb t2 t2b t1 t1b t0 t0b fon fonb mirror
xota vdd 0 vref sense ota_out ibn isk en enb pre preb ota
xmux force sense gate s1 s1 g1 s2 s2 g2 s3 s3 g3 s4 s4 g4 force_int sense_int
+ fs1 fsb1 gon1 gonb1 zg1 zs1 fs2 fsb2 gon2 gonb2 zg2 zs2
+ fs3 fsb3 gon3 gonb3 zg3 zs3 fs4 fsb4 gon4 gonb4 zg4 zs4
+ tt ttb vdd 0 park kelvin_mux
xbuffer vdd 0 gate feedback vo ibp en enb pre preb buffer
xpads atb_force atb_sense force_int sense_int vdd 0 pad_pair
xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 irradiated_sensors dose={dose}
cload vo 0 10p
rload vo 0 10meg

* two-injection probe: a series voltage and a shunt current at the gate bus
vprobe gate ota_out dc 0 ac {vinj}
iprobe 0 gate dc 0 ac {iinj}

* the same probe in the buffer's follower loop
vprobe_buffer feedback vo dc 0 ac {buffer_vinj}
iprobe_buffer 0 feedback dc 0 ac {buffer_iinj}

.csparam vdd_level={vdd}
.control
set num_threads=1

* Each ac keeps its operating point as a plot, which the held-loop check reads, so no case runs a
* separate op.
option keepopinfo
let margins = 0*vector(24)
let buffer_margins = 0*vector(3)
set case = 0
foreach krad 0 356.7
  foreach code 0 4 7
    foreach channel 1 2 3 4
      let shift = 0.5*(1 - exp(-$krad/118.9))
      alter @v.xsensors.vdose1[dc] = $&shift
      alter @v.xsensors.vdose2[dc] = $&shift
      alter @v.xsensors.vdose3[dc] = $&shift

      * trim code and channel levels
      alter v_t2 dc = 0
      alter v_t2b dc = $&vdd_level
      alter v_t1 dc = 0
      alter v_t1b dc = $&vdd_level
      alter v_t0 dc = 0
      alter v_t0b dc = $&vdd_level
      if $code > 0
        alter v_t2 dc = $&vdd_level
        alter v_t2b dc = 0
      end
      if $code = 7
        alter v_t1 dc = $&vdd_level
        alter v_t1b dc = 0
        alter v_t0 dc = $&vdd_level
        alter v_t0b dc = 0
      end
      foreach line 1 2 3 4
        if $line = $channel
          alter v_on$line dc = $&vdd_level
          alter v_off$line dc = 0
        else
          alter v_on$line dc = 0
          alter v_off$line dc = $&vdd_level
        end
      end

      * voltage injection, then check that the loop held the source
      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      ac dec 20 10 10meg
      let voltage_ratio = -v(ota_out)/v(gate)
      set voltage_plot = $curplot
      setplot previous
      let held = abs(v(sense) - v(vref))
      if held > 10m
        echo "operating point off: sense bus $&held V from VREF"
        set operating_point_failed = 1
      end
      setplot $voltage_plot

      * current injection
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 1
      ac dec 20 10 10meg
      let current_ratio = i(vprobe)/(1 - i(vprobe))
      let loop = 1/(1/(1 + {$voltage_plot}.voltage_ratio) + 1/(1 + current_ratio)) - 1
      let loop_mag = mag(loop)
      let loop_phase = 180/pi*cph(loop)
      let crossover = 0
      meas ac crossover when loop_mag=1 fall=1
      if crossover <= 0
        echo "no crossover: the loop gain never falls through 1"
        set no_crossover = 1
        let crossover = 1k
      end
      let phase_at = -180
      meas ac phase_at find loop_phase at=crossover
      let margin = 180 + phase_at
      let dc_gain_db = db(loop_mag[0])
      echo "case $krad krad code $code channel $channel: crossover $&crossover Hz, margin $&margin deg, gain $&dc_gain_db dB"
      let const.margins[$case] = margin
      let next = $case + 1
      set case = "$&next"
    end
  end
end

* buffer loop on sensor 1 at both doses and on the check channel, at code 4
alter v_t2 dc = $&vdd_level
alter v_t2b dc = 0
alter v_t1 dc = 0
alter v_t1b dc = $&vdd_level
alter v_t0 dc = 0
alter v_t0b dc = $&vdd_level
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
set case = 0
foreach krad 0 356.7 0
  let shift = 0.5*(1 - exp(-$krad/118.9))
  alter @v.xsensors.vdose1[dc] = $&shift
  alter @v.xsensors.vdose2[dc] = $&shift
  alter @v.xsensors.vdose3[dc] = $&shift
  set channel = 1
  if $case = 2
    set channel = 4
  end
  foreach line 1 2 3 4
    if $line = $channel
      alter v_on$line dc = $&vdd_level
      alter v_off$line dc = 0
    else
      alter v_on$line dc = 0
      alter v_off$line dc = $&vdd_level
    end
  end
  alter @vprobe_buffer[acmag] = 1
  alter @iprobe_buffer[acmag] = 0
  ac dec 20 10 10meg
  let voltage_ratio = -v(vo)/v(feedback)
  set voltage_plot = $curplot
  setplot previous
  let held = abs(v(sense) - v(vref))
  if held > 10m
    echo "buffer operating point off: sense bus $&held V from VREF"
    set operating_point_failed = 1
  end
  setplot $voltage_plot
  alter @vprobe_buffer[acmag] = 0
  alter @iprobe_buffer[acmag] = 1
  ac dec 20 10 10meg
  let current_ratio = i(vprobe_buffer)/(1 - i(vprobe_buffer))
  let loop = 1/(1/(1 + {$voltage_plot}.voltage_ratio) + 1/(1 + current_ratio)) - 1
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = 0
  meas ac crossover when loop_mag=1 fall=1
  if crossover <= 0
    echo "no crossover in the buffer loop"
    set no_crossover = 1
    let crossover = 1k
  end
  let phase_at = -180
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  echo "buffer case $case: crossover $&crossover Hz, margin $&margin deg"
  let const.buffer_margins[$case] = margin
  let next = $case + 1
  set case = "$&next"
end

setplot const
let worst = minimum(margins)
let buffer_worst = minimum(buffer_margins)
if $?no_crossover
  echo "no margins: a loop gain never fell through 1"
else
  if $?operating_point_failed
    echo "no margins: an operating point did not hold the loop"
  else
    echo "loop_pm_deg = $&worst"
    echo "buffer_pm_deg = $&buffer_worst"
  end
end
.endc
.end
