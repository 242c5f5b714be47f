Readout model
=============

The model predicts VO of one reading from the blocks' own characterisation. It is written as the
equations of the forcing loop, in ``model/equations.py``, and takes every parameter from block
simulations at one corner, in ``model/characterisation.py`` and ``model/decks.py``. The loop holds
the selected sensor's source at VREF plus the OTA's input error, so the gate, and with it VO, is

.. code-block:: text

   I_S  = I_F(code, T) - I_leak(channel, T)
   V_G  = VREF + e_OTA(V_G, T) - VSG(I_S, T) - dV_dose(D) - I_S R_on(V_G, T)   (last term on channel 4 only)
   VO   = V_G + b(V_G, T)
   dV_dose(D) = 0.50 V [1 - exp(-D / 118.9 krad)]                            (sensors 1 to 3)

VSG is the sensor's own transistor with its source at VREF and its drain at VSS, and on the check
channel the drop across R4. The gate equation is solved for V_G with Brent's method, because the
OTA's error depends on its own output level.

Terms
-----

Each term below is printed by ``make model`` as its signed share of VO. The error budget is the
sum of the terms after the dose shift.

.. list-table::
   :header-rows: 1

   * - term
     - equation
     - taken from
   * - reference VREF
     - 2.4 V
     - the bench reference
   * - sensor VSG at I_F
     - -VSG(I_F, T)
     - ``tid_sensors``, VSG swept from 1.1 to 2.4 V in 1 mV steps with the source at VREF, each
       channel's current interpolated (PCHIP) at I_F
   * - dose shift
     - -dV_dose(D)
     - the bench's dose model
   * - force current lost to leakage
     - VSG(I_F) - VSG(I_F - I_leak)
     - ``kelvin_mux`` with ``pad_pair`` in read mode, force bus and selected source both at VREF, so
       the two sources deliver exactly what the switches, parks and pads leak
   * - OTA systematic offset
     - e_OTA(0.8 V)
     - ``ota`` held at each output level by a DC-only servo, inverting minus non-inverting input
   * - loop finite gain
     - integral of 1/A_OTA(V) from V_G to 0.8 V
     - the same servo, AC gain at 0.1 Hz at each level
   * - check-channel gate switch drop
     - -I_S R_on(V_G)
     - ``kelvin_mux``, switch resistance from +-20 nA through the closed gate switch
   * - buffer systematic offset
     - b(V_G) = VO - V_G
     - ``buffer`` as a follower into 10 pF and 10 Mohm, one operating point a level

I_F(code) is the mirror's output at every trim code into 2.4035 V, with the bench's 1 uA IREF
through 100 Mohm. The OTA's and buffer's bias currents in their decks are the mirror's own bias
outputs at code 4, and on the check channel the OTA sinks I_F and its sink copy takes the mirror's
copy current. At the lowest servo targets (0.03 and 0.05 V) the OTA cannot sink I_F on the check
channel, so levels where its gain is below 20 dB are left out of the interpolation.

Every block is characterised at 0, 27 and 70 C. Between those temperatures each parameter is the
quadratic through the three values (the leakage through the logarithms of its values), so a
characterised temperature returns its own figure.

Noise
-----

The noise from 0.1 Hz to 1 kHz is the power sum of five terms, each from ``.noise`` integrated
over that band at the corner:

.. list-table::
   :header-rows: 1

   * - term
     - how it reaches VO
     - taken from
   * - sensor 1/f and thermal (R4 thermal on channel 4)
     - gate-referred, directly
     - each channel as a source follower fed I_F, input-referred to its gate
   * - mirror current through 1/gm (through R4 on channel 4)
     - current noise times dVSG/dI
     - the mirror's output current noise at the trim code, times the slope of the VSG curve
   * - OTA input pair
     - input-referred, directly
     - the OTA servo at 0.1, 0.3, 0.8 and 1.4 V, interpolated in power
   * - buffer input pair
     - output noise of the follower
     - the buffer at the same levels
   * - gate switch
     - 4kT R_on
     - the switch resistance at V_G

The kit gives the fully-on nfet_g5v0d10v5 of the gate switch negative thermal noise, so ``.noise``
of that switch returns a number that is not one (the model bench prints it beside 4kT R_on). The
switch term is therefore 4kT R_on from its operating point. A noise figure of zero or less would
pass once squared, so the model stops if any term is not positive, and a characterisation file with
a noise figure of zero or less is refused when it is read. Every noise deck runs on the Sparse
solver (``.option sparse``), because KLU breaks ``.noise``. The sensor noise is characterised at I_F
of code 4, and other codes keep that figure.

Running it
----------

.. code-block:: text

   make model CHANNEL=1 DOSE=118.9 TEMP=70 [CORNER=tt]

prints the predicted VO, every term above and the noise. It reads
``build/model/characterisation_CORNER.json`` and builds that file first from the schematics of
``tid_sensors``, ``kelvin_mux``, ``pad_pair``, ``mirror``, ``ota`` and ``buffer``, with the kit's
models added the way ``scripts/run_bench.py`` adds them (corners tt, ss and ff at their own supply).
The file is built again whenever one of those six cells, ``model/decks.py``,
``model/characterisation.py`` or ``scripts/run_bench.py`` is newer than it. Building it takes about
20 s. Every figure a deck prints must be a finite number, so a deck that prints ``nan`` or text
stops the build. The kit's switch noise is the exception, because it is printed for comparison only
and is not a number (see Noise).

A channel other than 1 to 4, a negative or non-numeric dose, or a temperature outside 0 to 70 C
stops with a message and a non-zero exit, and so does a characterisation file that is missing, not
JSON or incomplete. A predicted VO outside the output range of 0.05 to 1.6 V is printed with a
warning line below it. For example, ``python3 -m model.predict --corner ss --channel 1 --dose 356.7
--temp 70 --code 7`` gives VO = 0.036440 V and the warning, from the schematic characterisation at
ss.

The model bench, ``signoff sim signoff/alamon.toml model --corner tt``, characterises the same
blocks from sign-off's netlist of the corner (``tid_sensors``, ``kelvin_mux`` and ``pad_pair``
extracted, the rest schematic), and in the same run simulates the whole readout with the sensors
and the bench's dose sources. The transistor run wakes on channel 1 and steps through the four
channels at trim code 4, 120 us on channel 1 after the wake-up, then 100 us on channel 1 and 80 us
on each of the others, long enough for a channel step of up to 34 us to settle within 50 uV. The
dose sources step while channel 4 is read, when every sensor is parked, so one run covers two doses (a second
run covers 356.7 krad). VO is averaged over the last 6 us of each dwell, and the bench fails if VO
still moved more than 50 uV over the 10 us before, unless that drift is under 1 % of the worst
difference, which it then cannot change. It prints ``vo_error_mv``, the worst
``|VO(model) - VO(transistors)|`` over the four channels and 0, 118.9 and 356.7 krad, and
``noise_uvrms``, the noisiest channel at 0 krad. It fails when a simulation fails or a figure is
missing or not a finite number. At most two ngspice runs go at once, one thread each.

The decks themselves are checked in ``tests/test_model_decks.py`` on ideal stand-ins of
``kelvin_mux``, ``pad_pair`` and ``ota`` (``tests/cases/standin_model_blocks.spice``), each with a
known answer:

.. list-table::
   :header-rows: 1

   * - stand-in
     - figure that must come back
   * - 1 Gohm from source 1 to VSS
     - leakage +2.40 nA on channel 1 and none on channels 2 to 4
   * - gate switches of 400, 500, 600 and 700 ohm
     - the switch resistance of each channel
   * - OTA with +1.5 mV offset and a gain of 10^4
     - OTA systematic offset +1.5 mV, and a gain of 80 dB at every level

A swapped sign in the leakage, OTA error or gate drop measure fails these tests. They run in about
2 s and need no kit models.

The model bench's results
-------------------------

These are from the ``.ci/run`` of commit 732a0cc (``signoff run``, drawn blocks extracted, mirror,
OTA, buffer and ``ctrl`` schematic). The time is the bench's own, under the load of the other runs.

.. list-table::
   :header-rows: 1

   * - corner
     - vo_error_mv (limit 2, tt)
     - noise_uvrms (stretch, limit 100)
     - bench time
   * - tt
     - 0.0242
     - 77.34
     - 144 s
   * - slow
     - 0.0230
     - 83.31
     - 150 s
   * - fast
     - 0.0275
     - 71.78
     - 156 s

The noisiest channel is the check channel at every corner, where the mirror's current noise flows
through R4 (about 700 kohm). On the sensors the total at tt is about 42 uVrms, of which the folded
OTA's input stage gives 35 uVrms and the mirror's current through 1/gm of the sensor 20 uVrms.

The budget of the example reading, channel 1 at 118.9 krad and 70 C, from ``make model CHANNEL=1
DOSE=118.9 TEMP=70`` at tt on the schematic characterisation:

.. list-table::
   :header-rows: 1

   * - term
     - mV
   * - reference VREF
     - 2400.0000
   * - sensor VSG at I_F (2.5508 uA)
     - -1742.8083
   * - dose shift
     - -316.0603
   * - force current lost to leakage (0.210 nA)
     - +0.0396
   * - OTA systematic offset
     - +0.0924
   * - loop finite gain (99.1 dB at 0.341 V)
     - +0.0028
   * - check-channel gate switch drop
     - 0
   * - buffer systematic offset
     - +0.0026
   * - VO
     - 341.2688
   * - noise, 0.1 Hz to 1 kHz (uVrms): sensor 6.62, mirror 20.24, OTA 34.63, buffer 8.64, switch 0.11
     - total 41.56 uVrms

Records
-------

The records below are from the model alone, by ``make model-dose``, ``make model-temp`` and ``make
model-trim`` at tt on the schematic characterisation (the same file as the budget above). None is
run in CI.

VO against dose at 27 C and trim code 4 (V); channel 4 has no dose source:

.. list-table::
   :header-rows: 1

   * - dose (krad)
     - sensors 1 to 3
     - channel 4
   * - 0
     - 0.656322
     - 0.759846
   * - 25
     - 0.561509
     - 0.759846
   * - 50
     - 0.484676
     - 0.759846
   * - 75
     - 0.422412
     - 0.759846
   * - 100
     - 0.371956
     - 0.759846
   * - 125
     - 0.331067
     - 0.759846
   * - 150
     - 0.297932
     - 0.759846
   * - 175
     - 0.271081
     - 0.759846
   * - 200
     - 0.249321
     - 0.759846
   * - 225
     - 0.231688
     - 0.759846
   * - 250
     - 0.217399
     - 0.759846
   * - 275
     - 0.205819
     - 0.759846
   * - 300
     - 0.196435
     - 0.759846
   * - 325
     - 0.188831
     - 0.759846
   * - 350
     - 0.182669
     - 0.759846
   * - 356.7
     - 0.181226
     - 0.759846

VO against temperature at trim code 4 (V), every second row of the record. The sensors sit at their ZTC current, so sensor 1 moves
2.1 mV over the range and is flattest near 40 C, while R4 moves with its own temperature
coefficient:

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - sensor 1, 0 krad
     - sensor 1, 118.9 krad
     - channel 4
     - noise, sensor 1 (uVrms)
   * - 0
     - 0.658188
     - 0.342132
     - 0.781287
     - 30.35
   * - 10
     - 0.657274
     - 0.341217
     - 0.773685
     - 33.41
   * - 20
     - 0.656622
     - 0.340566
     - 0.765684
     - 35.85
   * - 30
     - 0.656232
     - 0.340177
     - 0.757284
     - 37.79
   * - 40
     - 0.656107
     - 0.340051
     - 0.748487
     - 39.30
   * - 50
     - 0.656245
     - 0.340189
     - 0.739295
     - 40.44
   * - 60
     - 0.656649
     - 0.340594
     - 0.729715
     - 41.23
   * - 70
     - 0.657323
     - 0.341269
     - 0.719759
     - 41.69

VO against trim code at 27 C (V). Each code step adds 5 % of the nominal force current:

.. list-table::
   :header-rows: 1

   * - code
     - I_F (uA)
     - sensor 1, 0 krad
     - sensor 1, 356.7 krad
     - channel 4
   * - 0
     - 2.0395
     - 0.748825
     - 0.273725
     - 1.087859
   * - 1
     - 2.1669
     - 0.724779
     - 0.249680
     - 1.005853
   * - 2
     - 2.2944
     - 0.701382
     - 0.226283
     - 0.923853
   * - 3
     - 2.4219
     - 0.678577
     - 0.203479
     - 0.841846
   * - 4
     - 2.5493
     - 0.656322
     - 0.181226
     - 0.759846
   * - 5
     - 2.6768
     - 0.634573
     - 0.159480
     - 0.677839
   * - 6
     - 2.8043
     - 0.613300
     - 0.138209
     - 0.595839
   * - 7
     - 2.9317
     - 0.592468
     - 0.117382
     - 0.513838

Planted fault
-------------

``tests/faults/source_park_slip.patch`` drives each channel's source park from FSB itself instead
of its inverse in ``ctrl``, so the weak park is on while its own channel is read. Each block's
characterisation drives the parks as read mode should, so the model does not see it, and the dose
rows do not either, because the dose shift of a sensor does not depend on its current. The
transistor readout does. The model bench with the patch applied (``signoff sim signoff/alamon.toml
model --corner tt`` on a patched copy of commit 86de3b5) read VO 237 mV high on the sensors and
772 mV high on the check channel, whose VO still moved 390 uV over the last 10 us of its dwell.
That drift is 0.05 % of the difference, so the bench prints ``vo_error_mv`` and the row
``model_agreement`` fails.

Limits of the model
-------------------

- The sense switch's drop from leakage (about 1 kohm times under 1 nA) is left out.
- The OTA's and buffer's random offsets are not in the model. They are common to every channel
  and are calibrated by the tester, and the ``mismatch`` bench prints them as ``offset_mv``.
- ``make model`` characterises the schematics, so its leakage (no extracted junctions) reads a
  little lower than the model bench's: 0.040 mV against 0.053 mV at 70 C on sensor 1.
- The transistor readout runs at trim code 4 and at the corner's own temperature only. The records
  at other codes and temperatures are the model's.
