Self-test sequencer
===================

The sequencer wakes the macro, reads each of its four channels in turn and then raises ``done``. It
is synchronous logic in sky130hd cells on VCCD, written in SystemVerilog
(``rtl/alamon_sequencer.sv``), and it runs from a clock of 1 to 10 MHz. Its outputs drive the PD,
TEST and SEL pins of ``ctrl``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - clock, 1 to 10 MHz
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously
   * - ``pd``
     - out
     - power-down of the macro, high in reset
   * - ``test``
     - out
     - test mode, always low
   * - ``sel[1:0]``
     - out
     - channel: 00, 01 and 10 are sensors 1 to 3, 11 is the check resistor
   * - ``vo_valid``
     - out
     - high while VO of the selected channel is settled and can be sampled
   * - ``done``
     - out
     - high once all four channels have been read

Operation
---------

The release of ``rst_n`` passes a two-stage synchroniser, and PD then stays high for 16 more
cycles, so PD falls on the 18th rising clock edge after a release that falls between edges. The
hold gives the sensor parks at least 1.6 us of power-down at 10 MHz even when a reset interrupts a
run, which is longer than the weak source park needs to let a source down. SEL then stays at 00 for
a dwell of exactly 2048 clock cycles, counted from the edge that lowers PD, and steps to 01, 10 and
11 with the same dwell. ``vo_valid`` is high in the last 512 cycles of each dwell. The first dwell
contains the wake-up from power-down and every later one a channel change, so VO is not valid
earlier in a dwell.

``vo_valid`` comes from a flip-flop, like every other output but TEST, so it changes on the same
clock edge as SEL and never glitches. Sample VO and SEL on a rising clock edge while ``vo_valid`` is
high. Note that at the end of a dwell SEL and ``vo_valid`` change on the same edge, so a capture
triggered by a SEL change belongs to the next dwell.

The edge that ends the fourth dwell raises ``done``. From then on the sequencer holds PD low, TEST
low, SEL at 11 and ``vo_valid`` high, so the check channel stays connected and its VO stays valid
until the next reset.

.. list-table:: Timing
   :header-rows: 1

   * - Quantity
     - 10 MHz
     - 1 MHz
   * - Dwell per channel (2048 cycles)
     - 204.8 us
     - 2.048 ms
   * - ``vo_valid`` rises after the start of a dwell (1536 cycles)
     - 153.6 us
     - 1.536 ms
   * - Release of ``rst_n`` to ``done`` (18 + 4 x 2048 cycles)
     - about 821.0 us
     - about 8.210 ms

At 10 MHz VO gets 153.6 us to settle in every dwell, against the specification's wake-up limit of
100 us.

Reset
-----

Asserting ``rst_n`` puts every output in its reset state at once, with no clock edge needed: PD
high, SEL 00, TEST, ``vo_valid`` and ``done`` low. Its release passes a two-stage synchroniser, so
you can release it at any time relative to the clock, and the sequence then starts again from the
top. A reset after ``done`` clears ``done``.

Verification
------------

``make seq`` runs the testbench and the reset test in Icarus. Sign-off runs them as the command
benches ``seq_bench`` and ``seq_reset``, and ``make flow`` (the bench ``seq_flow``) takes the RTL
through the stock OpenROAD flow.

The testbench (``benches/seq_bench.sv``) drives the RTL into a behavioural model of the macro
(``benches/alamon_model.sv``). The model's VO reaches the selected channel's level a fixed time
after PD falls and a fixed time after every channel change. Both times are 100 us, the
specification's wake-up limit, because the specification sets no separate limit for a channel
change. The bench counts a failure if either is given shorter. It runs the whole sequence at 10 MHz
from power-up, again at 10 MHz with a reset in the second dwell (SEL 01), and at 1 MHz. In every run it
checks the cycle on which PD falls, each dwell's length, the SEL order, ``vo_valid`` in every cycle,
a settled VO of the right channel in every cycle with ``vo_valid`` high, the outputs at ``done`` and
for more than one further dwell after it, and the outputs 1 ns after each asynchronous assertion of
reset. It prints ``failures = N`` at its end.

The reset test (``benches/seq_reset.sv``) holds reset from time 0 with the clock running at 10 MHz,
releases it between clock edges, asserts and releases it again mid-sequence and runs on to ``done``.
It samples every output 1 ps after each clock edge and at every output change from 1 ps after time
0, prints ``unknown_outputs = N`` and exits with an error on any X or Z.

``tests/test_logic_benches.py`` checks that both benches count what they should: a model that
settles after 160 us, 153.7 us or 50 us gives the failure count worked out by hand, a first dwell
one cycle short gives 8 failures, a flip-flop without its reset is caught by the reset test, an output held at Z is unknown in every sample, and a missing or
broken RTL file stops both benches without a figure.

Flow
----

``flow/run.sh`` runs the stock OpenROAD flow on sky130hd with ``flow/config.mk`` and
``flow/alamon_sequencer.sdc`` in ``build/flow``, then the flow platform's KLayout DRC deck
(``sky130hd.lydrc``), which checks the metal layers and the grid but not the front-end layers. The clock is
10 MHz, the fastest of the range, with a 5% derate on every cell and wire. The flow repairs timing at
two kit corners that bound VCCD of 1.6 to 1.95 V and 0 to 70 C: ss at 1.60 V and 100 C, and ff at
1.95 V and -40 C. ``flow/corner_slack.tcl`` then times the routed design with its extracted
parasitics at each corner alone, and at ss -40 C and ff 100 C as well, because at 1.6 V the block's
setup slack came out lower cold than hot. ``violations`` adds the detailed router's final count,
antenna violations, the KLayout DRC count and the slew, capacitance and fanout violations over all
four corners. A missing or unreadable report stops the script without a figure.

Results
-------

.. list-table:: ``signoff sim signoff/alamon.toml seq_bench``, ``seq_reset`` and ``seq_flow`` on the tree of commit f13b9cd
   :header-rows: 1

   * - Figure
     - Value
     - Made from
   * - ``seq_bench.failures``
     - 0
     - RTL in Icarus
   * - ``seq_reset.unknown_outputs``
     - 0 of 17845 samples
     - RTL in Icarus
   * - ``seq_flow.violations``
     - 0
     - routed layout
   * - ``seq_flow.setup_slack_ns``
     - 76.938 ns (ss, 1.60 V, -40 C)
     - routed layout, extracted parasitics
   * - ``seq_flow.hold_slack_ns``
     - 0.109 ns (ff, 1.95 V, -40 C)
     - routed layout, extracted parasitics

.. list-table:: Worst slack of each corner in the same ``seq_flow`` run (ns)
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
   * - ss, 1.60 V, 100 C
     - 77.274
     - 0.587
   * - ss, 1.60 V, -40 C
     - 76.938
     - 0.606
   * - ff, 1.95 V, -40 C
     - 78.722
     - 0.109
   * - ff, 1.95 V, 100 C
     - 78.712
     - 0.122

The routed block has 932 um2 of cells at 27 % utilisation, and the flow took about 2 min of wall
time on two threads. The planted fault ``tests/faults/dwell_short.patch`` declares the dwell counter
one bit short, so each dwell lasts 1024 cycles and ``vo_valid`` opens 76.8 us into it, before the
macro has woken. The testbench then gave ``failures = 5895`` (RTL in Icarus, the same tree with the
patch applied by hand).
