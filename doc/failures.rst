Design failures
===============

Each failure met while sizing the first cut is kept here with its cause and its fix, so that the
same trap is not walked into twice. Every figure is from a schematic simulation. Where no deck is
named, it came from a scratch run of the block made while sizing it, which was not kept because the
circuit it ran has since changed.

Mirror trim legs read 14 % high
-------------------------------

The first mirror had one wide device for the 16-unit base and narrow devices of 2, 4 and 8 um for
the trim legs. Trim code 7 gave 2.99 uA instead of 2.875 uA (operating point, tt). The kit bins the
pfet_g5v0d10v5 model by width, so the narrow legs and the wide base ran on different parameter sets.
Every output is now built from one repeated unit, W = 2 um, L = 4 um, and the codes read 2.000,
2.500 and 2.875 uA within 0.1 % at every corner.

Check-channel copy 13 % high at the fast corner
-----------------------------------------------

With a W = 4 um, L = 2 um cascode, the copy of I_F into the OTA sink read 2.85 uA against 2.51 uA at
ff, 3.6 V, 70 C. The copy's output sits near 0.7 V, so its cascode saw 2.7 V of drain voltage, and
drain-induced barrier lowering in the short cascode moved the mirror device's drain. A W = 8 um,
L = 4 um cascode brings the copy within 0.1 % of the force current at every corner.

Output buffer overshoot
-----------------------

With 1.0 uA in the tail and 1.5 uA in the output stage, a rising 0.5 V step overshot by 0.33 V and
took 14.4 us to settle, because the output slewed slower than the Miller node and drove the first
stage's output to VSS. Moving current to the output stage (0.75 uA tail, 1.75 uA output) settles the
same step in about 9 us.

Control leakage at L = 0.5 um
-----------------------------

At L = 0.5 um the control block's nMOS leaked 143 pA per um of width at ff, 70 C, about 7 nA for the
block against its 2 nA share. Every logic device now has L = 1 um, and the block leaks about 1.4 nA.

Rail clamp released during a zap
--------------------------------

With a 0.6 us trigger the clamp released before the zap charge had left the floating rail, and the
internal node reached 5.72 V at the fast corner. A trigger of about 1 us (500 kohm and 2 pF) holds
the clamp on for the whole pulse, and the worst peak is 4.80 V (``hbm`` at the slow corner in the
sign-off run).

Tester sense path too resistive
-------------------------------

At tt ATB_SENSE read 0.56 mV from the sensed source (``testmode``), so the S and TS switches with
the pad resistor came to 3.3 kohm. In test mode the source sits near 1.7 V, where the pMOS of each
transmission gate has little overdrive and the 4 um nMOS carried almost nothing, and at ss and 0 C
the nMOS is nearly off from body effect. Widening the nMOS to 16 um still left 0.72 mV at the slow
corner in the first sign-off run. An operating point of one gate at ss, 0 C and 1.67 V gave
804 ohm with a 24 um pMOS and 519 ohm with 48 um, so R(S) + R(TS) was 1.6 kohm against 1.5 kohm in
the sense-path budget. Both pMOS are now 48 um wide.

Test-mode reading taken before the node settled
-----------------------------------------------

The same 0.72 mV was on the first channel only. Test mode starts with both tester capacitors
empty, and the sensed source, loaded by 200 pF through 1/gm of the diode-connected sensor, was
still rising by about 1 mV/us when the bench read it at 200 us (a probe of the deck at ss read
1.72 V at 200 us and 1.77 V at 390 us). The bench now gives the first channel 400 us. With both
fixes ``testmode`` reads 0.28 mV at ss (one run of the bench through ``scripts/run_bench.py``).

VCCD fail-safe tripped late when VCCD fell slowly
-------------------------------------------------

With VDD up and VCCD falling slowly, the first VCCD-presence detector in ``ctrl`` forced power-down
only when VCCD reached 0.43 V at ss and 0.84 V at tt (1.03 V at ff). It had no static current, so
its pull-up was a few pA at the slow corner. The detector now compares a 0.25 uA pull-up, taken from
the buffer bias line and present only in read mode, against a VCCD-gated nMOS, with a VCCD-gated
keeper for hysteresis. It trips at 1.07 V at the slow corner, 1.00 V at tt and 0.92 V at the fast
corner, and draws nothing in power-down (scratch runs of ``ctrl`` with a slow VCCD ramp). A first
keeper was weaker than the VCCD-gated nMOS, so the flag dropped back once power-down removed the
pull-up. The keeper was resized.

Parks opened during supply ramps
--------------------------------

With PD high and 2 us supply ramps, every sensor source rose to about 1.3 V and every gate to
about 1.0 V for the whole ramp, because the delay-chain capacitors started at VSS, so the delayed
copies powered up high and the park gates opened. Each delay stage's MIM now goes to VDD, so its
ramp node follows VDD up and its output powers up low, and a clear input sets the same state while
VCCD is missing. With that alone, ``sequencing`` still read 682 mV at tt, because a park stack
with its gates at VDD coupled the ramp into the source. The small park switch was moved to the
source side, and a clamp nMOS on every source and gate (``PARK``, held up from the start of a ramp
by a MIM) sinks the well coupling. ``sequencing`` now reads 14.4 mV at the slow corner.

Sensor below VSS at a channel change
------------------------------------

In the first macro the old channel's parks closed about 0.6 us after its switches opened, and the
floating sensor dragged its gate to -0.59 V. The gate park now closes in the same edge that opens
G, and the source comes down one delay step later through a weak park. A first weak park, a long
nMOS stack with a switched gate, dumped its channel charge onto the source and put it at -0.36 V
when it opened (scratch run at ff). The stack's gates are now tied to VDD and only a small switch
next to the source is driven. Park drivers that opened in a nanosecond put -37 to -44 mV on the
nodes they released, so each park driver now opens over about 100 ns. On TEST entry the tester
switches closed onto the discharged 100 pF of the tester in about a nanosecond, and the gate went
to -0.26 V, so the tester switches now close over about 100 ns. A clamp that released fast put
-39 mV on S4 (``modes`` at tt) and now releases over about 200 ns. ``modes`` reads -22.1, -26.1 and
-29.2 mV at the slow, typical and fast corners.

Layout: vias erased by later metal
----------------------------------

In the first ``tid_sensors`` script a metal painted after a via erased the via's cut, so two
islands were left off their buses and LVS failed. Every script now paints its vias last. A via2 of
0.26 um was below Magic's minimum and wrote no cut, so the scripts use 0.34 um cuts.

Layout: pad pair rules and slow extracted diodes
------------------------------------------------

The rail clamp's per-instance drain plates left 0.74 um gaps, so LVS saw separate drain nets. A
continuous metal2 band along each row joins them. Neighbouring clamp instances that share a guard
ring had their implants 0.02 um too close (28 ``hvntm.2`` errors), and a 24.30 um pitch now lets
the ring bars overlap. Plates 0.2 um apart broke the wide-metal spacing (``met2.3a``, ``met2.3b``),
so the gaps are 0.3 um and the supply straps stay 0.2 um back. The extracted diodes carry the kit's
sub-nanohm series resistance, which made the 2 us HBM transient of the extracted pair take 6 min
instead of 6 s. ``make layout`` therefore writes the pair's extraction with ``rs_int=0`` on every
diode, as its schematic has, and sign-off checks that netlist against the schematic.

Open: OTA gain below 80 dB at low output
----------------------------------------

The first cut reached 80 dB only for outputs of 0.4 V and above (43.4 dB at 0.05 V and 65.8 dB at
0.15 V from ``char/ota_gain.sp`` at tt), because its output sink left saturation near VSS. The
folded OTA drives the output with a wide nMOS near weak inversion, which holds its current down to
a lower drain voltage, and its first stage has more gain. ``char/ota_gain.sp`` (``scripts/run_bench.py``,
schematic, commit 022443b) now gives 58.0 dB at 0.05 V, 83.5 dB at 0.15 V and 103.9 dB at 0.4 V at
tt, and 60.2, 85.6 and 104.9 dB at ss, 3.0 V, 0 C. 80 dB is still missed below about 0.12 V, where
any driver of 1.5 uA runs at a few thermal voltages of drain voltage. The input error there stays
under 0.2 mV.

Open: raw sense error above the 1 mV stretch aim
------------------------------------------------

The stretch row ``raw_offset`` asks for 1 mV at 1 sigma of (VREF - VO) - VSG before the tester's
calibration. The kit gives the g5v0d10v5 devices threshold mismatch alone, 8.2 mV um for the nFET
and 12 mV um for the pFET over the square root of W L (the kit's ``models_global.spice``). Referred
to the OTA's input that predicts, for the sizes kept today, about 1.8 mV from the OTA's pFET load
(W = 4, L = 16 a side), 0.56 mV from its stacked input pair, 0.53 mV from the buffer's input pair and
about 0.6 mV from the buffer's load, 2.0 mV in all, as the runs read. Three sizings were run:

1. Stacked input pairs and loads in both amplifiers (commit 87beb29): the OTA load as four W = 16,
   L = 16 devices a side, sixteen times the area. The raw error read 1.37 mV over 8 seeds
   (``offset`` bench, schematic, tt), still above 1 mV, and the load's gate capacitance put a pole at
   the OTA's mirror node that slowed the wake-up to 63 us and let the source overshoot. The OTA load
   went back to one device a side (commit c9d02ef).
2. The stacked input pairs kept, with one W = 4, L = 16 load device a side: 2.00 mV over
   sign-off's 30 samples (extracted core, commit ab98934) and 2.14 mV in the run that the README
   names. This is the design today.
3. The OTA load alone as three W = 12, L = 16 devices in series a side, nine times the area at the
   same W/L: 1.74 mV against 2.51 mV for the design of today over the same 20 seeds (``offset``
   bench by ``scripts/run_bench.py`` at tt, schematic, 300 us). Growing the buffer's input pair or
   load, or the OTA's input pair or drivers, each threefold in W and L the same way, moved the
   figure by less than the spread of 20 seeds.

Below 1 mV every one of the four pairs would have to grow, the OTA load by sixteen times or more,
and attempt 1 showed what that load does to the wake-up and the overshoot. The offsets are common to
all four channels, so the tester's per-channel calibration removes them (``doc/tester.rst``). The
row stays unmet in ``signoff/pending`` with its figure.

The folded first stage, which the aged readout needs, raised the figure to 4.61 mV over the same 30
samples (``.ci/run`` of commit 77e9da4, extracted core). Its fold sources (W = 4, L = 16, two in
series a side) and fold mirror carry the tail current of the input pair, so their current mismatch
reaches the input divided by the pair's transconductance, which the long stacked pair keeps low.
No sizing of the folded stage has been tried against this row yet.

Benches: a netlist parsed for every case
----------------------------------------

``readout``, ``sense``, ``wakeup``, ``wakeup_cross`` and ``stability`` changed dose, trim code and
channel with ``alterparam`` and ``reset``, which parses the extracted netlist again, about 20 s
each time. They now ``alter`` the sources themselves (the dose sources inside
``irradiated_sensors`` by their flattened names), with the same figures to within 1 uV. A first
try with a 5 us maximum step in ``readout`` and ``sense`` left too few points in the 9 us windows,
and ``meas avg`` found nothing on two channels at the slow corner, so the maximum step is 2 us.

Each wake-up, channel change and supply ramp costs about 200 timepoints, which is most of a run.
``readout`` and ``sense`` therefore wake the macro once and read every case in one run: the dose
sources and TRIM step at the end of a 100 us slot, so each reading still follows a change by 90 us.
``sense`` took 52.7 s instead of 78.8 s at tt on the schematic, with every error within 1.2 uV of
the old bench. A sensor read straight after the check channel now reads up to 32 uV lower than
after another sensor, a settling tail of the large VO step that the old order never showed;
``dose_error_mv`` rose from 0.058 to 0.081 mV at tt on the schematic for that reason.

Test mode: the check resistor not settled
-----------------------------------------

With 200 us on channel 4, ATB_SENSE was still rising, because R4 of about 0.66 Mohm charges the
tester's 100 pF with a time constant near 66 us. Within 1 mV it takes 512 to 526 us (``testmode``,
extracted), so the bench now gives channel 4 600 us and prints each channel's settling.

Model: deck, solver and range traps
-----------------------------------

The first model bench wrote its deck as ``header.spice``, which is sign-off's own header, so the
deck included itself and ngspice crashed. The mirror's ``.noise`` stopped with "too many
iterations" until its input source had an AC value. Under sign-off's ``ngbehavior=hsa`` every
point of a DC sweep restarts with gmin stepping, so the buffer's sweep took 95 s and is now one
operating point a level (7 s). A readout run per dose cost 34 s of loading each, so the dose
sources step inside one run. On the check channel the OTA cannot sink I_F at 0.03 and 0.05 V, so
those levels are left out of its gain table.

Self-test and logic benches: tool traps
---------------------------------------

In ngspice's control language ``$channel-1`` is read as a variable named ``channel-1``,
``vector(4) - 1`` is not four -1 sentinels, and ``meas avg`` past the end of a run returns 0 with no
error; each was found in a scratch run and the decks now avoid them. Icarus 13's ``$isunknown`` on
a concatenation always returns 1, so the reset test reduces the outputs with XOR. OpenROAD crashed
on ``sta::max_fanout_violation_count`` called alone, so the flow reports the check types first.
A clock uncertainty of 0.5 ns on hold as well as setup made the flow insert 33 hold buffers for 17
flip-flops, so hold takes 0.1 ns.

Sensor gates above VSS after a fast VDD ramp
--------------------------------------------

With the extracted core, ``supply_sequencing`` read 91.0 mV at the slow corner against 14.4 mV on
the schematic (``signoff run signoff/alamon.toml`` on commit e94d463). The worst case is VCCD
first with a 1 us VDD ramp. A scratch run of that case showed why: with VDD still at 0 V and VREF
already at 2.4 V, the step of VREF couples through the OTA's input pair onto its first stage and
the gate bus, so the gate bus and every sensor gate sit at 0.53 V before VDD starts. Nothing can
discharge them until the clamps conduct, and PARK, which follows VDD through a 0.4 pF MIM, reached
the clamps' threshold only at about 1.0 V of VDD. The gates were still 55 to 108 mV up when VDD
passed 1.2 V.

Two fixes were tried on that scratch case (VCCD first, 1 us ramp, slow corner, extracted core,
57.2 mV before). A 0.2 pF MIM from each gate park's drive to VDD, so that the gate parks follow the
ramp as PARK does, gave 22.5 mV. A MIM of 1.6 pF instead of 0.4 pF on PARK, so that PARK tracks VDD
at about 95 % and the clamps conduct earlier in the ramp, gave 9.8 mV and was kept. The bench then
read 2.67, 10.28 and 2.27 mV at the typical, slow and fast corners (``signoff sim signoff/alamon.toml
sequencing``, extracted), and 9.53 mV at the crossing ss, 3.6 V, 0 C with low passives that had read
109 mV (``benches/sequencing.sp`` by ``scripts/run_bench.py``, schematic). PARK now closes over
about 4 us and opens over about 0.8 us, and ``wakeup`` still reads 41.5 us at the slow corner.

Parked sources below VSS at a mode change
-----------------------------------------

The ``mode_changes`` row held on the schematic with estimated wire loads (-22 to -29 mV), but with
the extracted ``kelvin_mux``, ``tid_sensors`` and ``pad_pair`` the lowest source fell to -157.7 mV
at the fast corner and to -147 mV or below at every corner (``signoff run signoff/alamon.toml`` on
commit e94d463). Every figure below is from ``signoff sim signoff/alamon.toml modes --corner fast``
on the extracted core, where the row is worst.

The first attempt was the schematic fix of the previous section: slow park drivers, tester
switches closing over about 100 ns, and a clamp releasing over about 200 ns (-157.7 mV). Scratch
runs then showed two events. At TEST entry the tester switches join the force bus, at about 1.6 to
2.4 V, to the tester's force pad near 0 V behind 100 pF, and the off channels' sources, held only by
their weak 1 uA parks, follow the bus through the extracted capacitance of their open force
switches. At PD exit the new channel's force switch closed in about 2 ns and the bus shared its
charge with the discharged source, so the bus fell by 0.3 V at once and S4 followed it to -88 mV.

The second attempt gave TT and TTB a 0.9 pF MIM each, so that the tester switches close over about
3 us. It gave -88.2 mV (S4 at PD exit, S2 and S3 at -60 mV at TEST entry). The switch still turns on
within about 60 ns of its threshold, so the bus falls from 1.56 V to 0.2 V in that time whatever the
slope of TT. The third attempt closes the force switches through drivers that pull up through an
L = 20 um device, so a force switch closes over about 200 ns and opens at once. The PD exit dip went
away, and the row read -84.0 mV, now all at TEST entry (S4 -84 mV, S2 and S3 -58 to -60 mV).

The fourth attempt changed the TEST entry and was reviewed before it was built. For ten delay steps
from TEST entry (about 2.8 us at the fast corner and 4.6 us at the slow corner) ``ctrl`` closes the
sensor clamps, so every source and gate is held at VSS while the tester switches join the bus to
the pad. The clamps pull the selected source and the bus down with them, and the tester's current
charges them again after the window. The review found that a window made from delay stages that
pass both edges comes late on a quick return to test mode (S4 -65.1 mV with TEST low for 1.5 us), so
TEST falling now clears the window chain and the tester switches' own delay at once, and the
``modes`` bench returns to TEST 1.5 us after leaving it. PARK, which now carries 1.6 pF, closes
through a stronger pull-up, over about 1 us. The row then read -48.9 mV at the fast corner and
-46.3 mV at the slow corner, the selected gate at the return to TEST, against the limit of -50 mV.
The first test-mode reading settles within 1 mV in 333 us instead of 321 us. The next section
takes the row to -13 mV.


Check channel out of regulation at ff with high passives
--------------------------------------------------------

With R4 at six 110 um strips, the check channel at ff, 3.0 V, 70 C with high passives and trim code
7 held its sense bus 18.2 mV from VREF with 28.6 dB of loop gain (``stability`` at that crossing,
schematic). ``char/check_resistor.sp`` read R4 at 799 kohm there, 52 kohm more than at ss with high
passives, because the kit ties the poly CD to the transistor corner and the 0.35 um strip is
narrow enough to feel it. R4 x 2.875 uA was 2.30 V, so the gate bus sat near VSS, where the OTA's
sink leaves saturation. Strips of 106.8 um bring R4 x I_F to 2.23 V, and the same case holds the
sense bus within 1.0 mV of VREF with 45.5 dB of loop gain. The low end at code 0 with ss and low
passives at 0 C rises to 1.35 V, above the 1.3 V budget, because no length of this strip meets both
limits at every crossing (see the sensor chapter).

Buffer margin short at the fast corner
--------------------------------------

With a 5 pF Miller capacitor the buffer's follower loop had 53.1 deg of margin at the fast corner
in the macro (``stability``) and 54.9 deg standalone through 150 kohm into 10 pF
(``char/buffer_loop.sp``), because the 10 pF load pole sat close to the crossover. A 7 pF capacitor
gives 65.5 deg there, and the buffer still settles a 0.5 V step to 1 mV within 9.7 us.

Readout pFETs aged with the sensors
-----------------------------------

The readout's own pFETs sit unbiased in power-down, as the sensors do, so the ``aged`` bench shifts
the threshold of every pFET under the readout by the sensors' law, -0.50 V [1 - exp(-D/118.9 krad)],
and reads the three sensors at 118.9 and 356.7 krad (``scripts/aged.py``). It adds the shift to each
device's own ``delvto`` by ``alter``, so the kit's geometry factor on its global threshold parameter
does not scale it, and the sensors keep exactly the law's shift in their dose sources. Each run
prints the threshold of an OTA fold source, a mirror unit, a buffer tail device and a sensor
instance, fresh and aged, and gives no figure if a shift is more than 5 mV off.

On the first cut the OTA's input pair drained into a pFET mirror load, so its drains sat at VDD less
the load's VSG, and the aged VSG left the top device of the input stack in triode. ``aged`` read
0.041 mV at tt, 5.741 mV at slow and 0.022 mV at fast (``signoff sim signoff/alamon.toml aged``,
``tid_sensors``, ``kelvin_mux`` and ``pad_pair`` extracted, commit f4e0df7). The first stage is now
a folded cascode. Each input drain sits on a long pFET source under a wide cascode on one gate line,
whose drain voltage is a fraction of its overdrive whatever the threshold, so the input drains stay
about 0.35 V under VDD. The fold mirror is an nMOS pair at the drivers' current density, and the
second stage an nMOS driver under a pFET source on the same bias line, so first_out balances at the
mirror's diode level and the systematic offset stays under 0.1 mV at every corner, aged or not.

Three traps were met on the way, each in a standalone run of the OTA (scratch deck, schematic):

1. With a pFET driver kept, first_out sat at VDD less the driver's VSG, up to 1.2 V from the fold
   mirror's diode, and the finite first-stage gain turned that into 1.9 mV of systematic offset at
   fast. An nMOS driver removed the difference.
2. Short (L = 2 um) pFET cascodes at 2 V of drain voltage added 21 nA to the left branch at fast,
   70 C, and 21.5 mV of offset. The cascodes are now L = 8 um.
3. The fold bias line carries 0.06 uA into about 2 pF of gate, and from VDD in power-down it took
   100 us to fall (aged, slow), so ``aged`` read 1.80 mV on the first sensor. A short copy of the
   bias branch at about 14 times its current pulls the line down while PRE is high.

The preset replica now takes a copy of the drivers' source current through a switch, in place of
the resistor whose current scaled with VDD. The Miller resistor is 150 kohm against about 40 kohm
of 1/gm2 at slow, and the Miller capacitor 5 pF for a loop crossover of 29 to 33 kHz at tt.

The runs of commit 022443b (``signoff sim signoff/alamon.toml BENCH --corner CORNER``, with
``tid_sensors``, ``kelvin_mux`` and ``pad_pair`` extracted and the rest schematic) read as follows.
The first cut's figures are from the sign-off run of commit b82486b, and its ``aged`` figures from
commit f4e0df7.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - first cut
     - folded OTA
   * - ``aged`` at tt, slow, fast
     - 0.041, 5.741, 0.022 mV
     - 0.064, 0.065, 0.116 mV
   * - ``sense`` at slow
     - 0.186 mV
     - 0.117 mV
   * - ``wakeup`` at slow, fast
     - 41.6 us at slow
     - 50.3, 44.2 us
   * - ``wakeup_cross`` at slow, 3.6 V, 70 C
     - 83.3 us
     - 52.2 us, first_out 49 mV from final at the end of the preset from either rail
   * - ``stability`` at tt
     - 63.4 deg loop
     - 78.4 deg loop, 66.7 deg buffer
   * - ``supply`` at tt, fast
     - 12.39 uA, 10.87 nA
     - 12.41 uA, 10.58 nA

Dose effects the benches do not model
-------------------------------------

The ``aged`` bench moves only the threshold of pFETs, by the sensors' zero-bias law. The kit cannot
model the edge leakage that dose opens under the field oxide at the edges of off nMOS, so every off
nMOS on the sensed source node leaks more with dose than any bench shows. In read mode the selected
source node carries the off source park and clamp of its own channel, and the force and sense buses
carry the off nMOS halves of the other channels' switches and of the tester switches. The OTA adds
none, since its input pair meets the sense bus with gates only. Also not modelled are the shift of
nMOS thresholds, mobility loss from interface traps, the different shift of devices that stay
biased during reads, and any change of the poly resistors and MIM capacitors.

Gate charge at the return to TEST, and the channel change
---------------------------------------------------------

With the fixes above, ``mode_changes`` read -48.92 mV at the fast corner on the extracted core
and -57.3 mV (ff, 3.6 V, 70 C) and -54.2 mV (ss, 3.0 V, 0 C) on the schematic, at G1 on the return
to TEST 1.5 us after leaving it. The park driver's L = 20 um pull-down coupled its input edge onto
ZG1, which fell to -0.51 V, so the gate park closed about 2 ns after the G switch had opened. The
gate bus was still at VSS from the preset, so only the switch's nMOS conducted and its channel
charge landed on G1. Every figure below is from ``benches/modes.sp`` by ``scripts/run_bench.py``
on the schematic, with the lowest node of ``ctrl`` read from the same run.

The park drivers now pull down through a small switch over two L = 20 um devices whose gates sit
on VDD, and a skewed inverter on the output shorts the limiter once the output is below about
0.9 V, so the input edge stays off ZG and a parked-open node is held firmly. The G switch turns
off through the same driver, so its charge drains into the gate park that is already closed. The
row then read -27.1 mV (ff) and -32.5 mV (ss), now at G1 on PD entry. There EN fell before the
switches, so the OTA let go of the gate bus while S1 fell through its own sensor and coupled G1
down. EN now falls one delay step after read mode ends, and the row reads -13.1 mV (ff) and
-11.2 mV (ss).

The channel change from 4 to 1 lifted S1 to 0.715 V (ff) and 0.467 V (ss) above VREF, because the
sense bus followed the parked S4 down in the gap and the OTA wound the gate bus up. F, S and G of
the old channel now open in one edge, with both parks, and the source park of the new channel
opens only once its FSB has fallen. That alone gave steps 1 to 3 of 4.7 to 13 us, but the
check channel's gate level (0.87 V at ff) still reached S1 (+0.68 V) and step 4 took 23.8 us (ff)
and 26.9 us (ss). PRE is therefore raised again while no force switch is closed in read mode,
which holds the gate bus at VSS through the gap. The peak of S1 falls to +0.26 V (ff) and
+0.17 V (ss), and the worst step settles in 22.1 us (ff) and 23.1 us (ss) against 24.4 and
27.6 us before. The aim of 20 us is missed on the step to the check channel and on steps between
equal sensors (16 to 22 us), because the preset restarts the OTA's first stage from its replica
level and the loop then slews and settles at its own rate. The OTA's settling, not the control,
sets what remains.

The logic nodes of ``ctrl`` went down to -0.53 V (ff) and -0.52 V (ss): ZG from the park
drivers, the internal nodes of the NAND stacks (to -0.49 V), the level shifters' latches (to
-0.48 V) and FSB, whose L = 20 um pull-down let the w = 48 um sense switch couple it to -0.32 V at
TEST entry. The NAND stacks now carry a pMOS that holds each internal node at VDD while the device
below it is off, each latch side has an nMOS held by the other side, and the soft driver of FSB
pulls down through a small switch over a limiter with its gate on VDD. The lowest logic node is then -0.22 V (ff, ``read_b`` of the read decode, coupled
by the NOR that follows it) and -0.15 V (ss). A hold on the NOR's internal node was tried and
dropped, since its swing coupled ``read_b`` to -0.37 V.

With the folded OTA and the later ``ctrl`` changes in place, a run of ``modes`` at ff with every node
saved (schematic, commit a49974f) still put ``read_b`` at -0.225 V on a SEL edge, and -0.150 V at
ss. A 32 fF MIM capacitor on ``read_b`` holds it, and the lowest node of ``ctrl`` at ff is then
-0.170 V, the inner node of a select NAND at the same edge.

On the extracted core the row then read -39.3 mV at the slow corner and -52.1 mV at the fast
corner (``signoff sim signoff/alamon.toml modes``), at S4 0.6 to 1 us after PD falls, where the
schematic reads -11.2 and -13.1 mV. Restoring the old FS driver (-52.1 mV) and dropping a held
pull-down on FSB (-52.0 mV) did not move it. A shortened deck of the same extracted core (wake on
channel 1, power-down for 40 us, fast corner) gave -46.2 mV with this ``ctrl`` and -25.4 mV with the
one before it, and its waveforms show the cause. F and S now open in the same edge as PD, so the
force and sense buses are left floating near VREF instead of following the old source down, and
over the power-down the sense bus drifts up to 3.08 V (2.16 V before). At PD exit channel 1's
switches close on its discharged source, the sense bus falls by 1.1 V within about 30 ns, and the
w = 48 um sense switch of the check channel couples S4 down while only its weak park holds it.
The same fall at each channel change gave -33 mV at S4 once the PD exit was mended.

Two changes in ``ctrl`` mend it. The sensor clamp now opens three steps after PD falls instead of
at once, one step after the new channel's switches have closed, so the buses' charge lands on a
clamped source whatever level they floated to (S4 -3.7 mV in the shortened deck). The force
switch driver now pulls FS up through four L = 20 um pMOS in series, so FS rises over about
0.5 us, and the nMOS halves of the force and sense switches carry the sense bus down onto the new
source as a follower before FSB falls and the pMOS halves close. A limiter at the VDD end of the
stack was also tried. It slowed FS further (S4 -11.7 mV) but released the preset while the
switches were still half closed, so the new source overshot VREF by 0.19 V and the step settled
1.4 us later.

With the folded OTA in place the row reads as follows, with the worst step's settling to 1 mV and
the peak of S1 above VREF on the step from channel 4 to 1. The extracted runs are ``signoff sim
signoff/alamon.toml modes --corner CORNER`` (``tid_sensors``, ``kelvin_mux`` and ``pad_pair``
extracted, the rest schematic) and the schematic runs ``scripts/run_bench.py benches/modes.sp``,
all of commit a49974f.

==========  ============  ============  ================  ==================
corner      netlist       lowest (mV)   worst step (us)   S1 peak, 4 to 1
==========  ============  ============  ================  ==================
tt          extracted     -15.0         31.4              +441 mV
slow        extracted     -12.0         33.7              +333 mV
fast        extracted     -16.6         30.1              +518 mV
ff          schematic     -11.2         29.9              +510 mV
ss          schematic     -18.9         33.3              +321 mV
==========  ============  ============  ================  ==================

Open: channel steps settle in 19 to 34 us
-----------------------------------------

A step between two sensors settles to 1 mV in 16 to 26 us and a step to or from the check channel
in 25 to 34 us (the table above), against an aim of 20 us. With the earlier OTA the worst step was
22 to 24 us. The gap preset holds the gate bus at VSS, so every step starts the loop again. A step
between sensors then settles linearly with the loop's closed-loop time constant of about 4.5 us
(ff), and a step of 0.66 V to or from the check channel first slews at the first stage's
tail current over the Miller capacitor (0.5 uA into 5 pF, 0.1 V/us). On the step from channel 4
the gate bus falls 0.91 V into the preset and pulls first_out to about 0.07 V through the Miller
capacitor, the short gap does not let the replica restore it, and the gate bus overshoots to
0.8 V once the preset ends (waveforms of a scratch copy of the ff run, schematic). Two attempts
did not reach the aim (``scripts/run_bench.py benches/modes.sp``, schematic, ff and ss).

1. PRE held four delay steps past the closing of the new force switch, so the replica restores
   first_out. The step from channel 4 fell to 26.2 and 18.8 us and its S1 peak to +228 and
   +69 mV, but steps between sensors rose to 28 and 32 us and the row to -24.2 and -28.5 mV.
2. An nMOS that holds the check sink's line at VSS outside the check channel, in case its slow
   decay loaded the gate bus. Nothing moved by more than 0.5 us.
3. The fold bias line's boost left out of the gap preset. In the gap the boost pulls that line to
   its own level, 120 mV from the line's, and the line takes about 46 us to return within 1 mV
   (ss, every node saved). With the boost removed, steps between sensors settled in 24.1 us
   against 25.7 us at ss and the other steps moved by less than 0.5 us, too little for a new
   control line from ``ctrl`` to the OTA.

None is kept. Faster steps need a faster loop (more tail current or a smaller Miller capacitor,
against the supply budget and the loop's margin) or a gate bus held at its old level between
equal sensors. The sequencer gives VO 153.6 us after each SEL change at 10 MHz, and ``readout``
reads each channel 100 us after its step, so no row depends on it.

Open: CI longer than 30 minutes
-------------------------------

The first ``.ci/run`` of the hardened readout (clean clone of commit 86de3b5, 8 cores) took 2078 s
against 1443 s for the macro before it, with the sign-off's benches at 1729 s and its planted
faults at 300 s. Sign-off starts the benches in the order of the rows, so ``stability`` and
``wakeup`` start only after the 30 mismatch samples, about 7 minutes in, and ``stability`` then
ran 963 to 1169 s a corner and ``wakeup`` 580 to 619 s under the load of the other runs. Alone on
an idle machine, ``stability`` at tt took 843 s (``signoff sim``). The folded OTA's larger
netlist lengthens every run, and the ``aged`` bench (157 to 205 s a corner) and the longer dwells
of the model bench are new. Each ``stability`` case takes its operating point from a 60 us
transient, because Newton finds no read state of ``ctrl``. A 30 us transient with a 1 us step
saved only 9 % (772 s at tt) and left the sense bus 18 to 23 mV off VREF, so the bench refused
the operating points, and a 24 us transient with a 2 us step was no faster. Neither is kept.
The ``.ci/run`` of commit 732a0cc, on an idle machine, took 1870 s, 1557 s of it the macro's
benches and 272 s its planted faults.

Benches behind the folded OTA
-----------------------------

Three benches broke on the merged design before its first CI run. The model bench at slow refused
its transistor readout because VO still moved 1316 uV over the last 10 us of the 60 us wake dwell
and 120 to 190 uV on the 50 us dwells (``signoff sim signoff/alamon.toml model --corner slow``),
since the wake-up now takes 50 us and a channel step up to 34 us. Its dwells are now 120 us after
the wake-up, 100 us on channel 1 and 80 us on the others, and it reads 0.023 mV there. The planted
source-park slip no longer applied to the rewritten channel timing of ``ctrl`` and was written
again against FSB. With it applied, the check channel's VO still drifted 390 uV, so the model bench
gave no figure and sign-off did not count the fault as caught. The bench now judges a reading whose
drift is under 1 % of its difference, and the fault reads 772 mV. ``scripts/trim_table.py`` looked
up VCCD by supply alone and stopped at the 3.3 V corner, and now takes the locked corner's own.

Supply bench with the upset channel
-----------------------------------

With the upset channel beside the readout, the ``supply`` bench took 16 min 39 s at tt (``signoff
sim signoff/alamon.toml supply --corner tt --schematic``, on a machine running six other
simulations), against the 5 minutes a bench may take at one corner. The channel multiplies the
cost of every timepoint, and ``tran 0.5u 1.5m`` with no step limit lets ngspice take no step longer
than 0.5 us, so the 300 us of power-down alone cost 600 timepoints. KLU with bypass gave 7 min
48 s, a looser Newton tolerance on top 6 min 51 s, and reltol 3e-3 5 min 5 s, all with the same
currents to four digits. With a 5 us step limit on top, power-down costs about 200 timepoints and the
run took 3 min 47 s with a 0.1 mV and 1 nA Newton tolerance, against 6 min 39 s with the default
tolerances and 5 min 50 s with 0.1 mV and 0.1 nA, each under the load of other runs and each with
the same currents within 1 %. The bench keeps the 5 us limit, KLU, bypass and the 0.1 mV and 1 nA
tolerance, and the default reltol.

The same step limit on the ``mismatch`` bench (``tran 1u 265u`` with a 5 us limit) was tried and
dropped: 9 of its 30 samples then gave no figure, because a reading window held too few
timepoints for its measure. The bench keeps its 1 us step, about 45 s of CPU a sample.

Upset count read 2 under trapezoidal steps, 252 under gear
----------------------------------------------------------

The first ``upset_count`` ran with trapezoidal steps and read a count error of 2 at all five
corners: the two cells struck over Qc before the PD pulse were found restored. The same deck under
gear steps read 252, every cell flipped, and the trapezoidal run showed V0 at 3.96 V, above VDD,
and B ringing in sign from one timepoint to the next after the pulse. The gear run was the true
one. With SR_STARE left high through the PD pulse the stare resumed as PD fell, onto a stare supply
whose reference, V0 and VC regulators had just restarted (the VC regulator's output was also pulled
to VSS in power-down), and V0 and VC went through unsettled levels. The VC regulator's output is now
held at VDD in power-down, the bench lowers SR_STARE during the pulse as the user guide requires,
and the bench runs gear steps. It then reads 0 at every corner (``signoff sim
signoff/alamon_sram.toml upset_count --corner C --schematic``, 3.5 to 4.1 minutes a corner).

A latch in the periphery that armed a stare only while SR_STARE was low with the supply on, so that
a stare could not resume by itself, made ``upset_count`` read 0 with SR_STARE left high. In the
``supply`` bench at the fast corner it ended the stare at 600 us, at the dose readout's channel
change, with ACTIVE, SR_EN's level shifter and SUPPLY_ON all steady, the same with default
tolerances and without bypass. Its cause was not found, and the latch was dropped.

Critical-charge search that depended on its neighbours
------------------------------------------------------

``qcrit`` strikes the cells of its three codes in one transient, each on its own rails, and first
set each cell's state by a nodeset. Two runs of the same decks at tt, which differed only by 1 uV
in the code 20 level, settled the code 28 cell in opposite states at the operating point, so one
run called code 28 under V_OS. A conductance of 1 mS now holds A low through the operating point
and lets go over 0.1 us, 0.5 us before the strike. With A held, a strike near the critical charge
at sf and V0 = 0.8 V stalled the transient without an error, as a strike started from ``.ic``
had, and a 10 Gohm shunt on every node (``rshunt``, 80 pA on B) ends the stall. The searches now
give Qc at code 28 of 32, 29, 35, 22 and 39 fC at tt, slow, fast, sf and fs, the same as the first
version where it held, in 12 to 20 s a corner.

Stare supply settling and entry
-------------------------------

The first stare supply settled after SUPPLY_ON in about 100 us or more at every corner and
undershot by 0.53 LSB on entry at tt (0.63 at fast), with VC dipping 13.6 LSB at tt and 24.7 at
slow (``stare`` bench, schematic). With an ideal reference V0 would have needed 190 us, because its
Miller capacitor charged to the whole supply in power-down. A resistor in series with the V0 stare
switch slows the array's charge onto the regulator: 1 Mohm gave 0.10 LSB of undershoot but V0 had
not settled 80 us later, 400 kohm gave 0.22 LSB at tt and 0.35 at fast, and 400 kohm with the
Miller capacitor cut to 2.2 pF gave 0.002 LSB, which is kept. Shorting the V0 Miller capacitor in
power-down made V0 settle later (117 us at tt). Disconnecting both VC Miller capacitors in
power-down, with the 2.2 pF V0 capacitor, gave 47 and 34 us for V0 and 60 and 53 us for VC at tt and
fs (scratch decks with the array lumped into one cell). The slower V0 also removed most of VC's
dip, which came from the sensitive nodes coupling through Mp1's long gates, and VC now dips 1.1 to
1.5 LSB. The 400 kohm adds about 2 mV of static error from array leakage at fast.

Stare bench at sf and slow
--------------------------

With the whole array as load, every operating point of the ``stare`` bench needs gmin stepping,
because the VC regulator's class-AB loop and the 256 latches give Newton no direct path. At sf
gmin and source stepping both fail, and the ``.ci/run`` of commit cde4a9f stopped the run after 20
minutes with no figure. At slow the DC sweep of the 64 codes falls back to transient operating
points and reads a DAC error of 39.4 LSB, which tt, fast and fs (0.03 to 0.09 LSB) show to be the
sweep's own failure. A scratch run at sf converged with ``itl1=1000 gminsteps=30 srcsteps=30``, but
the same options broke the sweep at tt, so the bench does not use them. No fix is in place: the
rows stand in ``signoff/pending``, and the bench's time-out is 14 minutes so that sf costs less.
That margin proved too thin: in the ``.ci/run`` of commit 06dd43e, on a machine on which the
``supply`` bench ran about 3.5 times slower than before, slow too stopped at the 14-minute time-out,
still gmin stepping, and gave no figure. The cause is the same sweep, and it stays open.

Replica word line loaded by a plain capacitor
---------------------------------------------

The periphery starts the next precharge only once a replica word line is sensed below about 0.8 V.
That line's whole load was one plain 230 fF SPICE capacitor, about 190 fF of it standing for 16
cells' access gates that were not in the netlist, so the access timing rested on an element the
chip does not have. No bench looked for such elements, and every row passed with it.
``tests/test_netlist_elements.py`` now lists every element of ``cells/`` that is neither a kit
device nor a ``c_wire_`` estimated wire load, and it failed on this one. The replica line now
carries 16 copies of ``upset_access_load``, a cell's two access devices (W 0.42 um, L 8 um and
L 1 um) with sources and drains at VSS, and 40 fF of estimated wire. From VDD down to 0.8 V they
take the charge of 216 fF at each of the five corners, against the capacitor's 230 fF (scratch
ramp deck, schematic). In the first 16 writes and 2 reads of ``sram_pattern``, run with steps of
0.25 ns at most, the word lines fell below 0.8 V at least 3.74 ns (ff) before the precharge
turned on, against 3.88 ns with the capacitor, and the replica fell 0.50 to 0.64 ns after them,
against 0.59 to 0.75 ns; the precharge was off at least 4.54 ns before a word line rose, unchanged
(scratch copies of the bench at tt, slow, fast, sf and fs, schematic). ``sram_pattern`` read no bit
wrong at any of the five corners, before and after.
