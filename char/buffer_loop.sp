* buffer follower loop and step settling
.include ../cells/buffer.spice
.param vdd=3.3 vccd=1.8 vinj=1 iinj=0

* supply, read-mode controls and the 0.25 uA bias sink with the mirror's output impedance
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpre pre 0 0
vpreb preb vdd 0
ibias ibp 0 0.25u
rbias ibp 0 100meg
cbias ibp 0 1p

* The input comes through 150 kohm, about the OTA's output impedance at the gate bus, with the
* gate bus's own load.
vinput source 0 dc 0.7 pwl(0 0.7 1 0.7)
rsource source in 150k
cgate in 0 1p
xbuffer vdd 0 in feedback vo ibp en enb pre preb buffer
cload vo 0 10p
rload vo 0 10meg

* two-injection probe in the follower loop
vprobe feedback vo dc 0 ac {vinj}
iprobe 0 feedback dc 0 ac {iinj}

.control
set num_threads=1

* margin at three input levels, the worst kept
let margins = vector(3) - 1000
let crossovers = vector(3)
set case = 0
foreach input 0.1 0.7 1.3
  alter vinput dc = $input
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  op
  let offset = v(vo) - v(in)
  echo "progress: input $input V, VO - IN $&offset V"
  ac dec 20 10 100meg
  let voltage_ratio = -v(vo)/v(feedback)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  op
  ac dec 20 10 100meg
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let loop = 1/(1/(1 + {$voltage_plot}.voltage_ratio) + 1/(1 + current_ratio)) - 1
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = -1
  meas ac crossover when loop_mag=1 fall=1
  if crossover > 0
    meas ac phase_at find loop_phase at=crossover
    let margin = 180 + phase_at
    echo "progress: input $input V, crossover $&crossover Hz, margin $&margin deg"
    let const.margins[$case] = margin
    let const.crossovers[$case] = crossover
  else
    echo "progress: input $input V, no crossover"
  end
  let next = $case + 1
  set case = "$&next"
end

* settling of 0.5 V steps with 10 ns edges, to 1 mV of the final VO
setplot const
let settles = vector(2) - 1
alter @vprobe[acmag] = 0
set case = 0
foreach start 0.15 1.15
  if $case = 0
    alter @vinput[pwl] = [ 0 0.15 20u 0.15 20.01u 0.65 ]
  else
    alter @vinput[pwl] = [ 0 1.15 20u 1.15 20.01u 0.65 ]
  end
  tran 10n 60u 0 20n
  let error = abs(v(vo) - v(vo)[length(v(vo)) - 1])
  let settle = -1
  meas tran settle when error=1m cross=last
  if settle > 20u
    let settle_us = (settle - 20u)*1e6
    echo "progress: step from $start V settles in $&settle_us us"
    let const.settles[$case] = settle_us
  else
    echo "progress: step from $start V, no settling time"
  end
  let next = $case + 1
  set case = "$&next"
end

setplot const
if vecmin(margins) < -100
  echo "buffer_loop: a margin was not measured, no figure"
else
  if vecmin(settles) < 0
    echo "buffer_loop: a settling time was not measured, no figure"
  else
    let worst = vecmin(margins)
    let slowest = vecmax(settles)
    echo "buffer_pm_deg = $&worst"
    echo "settle_us = $&slowest"
  end
end
.endc
.end
