Sensor choice
=============

Each dose sensor is a thick-oxide pFET (pfet_g5v0d10v5) with its n-well on its source and its drain
at VSS, read at its zero-temperature-coefficient (ZTC) current. The sensor is built from eight
repeated instances of W = 0.5 um and L = 16 um, 64 um2 of gate in all.

The choice comes from ``make sensor``, which sweeps VSG of one instance of each candidate with the
source at 2.4 V, at 0, 27 and 70 C, at tt, ss and ff, and takes the ZTC point where the 0 C and
70 C curves cross. The figures below are from that run, on the schematic.

.. list-table::
   :header-rows: 1

   * - W x L (um)
     - VSG_ZTC tt (V)
     - VSG_ZTC ss (V)
     - VSG_ZTC ff (V)
     - I_ZTC tt, 64 um2 or more (uA)
   * - 0.42 x 20
     - 1.730
     - 1.757
     - 1.698
     - 1.72 (8 instances)
   * - 0.5 x 16
     - 1.739
     - 1.765
     - 1.707
     - 2.52 (8 instances)
   * - 0.75 x 16
     - 1.756
     - 1.793
     - 1.720
     - 2.77 (6 instances)
   * - 1 x 16
     - 1.763
     - 1.802
     - 1.724
     - 2.47 (4 instances)
   * - 5 x 8
     - 1.903
     - 1.945
     - 1.862
     - 15.2 (2 instances)

The chosen sensor has I_ZTC of 2.52 uA at tt, 2.28 uA at ss and 2.74 uA at ff, inside the 2 to
3 uA window, and VSG_ZTC of 1.765 V at ss, inside the 1.85 V gate budget. The wide device is shown
for comparison: its VSG_ZTC of 1.945 V at ss leaves no gate room at 356.7 krad. The 0.42 um
device has the lowest VSG but too little current for 64 um2.

Force current and check resistor
--------------------------------

The nominal force current is 2.5 uA, the I_ZTC of the chosen sensor at tt, and the trim spans
2.0 uA (code 0) to 2.875 uA (code 7). The gate sits at 2.4 - VSG - 0.475 V at 356.7 krad, about
0.16 V at ss and 0 C.

R4 is six res_high_po segments of W = 0.35 um and L = 106.8 um in series. ``make sensor`` also runs
``char/check_resistor.sp`` on the cell at two crossings (operating point, on the schematic). The
poly CD corner moves with the transistor corner and changes the narrow strip's width, so R4 is
highest with ff transistors and lowest with ss transistors. The table gives every bounding case,
each run with ``scripts/run_bench.py char/check_resistor.sp --corner P --vdd V --temp T --rescap R``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - R4 (kohm)
     - Figure
     - Limit
   * - tt, nominal passives, 27 C
     - 643
     - R4 x 2.5 uA = 1.61 V
     -
   * - ff, high passives, 70 C
     - 776
     - R4 x 2.875 uA (code 7) = 2.23 V
     - under 2.25 V
   * - ss, high passives, 70 C (``make sensor``)
     - 725
     - R4 x 2.875 uA (code 7) = 2.09 V
     - under 2.25 V
   * - ff, low passives, 0 C (``make sensor``)
     - 560
     - OTA output at code 0 = 1.28 V
     - under 1.3 V
   * - ss, low passives, 0 C
     - 524
     - OTA output at code 0 = 1.35 V
     - under 1.3 V, missed

The ratio of the highest to the lowest R4 is 1.48 for a 0.35 um strip, against the 1.42 that
the two limits leave, so no length of this strip meets both at every crossing. The length is
chosen for the ff cases, because the high end is the one that stops the loop: with 110 um strips
R4 reached 799 kohm at ff, high passives and 70 C, and at code 7 the check channel's gate bus sat
near VSS, with the sense bus 18.2 mV from VREF and 28.6 dB of loop gain. With 106.8 um strips the
same case holds the sense bus within 1.0 mV of VREF with 45.5 dB of loop gain and the gate bus at
0.13 V (stability bench cut to the check channel at code 7, schematic). At ss, low passives and
0 C the code 0 output of 1.35 V stays inside the 1.6 V output range. A 1.41 um strip would bring
the ratio to 1.41, inside the window, at about 17 times the area of R4.

Well capacitance
----------------

Each sensor's n-well is its source, so the well's junction to the substrate loads the source node.
Neither the schematic nor Magic's extraction carries it: Magic extracts wiring capacitance only,
and a capacitor in the schematic would have no drawn device to match in LVS. Each sensor has two
wells of 298.6 um2 and 69.3 um of edge (597 um2 and 139 um in all, read from the drawn layout). With
the kit's n-well junction (0.09 fF/um2 and 0.58 fF/um at zero bias), that is 78 fF with the source
at VREF at tt (68 fF at ff, 88 fF at ss) and 134 fF at zero bias, from an AC run of the kit's
n-well diode model. The extracted source node already carries 82 fF to VSS and 58 fF to its own gate,
so the well adds about half again to it, which moves the source-node pole well above the loop's
crossover and is left out of the benches.
