Self-test
=========

The self-test sequencer wakes the macro from power-down, reads each of its four channels in turn and
then raises ``done``. It runs on VCCD from your clock of 1 to 10 MHz. Its PD, TEST and SEL outputs
reach the macro's pins through sky130hd buffer cells, and you sample VO while ``vo_valid`` is high.

Operation
---------

While ``rst_n`` is low the sequencer holds PD high, so the macro stays powered down. Release
``rst_n`` once VDD and VCCD are up. PD falls on the third clock edge after the release, and SEL then
steps through 00, 01, 10 and 11 (sensors 1 to 3, then the check resistor), with a dwell of 2048
clocks on each channel. ``vo_valid`` is high in the last 512 clocks of every dwell, and you should
take your VO sample inside that window. The first dwell contains the wake-up and every later one a
channel change, so VO is not valid earlier in a dwell.

At the end of the fourth dwell ``done`` rises. PD stays low and SEL stays at 11, so the check channel
remains connected and ``vo_valid`` stays high until the next reset. TEST is held low throughout, so
the self-test never enters test mode. At 10 MHz the self-test takes 819.2 us from PD falling to
``done``.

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
folder and writes the absolute path of the compiled file into the deck. The 10 MHz clock comes from a
``d_osc`` and stays an event node, so the analog solver only sees the edges of PD, TEST and SEL.
``rst_n`` is released at 20 us, after the 2 us supply ramps. Each output passes a ``dac_bridge`` at
the VCCD level with 1 ns edges, and PD, TEST, SEL1 and SEL0 then pass a kit ``buf_2`` on VCCD and the
bench's 1 kohm into the pins. The buffer is cut from the kit's sky130hd netlist at run time. TRIM is at
code 4 from bench sources, the dose is 0, and VO drives 10 pF with 10 Mohm.

VO is sampled in the middle of each ``vo_valid`` window, 256 clocks after ``vo_valid`` rises. The
fourth window ends where ``done`` rises. At each sample the bench also checks that PD is low and that
the SEL pins read that channel. A second deck holds PD and SEL on each channel from bench sources,
lowers PD at 10 us and takes VO as its mean from 290 to 300 us. The figure ``error_mv`` is the worst
\|VO(self-test) - VO(static)\| over the four channels, and the row ``selftest_agreement`` holds it at
1.0 mV or less at every corner.

The run prints no figure, and the bench fails, when a measure fails, a window is missing, the pins do
not match the channel, ``done`` never rises, or ``d_cosim`` reports a problem. The problems include a
compiled file that cannot be opened and a port count that does not match. Any other message from the
sequencer also fails the run, except the one warning of an impossible delay in the first microsecond,
which ``d_cosim`` prints as Icarus reports the reset state of its outputs.

Results
-------

.. list-table:: ``signoff sim signoff/alamon.toml selftest`` at each corner on the tree of commit 4e4f771, with tid_sensors, kelvin_mux and pad_pair extracted and the other blocks as schematics
   :header-rows: 1

   * - Corner
     - VO, channel 1 (V)
     - VO, channel 2 (V)
     - VO, channel 3 (V)
     - VO, channel 4 (V)
     - error_mv (mV)
     - ``done`` (us)
     - Wall (s)
     - CPU (s)
   * - tt
     - 0.6563
     - 0.6563
     - 0.6563
     - 0.7111
     - 0.0017
     - 839.45
     - 169
     - 150
   * - slow
     - 0.5921
     - 0.5921
     - 0.5921
     - 0.5710
     - 0.0014
     - 839.45
     - 180
     - 158
   * - fast
     - 0.7275
     - 0.7275
     - 0.7275
     - 0.8682
     - 0.0010
     - 839.45
     - 144
     - 121

The largest difference is 1.7 uV, on sensor 3 at tt, against the 1.0 mV of the row. By the middle of
the window the channel changes and the buffered edges have left less than 2 uV in VO. ``done`` rises
at 839.45 us, about 20 us of reset, three clocks of release and 8192 clocks of dwell.

The wall time is that of the whole ``signoff sim`` command, including about 20 s of extraction and
setup. The CPU time is that of the bench's script, from the Icarus build to the last figure, measured
from outside ngspice. The runs at tt and slow shared the machine with each other, and the run at fast
ran alone. The sequenced run takes 54 to 65 s of CPU at each corner and the four static runs the rest,
so the bench adds about 7 minutes of CPU to CI over the three corners, run side by side with the other
benches.

Not run
-------

The bench runs at 0 krad, trim code 4 and a 10 MHz clock only. A 1 MHz clock makes every dwell ten
times longer. It does not apply mismatch, does not cross the supply and temperature ranges beyond the
three corners, and never enters test mode. The sequencer runs as RTL with no gate delays, so its own
timing is covered by the flow's slack rows, not by this bench. A reset in the middle of a self-test,
and a VCCD ramp while the sequencer runs, were not simulated.
