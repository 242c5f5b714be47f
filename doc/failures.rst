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

Open: VCCD fail-safe trips late when VCCD falls slowly
------------------------------------------------------

With VDD up and VCCD falling slowly, the VCCD-presence detector in ``ctrl`` forces power-down only
when VCCD reaches 0.43 V at ss and 0.84 V at tt (1.03 V at ff), against about 1 V as required. The
detector has no static current, so its pull-up is a few pA at the slow corner. The settled states
with VCCD at 0 are correct at every corner. A detector that trips at 1 V at both ends needs a bias
current or a reference, and is still to be designed.

Open: OTA gain below 80 dB at low output
----------------------------------------

The OTA reaches 80 dB only for outputs of 0.4 V and above (43.4 dB at 0.05 V and 65.8 dB at 0.15 V
from ``char/ota_gain.sp`` at tt),
because the output sink leaves saturation near VSS. The sense error stays at 0.15 mV or less, which
is the figure the gain protects, so the first cut keeps the simple stage.
