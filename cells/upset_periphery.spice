* upset array periphery
.include ctrl.spice

* latch, open while OPEN is high; Q is the stored node itself
.subckt upset_latch D Q QB OPEN OPEN_B VDD VSS
xpass_n D OPEN Q VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ least gate load on the open line
xpass_p D OPEN_B Q VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xstore_invert Q QB VDD VSS ctrl_inverter
xkeep_p Q QB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ keeper, L 4 so the pass gate overrides it
xkeep_n Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends upset_latch

* line driver, inverting, for a word line, the precharge line or the write enable, about 0.25 pF
.subckt upset_line_driver A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9  $ a word line up in about 3 ns at ss 3.0 V
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
.ends upset_line_driver

* one cell's load on a word line, for the replica word line: the cell's two access devices with
* their gates on the line and their sources and drains at VSS
.subckt upset_access_load WL VSS
xaccess_a VSS WL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ as the cell's A access device
xaccess_b VSS WL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ as the cell's B access device
.ends upset_access_load

* one bit column: precharge, write driver and read circuit
* The read latch's output stage runs on VCCD: a VDD-level gate on a VCCD inverter shifts down.
.subckt upset_column BL BLB DATA DATA_B WRITE READ READ_B PRECHARGE_B DOUT VDD VCCD VSS
* precharge
xprecharge_bl BL PRECHARGE_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3  $ bit line of about 60 fF up in a few ns
xprecharge_blb BLB PRECHARGE_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* write: BL low writes 1, BLB low writes 0
xwrite_one BL DATA write_one VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ the stack pulls A below inverter 2's trip through the L 8 access device
xwrite_one_enable write_one WRITE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xwrite_zero BLB DATA_B write_zero VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ the stack beats Mp2 through the B access device
xwrite_zero_enable write_zero WRITE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* read
xsense BLB sensed VDD VSS ctrl_inverter
xhold sensed held held_b READ READ_B VDD VSS upset_latch
xout_p DOUT held VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ 20 fF in about 2 ns at VCCD 1.6 V
xout_n DOUT held VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
c_wire_sensed sensed VSS 5f
.ends upset_column

.subckt upset_periphery VDD VCCD VSS ACTIVE SR_EN SR_CLK SR_WE SR_RE SR_STARE
+ SR_ADDR0 SR_ADDR1 SR_ADDR2 SR_ADDR3
+ SR_DIN0 SR_DIN1 SR_DIN2 SR_DIN3 SR_DIN4 SR_DIN5 SR_DIN6 SR_DIN7 SR_DIN8 SR_DIN9 SR_DIN10 SR_DIN11 SR_DIN12 SR_DIN13 SR_DIN14 SR_DIN15
+ SR_CODE0 SR_CODE1 SR_CODE2 SR_CODE3 SR_CODE4 SR_CODE5
+ SR_DOUT0 SR_DOUT1 SR_DOUT2 SR_DOUT3 SR_DOUT4 SR_DOUT5 SR_DOUT6 SR_DOUT7 SR_DOUT8 SR_DOUT9 SR_DOUT10 SR_DOUT11 SR_DOUT12 SR_DOUT13 SR_DOUT14 SR_DOUT15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SUPPLY_ON SUPPLY_ON_B STARE STARE_B
+ C0 C1 C2 C3 C4 C5
+ C0B C1B C2B C3B C4B C5B

* level shifters
xshift_enable SR_EN enable_h enable_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_stare SR_STARE stare_h stare_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_clock SR_CLK clock_h clock_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_write SR_WE write_h write_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_read SR_RE read_h read_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_address0 SR_ADDR0 address0_h address0_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_address1 SR_ADDR1 address1_h address1_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_address2 SR_ADDR2 address2_h address2_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_address3 SR_ADDR3 address3_h address3_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data0 SR_DIN0 data0_h data0_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data1 SR_DIN1 data1_h data1_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data2 SR_DIN2 data2_h data2_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data3 SR_DIN3 data3_h data3_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data4 SR_DIN4 data4_h data4_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data5 SR_DIN5 data5_h data5_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data6 SR_DIN6 data6_h data6_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data7 SR_DIN7 data7_h data7_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data8 SR_DIN8 data8_h data8_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data9 SR_DIN9 data9_h data9_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data10 SR_DIN10 data10_h data10_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data11 SR_DIN11 data11_h data11_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data12 SR_DIN12 data12_h data12_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data13 SR_DIN13 data13_h data13_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data14 SR_DIN14 data14_h data14_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_data15 SR_DIN15 data15_h data15_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_code0 SR_CODE0 code0_h code0_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_code1 SR_CODE1 code1_h code1_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_code2 SR_CODE2 code2_h code2_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_code3 SR_CODE3 code3_h code3_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_code4 SR_CODE4 code4_h code4_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_code5 SR_CODE5 code5_h code5_hb VSS VDD VCCD VSS ctrl_level_shifter

* supply and stare requests
* ACTIVE is low in power-down, in test mode and while VCCD is missing, when the shifters' latches
* hold no meaning, so it alone keeps SUPPLY_ON, STARE and every word line low then.
xsupply_request enable_h ACTIVE supply_request_b VDD VSS ctrl_nand2
xsupply_drive supply_request_b SUPPLY_ON VDD VSS ctrl_driver
xsupply_drive_b SUPPLY_ON SUPPLY_ON_B VDD VSS ctrl_driver
xstare_request stare_h SUPPLY_ON stare_request_b VDD VSS ctrl_nand2
xstare_drive stare_request_b STARE VDD VSS ctrl_driver
xstare_drive_b STARE STARE_B VDD VSS ctrl_driver

* stare code
xcode0_drive code0_hb C0 VDD VSS ctrl_driver
xcode0_drive_b C0 C0B VDD VSS ctrl_driver
xcode1_drive code1_hb C1 VDD VSS ctrl_driver
xcode1_drive_b C1 C1B VDD VSS ctrl_driver
xcode2_drive code2_hb C2 VDD VSS ctrl_driver
xcode2_drive_b C2 C2B VDD VSS ctrl_driver
xcode3_drive code3_hb C3 VDD VSS ctrl_driver
xcode3_drive_b C3 C3B VDD VSS ctrl_driver
xcode4_drive code4_hb C4 VDD VSS ctrl_driver
xcode4_drive_b C4 C4B VDD VSS ctrl_driver
xcode5_drive code5_hb C5 VDD VSS ctrl_driver
xcode5_drive_b C5 C5B VDD VSS ctrl_driver

* input latches, open while SR_CLK is low and the word lines are off
xlatch_open_request clock_h word_sensed latch_open_request VDD VSS ctrl_nor2
xlatch_open_invert latch_open_request latch_close VDD VSS ctrl_inverter
xlatch_open_drive latch_close latch_open VDD VSS ctrl_driver
xlatch_open_drive_b latch_open latch_open_b VDD VSS ctrl_driver
xlatch_write write_h write_l write_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_read read_h read_l read_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_address0 address0_h address0_l address0_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_address1 address1_h address1_l address1_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_address2 address2_h address2_l address2_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_address3 address3_h address3_l address3_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data0 data0_h data0_l data0_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data1 data1_h data1_l data1_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data2 data2_h data2_l data2_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data3 data3_h data3_l data3_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data4 data4_h data4_l data4_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data5 data5_h data5_l data5_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data6 data6_h data6_l data6_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data7 data7_h data7_l data7_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data8 data8_h data8_l data8_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data9 data9_h data9_l data9_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data10 data10_h data10_l data10_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data11 data11_h data11_l data11_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data12 data12_h data12_l data12_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data13 data13_h data13_l data13_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data14 data14_h data14_l data14_lb latch_open latch_open_b VDD VSS upset_latch
xlatch_data15 data15_h data15_l data15_lb latch_open latch_open_b VDD VSS upset_latch

* access timing
* The word phase starts only once the precharge line is sensed off, and the precharge phase only
* once a replica word line, driven like the others and loaded like them, is sensed below about 0.8 V,
* so a word line and the precharge never overlap at any corner. A stare blocks every access.
xaccess_allowed SUPPLY_ON_B STARE access_allowed VDD VSS ctrl_nor2
xstrobe write_lb read_lb strobe VDD VSS ctrl_nand2
xrequest clock_h access_allowed strobe request_b VDD VSS ctrl_nand3
xrequest_invert request_b request VDD VSS ctrl_inverter
xword_phase request_b precharge_sensed word_phase VDD VSS ctrl_nor2
xprecharge_phase request word_sensed precharge_phase VDD VSS ctrl_nor2
xword_phase_invert word_phase word_phase_b VDD VSS ctrl_inverter
xword_enable_drive word_phase_b word_enable VDD VSS ctrl_driver
xprecharge_drive precharge_phase precharge_b VDD VSS upset_line_driver
xprecharge_sense_p precharge_sensed precharge_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ strong pMOS: trips near 2.4 V, where the precharge devices are off
xprecharge_sense_n precharge_sensed precharge_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xreplica_row VDD VDD word_enable replica_b VDD VSS ctrl_nand3
xreplica_drive replica_b replica_word VDD VSS upset_line_driver
* the replica word line carries the access gates of a word's 16 cells, and a word line's wire
xreplica_load0 replica_word VSS upset_access_load
xreplica_load1 replica_word VSS upset_access_load
xreplica_load2 replica_word VSS upset_access_load
xreplica_load3 replica_word VSS upset_access_load
xreplica_load4 replica_word VSS upset_access_load
xreplica_load5 replica_word VSS upset_access_load
xreplica_load6 replica_word VSS upset_access_load
xreplica_load7 replica_word VSS upset_access_load
xreplica_load8 replica_word VSS upset_access_load
xreplica_load9 replica_word VSS upset_access_load
xreplica_load10 replica_word VSS upset_access_load
xreplica_load11 replica_word VSS upset_access_load
xreplica_load12 replica_word VSS upset_access_load
xreplica_load13 replica_word VSS upset_access_load
xreplica_load14 replica_word VSS upset_access_load
xreplica_load15 replica_word VSS upset_access_load
xword_sense_p word_off replica_word VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak pMOS: trips near 0.8 V, where the access devices are off
xword_sense_n word_off replica_word VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xword_sense_invert word_off word_sensed VDD VSS ctrl_inverter

* write and read strobes
xwrite_request word_enable write_l write_request_b VDD VSS ctrl_nand2
xwrite_drive write_request_b write_enable VDD VSS upset_line_driver
xread_request word_enable read_l read_request_b VDD VSS ctrl_nand2
xread_drive read_request_b read_enable VDD VSS ctrl_driver
xread_drive_b read_enable read_enable_b VDD VSS ctrl_driver

* row predecode
xlow0 address1_lb address0_lb low0_b VDD VSS ctrl_nand2
xlow0_invert low0_b low0 VDD VSS ctrl_inverter
xlow1 address1_lb address0_l low1_b VDD VSS ctrl_nand2
xlow1_invert low1_b low1 VDD VSS ctrl_inverter
xlow2 address1_l address0_lb low2_b VDD VSS ctrl_nand2
xlow2_invert low2_b low2 VDD VSS ctrl_inverter
xlow3 address1_l address0_l low3_b VDD VSS ctrl_nand2
xlow3_invert low3_b low3 VDD VSS ctrl_inverter
xhigh0 address3_lb address2_lb high0_b VDD VSS ctrl_nand2
xhigh0_invert high0_b high0 VDD VSS ctrl_inverter
xhigh1 address3_lb address2_l high1_b VDD VSS ctrl_nand2
xhigh1_invert high1_b high1 VDD VSS ctrl_inverter
xhigh2 address3_l address2_lb high2_b VDD VSS ctrl_nand2
xhigh2_invert high2_b high2 VDD VSS ctrl_inverter
xhigh3 address3_l address2_l high3_b VDD VSS ctrl_nand2
xhigh3_invert high3_b high3 VDD VSS ctrl_inverter

* row decode and word-line drivers
xrow0 low0 high0 word_enable row0_b VDD VSS ctrl_nand3
xrow0_drive row0_b WL0 VDD VSS upset_line_driver
xrow1 low1 high0 word_enable row1_b VDD VSS ctrl_nand3
xrow1_drive row1_b WL1 VDD VSS upset_line_driver
xrow2 low2 high0 word_enable row2_b VDD VSS ctrl_nand3
xrow2_drive row2_b WL2 VDD VSS upset_line_driver
xrow3 low3 high0 word_enable row3_b VDD VSS ctrl_nand3
xrow3_drive row3_b WL3 VDD VSS upset_line_driver
xrow4 low0 high1 word_enable row4_b VDD VSS ctrl_nand3
xrow4_drive row4_b WL4 VDD VSS upset_line_driver
xrow5 low1 high1 word_enable row5_b VDD VSS ctrl_nand3
xrow5_drive row5_b WL5 VDD VSS upset_line_driver
xrow6 low2 high1 word_enable row6_b VDD VSS ctrl_nand3
xrow6_drive row6_b WL6 VDD VSS upset_line_driver
xrow7 low3 high1 word_enable row7_b VDD VSS ctrl_nand3
xrow7_drive row7_b WL7 VDD VSS upset_line_driver
xrow8 low0 high2 word_enable row8_b VDD VSS ctrl_nand3
xrow8_drive row8_b WL8 VDD VSS upset_line_driver
xrow9 low1 high2 word_enable row9_b VDD VSS ctrl_nand3
xrow9_drive row9_b WL9 VDD VSS upset_line_driver
xrow10 low2 high2 word_enable row10_b VDD VSS ctrl_nand3
xrow10_drive row10_b WL10 VDD VSS upset_line_driver
xrow11 low3 high2 word_enable row11_b VDD VSS ctrl_nand3
xrow11_drive row11_b WL11 VDD VSS upset_line_driver
xrow12 low0 high3 word_enable row12_b VDD VSS ctrl_nand3
xrow12_drive row12_b WL12 VDD VSS upset_line_driver
xrow13 low1 high3 word_enable row13_b VDD VSS ctrl_nand3
xrow13_drive row13_b WL13 VDD VSS upset_line_driver
xrow14 low2 high3 word_enable row14_b VDD VSS ctrl_nand3
xrow14_drive row14_b WL14 VDD VSS upset_line_driver
xrow15 low3 high3 word_enable row15_b VDD VSS ctrl_nand3
xrow15_drive row15_b WL15 VDD VSS upset_line_driver

* bit columns
xcolumn0 BL0 BLB0 data0_l data0_lb write_enable read_enable read_enable_b precharge_b SR_DOUT0 VDD VCCD VSS upset_column
xcolumn1 BL1 BLB1 data1_l data1_lb write_enable read_enable read_enable_b precharge_b SR_DOUT1 VDD VCCD VSS upset_column
xcolumn2 BL2 BLB2 data2_l data2_lb write_enable read_enable read_enable_b precharge_b SR_DOUT2 VDD VCCD VSS upset_column
xcolumn3 BL3 BLB3 data3_l data3_lb write_enable read_enable read_enable_b precharge_b SR_DOUT3 VDD VCCD VSS upset_column
xcolumn4 BL4 BLB4 data4_l data4_lb write_enable read_enable read_enable_b precharge_b SR_DOUT4 VDD VCCD VSS upset_column
xcolumn5 BL5 BLB5 data5_l data5_lb write_enable read_enable read_enable_b precharge_b SR_DOUT5 VDD VCCD VSS upset_column
xcolumn6 BL6 BLB6 data6_l data6_lb write_enable read_enable read_enable_b precharge_b SR_DOUT6 VDD VCCD VSS upset_column
xcolumn7 BL7 BLB7 data7_l data7_lb write_enable read_enable read_enable_b precharge_b SR_DOUT7 VDD VCCD VSS upset_column
xcolumn8 BL8 BLB8 data8_l data8_lb write_enable read_enable read_enable_b precharge_b SR_DOUT8 VDD VCCD VSS upset_column
xcolumn9 BL9 BLB9 data9_l data9_lb write_enable read_enable read_enable_b precharge_b SR_DOUT9 VDD VCCD VSS upset_column
xcolumn10 BL10 BLB10 data10_l data10_lb write_enable read_enable read_enable_b precharge_b SR_DOUT10 VDD VCCD VSS upset_column
xcolumn11 BL11 BLB11 data11_l data11_lb write_enable read_enable read_enable_b precharge_b SR_DOUT11 VDD VCCD VSS upset_column
xcolumn12 BL12 BLB12 data12_l data12_lb write_enable read_enable read_enable_b precharge_b SR_DOUT12 VDD VCCD VSS upset_column
xcolumn13 BL13 BLB13 data13_l data13_lb write_enable read_enable read_enable_b precharge_b SR_DOUT13 VDD VCCD VSS upset_column
xcolumn14 BL14 BLB14 data14_l data14_lb write_enable read_enable read_enable_b precharge_b SR_DOUT14 VDD VCCD VSS upset_column
xcolumn15 BL15 BLB15 data15_l data15_lb write_enable read_enable read_enable_b precharge_b SR_DOUT15 VDD VCCD VSS upset_column

* estimated wire loads
c_wire_replica_word replica_word VSS 40f  $ as a word line's wire in upset_array
c_wire_supply_on SUPPLY_ON VSS 20f
c_wire_supply_on_b SUPPLY_ON_B VSS 20f
c_wire_stare STARE VSS 20f
c_wire_stare_b STARE_B VSS 20f
c_wire_c0 C0 VSS 20f
c_wire_c0b C0B VSS 20f
c_wire_c1 C1 VSS 20f
c_wire_c1b C1B VSS 20f
c_wire_c2 C2 VSS 20f
c_wire_c2b C2B VSS 20f
c_wire_c3 C3 VSS 20f
c_wire_c3b C3B VSS 20f
c_wire_c4 C4 VSS 20f
c_wire_c4b C4B VSS 20f
c_wire_c5 C5 VSS 20f
c_wire_c5b C5B VSS 20f
c_wire_latch_open latch_open VSS 40f
c_wire_latch_open_b latch_open_b VSS 40f
c_wire_word_enable word_enable VSS 40f
c_wire_write_enable write_enable VSS 60f
c_wire_read_enable read_enable VSS 60f
c_wire_read_enable_b read_enable_b VSS 60f
c_wire_precharge_b precharge_b VSS 60f
c_wire_low0 low0 VSS 20f
c_wire_high0 high0 VSS 20f
c_wire_low1 low1 VSS 20f
c_wire_high1 high1 VSS 20f
c_wire_low2 low2 VSS 20f
c_wire_high2 high2 VSS 20f
c_wire_low3 low3 VSS 20f
c_wire_high3 high3 VSS 20f
c_wire_data0 data0_l VSS 10f
c_wire_data0_b data0_lb VSS 10f
c_wire_data1 data1_l VSS 10f
c_wire_data1_b data1_lb VSS 10f
c_wire_data2 data2_l VSS 10f
c_wire_data2_b data2_lb VSS 10f
c_wire_data3 data3_l VSS 10f
c_wire_data3_b data3_lb VSS 10f
c_wire_data4 data4_l VSS 10f
c_wire_data4_b data4_lb VSS 10f
c_wire_data5 data5_l VSS 10f
c_wire_data5_b data5_lb VSS 10f
c_wire_data6 data6_l VSS 10f
c_wire_data6_b data6_lb VSS 10f
c_wire_data7 data7_l VSS 10f
c_wire_data7_b data7_lb VSS 10f
c_wire_data8 data8_l VSS 10f
c_wire_data8_b data8_lb VSS 10f
c_wire_data9 data9_l VSS 10f
c_wire_data9_b data9_lb VSS 10f
c_wire_data10 data10_l VSS 10f
c_wire_data10_b data10_lb VSS 10f
c_wire_data11 data11_l VSS 10f
c_wire_data11_b data11_lb VSS 10f
c_wire_data12 data12_l VSS 10f
c_wire_data12_b data12_lb VSS 10f
c_wire_data13 data13_l VSS 10f
c_wire_data13_b data13_lb VSS 10f
c_wire_data14 data14_l VSS 10f
c_wire_data14_b data14_lb VSS 10f
c_wire_data15 data15_l VSS 10f
c_wire_data15_b data15_lb VSS 10f
.ends upset_periphery
