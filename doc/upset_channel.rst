Upset channel
=============

The upset channel counts single-event upsets in a 16 x 16 SRAM whose critical charge you set with
the stare supply V0. Each cell is a six-transistor latch on g5v0d10v5 devices with one deliberate
asymmetry. Inverter 1 runs from the cell rail VC and senses the node B. Inverter 2 drives B, and its
pMOS (Mp2) takes its source from V0. A ``diode_pw2nd_05v5`` collection diode of 64 um2 on B collects
the charge of a particle strike. In the sensitive state B is high and A is low. A strike pulls B
down, and the cell flips if B crosses inverter 1's threshold before Mp2 restores it. The lower V0,
the weaker Mp2 and the smaller the critical charge Qc. A flipped cell has A high, which turns Mp2
off, so it stays flipped when V0 returns to VDD and is counted when the array is read.

Outside a stare, read switches hold V0 and VC at VDD, and the array is an ordinary memory. In a stare,
V0 comes from a 6-bit string DAC on VREF through its own regulator, V0 = VREF (12 + code)/96 (0.3 V
at code 0 to 1.875 V at code 63, 25 mV a code at VREF = 2.4 V), and VC from a tap at VREF 72/96
(1.8 V). Both follow VREF through a follower of their own, so the dose channel's VREF carries no
current, and neither moves with VDD.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 56

   * - Port
     - Dir
     - Level
     - Function
   * - SR_EN
     - in
     - VCCD logic
     - powers the periphery and the stare supply; PD = 1 overrides it
   * - SR_CLK
     - in
     - VCCD logic
     - access clock, 1 to 10 MHz, one access a period
   * - SR_ADDR[3:0], SR_DIN[15:0], SR_WE, SR_RE
     - in
     - VCCD logic
     - word address, write data and the write and read strobes, latched as SR_CLK rises
   * - SR_STARE
     - in
     - VCCD logic
     - high: V0 and VC from the stare supply; low: both at VDD; PD = 1 overrides it
   * - SR_CODE[5:0]
     - in
     - VCCD logic
     - stare level of V0
   * - SR_DOUT[15:0]
     - out
     - VCCD logic
     - read data, valid before SR_CLK falls and held until the next read
   * - SR_VSS
     - supply
     -
     - the channel's own return to the VSS pad, kept out of the sensors' drain return

Bit k of a word is the B node of cell k, so the sensitive state is 0xFFFF and a flipped cell reads
as a 0.

Accesses
--------

Set SR_ADDR, SR_DIN, SR_WE and SR_RE at least 10 ns before SR_CLK rises and hold them 10 ns after.
While SR_CLK is low the bit lines precharge to VDD. While it is high, a cycle with SR_WE latched
writes SR_DIN into the addressed word and a cycle with SR_RE latched reads it. The word phase starts
only once the precharge is sensed off, and the next precharge only once a replica word line is
sensed low, so the two never overlap at any corner. Word lines stay low in power-down, while VCCD is
missing and during a stare, whatever the inputs do.

Stare cycle
-----------

#. With SR_STARE low, write 0xFFFF into all 16 words.
#. Set SR_CODE to the code you want to stare at and raise SR_EN. The stare supply powers up and
   settles into its decoupling capacitors while the read switches still hold V0 and VC at VDD. Wait
   at least 100 us.
#. Raise SR_STARE. The read switches open before the stare switches close, and the array's charge
   at VDD shares onto capacitors that already sit at their levels, so V0 and VC reach their levels
   from above.
#. To change the code during a stare, step it one LSB at a time and wait at least 5 us between
   steps. A larger step undershoots, and any dip of V0 below a cell's flip level V_OS flips that
   cell for good.
#. Hold the stare for as long as you want to count. The dose channel can be read meanwhile.
#. Lower SR_STARE. V0 and VC return to VDD through the read switches. Wait 10 us.
#. Read all 16 words and count the zeros. These are the cells upset during the stare.
#. Write 0xFFFF again before the next stare.

PD = 1 during a stare returns V0 and VC to VDD through the read switches and keeps every cell's
state, and so does TEST = 1, which also disables the dose readout. The stare supply restarts when
PD or TEST falls, so you must lower SR_STARE while PD or TEST is high and raise it again only
100 us after both have fallen. If SR_STARE is still high when they fall, the stare resumes at once
onto regulators that have not settled, and every cell in the sensitive state can flip. For the
same reason SR_STARE must rise 100 us after SR_EN, never with it.

Choosing the code
-----------------

A code must leave V0 above V_OS with some margin, or cells flip with no strike. V_OS is about 0.79 V
at tt, 0.72 V at sf and 0.87 V at fs (``qcrit``, schematic, one cell with its array loads), and its
spread from cell to cell is 4.3 mV at 1 sigma (``vos_spread``, 30 mismatch samples at tt). The
lowest safe code is therefore about V_OS + 3 LSB, code 21 to 26 depending on the corner, and
``stare_quiet`` shows no flip there at any corner after a stare entered at code 63 and stepped down
one LSB at a time. Because VC is regulated, V_OS moves less than 0.01 LSB between VDD 3.0 and 3.6 V.

The critical charge at code 28 (V0 = 1.0 V) is 22 to 39 fC over the five corners of ``alamon_sram``
(``qcrit``), and it rises steeply with the code: 70 to 93 fC at code 36 (1.2 V).
