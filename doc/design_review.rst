Design review
=============

The macro's architecture was reviewed before any circuit was sized, by working concrete cases
through it at the worst corner, and again after the first macro was built and after each change to
its architecture. The table keeps each fault that held, how the design answers it, and the bench or
run that shows the answer. Severity is blocker (the macro cannot meet its function), major (a row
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
       is positive.
     - ``model`` (not built yet).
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
