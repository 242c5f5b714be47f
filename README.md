# alamon

alamon is a total-ionizing-dose monitor macro for a radiation-tolerant point-of-load power-management
chip on SKY130. It reads three thick-oxide pFET dose sensors and one `res_high_po` check resistor, each
at its zero-temperature-coefficient current. A trimmed cascode mirror forces 2.5 uA into the selected
sensor's source through a Kelvin mux, a two-stage OTA holds that source at VREF = 2.4 V by driving
the sensor's gate, and a follower buffers the gate voltage to VO. VO therefore equals VREF - VSG, and
falls by 475 mV as the sensor's threshold moves with dose up to 356.7 krad. The macro draws about
12 uA at 3.3 V while reading, about 10 nA in power-down at the fast corner, and a production tester reaches every sensor
through two protected analog test pads. Every circuit is a hand-sized SPICE netlist on the kit's
g5v0d10v5 devices.

```
 IREF ->[mirror + trim]--force bus--+--[F1..F4]--> sensor sources, R4 top    (tid_sensors)
          | bias, I_F copy           |                        |
          v                          +--[TF]--[pad_pair]-- ATB_FORCE
 VREF ->(+)[ota](-)<--sense bus------+--[S1..S4]<-- the same source nodes (Kelvin)
            |                        +--[TS]--[pad_pair]-- ATB_SENSE
            +--gate bus--[G1..G4]--> sensor gates, R4 bottom; parks to VSS
            +--[buffer]--> VO
 SEL[1:0] PD TEST TRIM[2:0] (VCCD) -> [ctrl: level shifters, decoder, break-before-make]
```

## Results

Every figure below is from the `signoff run signoff/alamon.toml` of `.ci/run` on a clean clone (report
`build/signoff/alamon/report.json`, verdict SIGNOFF OPEN),
on the schematic with estimated wire loads; nothing is extracted from a layout yet, and there is no
model yet. Where a row runs at three corners, the worst corner is named.

| row | figure | limit | result | worst corner | bench | source |
|---|---|---|---|---|---|---|
| function_typical | `readout.dose_error_mv` | at most 2 mV | 0.055 mV | tt | `benches/readout.sp` | schematic |
| function_corners | `readout.dose_error_mv` | at most 2 mV | 0.130 mV | slow | `benches/readout.sp` | schematic |
| sense_error | `sense.error_mv` | at most 2 mV | 0.161 mV | slow | `benches/sense.sp` | schematic |
| atb_error | `testmode.atb_error_mv` | at most 1 mV | 0.284 mV | slow | `benches/testmode.sp` | schematic |
| channel_spread | `mismatch.spread_mv` | 1 sigma at most 3 mV | 1.87 mV over 30 samples | tt | `benches/mismatch.sp` | schematic |
| wakeup | `wakeup.settle_us` | at most 100 us | 92.3 us | slow | `benches/wakeup.sp` | schematic |
| loop_phase_margin | `stability.loop_pm_deg` | at least 50 deg | 69.2 deg | fast | `benches/stability.sp` | schematic |
| buffer_phase_margin | `stability.buffer_pm_deg` | at least 50 deg | 69.8 deg | fast | `benches/stability.sp` | schematic |
| active_current | `supply.active_ua` | at most 16 uA | 12.1 uA | tt | `benches/supply.sp` | schematic |
| pd_current | `supply.pd_na` | at most 100 nA | 10.2 nA | fast | `benches/supply.sp` | schematic |
| esd_hbm (stretch) | `hbm.internal_peak_v` | at most 5.5 V | 4.80 V | slow | `benches/hbm.sp` | schematic |
| noise (stretch) | `model.noise_uvrms` | at most 100 uVrms | not built | | | model |
| model_agreement | `model.vo_error_mv` | at most 2 mV | not built | | | model |
| sequencer rows | `seq_bench`, `seq_reset`, `seq_flow` | 0 failures, 0 unknowns, 0 violations, slack 0 ns or more | not built | | | |

At tt `make typical` prints VO(0) - VO(356.7 krad) of +475.05 mV on each sensor, against +475.1 mV
for the bench's dose law. The planted Kelvin slip (`tests/faults/kelvin_slip.patch`) raises the
sense error to 3.58 mV at the fast corner, and `signoff run` counts it caught. `make mismatch`,
which draws its own seeds 1 to 30, gives a channel spread of 2.37 mV (1 sigma, schematic), also under
the 3 mV limit; sign-off draws other seeds.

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
| `make typical` | the `readout` bench at tt, VO of every channel at every dose |
| `make corner CORNER=ss VDD=3.0 TEMP=0` | the same at one corner (tt, ss, ff, sf or fs); an unknown corner stops with an error |
| `make mismatch` | 30 fixed-seed mismatch samples of the channel spread at tt |
| `make testmode` | the tester's force current into ATB_FORCE, ATB_SENSE against the sensed source |
| `make sensor` | the sensor characterisation sweep and the check-resistor crossings |
| `make test` | the project's tests (`pytest`) |
| `make signoff` | `signoff run signoff/alamon.toml` |
| `make layout` | draws `tid_sensors`, `pad_pair` and `kelvin_mux` into `build/layout/` from the Magic scripts in `layout/` |
| `make extract` | `make layout`, then `signoff run` on `signoff/alamon_core.toml` (DRC, LVS, core rows) and on `signoff/alamon.toml` with the extracted core |
| `make plot` | `make layout`, then the block plots in `doc/img/` |

Runs land in `build/run/`, one folder for each bench, corner and seed.

## Sign-off

The project needs `signoff`, the machine's sign-off command, installed beside ngspice. `signoff run
signoff/alamon.toml` runs every bench at the typical, slow and fast corners of the locked limits in
`signoff/alamon.limits.toml` (an unedited copy of the locked file) and judges each figure. Only a run
whose last line is SIGNOFF PASS is signed off. Today's verdict is SIGNOFF OPEN: the rows and parts
listed in `signoff/pending` are not met or not built yet, among them the behavioural model and the
sequencer and its flow. CI (`.ci/run`) installs the Python packages, runs the sensor characterisation
and `make test`, draws the core (`make layout`), runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

The Kelvin mux, the sensors and the pad pair are drawn by the Magic scripts in `layout/` and signed
off in `signoff/alamon_core.toml` (DRC, LVS, capacitance extraction and one row on each block alone).
`signoff/alamon.toml` simulates those three blocks from their extracted netlists, with wiring
capacitance only. The pad pair's netlist is Magic's extraction with `rs_int=0` added to every diode,
as in its schematic, because the kit's sub-nanohm diode resistance slowed its HBM transient sixtyfold.

## Documents

| file | content |
|---|---|
| `doc/design_review.rst` | the review of the plan, each failing case with its fix and covering bench |
| `doc/sensor.rst` | the sensor geometry, its ZTC point at each corner, the force current and R4 |
| `doc/sequencer.rst` | the timing that the self-test sequencer must keep |
| `doc/failures.rst` | design failures met so far, with cause and fix |
