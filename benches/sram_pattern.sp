* upset SRAM pattern
.param vdd=3.3 vccd=1.8
.include ../cells/upset_array.spice
.include ../cells/upset_periphery.spice

* memory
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

* read switches of the stare supply
r_v0 vdd v0 100
r_vc vdd vc 100

* VDD rises in 200 ns, VCCD from 100 to 300 ns
vdd vdd 0 pwl(0 0 200n {vdd})
vccd vccd 0 pwl(0 0 100n 0 300n {vccd})

* ACTIVE from the dose channel's control at 400 ns, SR_EN at 450 ns
v_active active_source 0 pwl(0 0 400n 0 410n {vdd})
r_active active_source active 1k
v_enable enable_source 0 pwl(0 0 450n 0 460n {vccd})
r_enable enable_source enable 1k
v_stare stare_source 0 0
r_stare stare_source stare 1k
v_code code_source 0 0
r_code0 code_source code0 1k
r_code1 code_source code1 1k
r_code2 code_source code2 1k
r_code3 code_source code3 1k
r_code4 code_source code4 1k
r_code5 code_source code5 1k

* pattern, one access per 100 ns cycle from 600 ns
*   cycles 0 to 15   write words 0 to 15, 0x5555 on even words and 0xAAAA on odd
*   cycles 16 to 31  read words 0 to 15
*   cycles 32 to 47  write the inverse
*   cycles 48 to 63  read words 0 to 15
* Each cycle starts as SR_CLK falls, and the inputs change with it; SR_CLK rises 50 ns later.
v_clock clock_source 0 pulse(0 {vccd} 650n 10n 10n 40n 100n 64)
r_clock clock_source clock 1k
v_write write_source 0 pwl(0 0 600n 0 610n {vccd} 2200n {vccd} 2210n 0 3800n 0 3810n {vccd}
+ 5400n {vccd} 5410n 0)
r_write write_source write 1k
v_read read_source 0 pwl(0 0 2200n 0 2210n {vccd} 3800n {vccd} 3810n 0 5400n 0 5410n {vccd})
r_read read_source read 1k
v_address0 address0_source 0 pwl(0 0 700n 0 710n {vccd} 800n {vccd} 810n 0 900n 0 910n {vccd}
+ 1000n {vccd} 1010n 0 1100n 0 1110n {vccd} 1200n {vccd} 1210n 0 1300n 0 1310n {vccd} 1400n {vccd}
+ 1410n 0 1500n 0 1510n {vccd} 1600n {vccd} 1610n 0 1700n 0 1710n {vccd} 1800n {vccd} 1810n 0
+ 1900n 0 1910n {vccd} 2000n {vccd} 2010n 0 2100n 0 2110n {vccd} 2200n {vccd} 2210n 0 2300n 0
+ 2310n {vccd} 2400n {vccd} 2410n 0 2500n 0 2510n {vccd} 2600n {vccd} 2610n 0 2700n 0 2710n {vccd}
+ 2800n {vccd} 2810n 0 2900n 0 2910n {vccd} 3000n {vccd} 3010n 0 3100n 0 3110n {vccd} 3200n {vccd}
+ 3210n 0 3300n 0 3310n {vccd} 3400n {vccd} 3410n 0 3500n 0 3510n {vccd} 3600n {vccd} 3610n 0
+ 3700n 0 3710n {vccd} 3800n {vccd} 3810n 0 3900n 0 3910n {vccd} 4000n {vccd} 4010n 0 4100n 0
+ 4110n {vccd} 4200n {vccd} 4210n 0 4300n 0 4310n {vccd} 4400n {vccd} 4410n 0 4500n 0 4510n {vccd}
+ 4600n {vccd} 4610n 0 4700n 0 4710n {vccd} 4800n {vccd} 4810n 0 4900n 0 4910n {vccd} 5000n {vccd}
+ 5010n 0 5100n 0 5110n {vccd} 5200n {vccd} 5210n 0 5300n 0 5310n {vccd} 5400n {vccd} 5410n 0
+ 5500n 0 5510n {vccd} 5600n {vccd} 5610n 0 5700n 0 5710n {vccd} 5800n {vccd} 5810n 0 5900n 0
+ 5910n {vccd} 6000n {vccd} 6010n 0 6100n 0 6110n {vccd} 6200n {vccd} 6210n 0 6300n 0 6310n {vccd}
+ 6400n {vccd} 6410n 0 6500n 0 6510n {vccd} 6600n {vccd} 6610n 0 6700n 0 6710n {vccd} 6800n {vccd}
+ 6810n 0 6900n 0 6910n {vccd})
r_address0 address0_source address0 1k
v_address1 address1_source 0 pwl(0 0 800n 0 810n {vccd} 1000n {vccd} 1010n 0 1200n 0 1210n {vccd}
+ 1400n {vccd} 1410n 0 1600n 0 1610n {vccd} 1800n {vccd} 1810n 0 2000n 0 2010n {vccd} 2200n {vccd}
+ 2210n 0 2400n 0 2410n {vccd} 2600n {vccd} 2610n 0 2800n 0 2810n {vccd} 3000n {vccd} 3010n 0
+ 3200n 0 3210n {vccd} 3400n {vccd} 3410n 0 3600n 0 3610n {vccd} 3800n {vccd} 3810n 0 4000n 0
+ 4010n {vccd} 4200n {vccd} 4210n 0 4400n 0 4410n {vccd} 4600n {vccd} 4610n 0 4800n 0 4810n {vccd}
+ 5000n {vccd} 5010n 0 5200n 0 5210n {vccd} 5400n {vccd} 5410n 0 5600n 0 5610n {vccd} 5800n {vccd}
+ 5810n 0 6000n 0 6010n {vccd} 6200n {vccd} 6210n 0 6400n 0 6410n {vccd} 6600n {vccd} 6610n 0
+ 6800n 0 6810n {vccd})
r_address1 address1_source address1 1k
v_address2 address2_source 0 pwl(0 0 1000n 0 1010n {vccd} 1400n {vccd} 1410n 0 1800n 0 1810n {vccd}
+ 2200n {vccd} 2210n 0 2600n 0 2610n {vccd} 3000n {vccd} 3010n 0 3400n 0 3410n {vccd} 3800n {vccd}
+ 3810n 0 4200n 0 4210n {vccd} 4600n {vccd} 4610n 0 5000n 0 5010n {vccd} 5400n {vccd} 5410n 0
+ 5800n 0 5810n {vccd} 6200n {vccd} 6210n 0 6600n 0 6610n {vccd})
r_address2 address2_source address2 1k
v_address3 address3_source 0 pwl(0 0 1400n 0 1410n {vccd} 2200n {vccd} 2210n 0 3000n 0 3010n {vccd}
+ 3800n {vccd} 3810n 0 4600n 0 4610n {vccd} 5400n {vccd} 5410n 0 6200n 0 6210n {vccd})
r_address3 address3_source address3 1k
v_data_even data_even_source 0 pwl(0 0 600n 0 610n {vccd} 700n {vccd} 710n 0 800n 0 810n {vccd}
+ 900n {vccd} 910n 0 1000n 0 1010n {vccd} 1100n {vccd} 1110n 0 1200n 0 1210n {vccd} 1300n {vccd}
+ 1310n 0 1400n 0 1410n {vccd} 1500n {vccd} 1510n 0 1600n 0 1610n {vccd} 1700n {vccd} 1710n 0
+ 1800n 0 1810n {vccd} 1900n {vccd} 1910n 0 2000n 0 2010n {vccd} 2100n {vccd} 2110n 0 2200n 0
+ 2210n {vccd} 2300n {vccd} 2310n 0 2400n 0 2410n {vccd} 2500n {vccd} 2510n 0 2600n 0 2610n {vccd}
+ 2700n {vccd} 2710n 0 2800n 0 2810n {vccd} 2900n {vccd} 2910n 0 3000n 0 3010n {vccd} 3100n {vccd}
+ 3110n 0 3200n 0 3210n {vccd} 3300n {vccd} 3310n 0 3400n 0 3410n {vccd} 3500n {vccd} 3510n 0
+ 3600n 0 3610n {vccd} 3700n {vccd} 3710n 0 3900n 0 3910n {vccd} 4000n {vccd} 4010n 0 4100n 0
+ 4110n {vccd} 4200n {vccd} 4210n 0 4300n 0 4310n {vccd} 4400n {vccd} 4410n 0 4500n 0 4510n {vccd}
+ 4600n {vccd} 4610n 0 4700n 0 4710n {vccd} 4800n {vccd} 4810n 0 4900n 0 4910n {vccd} 5000n {vccd}
+ 5010n 0 5100n 0 5110n {vccd} 5200n {vccd} 5210n 0 5300n 0 5310n {vccd} 5400n {vccd} 5410n 0
+ 5500n 0 5510n {vccd} 5600n {vccd} 5610n 0 5700n 0 5710n {vccd} 5800n {vccd} 5810n 0 5900n 0
+ 5910n {vccd} 6000n {vccd} 6010n 0 6100n 0 6110n {vccd} 6200n {vccd} 6210n 0 6300n 0 6310n {vccd}
+ 6400n {vccd} 6410n 0 6500n 0 6510n {vccd} 6600n {vccd} 6610n 0 6700n 0 6710n {vccd} 6800n {vccd}
+ 6810n 0 6900n 0 6910n {vccd})
v_data_odd data_odd_source 0 pwl(0 0 700n 0 710n {vccd} 800n {vccd} 810n 0 900n 0 910n {vccd}
+ 1000n {vccd} 1010n 0 1100n 0 1110n {vccd} 1200n {vccd} 1210n 0 1300n 0 1310n {vccd} 1400n {vccd}
+ 1410n 0 1500n 0 1510n {vccd} 1600n {vccd} 1610n 0 1700n 0 1710n {vccd} 1800n {vccd} 1810n 0
+ 1900n 0 1910n {vccd} 2000n {vccd} 2010n 0 2100n 0 2110n {vccd} 2200n {vccd} 2210n 0 2300n 0
+ 2310n {vccd} 2400n {vccd} 2410n 0 2500n 0 2510n {vccd} 2600n {vccd} 2610n 0 2700n 0 2710n {vccd}
+ 2800n {vccd} 2810n 0 2900n 0 2910n {vccd} 3000n {vccd} 3010n 0 3100n 0 3110n {vccd} 3200n {vccd}
+ 3210n 0 3300n 0 3310n {vccd} 3400n {vccd} 3410n 0 3500n 0 3510n {vccd} 3600n {vccd} 3610n 0
+ 3700n 0 3710n {vccd} 3900n {vccd} 3910n 0 4000n 0 4010n {vccd} 4100n {vccd} 4110n 0 4200n 0
+ 4210n {vccd} 4300n {vccd} 4310n 0 4400n 0 4410n {vccd} 4500n {vccd} 4510n 0 4600n 0 4610n {vccd}
+ 4700n {vccd} 4710n 0 4800n 0 4810n {vccd} 4900n {vccd} 4910n 0 5000n 0 5010n {vccd} 5100n {vccd}
+ 5110n 0 5200n 0 5210n {vccd} 5300n {vccd} 5310n 0 5400n 0 5410n {vccd} 5500n {vccd} 5510n 0
+ 5600n 0 5610n {vccd} 5700n {vccd} 5710n 0 5800n 0 5810n {vccd} 5900n {vccd} 5910n 0 6000n 0
+ 6010n {vccd} 6100n {vccd} 6110n 0 6200n 0 6210n {vccd} 6300n {vccd} 6310n 0 6400n 0 6410n {vccd}
+ 6500n {vccd} 6510n 0 6600n 0 6610n {vccd} 6700n {vccd} 6710n 0 6800n 0 6810n {vccd} 6900n {vccd}
+ 6910n 0)
r_data0 data_even_source data0 1k
r_data1 data_odd_source data1 1k
r_data2 data_even_source data2 1k
r_data3 data_odd_source data3 1k
r_data4 data_even_source data4 1k
r_data5 data_odd_source data5 1k
r_data6 data_even_source data6 1k
r_data7 data_odd_source data7 1k
r_data8 data_even_source data8 1k
r_data9 data_odd_source data9 1k
r_data10 data_even_source data10 1k
r_data11 data_odd_source data11 1k
r_data12 data_even_source data12 1k
r_data13 data_odd_source data13 1k
r_data14 data_even_source data14 1k
r_data15 data_odd_source data15 1k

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

* Trapezoidal steps at reltol 3e-3 keep edges within about 2 ns of a run at reltol 1e-3 with
* half its timepoints, and bypass skips the idle cells. A 0.1 mV and 1 nA Newton tolerance, far
* below a logic level, took the run at tt from 3 min 58 s to 3 min 6 s on a loaded machine.
.option method=trap reltol=3e-3 vntol=1e-4 abstol=1e-9 klu bypass=1
.save v(vccd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.control
set num_threads=1
tran 10n 7010n
let t_end = time[length(time) - 1]

* Each read is sampled as SR_CLK starts to fall at the end of its cycle, against VCCD/2.
* The count starts at every bit wrong and stays there unless the transient finished.
let bit_errors = 512
if t_end < 7009n
  echo "the transient stopped at $&t_end s"
else
  linearize v(vccd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
  set hexdigits = ( 0 1 2 3 4 5 6 7 8 9 A B C D E F )
  let errors = 0
  let read = 0
  while read < 32
    let inverse = floor(read/16)
    let word = read - 16*inverse
    let cycle = 16 + read + 16*inverse
    let index = floor((600n + 100n*(cycle + 1))/10n + 0.5)
    let threshold = 0.5*v(vccd)[index]
    let value = 0
    let bit = 0
    let weight = 1
    while bit < 16
      let level = v(dout$&bit)[index]
      let expected = 1 - (bit + word - 2*floor((bit + word)/2))
      if inverse > 0
        let expected = 1 - expected
      end
      let found = 0
      if level > threshold
        let found = 1
        let value = value + weight
      end
      if found <> expected
        let errors = errors + 1
      end
      let bit = bit + 1
      let weight = 2*weight
    end
    let nibble3 = floor(value/4096) + 1
    let nibble2 = floor((value - 4096*(nibble3 - 1))/256) + 1
    let nibble1 = floor((value - 4096*(nibble3 - 1) - 256*(nibble2 - 1))/16) + 1
    let nibble0 = value - 4096*(nibble3 - 1) - 256*(nibble2 - 1) - 16*(nibble1 - 1) + 1
    set hex = "$hexdigits[$&nibble3]$hexdigits[$&nibble2]$hexdigits[$&nibble1]$hexdigits[$&nibble0]"
    echo "readback pass $&inverse word $&word: 0x$hex"
    let read = read + 1
  end
  let bit_errors = errors
end
print bit_errors
.endc
.end
