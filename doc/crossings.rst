Crossings of the ranges
=======================

The locked corners pair slow transistors with cold, low supply and fast transistors with hot, high
supply. The macro must also work where the ranges cross, so each block's shortest bench was run
once at eight crossings: ss and ff at 3.0 V, 70 C and at 3.6 V, 0 C with the resistors and
capacitors at the opposite corner (low with ss, high with ff), and sf and fs at the same two
supply and temperature points with nominal passives. Every figure below is from one run of
``make crossings`` (``scripts/crossings.py``) on the schematic of commit e94d463, seed 1, with
VCCD at 1.6 V for 3.0 V and 1.95 V for 3.6 V. You can repeat a single case with
``scripts/run_bench.py DECK --corner ss --vdd 3.0 --temp 70 --vccd 1.6 --rescap low``.

The stability bench is not in that run, because one run takes about 15 minutes. It was run by
itself at three of the crossings, listed below.

.. list-table:: Figures at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - ``offset`` error (mV)
     - ``testmode`` ATB error (mV)
     - ``wakeup_cross`` settle (us)
     - ``supply`` active (uA) / PD (nA)
     - ``modes`` lowest (mV) / worst step (us)
     - ``sequencing`` peak (mV)
     - ``hbm`` peak (V)
   * - ss, 3.0 V, 70 C, low
     - -0.001
     - 0.271
     - 62.0
     - 12.33 / 4.08
     - -26.6 / 31.6
     - 3.6
     - 4.965
   * - ss, 3.6 V, 0 C, low
     - -0.005
     - 0.246
     - 39.7
     - 12.44 / 1.20
     - -32.4 / 25.1
     - **109.0**
     - 4.768
   * - ff, 3.0 V, 70 C, high
     - 0.004
     - 0.301
     - 39.9
     - 12.32 / 9.75
     - -27.6 / 24.7
     - 2.8
     - 4.751
   * - ff, 3.6 V, 0 C, high
     - -0.001
     - 0.256
     - 33.9
     - 12.45 / 1.26
     - -37.2 / 21.3
     - 3.1
     - 4.578
   * - sf, 3.0 V, 70 C
     - 0.004
     - 0.275
     - 69.2
     - 12.34 / 16.59
     - -25.3 / 32.4
     - 3.1
     - 4.873
   * - sf, 3.6 V, 0 C
     - -0.003
     - 0.250
     - 49.1
     - 12.43 / 1.31
     - -35.0 / 25.6
     - 12.0
     - 4.707
   * - fs, 3.0 V, 70 C
     - 0.001
     - 0.247
     - 37.4
     - 12.34 / 2.93
     - -28.7 / 26.4
     - 3.7
     - 4.865
   * - fs, 3.6 V, 0 C
     - -0.004
     - 0.226
     - 32.0
     - 12.45 / 1.19
     - -35.0 / 22.1
     - 8.2
     - 4.676

The ``offset`` figures carry no mismatch, so they show the systematic sense error of one channel at
0 krad. ``wakeup_cross`` runs channel 1 at 356.7 krad and trim code 7 from both cold starts, the
worst case of ``wakeup``.

Results
-------

Every block works at every crossing, and every row holds but one. ``supply_sequencing`` missed at
ss, 3.6 V, 0 C with low passives: with VCCD first and a 1 us VDD ramp to 3.6 V, a sensor terminal
coupled up to 1.0 V before VDD reached 1.2 V, and the clamps had brought it only to 109 mV when
VDD passed 1.2 V (limit 50 mV). The same case gave 12.0 mV at sf and 3.6 V. With the 1.6 pF MIM
on PARK (``doc/failures.rst``) the ss case reads 9.53 mV (``scripts/run_bench.py
benches/sequencing.sp --corner ss --vdd 3.6 --temp 0 --vccd 1.95 --rescap low``, schematic, on the
tree of commit b0a7e29).

.. list-table:: ``stability`` at three crossings (``scripts/run_bench.py``, schematic, tree of commit b0a7e29)
   :header-rows: 1

   * - Crossing
     - Loop margin (deg)
     - Buffer margin (deg)
   * - ff, 3.6 V, 0 C, high
     - 65.9
     - 70.7
   * - ss, 3.0 V, 70 C, low
     - 63.3
     - 51.7
   * - ff, 3.0 V, 70 C, high
     - no figure (67.3 on every case that held)
     - 66.2

The other five crossings of the stability bench were not run. At ff, 3.0 V, 70 C with high
passives the bench printed no loop margin, because two of its 24 operating points did not hold
the loop: on the check channel at trim code 7 (both doses) the sense bus sat 18.2 mV from VREF and
the loop gain was only 28.6 dB. R4 is at its high corner there, so I_F R4 leaves the gate bus near
VSS, where the OTA's output sink leaves saturation (the open items output-headroom and
ota-gain-low-output in ``signoff/pending``). Every other case held with at least 67.3 deg, and the
buffer's margin was 66.2 deg or more.

The wake-up is slowest at sf, 3.0 V, 70 C (69.2 us) and at ss, 3.0 V, 70 C (62.0 us), where VO at
code 7 and 356.7 krad sits below 0.05 V. Both are inside 100 us and above the 60 us aim. The
``wakeup_crossings`` row of the project keeps channel 1, 356.7 krad, code 7 at 0 and 70 C and at 3.0
and 3.6 V at each locked corner. The power-down current is highest at sf, 3.0 V, 70 C (16.6 nA),
against 100 nA.
