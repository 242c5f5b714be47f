Design review
=============

The macro's architecture was reviewed before any circuit was sized, by working concrete cases
through it at the worst corner, and again after the first macro was built and after each change to
its architecture. The model, the sequencer with its benches and flow, and the self-test run were
reviewed the same way once built. The table keeps each fault that held, how the design answers it,
and the bench or run that shows the answer. Severity is blocker (the macro cannot meet its function), major (a row
of the specification is missed) or minor (a margin or a figure of the model is at risk).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At 356.7 krad a wide, long sensor needs its gate at about 0.02 V at tt and below VSS at
       ss 0 C, so the OTA saturates and the dose swing reads about 0.41 V instead of 0.475 V.
     - blocker
     - The sensor is eight narrow, long instances (W 0.5 um, L 16 um), chosen by a sweep so that
       VSG_ZTC at ss is 1.85 V or less. The OTA must drive its output down to 0.05 V.
     - ``make sensor`` (sweep at tt, ss and ff, 0, 27 and 70 C); ``readout`` and ``sense`` at the
       slow corner.
   * - 2
     - A sense figure taken at the transistor's own gate never sees the dose source, so it reads
       316 and 475 mV at 118.9 and 356.7 krad.
     - major
     - VSG is taken at the readout gate, beyond the dose source, which lives only in the bench
       subcircuit ``irradiated_sensors``. The source is oriented so that VO falls with dose.
     - ``sense``; ``readout`` prints VO(0) - VO(356.7 krad) per sensor, expected near +475 mV;
       ``tests/test_measurements.py`` runs both decks on stand-ins with known answers.
   * - 3
     - The lowest-VSG geometry has about 2 um2 of gate, which gives a channel spread near 12 mV
       (1 sigma) against 3 mV.
     - major
     - Each sensor has 64 um2 of gate in all, along with the gate budget of case 1.
     - ``mismatch``, 30 fixed-seed samples at tt.
   * - 4
     - A weak-inversion OTA input pair needs a 55 to 80 pF Miller capacitor for the bandwidth, so
       the gate slews at 12 to 18 mV/us and the wake-up takes about 85 us, more if the capacitor
       discharges in power-down.
     - major
     - The input pair runs at I_tail/gm1 of 0.4 V or more, so Cc stays near 13 pF, and power-down
       holds the Miller capacitor near its operating voltage.
     - ``wakeup`` on every channel after 1 ms of power-down, at every corner.
   * - 5
     - With the bench IREF sink still running in power-down, its 1 uA either flows from VDD or
       drags the pin below VSS.
     - blocker
     - Power-down cuts IREF from the mirror and holds the pin at VSS with an nMOS, so the sink
       returns through VSS.
     - ``supply`` keeps the sink on in power-down and prints ``pd_na`` and ``iref_pd_mv``.
   * - 6
     - With VDD up and VCCD absent the level shifters keep a random state, so the macro may draw
       active current or bias a sensor gate.
     - major
     - ``ctrl`` forces power-down while VCCD is below about 1 V, with g5v0d10v5 devices alone and
       no static current once VCCD is up.
     - ``supply`` holds VCCD at 0 with VDD up and takes the worse of that and plain power-down as
       ``pd_na``.
   * - 7
     - A +2 kV zap against VSS with VDD floating drives VDD toward junction breakdown through the
       pad diode, and the internal node follows.
     - major
     - ``pad_pair`` has an RC-triggered nfet_g5v0d10v5 rail clamp, counted in the power-down
       budget.
     - ``hbm``, each pad against VSS and against VDD, both signs, the other rail floating behind
       1 nF; ``supply`` at the fast corner with the clamp in.
   * - 8
     - On the check channel the resistor current leaves the OTA second stage with 0.5 to 1 uA, and
       the phase margin falls to 31 degrees at trim code 6 at ff.
     - major
     - A switched copy of I_F goes into the OTA sink on the check channel, so the second stage
       runs at one current on every channel.
     - ``stability``, every channel at 0 and 356.7 krad, trim codes 4 and 7, every corner.
   * - 9
     - At the high resistor corner, 70 C and trim code 7 a 600 kohm R4 drops 2.41 V, so the OTA
       output would have to go below VSS.
     - minor
     - R4 x I_F stays under 2.25 V at trim code 7, high corner, 70 C, and the low end stays under
       1.3 V at trim code 0, low corner.
     - Resistor sizing run recorded in ``doc/sensor.rst``; the check channel at those crossings
       is still to be run.
   * - 10
     - The G switch's nMOS is fully on in the loop, and the kit gives such a device negative
       thermal noise, so ``.noise`` reads low or nan.
     - minor
     - The model adds 4kT R_on of the switch from its operating point and checks that every term
       is positive. The kit's own figure for the switch prints as not a number.
     - ``model`` bench (``noise_uvrms``); ``make model`` prints the switch term beside the kit's
       own figure.
   * - 11
     - The sequencer had no stated clock rate, dwell or sampling point. Counted for a 1 MHz
       clock and fed 10 MHz, each channel would get 12.8 us, far short of the wake-up (92 us at the slow
       corner in the first macro),
       yet ``done`` would rise and the logic bench would pass.
     - major
     - The sequencer's description states the clock range, a dwell of at least 100 us at the
       fastest clock, the moment VO is valid and the pin states at ``done``
       (``doc/sequencer.rst``).
     - The mixed-signal run checks VO at the sampling point (not built yet).

Review of the first macro and its repairs
-----------------------------------------

The first macro was reviewed at transistor level off its locked corners and between modes. Its
repairs changed the wake-up, the channel change and the force path, and that change was reviewed
again before it was built (rows 23 to 25). Every figure is from the schematic unless the row says
extracted, and names its run (``signoff sim`` or ``scripts/run_bench.py`` at the corner given, or a
scratch run where none was kept).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Channel 1 at 356.7 krad woke in 110.3 us at ss, 3.0 V, 70 C and in 163.1 us at the slow
       corner at trim code 7. Power-down held the OTA's ``first_out`` at VDD, so the small input
       error after PD fell slewed it down at 12 to 23 mV/us.
     - major
     - Each amplifier's second stage is cut from its supply in power-down and while PRE is high.
       Nothing holds ``first_out``. For 13 to 16 us after EN, a diode-connected replica of the
       output device presets ``first_out`` to the level at which the stage carries its own bias.
       The second stage joins only when EN is high and PRE is low.
     - ``wakeup``: codes 0, 4 and 7, every channel, 0 and 356.7 krad, from cold starts with
       ``first_out`` at either rail (41.5 us at the slow corner, extracted core).
       ``wakeup_crossings`` at 0 and 70 C, 3.0 and 3.6 V (83.3 us at the slow corner, 70 C,
       3.6 V, above the 60 us aim).
   * - 13
     - At ss and ff the old sensor's gate reached -0.59 V at a channel change and -0.53 V on TEST
       entry, because its parks closed 0.6 us after its switches opened.
     - moderate
     - The gate park closes in the edge that opens G, with F and S still closed. One delay step
       later F and S open and a weak source park (a switch and four L = 20 um nMOS, about 1 uA)
       lets the source down. Park drivers release over about 100 ns and the tester switches close
       over about 100 ns.
     - ``mode_changes`` on ``modes``: channel steps, TEST and PD entry and exit, at least -50 mV.
   * - 14
     - With PD high and 2 us supply ramps every source rose to 1.3 V and every gate to 1.0 V,
       because the delay stages powered up in the state that opens the parks. The VCCD fail-safe
       tripped at 0.43 V at ss.
     - major
     - Each delay stage's MIM goes to VDD and a clear input sets its parked state while VCCD is
       missing. A clamp on every source and gate (``PARK``) is held on by a MIM from the start of a
       ramp. The VCCD detector compares a 0.25 uA read-mode pull-up with a VCCD-gated nMOS and
       trips at 0.92 to 1.07 V.
     - ``supply_sequencing`` on ``sequencing``: both supply orders, 1 us and 1 ms ramps and a VDD
       dip, every sensor terminal at most 50 mV once VDD passes 1.2 V.
   * - 15
     - In the break-before-make gap the force bus rose to VDD, and closing the next switch lifted
       the parked source to 2.60 V (3.05 V at tt); each step then settled in 20 to 30 us.
     - minor
     - While no force switch is closed (FON low) the mirror output is steered into a dump of two
       diode-connected nMOS near 2 V, so the mirror keeps running and the bus keeps its charge.
     - ``modes`` prints the settling of each channel step: 15 to 31 us (schematic, all three
       corners), set by the OTA slewing the gate bus up from VSS.
   * - 16
     - At the slow corner and 356.7 krad VO was 117 mV at code 4 and 54.5 mV at code 7, with the
       buffer drivers out of saturation at code 7 and a loop gain of 45.5 dB.
     - minor
     - Not mended in the output stages. The benches now cover codes 0 and 7, so every row shows
       which codes hold: ``readout``, ``sense``, ``stability`` and ``wakeup`` run codes 0, 4 and 7.
       At ss, 3.0 V, 70 C, code 7, VO is 36 mV, below the 0.05 V of the output range.
     - ``readout``, ``sense``, ``stability``, ``wakeup`` at every locked corner;
       ``wakeup_crossings``.
   * - 17
     - The sense error with mismatch at tt, 0 krad, was 3.9 mV at 1 sigma (10 seeds), from the
       12 um2 OTA input pair and the buffer.
     - major for accuracy
     - Larger input pairs and loads: about 3.0 mV over 8 seeds. A stacked OTA load reached 1.37 mV
       but slowed the wake-up to 63 us with a 2.58 V source peak, so it was not kept. The 1 mV
       aim is not met.
     - ``raw_offset`` (stretch) on ``mismatch.offset_mv``, 30 samples, sigma.
   * - 18
     - At ff, 70 C the force current lost 1.2 to 1.6 nA to off sense and force nMOS, parks and
       tester switches.
     - minor
     - Sense nMOS narrowed from 16 to 4 um and the force and TF nMOS lengthened to 1 um: 1.39 nA
       becomes 0.58 nA (scratch operating point of the readout's blocks at ff, 3.6 V, 70 C). R(S) +
       R(TS) at ss, 1.7 V rises from 1048 to 1239 ohm, under 1.5 kohm.
     - ``sense_resistance`` on the extracted mux; the remainder goes into the model's budget.
   * - 19
     - ``ctrl`` was a 572-line flat netlist written by a script, so its sizes carried no reasons
       and its repeated units could drift apart.
     - minor
     - A hand-written hierarchical netlist: one level shifter used seven times, one delay stage,
       one channel timing block used four times, and each gate defined once. The script is gone.
     - Every macro bench.
   * - 20
     - No bench ran trim codes 0 to 3, ``hbm`` repeated its zap network eight times, the benches
       named the kit by an absolute path, the wake-up stand-in woke on a parameter, and the
       worst-picks of ``supply``, ``stability`` and ``hbm`` were untested.
     - minor
     - Codes 0 and 7 in ``readout``, ``sense`` and ``stability``; one ``zap`` subcircuit; models
       from the runner through ``$PDK_ROOT``; a stand-in that wakes on PD and one that never powers
       down, which ``wakeup`` refuses; stand-in tests in both orders and a loop with a known phase
       margin.
     - ``make test``.
   * - 21
     - ``make mismatch`` recomputed a sigma on its own seeds (2.37 mV against sign-off's 1.87 mV).
     - minor
     - ``make mismatch`` runs sign-off's own samples (200).
     - ``doc/mismatch.rst``.
   * - 22
     - Kelvin split lost in layout: the mux had one source net per channel.
     - major
     - Separate force (Fk) and sense (Kk) ports on ``kelvin_mux`` and ``readout``, joined only at
       the sensor's S port in ``alamon.spice`` and in the benches. The Kelvin slip fault is planted
       on the new ports in ``readout.spice``.
     - LVS of ``kelvin_mux`` in ``alamon_core``; ``sense_error`` fault.
   * - 23
     - First preset scheme: the bias lines were not up when a 2 us preset ended (IBN at 0.11 V
       against 0.81 V at ss, 3.0 V, 0 C, 2 us after EN), so the replica preset to zero current.
     - major
     - PRE is timed by a copy of the buffer's bias current charging a MIM, so it cannot end before
       the bias is up: 15.3 us at the slow corner, 13.3 us at the fast corner.
     - ``wakeup_cross`` prints IBN and IBP at the fall of PRE (within 0.02 mV of final).
   * - 24
     - First preset scheme: the drivers joined on EN while the OTA sink was still off, so the gate
       bus peaked at 1.5 to 2.0 V and the source reached VDD.
     - major
     - The second stage joins only when EN is high and PRE is low, and EN rises after PRE, so no
       stage joins before its preset. OUT and VO are held at VSS while PRE is high.
     - ``wakeup`` from cold starts; ``wakeup_cross`` prints the force bus peak (2.44 V at most).
   * - 25
     - First force-bus scheme: cutting the mirror's cascodes in the gap and rejoining them dumped
       about 2 pF into PC, which jumped 0.7 V, and the force current took 4 us to recover.
     - minor
     - The mirror keeps running and its output is steered into a dump. PC now moves 2.6 mV across
       a gap at the slow corner (scratch run), against an aim of 2 mV.
     - ``modes`` settling per step.
   * - 26
     - With the new ``ctrl`` Newton found no operating point of the readout in ``stability``, and
       ngspice's 10 us transient fallback ended with PRE still high, so no margin was printed.
     - major (a locked row unmeasured)
     - A nodeset on the VCCD flag was tried first and did not hold with the extracted core. Each
       operating point is now the end of a 60 us transient from power-up (``optran``), after PRE
       has timed out, and the bench checks that the loop holds the source at VREF.
     - ``stability`` at every corner.
   * - 27
     - Model: a figure printed as ``nan`` by a characterisation deck was read as a number, and the
       worst-of over the transistor comparison dropped a nan unless it came first, so a failed
       reading could still print ``vo_error_mv``.
     - minor
     - Only finite figures are accepted, and the worst-of refuses a non-finite value. The kit's
       switch noise, which always prints as not a number, is read as a comparison only.
     - ``tests/test_model.py`` (nan, -NAN, inf and text, before and after a good figure).
   * - 28
     - Model: the signs of the leakage term and of the OTA error term were checked by nothing;
       flipping either in the decks passed every test (the leakage sign moves VO by 0.56 mV on
       the check channel at ff, 70 C).
     - minor
     - Known-answer runs of the real characterisation decks on ideal stand-in blocks: a 1 Gohm
       leak reads +2.40 nA on its channel only, each gate switch reads back its resistance, and an
       OTA with a +1.5 mV offset reads +1.5 mV.
     - ``tests/test_model_decks.py`` (fails on a copy with either sign flipped).
   * - 29
     - Model: a negative noise figure passed the file check and was squared into the sum, so the
       check that every term is positive could not fire.
     - minor
     - The file check refuses any noise figure of zero or less, and the sum checks each term
       before squaring it.
     - ``tests/test_model.py`` (-4e-6 in every noise table).
   * - 30
     - Model: ``make model`` used a characterisation built from older cells without notice.
     - minor
     - The characterisation depends on the cells, the decks and the runner in the Makefile.
     - ``tests/test_model.py`` (``make -n`` after touching each source).
   * - 31
     - Model: VO below the output range (0.036 V at ss, 70 C, code 7, 356.7 krad) was printed with
       no note.
     - minor
     - ``make model`` warns when VO lies outside 0.05 to 1.6 V. The output headroom itself stays an
       open item in ``signoff/pending``.
     - ``tests/test_model.py``.
   * - 32
     - Sequencer: ``vo_valid`` was decoded from the counter by gates, so at the end of a dwell SEL
       showed the next channel about 0.07 ns before ``vo_valid`` fell, and a short false pulse
       was possible at cycle 1024 of each dwell.
     - minor
     - ``vo_valid`` comes from a flip-flop loaded with the next-state decode, and
       ``doc/sequencer.rst`` says to sample on the rising clock edge.
     - ``seq_bench`` (0 failures with the same cycle counts).
   * - 33
     - Sequencer: a reset in the middle of a run held PD high for only 0.28 us at 10 MHz, shorter
       than the weak source parks need, and no bench runs such a short power-down.
     - minor
     - PD stays high for 16 cycles after the synchronised release (1.6 us at 10 MHz).
     - ``seq_bench`` checks that PD falls on the 18th edge after release; ``seq_reset``.
   * - 34
     - Sequencer page: the flow's DRC deck was called the kit's (it is the platform's metal-only
       deck), the edge on which PD falls was miscounted, and the channel of the reset case was
       numbered from 0.
     - minor
     - ``doc/sequencer.rst`` rewritten for the three points.
     - Reading the page.
   * - 35
     - Self-test: VO was read only in the middle of each ``vo_valid`` window, so a sequencer that
       opened the window as PD fell, while VO was near 0 V, still passed (0.026 mV).
     - minor
     - VO is read at the first clock, the middle and the last clock of every window, and the worst
       of the twelve readings is held against the static run.
     - ``selftest`` at every corner; the early-window sequencer exits 1.
   * - 36
     - Self-test: nothing around the readings was checked, so the short-dwell fault (``done`` at
       431 us) and a sequencer that never powered the macro down both passed.
     - minor
     - The run requires PD high until the release with exactly one fall, 51.2 us windows 204.8 us
       apart, the first window 153.6 us after PD falls and ``done`` at 840.95 us, each within
       0.1 us, at 10 MHz.
     - ``selftest``; ``tests/test_selftest.py`` (17 broken sequences).
   * - 37
     - Self-test: at 0 krad sensors 1 to 3 read the same VO within 2 uV, so a sensor read out of
       order was seen only by the SEL pin check.
     - minor
     - Both self-test decks give the sensors 0, 118.9 and 356.7 krad. A swapped order now reads
       159 mV off.
     - ``selftest`` with the pin check removed on a swapped sequencer.
   * - 38
     - Self-test page out of date after the sequencer's held power-down, and CI's time with the
       self-test not stated.
     - minor
     - ``doc/selftest.rst`` rewritten from runs of the current tree; CI's time is in the README.
     - Reading the page; ``.ci/run`` prints its time.
   * - 39
     - Self-test: the script let through any number of d_cosim "impossible delay" warnings while
       the page spoke of one.
     - minor
     - One warning at 20 ns or earlier with a delay of 10 ns or less is accepted, and nothing more.
     - ``tests/test_selftest.py`` (two warnings, a late one, a long one).
   * - 40
     - Test-entry window (reviewed before it was built): a window made from delay stages that pass
       both edges comes late on a quick return to test mode, because the chain still holds the
       last entry. With TEST low for 1.5 us the tester switch was half on before PARK rose, and S4
       reached -65.1 mV at the fast corner (-56.6 mV at the slow corner, 3 us gap).
     - major
     - TEST falling clears the window chain and the tester switches' own delay at once, so every
       entry gets the whole window. The prototype gave -3.8 and -5.9 mV in the same cases.
     - ``modes`` now returns to TEST 1.5 us after leaving it.
   * - 41
     - Test-entry window: the clamps pull the pad down with the bus, so the first test-mode
       reading settles later (333 us against 321 us to 1 mV at slow and fast), and charge the
       tester has put on its pad is thrown away.
     - minor
     - The tester waits 400 us on the first channel, which still holds; ``doc/tester.rst`` gives
       the new time.
     - ``testmode`` prints each channel's settling.


Review of the signed-off macro
------------------------------

The signed-off macro was reviewed again with its readout aged as the sensors are, at the crossings
of the ranges, and as a new user meets its make targets. Its repairs changed the OTA's first stage,
the control of a channel change and the runs' own checks. Figures name their run: ``signoff sim
signoff/alamon.toml BENCH --corner CORNER`` with ``tid_sensors``, ``kelvin_mux`` and ``pad_pair``
extracted and the rest schematic, or ``scripts/run_bench.py`` on the schematic, each of commit
a49974f unless the row names another. The final figures of every row are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - The readout's own pFETs sit unbiased in power-down, as the sensors do, and shift with dose.
       With every one of them shifted by the sensors' law, the OTA's input stack left saturation
       under its pFET load, and ``aged`` read 5.741 mV at slow (commit f4e0df7).
     - major
     - The OTA's first stage is a folded cascode whose input drains sit a fraction of an overdrive
       under VDD whatever the threshold, with an nMOS fold mirror and an nMOS driver. The off nMOS
       on the source node (its own park and clamp, and the nMOS halves of the other switches on the
       buses) are listed with what the kit cannot model in ``doc/failures.rst``.
     - ``aged`` at every corner, row ``aged_sense_error`` (0.063 mV at slow); each run prints the
       aged threshold of four sample devices; ``tests/test_aged.py``.
   * - 43
     - ``mode_changes`` read -48.92 mV at fast against -50 mV, at G1 on the return to TEST, because
       the park driver's input edge kicked ZG1 to -0.51 V and the gate park closed late.
     - major
     - Park drivers pull down through a small switch over limiters, the G switch turns off softly,
       EN falls one step after read mode, F, S and G open in one edge, the sensor clamp opens three
       steps after PD falls, and FS rises through a four-device limiter.
     - ``modes`` at every corner: -15.0, -12.0 and -16.6 mV at tt, slow and fast, -11.2 and
       -18.9 mV on the schematic at ff and ss.
   * - 44
     - The buffer had 53.1 deg of margin at fast into its 10 pF load.
     - minor
     - Miller capacitor of 7 pF.
     - ``stability`` at every corner (68.2 deg at fast); ``char/buffer_loop.sp``.
   * - 45
     - The OTA's Miller zero lay in the right half plane at slow (Rz about 50 kohm against 1/gm2 of
       117 kohm).
     - minor
     - The folded OTA's Rz is 150 kohm against about 40 kohm of 1/gm2 at slow.
     - ``stability`` at every corner (77.3 deg at fast) and at the eight crossings
       (``doc/crossings.rst``).
   * - 46
     - At ff, 3.0 V, 70 C with high passives and code 7 the check channel did not regulate: R4 I_F
       was 2.30 V, the sense bus sat 18.2 mV off VREF and the loop gain was 28.6 dB.
     - major
     - R4's strips are 106.8 um long, so R4 I_F is 2.23 V there. The low end at code 0 with ss,
       low passives and 0 C rises to 1.35 V against the plan's 1.3 V, which stays open.
     - ``stability`` at that crossing (1.03 mV, 45.5 dB) and at all eight crossings
       (``doc/crossings.rst``); ``signoff/pending`` row ``check-resistor-low-end``.
   * - 47
     - At ss, 3.0 V, 70 C, code 7 and 356.7 krad both output stages are in triode and VO is 33 to
       36 mV.
     - minor
     - The datasheet gives, from runs, the trim codes that keep VO in range and the sense error
       within 2 mV at each corner and crossing.
     - ``make trim-table`` (``benches/trim_codes.sp``), generated ``doc/trim_codes.rst``.
   * - 48
     - The preset's boost resistor passed a current that scaled with VDD, so first_out was 140 mV
       off at 3.6 V when the preset ended and ``wakeup_crossings`` read 83.3 us.
     - minor
     - The replica takes a switched copy of the drivers' source current.
     - ``wakeup_cross`` at every corner, row ``wakeup_crossings``.
   * - 49
     - On the step from channel 4 to 1, S1 rose to 2.87 V (slow) and 3.12 V (fast) and the steps
       settled in 24 to 28 us, because the sense bus followed the parked S4 down in the gap.
     - minor
     - S opens with G, and the gate bus is preset in the gap. S1 now peaks 0.33 V (slow) and
       0.52 V (fast) above VREF. The steps settle in 19 to 34 us, against an aim of 20 us, which
       stays open with three attempts recorded.
     - ``modes`` prints each step's settling and the S1 peak; ``signoff/pending`` row
       ``channel-step-settling``.
   * - 50
     - ``sense`` at ff, 3.0 V, 70 C read 0.0355 mV, which sign-off refuses as a unit mistake.
     - major
     - ``sense`` lists ``error_mv`` under ``as_printed``.
     - ``signoff run`` at the locked corners.
   * - 51
     - ``make corner`` simulated at 5 V and printed twelve made-up figures at 200 C, ``make typical``
       was silent for 75 s, and ``make model`` took no trim code and any dose.
     - major
     - ``run_bench`` refuses a supply, VCCD or temperature outside the specification's ranges;
       decks start their figures from failing values and print them only after a finished
       transient; ``readout`` prints each VO as it is read; ``make model`` takes ``CODE=`` and
       refuses a dose past 356.7 krad.
     - ``tests/test_run_bench.py`` (bad VDD, bad TEMP, aborted transient, broken deck);
       ``tests/test_model.py``.
   * - 52
     - The pad pair's HBM bench had no diode series resistance, the pad diodes had no
       minority-carrier guard ring, and logic nodes of ``ctrl`` went 0.2 to 0.3 V below VSS.
     - minor
     - Pad diodes carry the kit's series resistance (``rs_int=111``), each has a guard ring, NAND
       stacks hold their inner nodes, latch sides are clamped, FSB's driver holds once low and
       ``read_b`` carries 32 fF.
     - ``hbm`` and ``core_pads``; DRC and LVS of ``pad_pair``; the lowest node of ``ctrl`` in
       ``modes`` with every node saved (scratch copy of the ff run of commit a49974f with that
       capacitor added, schematic) is -0.170 V, against -0.225 V without it.
   * - 53
     - CI took 1443 s on an idle machine, 1225 s of it the macro's benches, set by ``stability``
       (707 to 798 s a corner) and ``wakeup`` (609 to 650 s a corner).
     - minor
     - ``stability`` reads each operating point from the AC run that needs it and starts one
       optran, and ``wakeup`` starts from the power-down operating point with a shorter tail. The
       folded OTA, the ``aged`` bench and the model bench's longer dwells added more than that
       saved, so the aim is missed and stands in ``signoff/pending`` (row ``ci-time``).
     - ``.ci/run`` on a clean clone of commit 732a0cc: 1870 s on an idle 8-core machine, 1557 s of
       it the macro's benches; ``stability`` 843 s alone at tt.
   * - 54
     - The three layout scripts repeated their painting procedures, and the sensor wells'
       capacitance was not checked on the extracted sensors.
     - minor
     - One sourced ``layout/draw.tcl``; the wells' 597 um2 give 78 fF at VREF at tt (68 to 88 fF over
       the corners) against 82 fF source to VSS in the extraction (``doc/sensor.rst``).
     - ``duplicates``; ``make layout``.

Review of the upset channel's plan
----------------------------------

The upset channel's plan was reviewed before any of it was sized, and its first cut was built
against these rows. Figures are from the schematic and name their run: ``signoff sim
signoff/alamon_sram.toml BENCH --corner CORNER --schematic`` (``signoff/alamon.toml`` for
``supply``) on the working tree of this change.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 55
     - The same stare code at VDD 3.0 and 3.6 V. With inverter 1 on VDD its threshold, and with it
       V_OS, moves about 220 mV over the supply range, which moves Qc at a fixed code by a third.
     - major
     - Inverter 1 runs from the cell rail VC, which in stare comes from VREF through its own
       regulator. VDD reaches the cells only through the read switches.
     - ``qcrit`` prints ``vos_v`` at 3.0 and 3.6 V: the shift is 0.003 to 0.009 LSB at the five
       corners, row ``vos_supply_shift``.
   * - 56
     - A dose read during a stare. At 0.35 uA a cell the array alone would take 90 uA against the
       16 uA of the whole macro, of which the dose channel takes 12.4.
     - blocker
     - Inverter 1 is W 0.42 L 8 um on a 1.8 V cell rail, so its crowbar is a few nA a cell.
     - ``supply`` with the channel staring at code 28 and every cell in the sensitive state: 13.90
       uA at tt while a channel is read (row ``active_current``); ``stare`` prints ``stare_ua``,
       1.42 uA at tt (``.ci/run`` of commit cde4a9f).
   * - 57
     - Stare entry with the stare supply just powered: its decoupling capacitor starts at VSS and
       shares the array's charge, V0 falls below V_OS and every sensitive cell flips. A downward
       code step at 50 deg of margin undershoots by about 200 mV.
     - blocker
     - The stare supply settles into its capacitors while the read switches still hold V0 and VC
       at VDD, and only then does SR_STARE open them. Codes move one LSB at a time. The V0 stare
       switch feeds V0 through 400 kohm, so the array's charge comes down slowly enough for the
       regulator to follow.
     - ``stare`` prints ``undershoot_lsb`` (row ``stare_undershoot``); ``stare_quiet`` enters at
       code 63 and steps down to V_OS + 3 LSB of each corner with no flip at any of the five
       corners (row ``stare_quiet``).
   * - 58
     - Power-down at ff, 3.6 V, 70 C: with Mn2 and the access devices at L = 0.5 um the array leaks
       76 nA, which leaves too little of the 100 nA row for the rest.
     - major
     - Mn2 and the access devices have L = 1 um or more, and every logic device of the periphery
       and stare supply has L = 1 um.
     - ``supply`` holds the whole macro with the channel in power-down: 9.68 nA at tt and 25.6 nA
       at fast (row ``pd_current``; the fast figure from the ``.ci/run`` of commit cde4a9f with the
       core extracted); ``stare`` prints ``off_na`` (1.09 nA at fast in that run).
   * - 59
     - A 256-cell array at five corners was not timed against CI's budget.
     - major for CI
     - The array benches run in their own configuration, ``signoff/alamon_sram.toml``, beside
       ``alamon``, and each was timed at one corner before it joined CI.
     - Times in the README; ``.ci/run``.
   * - 60
     - A PD pulse in the middle of a stare with SR_STARE left high. The stare resumed as PD fell,
       onto a stare supply whose reference and regulators had just restarted, and at tt all 256
       cells flipped (``upset_count`` with gear integration). The VC regulator's output also sat
       at VSS in power-down.
     - blocker
     - The VC regulator's output is held at VDD in power-down, as the V0 regulator's is. The user
       guide (``doc/upset_channel.rst``) requires SR_STARE to fall while PD or TEST is high and to
       rise 100 us after both fall. A latch that refused the resume was tried and dropped (row 61),
       so the upset logic must do this and stands open in ``signoff/pending`` (``stare-interrupt``).
     - ``upset_count`` holds SR_STARE high for 9 us of its 10 us PD pulse, refuses any fall of V0
       before SR_STARE rises again, and counts the cells struck over Qc before and after the
       pulse (row ``upset_count_typical``, met at all five corners).
   * - 61
     - Review of the stare-arming latch (a latch set only while SR_STARE is low with the supply on,
       cleared by power-down or SR_EN low). Nothing in the planned upset logic notices a stare
       that the latch has ended, so the count comes out low by the lost exposure with no flag. It
       guards SR_EN and SR_STARE raised together only within about 1 ns of skew (upset_periphery
       alone, 10 ns edges through 1 kohm, at tt, ss, ff, sf and fs). ACTIVE is also low in TEST
       mode and falls 0.3 to 1 us after PD or TEST rises (reading of ``ctrl``).
     - major
     - The latch is dropped: in the ``supply`` bench at the fast corner it also ended the stare at
       the dose readout's channel change at 600 us, with ACTIVE and SUPPLY_ON steady, and its cause
       was not found in the time taken. The upset logic is to take PD and TEST and lower SR_STARE
       itself (``signoff/pending``, ``stare-interrupt``).
     - Scratch decks of the review under ``build/rv`` (not kept); ``supply`` at fast with and
       without the latch (``doc/failures.rst``).

Review of the hardened readout
------------------------------

The readout hardened against its own dose was reviewed for CI's time before the upset channel
joined CI. Figures name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 62
     - CI ran green in 2383 s with 265 CPU-minutes of user time, past CI's 120-minute cut-off on a
       2-core machine before the upset channel's five corners were added. ``stability`` took 61
       CPU-minutes, because each of its 24 cases took its operating point from a 60 us transient,
       and ``offset`` ran a second set of 30 mismatch samples.
     - major for CI
     - ``stability`` ties ``ctrl``'s 41 outputs through 1 kohm to their read-mode levels (2 min 3 s at
       slow, loop margin 80.0 deg, schematic), the raw offset comes from the ``mismatch`` samples'
       own runs and ``offset`` is gone, ``wakeup`` drops the three aged runs of the check channel,
       which takes no dose, and ``supply`` lets its quiet phases pass in 5 us steps.
       ``stability`` took 7 CPU-minutes in CI, but the readout's benches and faults still took
       about 171 CPU-minutes against the 130 aimed at, because the upset channel in ``supply`` and
       CI's load lengthened every run, so the aim stands open (``signoff/pending``, ``ci-time``).
     - ``.ci/run`` on a clean clone of commit cde4a9f: 3434 s, 285.6 CPU-minutes of user time.

Later findings
--------------

Faults found in the built design and its documents after the reviews above, each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 63
     - The replica word line's load was a plain 230 fF capacitor standing for 16 cells' access gates.
     - minor
     - Sixteen copies of a cell's two access devices, and 40 fF of ``c_wire_`` load.
     - ``tests/test_netlist_elements.py``; ``sram_pattern`` at five corners.
   * - 64
     - Datasheet, tester chapter: IREF source unnamed, stale test-mode settling figures, force left on
       in read mode, old raw offset.
     - minor
     - Source named, 200 us waits, stale figures withdrawn, force at 0 A before TEST falls, present
       offset.
     - Documents only; no run.
