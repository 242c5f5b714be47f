# alamon

alamon is a total-ionizing-dose monitor macro for a radiation-tolerant point-of-load power-management
chip on SKY130. It reads three thick-oxide pFET dose sensors and one `res_high_po` check resistor, each
at its zero-temperature-coefficient current. A trimmed cascode mirror forces 2.5 uA into the selected
sensor's source through a Kelvin mux, a two-stage OTA with a folded-cascode first stage holds that
source at VREF = 2.4 V by driving the sensor's gate, and a follower buffers the gate voltage to VO. VO therefore equals VREF - VSG, and
falls by 475 mV as the sensor's threshold moves with dose up to 356.7 krad. The macro draws 13.9 uA
at 3.3 V while reading with its upset channel in a stare, and 25.6 nA in power-down at the fast
corner, and a production tester reaches
every sensor through two protected analog test pads. Every circuit is a hand-sized SPICE netlist on
the kit's g5v0d10v5 devices. The Kelvin mux, the sensors and the pad pair are drawn in Magic, and
every macro bench simulates them from their extracted netlists.

```
 IREF ->[mirror + trim]--force bus--+--[F1..F4]--F1..F4--+--> sensor sources, R4 top   (tid_sensors)
          | bias, I_F copy, dump     |                   |
          v                          +--[TF]--[pad_pair]-- ATB_FORCE
 VREF ->(+)[ota](-)<--sense bus------+--[S1..S4]--K1..K4--+   (force and sense meet at the sensor)
            |                        +--[TS]--[pad_pair]-- ATB_SENSE
            +--gate bus--[G1..G4]--> sensor gates, R4 bottom; parks and clamps to VSS
            +--[buffer]--> VO
 SEL[1:0] PD TEST TRIM[2:0] (VCCD) -> [ctrl: level shifters, VCCD fail-safe, channel timing, preset]
                                                  | EN
 SR_* (VCCD) -> [upset_periphery: shifters, decoder, precharge, write, read] -> SR_DOUT[15:0]
                        | WL, BL, BLB               | SUPPLY_ON, STARE, code
                 [upset_array 16 x 16] <-- V0, VC -- [stare_supply: follower, DAC, regulators, switches] <- VREF
```

At wake-up the OTA and the buffer start from a preset: for 13 to 16 us after PD falls each second
stage stays cut from its supply while a replica of its output device sets the first stage's output
to its balanced level. A channel change opens the old channel's force, sense and gate switches and
parks its gate and source in one edge, presets the OTA again while no force switch is closed, and
then connects the new channel, whose force switch closes over about 0.5 us. The mirror's output
goes to a dump while no force switch is closed. After PD falls the sensor clamps open only once the
first channel's switches have closed. At TEST entry the sensor clamps hold every sensor terminal at VSS
for ten delay steps while the tester switches join the force bus to the tester's pad. A self-test
sequencer in SystemVerilog wakes the macro and steps through its four channels, and a model in
Python predicts VO term by term from the blocks' own characterisation.

Beside the dose readout sits an upset-counting SRAM channel: a 16 x 16 array of six-transistor cells
on g5v0d10v5 devices whose restoring pMOS takes its source from an adjustable stare supply V0, with
a collection diode on each cell's sensitive node. Written with 0xFFFF and held at a low V0, a cell
flips when a particle deposits more than its critical charge, and stays flipped when V0 returns to
VDD, so reading the array counts the upsets. V0 and the cell rail VC come from VREF through a
follower, a 6-bit string DAC and two regulators, and read switches hold both at VDD outside a stare.
The channel runs only while the readout is enabled and returns on its own SR_VSS. `doc/upset_channel.rst`
describes its ports and the stare cycle.

| drawn block | picture |
|---|---|
| `tid_sensors` (6671 um2) | ![tid_sensors](doc/img/tid_sensors.png) |
| `kelvin_mux` (14980 um2) | ![kelvin_mux](doc/img/kelvin_mux.png) |
| `pad_pair` (42460 um2) | ![pad_pair](doc/img/pad_pair.png) |

## Results

Every figure below is from the `.ci/run` of commit cde4a9f on a clean clone (reports
`build/signoff/alamon/report.json`, `build/signoff/alamon_core/report.json` and
`build/signoff/alamon_sram/report.json`). In `alamon` the three drawn blocks are extracted
(capacitance only) and the mirror, OTA, buffer, `ctrl` and the upset channel are schematics. Where a
row runs at several corners, the worst corner is named. The last lines of the three runs were
SIGNOFF PASS (`alamon`), SIGNOFF PASS (`alamon_core`) and SIGNOFF OPEN (`alamon_sram`).

| row | figure | limit | result | worst corner | netlist |
|---|---|---|---|---|---|
| function_typical | `readout.dose_error_mv` | at most 2 mV | 0.046866 mV | tt | extracted core |
| function_corners | `readout.dose_error_mv` | at most 2 mV | 0.084516 mV | slow | extracted core |
| sense_error | `sense.error_mv` | at most 2 mV | 0.12336 mV | fast | extracted core |
| atb_error | `testmode.atb_error_mv` | at most 1 mV | 0.33581 mV | slow | extracted core |
| channel_spread | `mismatch.spread_mv` | at most 3 mV | 2.446 mV | tt, sigma of 30 samples | extracted core |
| wakeup | `wakeup.settle_us` | at most 100 us | 50.438 us | slow | extracted core |
| loop_phase_margin | `stability.loop_pm_deg` | at least 50 deg | 77.321 deg | fast | extracted core |
| buffer_phase_margin | `stability.buffer_pm_deg` | at least 50 deg | 68.235 deg | fast | extracted core |
| active_current | `supply.active_ua` | at most 16 uA | 13.903 uA | tt | extracted core, upset channel staring (schematic) |
| pd_current | `supply.pd_na` | at most 100 nA | 25.612 nA | fast | extracted core, upset channel in power-down (schematic) |
| model_agreement | `model.vo_error_mv` | at most 2 mV | 0.0242 mV | tt | model against the extracted core |
| noise (stretch) | `model.noise_uvrms` | at most 100 uVrms | 83.314 uVrms | slow | model |
| esd_hbm (stretch) | `hbm.internal_peak_v` | at most 5.5 V | 4.8941 V | slow | extracted pad pair |
| sequencer_bench | `seq_bench.failures` | at most 0 | 0 | one run | RTL in Icarus |
| sequencer_reset | `seq_reset.unknown_outputs` | at most 0 | 0 | one run | RTL in Icarus |
| sequencer_route | `seq_flow.violations` | at most 0 | 0 | one run | routed layout |
| sequencer_setup | `seq_flow.setup_slack_ns` | at least 0 ns | 76.938 ns | one run | routed layout |
| sequencer_hold | `seq_flow.hold_slack_ns` | at least 0 ns | 0.1091 ns | one run | routed layout |
| selftest_agreement (project) | `selftest.error_mv` | at most 1 mV | 0.0034 mV | slow | sequencer RTL on the extracted core |
| wakeup_crossings (project) | `wakeup_cross.settle_us` | at most 100 us | 52.779 us | slow temp=70 vdd=3.6 | extracted core |
| aged_sense_error (project) | `aged.error_mv` | at most 2 mV | 0.11483 mV | fast | extracted core |
| mode_changes (project) | `modes.lowest_mv` | at least -50 mV | -16.57 mV | fast | extracted core |
| supply_sequencing (project) | `sequencing.peak_mv` | at most 50 mV | 10.548 mV | tt | extracted core |
| raw_offset (project, stretch) | `mismatch.offset_mv` | at most 1 mV | **4.6075 mV, missed** | tt, sigma of 30 samples | extracted core |
| sensor_vsg (core) | `core_sensor.vsg_v` | at most 1.85 V | 1.8012 V | slow | extracted |
| sense_resistance (core) | `core_mux.sense_ohm` | at most 1500 ohm | 1230.5 ohm | slow | extracted |
| pad_hbm_peak (core) | `core_pads.internal_peak_v` | at most 5.5 V | 4.9076 V | slow | extracted |

The drawn core has zero DRC errors and an LVS match on all three blocks. The four planted faults
are caught: the Kelvin slip (`tests/faults/kelvin_slip.patch`, `sense_error`), a source park left
on in the selected channel (`tests/faults/source_park_slip.patch`, `model_agreement`), a dwell
counter one bit short (`tests/faults/dwell_short.patch`, `sequencer_bench`) and a park drain cut in
the mux layout (`tests/faults/park_drain.patch`, LVS of `kelvin_mux`). The only row missed is the
stretch row `raw_offset`, which gates nothing. What is still open stands in `signoff/pending`.

The upset channel's rows, all from the schematic of the upset array, its periphery and the stare
supply (`alamon_sram`, five corners):

| row | figure | limit | result | worst corner | netlist |
|---|---|---|---|---|---|
| sram_pattern | `sram_pattern.bit_errors` | at most 0 | 0 | every corner | schematic |
| upset_count_typical | `upset_count.count_error` | at most 0 | 0 | tt | schematic |
| upset_count_corners | `upset_count.count_error` | at most 0 | 0 | every corner | schematic |
| stare_phase_margin | `stare.pm_deg` | at least 50 deg | 65.2 deg at slow; **no figure at sf** | slow | schematic |
| stare_quiet (project) | `stare_quiet.flips` | at most 0 | 0 | every corner | schematic |
| stare_undershoot (project) | `stare.undershoot_lsb` | at most 0.5 LSB | 0.034 LSB; **no figure at sf** | fs | schematic |
| stare_dac_error (project) | `stare.dac_error_lsb` | at most 0.5 LSB | **39.4 LSB at slow (a failed sweep), no figure at sf**; 0.085 LSB elsewhere | slow | schematic |
| stare_settling (project) | `stare.settle_us` | at most 100 us | 69.0 us; **no figure at sf** | slow | schematic |
| stare_current (project) | `stare.stare_ua` | at most 3.5 uA | 1.42 uA | tt | schematic |
| vos_supply_shift (project) | `qcrit.vos_shift_lsb` | at most 1 LSB | 0.0088 LSB | fast | schematic |
| vos_spread (project, stretch) | `vos_spread.vos_mv` | at most 10 mV | 4.34 mV | tt, sigma of 30 samples | schematic |
| upset_logic_* (five rows) | `upset_bench`, `upset_reset`, `upset_flow` | | **not built** | | none |

The critical charge at code 28 (V0 = 1.0 V) is 32 fC at tt and 22 to 39 fC over the corners, and
V_OS is 0.72 to 0.87 V (`qcrit`). The planted slip of Mp2's source onto VC
(`tests/faults/upset_cell_rail_slip.patch`) is caught by `upset_count_typical`.

The model answers the example of the specification as follows (`make model CHANNEL=1 DOSE=118.9
TEMP=70`, characterised from the schematics at tt): VO = 0.341269 V, the sensor's VSG at the force
current -1742.81 mV, the dose shift -316.06 mV, and errors summing to +0.137 mV, with 41.56 uVrms of
noise from 0.1 Hz to 1 kHz. `doc/model.rst` has the whole budget and the long records.

## Set-up

```
pip install -r requirements.txt
make typical
```

The first command installs the pinned Python packages (numpy, scipy, pytest, matplotlib). The second
wakes the macro at tt, 3.3 V and 27 C, steps all four channels at 0, 118.9 and 356.7 krad and prints
VO of each. ngspice 45 and the SKY130 kit under `$PDK_ROOT` must be installed, and Magic and KLayout for the layout of the core.

## Commands

| command | what it does |
|---|---|
| `make typical` | the `readout` bench at tt, printing VO of every channel at every dose as it is read |
| `make corner CORNER=ss VDD=3.0 TEMP=0` | the same at one corner (tt, ss, ff, sf or fs); an unknown corner, or a supply or temperature outside the specification's ranges, stops with an error before any simulation |
| `make mismatch` | sign-off's own 200 mismatch samples of the channel spread at tt (`SAMPLES=N` for another count) |
| `make testmode` | the tester's force current into ATB_FORCE, ATB_SENSE against the sensed source |
| `make sensor` | the sensor characterisation sweep and the check-resistor crossings |
| `make crossings` | each block's shortest bench at the eight crossings of supply, temperature and passives |
| `make trim-table` | the trim codes that hold every reading at each corner and crossing, into `doc/trim_codes.rst` |
| `make model CHANNEL=1 DOSE=118.9 TEMP=70 CODE=4` | the model's VO, error budget and noise for one reading, at a dose from 0 to 356.7 krad and trim code 0 to 7 (`CORNER=` tt, ss, ff, sf or fs, characterised at that corner's supply: 3.3 V, or 3.0 V for ss and 3.6 V for ff) |
| `make model-dose`, `make model-temp`, `make model-trim` | the model's VO against dose, temperature and trim code |
| `make seq`, `make flow` | the sequencer's logic bench and reset test in Icarus, and its stock OpenROAD flow on sky130hd |
| `make datasheet` | the datasheet's electrical table and curves from the last sign-off run (`CHECKOUT=DIR` for another checkout) |
| `make test` | the project's tests (`pytest`) |
| `make signoff` | `signoff run signoff/alamon.toml` |
| `make signoff-sram` | `signoff run signoff/alamon_sram.toml`, the upset channel's benches at its five corners |
| `make layout` | draws `tid_sensors`, `pad_pair` and `kelvin_mux` into `build/layout/` from the Magic scripts in `layout/` |
| `make extract` | `make layout`, then `signoff run` on `signoff/alamon_core.toml` (DRC, LVS, core rows) and on `signoff/alamon.toml` with the extracted core |
| `make plot` | `make layout`, then the block plots in `doc/img/` |

Runs land in `build/run/`, one folder for each bench, corner and seed.

## Sign-off

The project needs `signoff`, the machine's sign-off command, installed beside ngspice, Icarus and
OpenROAD. `signoff run signoff/alamon.toml` runs every bench of the dose readout at the typical,
slow and fast corners of the locked limits in `signoff/alamon.limits.toml` (an unedited copy of the
locked file) and judges each figure, and `signoff run signoff/alamon_sram.toml` does the same for the
upset channel at its five corners (tt, slow, fast, sf at 3.0 V and 0 C, fs at 3.6 V and 70 C). Only
a run whose last line is SIGNOFF PASS is signed off. Today `alamon` and `alamon_core` end SIGNOFF
PASS: every locked row is met at every corner it runs at, with the upset channel in the macro.
`alamon_sram` ends SIGNOFF OPEN, not signed off: the five rows of the upset logic have no logic yet,
and the stare bench gives no figure at sf and a false DAC error at slow. Those rows, the missed
stretch row `raw_offset` and the open design items, which are the project's own and which sign-off
does not judge, stand in `signoff/pending`.

CI (`.ci/run`) installs the Python packages, draws the core (`make layout`), then runs `signoff run`
on `signoff/alamon.toml` and then on `signoff/alamon_sram.toml`, while the sensor characterisation
(`make sensor`), the tests (`make test`) and `signoff run signoff/alamon_core.toml` run beside them,
and prints `signoff/pending` and its own time. On a clean clone of commit cde4a9f with an empty HOME
on this idle 8-core machine, `time .ci/run` printed 3434 s (57.2 minutes) of wall time and 285.6
minutes of user CPU time. That misses both the 30 minutes and the 180 CPU-minutes CI aims at, and on
a 2-core machine the CPU time alone would pass CI's 120-minute cut-off. The readout's benches and
faults took about 171 CPU-minutes against the 130 aimed at, although `stability` fell from 61 to 7
CPU-minutes, the separate offset run is gone and `wakeup` runs 21 cases instead of 24, because the
upset channel in the `supply` bench and CI's own load lengthened every run. The upset channel took
about 113 CPU-minutes, 52 of them the `stare` bench, whose DC sweep of 64 codes needs gmin stepping
at every point and which timed out at sf after 20 minutes. Under that load `wakeup` (505 s at slow),
`supply` (412 s), `readout` (367 s) and `stare` (380 to 736 s) ran longer than the 5 minutes a bench
may take at one corner. The `.ci/run` of commit 06dd43e, on a clean clone on a slower 8-core machine, took 4096 s (68.3
minutes) and 417.3 CPU-minutes, and there the `stare` bench at slow also stopped at its 14-minute
time-out with no figure. `signoff/pending` (rows `ci-time` and `stare-bench-time`) holds these
figures.

The `stability` bench is the one bench without `ctrl`. Newton finds no read state of its latches
and timers, and the loop's small-signal behaviour does not involve the logic, so the AC bench ties
each of `ctrl`'s 41 outputs through 1 kohm to its read-mode level for the channel and trim code of
each case (`tests/test_stability_wiring.py` checks that every output is held). Every transient bench
keeps `ctrl` acting.

The Kelvin mux, the sensors and the pad pair are drawn by the Magic scripts in `layout/` and signed
off in `signoff/alamon_core.toml` (DRC, LVS, capacitance extraction and one row on each block alone).
`signoff/alamon.toml` simulates those three blocks from their extracted netlists, with wiring
capacitance only. The pad pair's netlist is Magic's extraction with the schematic's `rs_int=111`
(the series resistance of the kit's ESD diodes) added to every diode, because the extraction's own
sub-nanohm diode resistance slowed its HBM transient sixtyfold.

## Documents

| file | content |
|---|---|
| `doc/design_review.rst` | the reviews of the architecture, the macro, the model, the sequencer and the self-test, each failing case with its fix and covering bench |
| `doc/crossings.rst` | every block's shortest bench at the crossings of the ranges |
| `doc/upset_channel.rst` | the upset channel's ports, accesses and stare cycle, and how to choose the stare code |
| `doc/trim_codes.rst` | the trim codes that hold at each corner and crossing (generated) |
| `doc/mismatch.rst` | the channel spread over 200 of sign-off's mismatch samples |
| `doc/model.rst` | the readout model: its equations, terms, noise, how to run it, and its records |
| `doc/sensor.rst` | the sensor geometry, its ZTC point at each corner, the force current and R4 |
| `doc/datasheet.rst` | the datasheet: design, ports, modes, pin timing, electrical table and curves |
| `doc/tester.rst` | the production test: test mode, read mode, calibration and the trim search |
| `doc/sequencer.rst` | the self-test sequencer: ports, timing, reset, logic benches and flow |
| `doc/selftest.rst` | the self-test run of the sequencer on the transistor macro |
| `doc/failures.rst` | design failures met so far, with cause and fix |
