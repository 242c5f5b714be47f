* upset count
.param vdd=3.3 vccd=1.8
.include ../cells/upset_array.spice
.include ../cells/upset_periphery.spice
.include ../cells/stare_supply.spice

* channel, wired as upset_channel
xperiphery vdd vccd 0 active enable clock write read stare address0 address1 address2 address3
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ code0 code1 code2 code3 code4 code5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ supply_on supply_on_b stare_on stare_on_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b
+ upset_periphery
xarray vc v0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 upset_array
xsupply vdd 0 vref supply_on supply_on_b stare_on stare_on_b c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b
+ v0 vc stare_supply

* supplies and reference
vdd vdd 0 pwl(0 0 200n {vdd})
vccd vccd 0 pwl(0 0 100n 0 300n {vccd})
vref_source vref_source 0 2.4
rvref vref_source vref 1k
cvref vref 0 10p

* controls, VCCD logic except ACTIVE, each through 1 kohm
* ACTIVE and SR_EN rise after the supplies; SR_STARE at 110 us, once the stare supply has had
* 100 us to settle. ACTIVE is low from 180 to 190 us, and power-down must override SR_STARE,
* still high, until it falls at 189 us, before ACTIVE returns: a stare resumed onto a stare
* supply that has just restarted flips every cell. SR_STARE rises again at 300 us, after the
* supply has settled again, and falls for good at 370 us.
v_active active_source 0 pwl(0 0 400n 0 410n {vdd} 180u {vdd} 180.01u 0 190u 0 190.01u {vdd})
r_active active_source active 1k
v_enable enable_source 0 pwl(0 0 450n 0 460n {vccd})
r_enable enable_source enable 1k
v_stare stare_source 0 pwl(0 0 110u 0 110.01u {vccd} 189u {vccd} 189.01u 0 300u 0 300.01u {vccd} 370u {vccd}
+ 370.01u 0)
r_stare stare_source stare 1k

* code 28
v_code_high code_high_source 0 pwl(0 0 450n 0 460n {vccd})
v_code_low code_low_source 0 0
r_code0 code_low_source code0 1k
r_code1 code_low_source code1 1k
r_code2 code_high_source code2 1k
r_code3 code_high_source code3 1k
r_code4 code_high_source code4 1k
r_code5 code_low_source code5 1k

* accesses
* One access per 100 ns cycle: words 0 to 15 written with 0xFFFF from 600 ns, read from 380 us.
* Each cycle starts as SR_CLK falls, and the inputs change with it; SR_CLK rises 50 ns later.
v_write write_source 0 pwl(0 0 600n 0 610n {vccd} 2200n {vccd} 2210n 0)
r_write write_source write 1k
v_read read_source 0 pwl(0 0 380u 0 380.01u {vccd} 381.6u {vccd} 381.61u 0)
r_read read_source read 1k
v_data data_source 0 pwl(0 0 600n 0 610n {vccd})
r_data0 data_source data0 1k
r_data1 data_source data1 1k
r_data2 data_source data2 1k
r_data3 data_source data3 1k
r_data4 data_source data4 1k
r_data5 data_source data5 1k
r_data6 data_source data6 1k
r_data7 data_source data7 1k
r_data8 data_source data8 1k
r_data9 data_source data9 1k
r_data10 data_source data10 1k
r_data11 data_source data11 1k
r_data12 data_source data12 1k
r_data13 data_source data13 1k
r_data14 data_source data14 1k
r_data15 data_source data15 1k
v_clock clock_source 0 pwl(0 0 650n 0 660n {vccd} 700n {vccd} 710n 0 750n 0 760n {vccd} 800n {vccd}
+ 810n 0 850n 0 860n {vccd} 900n {vccd} 910n 0 950n 0 960n {vccd} 1000n {vccd} 1010n 0 1050n 0 1060n
+ {vccd} 1100n {vccd} 1110n 0 1150n 0 1160n {vccd} 1200n {vccd} 1210n 0 1250n 0 1260n {vccd} 1300n
+ {vccd} 1310n 0 1350n 0 1360n {vccd} 1400n {vccd} 1410n 0 1450n 0 1460n {vccd} 1500n {vccd} 1510n 0
+ 1550n 0 1560n {vccd} 1600n {vccd} 1610n 0 1650n 0 1660n {vccd} 1700n {vccd} 1710n 0 1750n 0 1760n
+ {vccd} 1800n {vccd} 1810n 0 1850n 0 1860n {vccd} 1900n {vccd} 1910n 0 1950n 0 1960n {vccd} 2000n
+ {vccd} 2010n 0 2050n 0 2060n {vccd} 2100n {vccd} 2110n 0 2150n 0 2160n {vccd} 2200n {vccd} 2210n 0
+ 380.05u 0 380.06u {vccd} 380.1u {vccd} 380.11u 0 380.15u 0 380.16u {vccd} 380.2u {vccd} 380.21u 0
+ 380.25u 0 380.26u {vccd} 380.3u {vccd} 380.31u 0 380.35u 0 380.36u {vccd} 380.4u {vccd} 380.41u 0
+ 380.45u 0 380.46u {vccd} 380.5u {vccd} 380.51u 0 380.55u 0 380.56u {vccd} 380.6u {vccd} 380.61u 0
+ 380.65u 0 380.66u {vccd} 380.7u {vccd} 380.71u 0 380.75u 0 380.76u {vccd} 380.8u {vccd} 380.81u 0
+ 380.85u 0 380.86u {vccd} 380.9u {vccd} 380.91u 0 380.95u 0 380.96u {vccd} 381u {vccd} 381.01u 0
+ 381.05u 0 381.06u {vccd} 381.1u {vccd} 381.11u 0 381.15u 0 381.16u {vccd} 381.2u {vccd} 381.21u 0
+ 381.25u 0 381.26u {vccd} 381.3u {vccd} 381.31u 0 381.35u 0 381.36u {vccd} 381.4u {vccd} 381.41u 0
+ 381.45u 0 381.46u {vccd} 381.5u {vccd} 381.51u 0 381.55u 0 381.56u {vccd} 381.6u {vccd} 381.61u 0)
r_clock clock_source clock 1k
v_address0 address0_source 0 pwl(0 0 700n 0 710n {vccd} 800n {vccd} 810n 0 900n 0 910n {vccd} 1000n
+ {vccd} 1010n 0 1100n 0 1110n {vccd} 1200n {vccd} 1210n 0 1300n 0 1310n {vccd} 1400n {vccd} 1410n 0
+ 1500n 0 1510n {vccd} 1600n {vccd} 1610n 0 1700n 0 1710n {vccd} 1800n {vccd} 1810n 0 1900n 0 1910n
+ {vccd} 2000n {vccd} 2010n 0 2100n 0 2110n {vccd} 2200n {vccd} 2210n 0 380.1u 0 380.11u {vccd}
+ 380.2u {vccd} 380.21u 0 380.3u 0 380.31u {vccd} 380.4u {vccd} 380.41u 0 380.5u 0 380.51u {vccd}
+ 380.6u {vccd} 380.61u 0 380.7u 0 380.71u {vccd} 380.8u {vccd} 380.81u 0 380.9u 0 380.91u {vccd}
+ 381u {vccd} 381.01u 0 381.1u 0 381.11u {vccd} 381.2u {vccd} 381.21u 0 381.3u 0 381.31u {vccd}
+ 381.4u {vccd} 381.41u 0 381.5u 0 381.51u {vccd} 381.6u {vccd} 381.61u 0)
r_address0 address0_source address0 1k
v_address1 address1_source 0 pwl(0 0 800n 0 810n {vccd} 1000n {vccd} 1010n 0 1200n 0 1210n {vccd}
+ 1400n {vccd} 1410n 0 1600n 0 1610n {vccd} 1800n {vccd} 1810n 0 2000n 0 2010n {vccd} 2200n {vccd}
+ 2210n 0 380.2u 0 380.21u {vccd} 380.4u {vccd} 380.41u 0 380.6u 0 380.61u {vccd} 380.8u {vccd}
+ 380.81u 0 381u 0 381.01u {vccd} 381.2u {vccd} 381.21u 0 381.4u 0 381.41u {vccd} 381.6u {vccd}
+ 381.61u 0)
r_address1 address1_source address1 1k
v_address2 address2_source 0 pwl(0 0 1000n 0 1010n {vccd} 1400n {vccd} 1410n 0 1800n 0 1810n {vccd}
+ 2200n {vccd} 2210n 0 380.4u 0 380.41u {vccd} 380.8u {vccd} 380.81u 0 381.2u 0 381.21u {vccd}
+ 381.6u {vccd} 381.61u 0)
r_address2 address2_source address2 1k
v_address3 address3_source 0 pwl(0 0 1400n 0 1410n {vccd} 2200n {vccd} 2210n 0 380.8u 0 380.81u
+ {vccd} 381.6u {vccd} 381.61u 0)
r_address3 address3_source address3 1k

* SR_DOUT loads
c_dout0 dout0 0 20f
c_dout1 dout1 0 20f
c_dout2 dout2 0 20f
c_dout3 dout3 0 20f
c_dout4 dout4 0 20f
c_dout5 dout5 0 20f
c_dout6 dout6 0 20f
c_dout7 dout7 0 20f
c_dout8 dout8 0 20f
c_dout9 dout9 0 20f
c_dout10 dout10 0 20f
c_dout11 dout11 0 20f
c_dout12 dout12 0 20f
c_dout13 dout13 0 20f
c_dout14 dout14 0 20f
c_dout15 dout15 0 20f

* strikes
* Each is a 1:19 triangle of 200 ps on a cell's B node, two under and two over the critical charge
* before the power-down and two of each after it, every cell in its own word and bit.
* Q_UNDER is half the lowest and Q_OVER twice the highest Qc at code 28 of qcrit's five corners:
* 22 fC at sf and 39 fC at fs, against 32 at tt, 29 at slow and 35 at fast.
.param q_under=11f q_over=78f
.param peak_under={2*q_under/200p} peak_over={2*q_over/200p}
i_strike_w1b3 xarray.xword1.xbit3.b 0 pwl(0 0 170u 0 170.00001u {peak_under} 170.0002u 0)
i_strike_w3b5 xarray.xword3.xbit5.b 0 pwl(0 0 172u 0 172.00001u {peak_over} 172.0002u 0)
i_strike_w6b12 xarray.xword6.xbit12.b 0 pwl(0 0 174u 0 174.00001u {peak_under} 174.0002u 0)
i_strike_w9b0 xarray.xword9.xbit0.b 0 pwl(0 0 176u 0 176.00001u {peak_over} 176.0002u 0)
i_strike_w12b7 xarray.xword12.xbit7.b 0 pwl(0 0 360u 0 360.00001u {peak_under} 360.0002u 0)
i_strike_w4b10 xarray.xword4.xbit10.b 0 pwl(0 0 362u 0 362.00001u {peak_over} 362.0002u 0)
i_strike_w15b14 xarray.xword15.xbit14.b 0 pwl(0 0 364u 0 364.00001u {peak_under} 364.0002u 0)
i_strike_w13b2 xarray.xword13.xbit2.b 0 pwl(0 0 366u 0 366.00001u {peak_over} 366.0002u 0)

* The strike's 10 ps rise is shorter than the default least breakpoint spacing at a 1 us step.
* Gear steps: trapezoidal steps rang on the strikes' edges and once hid every cell flipping.
.csparam vdd_level={vdd}
.option method=gear reltol=3e-3 klu bypass=1 minbreak=1p
.save v(vccd) v(v0) v(vc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.control
set num_threads=1
tran 10n 382u 0 1u
let t_end = time[length(time) - 1]

* Each read is sampled as SR_CLK starts to fall at the end of its cycle, against VCCD/2; a 0 is
* a cell that left the sensitive state. The error starts at every cell and stays there unless
* the transient finished.
let count_error = 256

* refuse a stare that went on through the PD pulse or resumed before SR_STARE rose again
* V0 dips about 0.27 V below VDD at tt in that time without a stare; a stare takes it below 1.9 V.
let resumed_v0 = 0
meas tran resumed_v0 min v(v0) from=182u to=299u
if resumed_v0 < 0.75*vdd_level
  echo "V0 fell to $&resumed_v0 V in or after the PD pulse, before SR_STARE rose again"
  let t_end = 0
end
if t_end < 381.99u
  echo "the transient stopped at $&t_end s"
else
  linearize v(vccd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
  set hexdigits = ( 0 1 2 3 4 5 6 7 8 9 A B C D E F )
  let flipped = 0
  let word = 0
  while word < 16
    let index = floor((380u + 100n*(word + 1))/10n + 0.5)
    let threshold = 0.5*v(vccd)[index]
    let value = 0
    let bit = 0
    let weight = 1
    while bit < 16
      if v(dout$&bit)[index] > threshold
        let value = value + weight
      else
        let flipped = flipped + 1
        echo "flipped: word $&word bit $&bit"
      end
      let bit = bit + 1
      let weight = 2*weight
    end
    let nibble3 = floor(value/4096) + 1
    let nibble2 = floor((value - 4096*(nibble3 - 1))/256) + 1
    let nibble1 = floor((value - 4096*(nibble3 - 1) - 256*(nibble2 - 1))/16) + 1
    let nibble0 = value - 4096*(nibble3 - 1) - 256*(nibble2 - 1) - 16*(nibble1 - 1) + 1
    set hex = "$hexdigits[$&nibble3]$hexdigits[$&nibble2]$hexdigits[$&nibble1]$hexdigits[$&nibble0]"
    echo "readback word $&word: 0x$hex"
    let word = word + 1
  end
  echo "cells flipped: $&flipped"
  let count_error = abs(flipped - 4)
end
print count_error
.endc
.end
