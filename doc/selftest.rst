Self-test
=========

The self-test sequencer wakes the macro from power-down, reads each of its four channels in turn and
then raises ``done``. It runs on VCCD from your clock of 1 to 10 MHz. Its PD, TEST and SEL outputs
reach the macro's pins through sky130hd buffer cells, and you sample VO while ``vo_valid`` is high.

Operation
---------

While ``rst_n`` is low the sequencer holds PD high, so the macro stays powered down. Release
``rst_n`` once VDD and VCCD are up. The release is synchronised over two clocks and PD is then held
for 16 more, so PD falls on the 18th rising clock edge after the release. SEL then steps through 00,
01, 10 and 11 (sensors 1 to 3, then the check resistor), with a dwell of 2048 clocks on each channel.
``vo_valid`` is high in the last 512 clocks of every dwell, and you should take your VO sample inside
that window. The first dwell contains the wake-up and every later one a channel change, so VO is not
valid earlier in a dwell.

At the end of the fourth dwell ``done`` rises. PD stays low and SEL stays at 11, so the check channel
remains connected and ``vo_valid`` stays high until the next reset. TEST is held low throughout, so
the self-test never enters test mode. At 10 MHz PD falls 1.7 to 1.8 us after the release, and ``done``
rises 819.2 us after PD falls.

Wiring
------

.. list-table::
   :header-rows: 1

   * - Sequencer output
     - Driver
     - Destination
   * - ``pd``
     - ``sky130_fd_sc_hd__buf_2`` on VCCD
     - PD
   * - ``test``
     - ``sky130_fd_sc_hd__buf_2`` on VCCD
     - TEST
   * - ``sel[1]``
     - ``sky130_fd_sc_hd__buf_2`` on VCCD
     - SEL1
   * - ``sel[0]``
     - ``sky130_fd_sc_hd__buf_2`` on VCCD
     - SEL0
   * - ``vo_valid``
     - none
     - your sampler
   * - ``done``
     - none
     - your controller

TRIM[2:0], VREF and IREF are not driven by the sequencer. You set the trim code yourself (code 4 is
nominal).

Testbench
---------

The ``selftest`` bench runs the sequencer's SystemVerilog in Icarus inside ngspice, through the
``d_cosim`` model, with the macro on transistors. Run it at one corner with::

   signoff sim signoff/alamon.toml selftest --corner tt

The wrapper ``rtl/alamon_selftest.sv`` gives the sequencer one input vector (clock, ``rst_n``) and
one output vector (``pd``, ``test``, ``sel``, ``vo_valid``, ``done``), because ``d_cosim`` maps ports
in declaration order. The script ``scripts/selftest.py`` compiles it with ``iverilog`` into the run
folder, where ngspice runs, and the deck names the compiled file without a path. ngspice lowercases
the deck, so an absolute path with capitals in it would not be found. The 10 MHz clock comes from a
``d_osc`` and stays an event node, so the analog solver only sees the edges of PD, TEST and SEL.
``rst_n`` is released at 20 us, after the 2 us supply ramps. Each output passes a ``dac_bridge`` at
the VCCD level with 1 ns edges, and PD, TEST, SEL1 and SEL0 then pass a kit ``buf_2`` on VCCD and the
bench's 1 kohm into the pins. The buffer is cut from the kit's sky130hd netlist at run time. TRIM is at
code 4 from bench sources, and VO drives 10 pF with 10 Mohm. Sensors 1, 2 and 3 are set to 0, 118.9
and 356.7 krad through their dose sources. The sensors then read about 160 mV or more apart, and the
check channel at least 21 mV from sensor 1 (at slow), so a channel read out of turn shows in
``error_mv``.

Before it samples VO the bench checks the sequence at the macro's pins. Every time is taken where the
signal crosses VCCD/2.

.. list-table::
   :header-rows: 1

   * - Check
     - Required at 10 MHz
   * - PD from 2 us to the release of ``rst_n``
     - at least VCCD - 0.2 V
   * - Falls of PD
     - exactly one
   * - Rises and falls of ``vo_valid``, rises of ``done``
     - 4, 3 and 1
   * - PD fall to the first ``vo_valid`` rise
     - 153.6 +- 0.1 us
   * - Each ``vo_valid`` window (the fourth ends where ``done`` rises)
     - 51.2 +- 0.1 us
   * - Start of one window to the start of the next
     - 204.8 +- 0.1 us
   * - ``done`` rise
     - 840.95 +- 0.1 us

VO is sampled three times in each window: at its first clock edge (100 ns after ``vo_valid`` rises),
in its middle and at its last clock edge (100 ns before it ends). At every sample the bench also
checks that PD is low and that the SEL pins read that channel. A second deck, with the same doses,
holds PD and SEL on each channel from bench sources, lowers PD at 10 us and takes VO as its mean from
290 to 300 us. The figure ``error_mv`` is the worst \|VO(self-test) - VO(static)\| over the twelve
samples, and the row ``selftest_agreement`` holds it at 1.0 mV or less at every corner.

The run prints no figure, and the bench fails, when a measure fails, a window is missing, the pins do
not match the channel, a check of the sequence fails or ``d_cosim`` reports a problem. The problems
include a compiled file that cannot be opened and a port count that does not match. Any other message
from the sequencer also fails the run, except one warning of an impossible delay of at most 10 ns in
the first 20 ns, which ``d_cosim`` prints as Icarus reports the reset state of its outputs. A second
such warning fails the run.

Results
-------

The runs below were made with ``signoff sim signoff/alamon.toml selftest --corner C`` on the tree of
commit 82a199a, with tid_sensors, kelvin_mux and pad_pair extracted and mirror, ota, buffer and ctrl
as schematics. The corner slow is ss at VDD 3.0 V, VCCD 1.6 V and 0 C, and fast is ff at VDD 3.6 V,
VCCD 1.95 V and 70 C. VO is the sample furthest from the static run in each window.

.. list-table:: Self-test against the static run
   :header-rows: 1

   * - Corner
     - VO, channel 1 (V)
     - VO, channel 2 (V)
     - VO, channel 3 (V)
     - VO, channel 4 (V)
     - error_mv (mV)
     - PD fall (us)
     - ``done`` (us)
     - Wall (s)
     - CPU (s)
   * - tt
     - 0.6562709
     - 0.3402257
     - 0.1811958
     - 0.7111019
     - 0.0023
     - 21.752
     - 840.952
     - 139
     - 121
   * - slow
     - 0.5920844
     - 0.2760426
     - 0.1170379
     - 0.5710108
     - 0.0021
     - 21.752
     - 840.952
     - 125
     - 107
   * - fast
     - 0.7275011
     - 0.4114508
     - 0.2524170
     - 0.8681824
     - 0.0012
     - 21.752
     - 840.952
     - 127
     - 109

The largest difference is 2.3 uV, at the first sample of sensor 1 at tt, against the 1.0 mV of the
row. The three samples of a window differ from each other by less than 2 uV at every corner, so VO has
settled by the first clock of the window. Every check of the sequence passed at each corner. With the
release at 20.005 us, PD falls at 21.752 us, on the 18th clock edge, and the four windows start at
175.35, 380.15, 584.95 and 789.75 us.

The wall time is that of the whole ``signoff sim`` command, including about 17 s of setup. The CPU
time is that of the bench's script, from the Icarus build to the last figure, measured from outside
ngspice. The runs at slow and fast ran side by side and the one at tt ran by itself, on a machine
shared with other work. The sequenced run takes 51 to 52 s of CPU at each corner and the four static runs the
rest, so the bench adds about 6 minutes of CPU to CI over the three corners.

The same command exits with 1 at tt, with no figure, on each of these changes to the sequencer. Each
run was made on a copy of the tree of commit 82a199a.

.. list-table:: Broken sequencers at tt
   :header-rows: 1

   * - Change
     - Checks that failed
   * - Dwell counter one bit short (``tests/faults/dwell_short.patch``)
     - Every window 25.6 us, window starts 102.4 us apart, wake-up 76.8 us, ``done`` at 431.352 us
   * - ``vo_valid`` high in the first half of each dwell
     - 5 rises and 4 falls of ``vo_valid``, windows 1 to 3 of 102.4 us, the first opening as PD falls
   * - PD reset to 0
     - PD at 0 V before the release, no PD fall, ``done`` at 839.352 us

A copy in which the SEL order was changed to 00, 10, 01 and 11 and the pin check was taken out of the
deck gave ``error_mv`` of 159.03 mV at tt, so the row fails on the doses alone. With ``vo_valid``
high in the first half of each dwell and the checks of the sequence taken out of the script,
``error_mv`` was 656.26 mV at the first sample of channel 1, where VO had not yet left 0 V.

Not run
-------

The bench runs at one set of doses, trim code 4 and a 10 MHz clock only. A 1 MHz clock makes every
dwell ten times longer. It does not apply mismatch, does not cross the supply and temperature ranges beyond the
three corners, and never enters test mode. The sequencer runs as RTL with no gate delays, so its own
timing is covered by the flow's slack rows, not by this bench. A reset in the middle of a self-test,
and a VCCD ramp while the sequencer runs, were not simulated.
