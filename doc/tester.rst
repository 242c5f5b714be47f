Production test
===============

A production tester reaches every channel of alamon through the two protected pads ATB_FORCE and
ATB_SENSE, and reads the buffered gate voltage on VO. The test has two parts. In test mode the
tester forces its own current into the selected sensor and reads the sensor's source directly, so
each sensor is screened without the macro's loop. In read mode the macro reads itself, and the
tester stores each channel's VO at 0 krad as its calibration and picks the trim code at which the
sensors read without a temperature coefficient.

Every figure below names its run. Runs marked "extracted" simulated the drawn core (``tid_sensors``,
``kelvin_mux``, ``pad_pair``) from its extraction with ``ctrl``, the mirror, the OTA and the buffer
from their schematics. Runs marked "model" are ``make model`` and the model records of
``doc/model.rst``.

Tester set-up
-------------

The tester's force channel is a current source of 2.5 uA with 100 Mohm and 100 pF to ground on
ATB_FORCE. Its sense channel reads ATB_SENSE into 10 Mohm and 100 pF. These are the loads of the
``testmode`` bench, and every time and limit below holds for them. A sense channel with a higher
input resistance draws less current from the sensor and only lowers the error.

Part of the forced current never reaches the sensor. The sense channel takes V/10 Mohm and the force
channel's own 100 Mohm takes V/100 Mohm, so at 1.7 V the sensor carries 2.5 uA less 0.187 uA. You
must use this corrected current wherever a current enters a calculation, for example in R4 below.

Test mode
---------

Set PD = 0 and TEST = 1, and step SEL through 00, 01, 10 and 11. In test mode the mirror, the OTA and
the buffer are off, VO is not valid, and the selected channel is joined to the pads as a diode: its
gate is parked at VSS, and its source is joined to ATB_FORCE and, on a separate path, to ATB_SENSE.

#. Enter test mode and select channel 1. Start forcing 2.5 uA.
#. Wait 400 us, then read ATB_SENSE. Both tester capacitors start empty, and the sensor clamps hold
   the pad at VSS for the first few microseconds of test mode, so the first reading settles within
   1 mV in 333 us at the worst corner.
#. Select channels 2 and 3 in turn, wait 200 us after each step, as the ``testmode`` bench does,
   and read ATB_SENSE. While the channel changes no force switch is closed, but the tester keeps
   forcing into its 100 pF, so the new channel starts high and relaxes slowly: 50 us after the
   step the reading is still more than 1 mV from its final value.
#. Select channel 4 (R4), wait 600 us and read ATB_SENSE. The check resistor of about 0.66 Mohm with
   the tester's 100 pF is the slowest node, and after 600 us its reading is still more than 1 mV
   from its final value. The R4 screen below keeps 40 mV of margin, which covers this.
#. Set the force channel to 0 A, then leave test mode with TEST = 0, before the read-mode steps. A
   current forced into ATB_FORCE in read mode lifts the pad above VDD and reaches the force bus,
   which moves VO.

.. list-table:: Test-mode readings at 2.5 uA forced, 0 krad (``signoff sim signoff/alamon.toml testmode``, extracted)
   :header-rows: 1

   * - Corner
     - Sensors 1 to 3 (V)
     - R4 (V)
     - ATB_SENSE error (mV)
     - First channel (us)
   * - tt, 3.3 V, 27 C
     - 1.7050
     - 1.5494
     - 0.272
     - 332
   * - slow, 3.0 V, 0 C
     - 1.7725
     - 1.6743
     - 0.320
     - 333
   * - fast, 3.6 V, 70 C
     - 1.6314
     - 1.4089
     - 0.246
     - 332

The first channel's time is from the start of test mode to the last moment ATB_SENSE is more than
1 mV from the reading that ends the channel's 400 us window. The ATB_SENSE error is the difference
between the pad and the sensor's own source, which sign-off holds within 1 mV at every corner. The
table is from runs made before R4's strips were shortened to 106.8 um. The ``.ci/run`` of commit 732a0cc reads R4 at
1.630 V at the slow corner, and its worst ATB_SENSE error is 0.336 mV (slow).

Screen a die against these limits:

.. list-table::
   :header-rows: 1

   * - Reading
     - Pass
     - Reason
   * - Sensors 1 to 3
     - 1.60 to 1.80 V
     - the corner readings above with 30 mV of margin
   * - Difference between any two sensors
     - within 10 mV
     - four times the 2.3 mV sigma of the channel spread (``make mismatch``)
   * - R4
     - 1.18 to 1.85 V
     - R4 of 524 to 776 kohm over every crossing of corner, passives and temperature (sensor
       chapter, check resistor) at the corrected 2.33 uA, with 40 mV of margin

Read mode
---------

Set TEST = 0 and TRIM to the chosen code (4 until the trim search is done), lower PD and step SEL
as in test mode. The macro forces its own I_F into the selected channel and VO follows the
sensor's gate. The self-test sequencer of ``doc/sequencer.rst`` makes exactly this sequence.

#. Lower PD with channel 1 selected, wait 150 us, then read VO, averaging for 10 us. The wake-up
   from power-down took 41.5 us at the slowest locked corner (``wakeup`` row of sign-off, extracted)
   and 83.3 us at the worst crossing of supply and temperature (``wakeup_crossings``).
#. Step SEL through 01, 10 and 11, wait 150 us after each step and read VO. A channel step settles
   in 15 to 32 us on the schematic, well inside the wait.
#. The output noise is 23 to 25 uVrms from 0.1 Hz to 1 kHz on a sensor channel (model, tt), so a
   10 us average is well below the 1 mV that the readings are held to.

.. list-table:: VO in read mode at trim code 4, 0 krad (``readout`` bench of sign-off, extracted)
   :header-rows: 1

   * - Corner
     - Sensors 1 to 3 (V)
     - Channel 4 (V)
     - VO change from 0 to 356.7 krad (mV)
   * - tt, 3.3 V, 27 C
     - 0.6563
     - 0.7111
     - 475.1
   * - slow, 3.0 V, 0 C
     - 0.5921
     - 0.5710
     - 475.1
   * - fast, 3.6 V, 70 C
     - 0.7275
     - 0.8682
     - 475.1

Calibration of each channel
---------------------------

The readings before calibration carry the OTA's and buffer's offsets (4.61 mV sigma at tt over
sign-off's 30 mismatch samples, the ``raw_offset`` row, extracted, ``.ci/run`` of commit cde4a9f)
and the sensors' own mismatch (2.3 mV sigma between two sensors). Both are fixed for a die, so you
remove them by storing, for each sensor k, its VO_k(0) at 0 krad and at the test temperature. A later reading VO_k(D) gives the dose from the bench's dose
law:

.. code-block:: text

   dV = VO_k(0) - VO_k(D)
   D  = -118.9 krad x ln(1 - dV / 0.50 V)

Store VO_4 as well. Together with the test-mode reading of R4 it gives the mirror's own force
current, I_F = (VREF - VO_4) / R4, with R4 taken from test mode at the corrected current. At tt
this is 1.689 V over 665 kohm, or 2.54 uA, against 2.548 uA from the model.

Trim search for the ZTC code
----------------------------

The trim sets I_F from about 2.04 uA (code 0) to 2.93 uA (code 7) in steps of 0.127 uA. The
sensor's ZTC current moves with process (2.28 uA at ss, 2.52 uA at tt and 2.74 uA at ff, from
``make sensor``), so each die takes the code at which VO of sensor 1 does not move with
temperature. The search needs two test insertions at different temperatures, for example 0 and
70 C:

#. At each temperature, in read mode on sensor 1, step TRIM through the codes and read VO after
   each step. Wait 150 us after a trim step, as after a channel step.
#. For each code take the difference VO(hot) - VO(cold). Choose the code with the smallest
   magnitude. The difference falls by about 3.4 mV per code from 0 to 70 C, so interpolating
   between the two codes either side of zero gives the ZTC current to about a tenth of a code.
#. Write the chosen code into the die's trim and take the read-mode calibration at that code.

.. list-table:: VO of sensor 1 at 0 krad against trim code, tt (``make model-trim`` and ``model.predict``, model)
   :header-rows: 1

   * - Code
     - I_F (uA)
     - VO at 0 C (V)
     - VO at 70 C (V)
     - Change (mV)
   * - 0
     - 2.039
     - 0.74486
     - 0.75845
     - +13.59
   * - 1
     - 2.166
     - 0.72232
     - 0.73214
     - +9.82
   * - 2
     - 2.294
     - 0.70038
     - 0.70654
     - +6.16
   * - 3
     - 2.421
     - 0.67901
     - 0.68159
     - +2.58
   * - 4
     - 2.548
     - 0.65814
     - 0.65723
     - -0.91
   * - 5
     - 2.676
     - 0.63776
     - 0.63344
     - -4.32
   * - 6
     - 2.803
     - 0.61782
     - 0.61015
     - -7.66
   * - 7
     - 2.931
     - 0.59829
     - 0.58736
     - -10.93

At tt the search picks code 4, whose VO moves by 0.91 mV from 0 to 70 C.

Showing the procedure
---------------------

``make testmode`` runs the test-mode steps above on the schematic at one corner (``CORNER``,
``VDD`` and ``TEMP`` as for ``make corner``). It prints each channel's ATB_SENSE reading and its
settling time, and ends with the worst ATB_SENSE error. ``make corner`` runs the read-mode steps
on all four channels, and ``make model CHANNEL=1 DOSE=0 TEMP=70`` with ``make model-trim`` gives the
model's part of the trim search.
