Crossings of the ranges
=======================

The locked corners pair slow transistors with cold, low supply and fast transistors with hot, high
supply. The macro must also work where the ranges cross, so each block's shortest bench is run
once at eight crossings: ss and ff at 3.0 V, 70 C and at 3.6 V, 0 C with the resistors and
capacitors at the opposite corner (low with ss, high with ff), and sf and fs at the same two
supply and temperature points with nominal passives. Every figure below is from one run of
``make crossings`` (``scripts/crossings.py``, every bench including ``stability``) on the schematic
of commit e2694d1, seed 1, with VCCD at 1.6 V for 3.0 V and 1.95 V for 3.6 V. That tree lacks only
the 32 fF capacitor on ``read_b`` in ``ctrl``, which moved ``modes`` at ff by 0.35 mV. You can
repeat a single case with ``scripts/run_bench.py DECK --corner ss --vdd 3.0 --temp 70 --vccd 1.6
--rescap low``.

.. list-table:: Figures at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - offset error (mV)
     - ``testmode`` ATB error (mV)
     - ``wakeup_cross`` settle (us)
     - ``supply`` active (uA) / PD (nA)
     - ``modes`` lowest (mV) / worst step (us)
     - ``sequencing`` peak (mV)
     - ``hbm`` peak (V)
     - ``stability`` loop / buffer margin (deg)
   * - ss, 3.0 V, 70 C, low
     - -0.089
     - 0.448
     - 35.7
     - 12.40 / 4.35
     - -15.4 / 34.5
     - 2.0
     - 4.998
     - 77.6 / 66.4
   * - ss, 3.6 V, 0 C, low
     - -0.050
     - 0.249
     - 38.3
     - 12.34 / 1.51
     - -19.6 / 29.5
     - 10.2
     - 4.811
     - 77.1 / 70.5
   * - ff, 3.0 V, 70 C, high
     - -0.109
     - 0.253
     - 51.5
     - 12.50 / 10.02
     - -9.5 / 32.2
     - 2.0
     - 4.785
     - 81.6 / 80.0
   * - ff, 3.6 V, 0 C, high
     - -0.037
     - 0.233
     - 46.0
     - 12.48 / 1.57
     - -13.0 / 28.3
     - 10.2
     - 4.619
     - 81.6 / 85.4
   * - sf, 3.0 V, 70 C, nominal
     - -0.162
     - 0.312
     - 35.9
     - 12.54 / 16.83
     - -17.1 / 36.8
     - 2.1
     - 4.900
     - 79.6 / 73.6
   * - sf, 3.6 V, 0 C, nominal
     - -0.033
     - 0.298
     - 40.8
     - 12.51 / 1.65
     - -23.4 / 32.0
     - 9.3
     - 4.740
     - 79.4 / 78.3
   * - fs, 3.0 V, 70 C, nominal
     - -0.090
     - 0.253
     - 46.8
     - 12.36 / 3.20
     - -9.3 / 31.4
     - 2.1
     - 4.886
     - 79.5 / 73.4
   * - fs, 3.6 V, 0 C, nominal
     - -0.055
     - 0.251
     - 41.7
     - 12.30 / 1.51
     - -12.0 / 28.8
     - 10.2
     - 4.701
     - 79.0 / 78.1


The offset figures carry no mismatch, so they show the systematic sense error of one channel at
0 krad. They were printed by the ``offset`` bench of that commit, which has since been folded into
``mismatch``: run without samples, ``mismatch`` prints the same error as ``offset_mv``.
``wakeup_cross`` runs channel 1 at 356.7 krad and trim code 7 from both cold starts, the worst case
of ``wakeup``. ``stability`` gives the worst loop margin over every channel, dose and trim code it
runs, and prints none if any of its operating points fails to hold the loop.

Results
-------

Every block works at every crossing and every row of the specification holds. The loop keeps
77 deg of margin or more and the buffer 66 deg or more. The check channel holds its loop at ff,
3.0 V, 70 C with high passives at every trim code, which the earlier R4 did not (the stability
bench then printed no margin there, with the sense bus 18.2 mV from VREF at code 7; see
``doc/failures.rst``).

The wake-up is slowest at ff, 3.0 V, 70 C (51.5 us), inside the plan's wake-up budget of 75 us and the 100 us limit. The
``wakeup_crossings`` row of the project keeps channel 1, 356.7 krad, code 7 at 0 and 70 C and at 3.0
and 3.6 V at each locked corner. ``modes`` keeps every sensor terminal above -23.4 mV, and its
worst channel step settles in up to 36.8 us (sf, 3.0 V, 70 C), against an aim of 20 us that stands
open in ``signoff/pending``. The power-down current is highest at sf, 3.0 V, 70 C (16.8 nA),
against 100 nA. Which trim codes keep VO inside its range at each crossing is in
``doc/trim_codes.rst``.

Upset channel
-------------

The upset channel's own corners already include sf at 3.0 V, 0 C and fs at 3.6 V, 70 C. Its
crossings put each skewed corner at the other supply and temperature end: sf at 3.6 V, 70 C and fs
at 3.0 V, 0 C, with VCCD at 1.95 and 1.6 V. The array and periphery hold no resistor or capacitor
of the kit, so the passives crossings concern the stare supply alone. Each figure is from one
``signoff sim signoff/alamon_sram.toml BENCH --corner CORNER --at vdd=V --at temp=T --at vccd=W
--schematic`` of the working tree that became commit 1e3f8b9, with ``qcrit`` as amended after it
(the cell's state held through the operating point, and the array's measured rail capacitance).

.. list-table:: Upset channel at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - ``sram_pattern`` bit errors
     - ``qcrit`` Qc at code 28 (fC)
     - ``qcrit`` V_OS (V)
     - ``stare_quiet`` code / flips
   * - sf, 3.6 V, 70 C
     - 0
     - 29
     - 0.732
     - 21 / 0
   * - fs, 3.0 V, 0 C
     - 0
     - 38
     - 0.870
     - 27 / 0

Both crossings write and read the checkerboard without error, and no cell flips through a stare
entered at code 63 and stepped down to V_OS + 3 LSB. V_OS spans 0.72 V (sf, 3.0 V, 0 C) to 0.87 V
(fs at either end) over the corners and crossings, so the code that keeps a given margin above
V_OS moves by six codes with the process. A fixed code 28 (1.0 V) stays 130 mV above V_OS
everywhere.

The stare supply's own bench, ``stare``, was not run at the crossings. It takes 5 to 12 minutes a
corner and its operating point does not converge at sf, so it stands open in ``signoff/pending``,
and the passives crossings of the stare supply (ss with low and ff with high resistors and
capacitors) are not covered yet.
