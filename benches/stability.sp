* alamon loop stability
.param vdd=3.3 vccd=1.8 dose=0 sel1=0 sel0=0 trim2=1 trim1=0 trim0=0 vinj=1 iinj=0 buffer_vinj=0 buffer_iinj=0
.include irradiated_sensors.spice
.include ../cells/readout.spice

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
.include bench_sources.spice

* static logic inputs
v_sel1 sel1_source 0 {sel1*vccd}
v_sel0 sel0_source 0 {sel0*vccd}
v_pd pd_source 0 0
v_test test_source 0 0
v_trim2 trim2_source 0 {trim2*vccd}
v_trim1 trim1_source 0 {trim1*vccd}
v_trim0 trim0_source 0 {trim0*vccd}

* the readout's blocks, with the loop opened at the OTA output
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

.csparam vccd_level={vccd}
.control
set num_threads=1

* Newton finds no read state of ctrl's latches and timer with the extracted core, so each
* operating point is the end of a 60 us transient from power-up, after PRE has timed out and the
* loop has settled within a few mV. Each ac keeps its operating point as a plot, which the
* held-loop check reads, so no case runs a separate op.
option keepopinfo
optran 0 0 0 500n 60u 0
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
      alter v_trim2 dc = 0
      alter v_trim1 dc = 0
      alter v_trim0 dc = 0
      if $code = 4
        alter v_trim2 dc = $&vccd_level
      end
      if $code = 7
        alter v_trim2 dc = $&vccd_level
        alter v_trim1 dc = $&vccd_level
        alter v_trim0 dc = $&vccd_level
      end
      if $channel = 1
        alter v_sel1 dc = 0
        alter v_sel0 dc = 0
      end
      if $channel = 2
        alter v_sel1 dc = 0
        alter v_sel0 dc = $&vccd_level
      end
      if $channel = 3
        alter v_sel1 dc = $&vccd_level
        alter v_sel0 dc = 0
      end
      if $channel = 4
        alter v_sel1 dc = $&vccd_level
        alter v_sel0 dc = $&vccd_level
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

* buffer loop on sensor 1 at both doses and on the check channel
alter v_trim2 dc = $&vccd_level
alter v_trim1 dc = 0
alter v_trim0 dc = 0
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
set case = 0
foreach krad 0 356.7 0
  let shift = 0.5*(1 - exp(-$krad/118.9))
  alter @v.xsensors.vdose1[dc] = $&shift
  alter @v.xsensors.vdose2[dc] = $&shift
  alter @v.xsensors.vdose3[dc] = $&shift
  if $case = 2
    alter v_sel1 dc = $&vccd_level
    alter v_sel0 dc = $&vccd_level
  else
    alter v_sel1 dc = 0
    alter v_sel0 dc = 0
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
