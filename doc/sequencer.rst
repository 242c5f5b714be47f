Self-test sequencer
===================

The sequencer is not built yet. This page fixes the timing that its design must keep, so that the
logic bench, the flow and the mixed-signal run can be written against it.

The sequencer runs on VCCD from a clock of 1 to 10 MHz. It lowers PD, then steps SEL through 00,
01, 10 and 11, and holds each channel for a dwell of 2048 clock cycles. That is 204.8 us at 10 MHz
and 2.048 ms at 1 MHz, so every dwell is at least twice the 100 us wake-up limit of the
specification at the fastest clock.

VO of a channel is valid in the last quarter of its dwell, and you should sample it there. The
first dwell includes the wake-up from power-down, and every later one includes the channel change,
so VO is not valid earlier in a dwell.

When ``done`` rises, the sequencer keeps PD low and SEL at 11, so the check channel stays
connected and its VO stays valid until the sequencer is reset. TEST stays low throughout.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Clock frequency
     - 1 to 10 MHz
   * - Dwell per channel
     - 2048 cycles, at least 204.8 us
   * - VO valid
     - last 512 cycles of each dwell
   * - Pins at ``done``
     - PD = 0, TEST = 0, SEL = 11, check channel read
