* alamon control and switch drive

* gates
* Every logic device has L=1 to keep the block's leakage under 2 nA at ff, 70 C.
.subckt ctrl_inverter A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ twice the nMOS for a mid-rail trip
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ narrowest bin, least leakage
.ends ctrl_inverter

.subckt ctrl_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xpb Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xna Y A stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ doubled for the two-high stack
xnb stack B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xstack_hold stack B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ holds the stack at VDD while B is off, so no edge couples it below VSS
.ends ctrl_nand2

.subckt ctrl_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xpb Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xpc Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xna Y A stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ only decodes, so not widened for the stack
xnb stack1 B stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnc stack2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xstack1_hold stack1 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ stack nodes held at VDD while the device below is off
xstack2_hold stack2 C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends ctrl_nand3

.subckt ctrl_nor2 A B Y VDD VSS
xpa mid A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.84 as=0.84 pd=4.36 ps=4.36  $ doubled for the two-high stack
xpb Y B mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.84 as=0.84 pd=4.36 ps=4.36
xna Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnb Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends ctrl_nor2

.subckt ctrl_driver A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ 20 fF of wire and up to three 30 fF switch gates
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends ctrl_driver

* The force and sense switches close over about 0.5 us through a current limiter, so their nMOS
* carries the sense bus down onto the new source as a follower before FSB falls. A bus that
* fell at once would couple the parked sources below VSS through the off sense switches.
.subckt ctrl_soft_driver A Y VDD VSS
xswitch Y A limit1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlimit1 limit1 VSS limit2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ gates on VSS, four in series
xlimit2 limit2 VSS limit3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlimit3 limit3 VSS limit4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlimit4 limit4 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3  $ opens at once
.ends ctrl_soft_driver

.subckt ctrl_soft_driver_b A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ opens at once
xswitch Y A limit VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlimit limit VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ gate on VDD; closes over about 200 ns
xhold limit held VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ holds FSB once the switch is on, against the force bus at TEST entry
xsense_p held Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsense_n held Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends ctrl_soft_driver_b

* A park or a gate switch closes at once and opens through a small switch over a current
* limiter, so the channel charge drains to VSS instead of landing on the parked node. The small
* switch keeps the input edge off the output. Below about 0.9 V, where the driven device is
* nearly off, the limiter is shorted, so the output is held firmly against coupling.
.subckt ctrl_park_driver A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xswitch Y A limit VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlimit1 limit VDD limit_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ gates on VDD, about 2 uA at ff
xlimit2 limit_mid VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhold limit held VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsense_p held Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak, so held rises only below about 0.9 V
xsense_n held Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends ctrl_park_driver

* The tester switches close over about 100 ns, so a tester pad at another voltage moves the
* sensed source slowly enough for the gate park to hold the gate.
.subckt ctrl_slow_driver A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=20 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ about 1 uA into 40 fF
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends ctrl_slow_driver

* level shifter
* FORCE high sets the output as a high input would; it is tied to VSS where unused.
.subckt ctrl_level_shifter IN OUT OUTB FORCE VDD VCCD VSS
xin_invert_p low_b IN VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3  $ input inverters run on VCCD
xin_invert_n low_b IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
xin_buffer_p low low_b VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xin_buffer_n low low_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
xset latch_b low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9  $ beats the latch pMOS at VCCD 1.6 V, slow corner
xreset latch low_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xforce latch_b FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xkeep latch latch_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xkeep_b latch_b latch VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclamp latch latch_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ holds each side at VSS while the other is high, against the input pair's edges
xclamp_b latch_b latch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xout latch_b OUT VDD VSS ctrl_inverter
xout_b latch OUTB VDD VSS ctrl_inverter
.ends ctrl_level_shifter

* delay stage
* OUT follows IN after T, 0.3 to 1 us. The MIM goes to VDD, not VSS, so the ramp node follows
* VDD up and OUT powers up low whatever the order of the supplies; CLEAR_B low sets the same state.
.subckt ctrl_delay_stage IN OUT CLEAR_B VDD VSS
xramp_p ramp IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=20 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ L=20 and the MIM set T
xramp_n ramp IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclear ramp CLEAR_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ overrides the L=20 nMOS
xcap ramp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsquare_p OUT ramp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ equal widths trip low on the slow ramp
xsquare_n OUT ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends ctrl_delay_stage

* channel timing
* On a fall of SELECT and GATE the old channel's F, S and G open and both parks close in one edge,
* so the sense bus keeps VREF through the gap. The G switch turns off over tens of ns while the
* gate park is already closed. On a rise the gate park opens after T and the switches close after
* 2T. The source park opens only once FSB has fallen, so the new source is never left floating.
.subckt ctrl_channel SELECT GATE CLEAR_B FS FSB GON GONB ZG ZS FORCE_ON_B GATE_ON_B VDD VSS
xselect_delay1 SELECT select1 CLEAR_B VDD VSS ctrl_delay_stage
xselect_delay2 select1 select2 CLEAR_B VDD VSS ctrl_delay_stage
xgate_delay1 GATE gate1 CLEAR_B VDD VSS ctrl_delay_stage
xgate_delay2 gate1 gate2 CLEAR_B VDD VSS ctrl_delay_stage

* force and sense switches
xforce_on SELECT select1 select2 FORCE_ON_B VDD VSS ctrl_nand3
xforce_drive FORCE_ON_B FS VDD VSS ctrl_soft_driver
xforce_drive_b FS FSB VDD VSS ctrl_soft_driver_b

* source park, closed while FSB is high
xsource_sense FSB force_closed VDD VSS ctrl_inverter
xsource_drive force_closed ZS VDD VSS ctrl_park_driver

* gate switch
xgate_on GATE gate2 GATE_ON_B VDD VSS ctrl_nand2
xgate_drive GATE_ON_B GON VDD VSS ctrl_park_driver
xgate_drive_b GON GONB VDD VSS ctrl_driver

* gate park
xgate_park GATE gate1 gate_park VDD VSS ctrl_nand2
xgate_park_invert gate_park gate_park_b VDD VSS ctrl_inverter
xgate_park_drive gate_park_b ZG VDD VSS ctrl_park_driver
.ends ctrl_channel

.subckt ctrl VDD VCCD VSS SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 EN ENB CHK CHKB TT TTB
+ FS1 FSB1 G1 GB1 ZG1 ZS1 FS2 FSB2 G2 GB2 ZG2 ZS2 FS3 FSB3 G3 GB3 ZG3 ZS3 FS4 FSB4 G4 GB4 ZG4 ZS4
+ T2 T2B T1 T1B T0 T0B FON FONB PRE PREB BIAS PARK

* VCCD presence
* The flag is set (VCCD missing) when the read-mode pull-up from the buffer bias line (0.25 uA)
* beats the VCCD-gated nMOS, near VCCD = 1 V; it then forces power-down, which removes the pull-up,
* and the keeper holds it. The keeper is gated by VCCD, so a rising VCCD clears the flag near
* 1.1 V. Once clear and in power-down the detector carries no current. In test mode there is no
* pull-up, so a falling VCCD is not flagged and the latches keep the test state.
xpresent flag VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ passes 0.25 uA at VCCD near 1 V
xpresent_pull_up flag BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17  $ the buffer's bias device, 0.25 uA
xkeep_switch keep flag_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xkeep flag VCCD keep VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ outpulls the 0.25 uA at the falling trip, loses near 1.1 V rising
xflag_hold flag VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ sets the flag while VDD rises without VCCD
xflag_invert flag flag_b VDD VSS ctrl_inverter
xmissing flag_b vccd_missing VDD VSS ctrl_inverter

* level shifters
* The PD latch is forced to power-down while VCCD is missing, because both of its inputs are
* then low and it would keep whatever state it had.
xshift_sel1 SEL1 sel1_h sel1_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_sel0 SEL0 sel0_h sel0_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_pd PD pd_h pd_hb vccd_missing VDD VCCD VSS ctrl_level_shifter
xshift_test TEST test_h test_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_trim2 TRIM2 trim2_h trim2_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_trim1 TRIM1 trim1_h trim1_hb VSS VDD VCCD VSS ctrl_level_shifter
xshift_trim0 TRIM0 trim0_h trim0_hb VSS VDD VCCD VSS ctrl_level_shifter

* mode decode
xactive pd_h vccd_missing active VDD VSS ctrl_nor2
xread active test_hb read_b VDD VSS ctrl_nand2
xread_hold read_b VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 32 fF, so the edges of the gates it drives do not couple read_b below VSS
xtest active test_h test_active_b VDD VSS ctrl_nand2
xtest_invert test_active_b test_active VDD VSS ctrl_inverter

* channel select
xselect1 sel1_hb sel0_hb active select1_b VDD VSS ctrl_nand3
xselect2 sel1_hb sel0_h active select2_b VDD VSS ctrl_nand3
xselect3 sel1_h sel0_hb active select3_b VDD VSS ctrl_nand3
xselect4 sel1_h sel0_h active select4_b VDD VSS ctrl_nand3
xselect1_invert select1_b select1 VDD VSS ctrl_inverter
xselect2_invert select2_b select2 VDD VSS ctrl_inverter
xselect3_invert select3_b select3 VDD VSS ctrl_inverter
xselect4_invert select4_b select4 VDD VSS ctrl_inverter

* gate select, off in test mode
xgate1 select1 test_hb gate1_b VDD VSS ctrl_nand2
xgate2 select2 test_hb gate2_b VDD VSS ctrl_nand2
xgate3 select3 test_hb gate3_b VDD VSS ctrl_nand2
xgate4 select4 test_hb gate4_b VDD VSS ctrl_nand2
xgate1_invert gate1_b gate1 VDD VSS ctrl_inverter
xgate2_invert gate2_b gate2 VDD VSS ctrl_inverter
xgate3_invert gate3_b gate3 VDD VSS ctrl_inverter
xgate4_invert gate4_b gate4 VDD VSS ctrl_inverter

* channels
xchannel1 select1 gate1 flag_b FS1 FSB1 G1 GB1 ZG1 ZS1 force1_on_b gate1_on_b VDD VSS ctrl_channel
xchannel2 select2 gate2 flag_b FS2 FSB2 G2 GB2 ZG2 ZS2 force2_on_b gate2_on_b VDD VSS ctrl_channel
xchannel3 select3 gate3 flag_b FS3 FSB3 G3 GB3 ZG3 ZS3 force3_on_b gate3_on_b VDD VSS ctrl_channel
xchannel4 select4 gate4 flag_b FS4 FSB4 G4 GB4 ZG4 ZS4 force4_on_b gate4_on_b VDD VSS ctrl_channel

* tester switches, one step after the gate park
xtest_delay test_active test_delayed test_active VDD VSS ctrl_delay_stage
xtest_on test_active test_delayed test_on_b VDD VSS ctrl_nand2
xtest_drive test_on_b TT VDD VSS ctrl_slow_driver
xtest_drive_b TT TTB VDD VSS ctrl_slow_driver
xtest_ramp TT VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ 0.9 pF: the tester switches close over about 3 us, so the force bus falls slowly onto the empty tester pad
xtest_ramp_b TTB VDD sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ to VDD, so TTB follows a VDD ramp and the switches stay open

* sensor clamp, closed out of read and test mode
* It opens three steps after power-down ends, one step after the new channel's switches have
* closed, because the force and sense buses float up to about 3 V in power-down and their charge
* must land on the clamped source, not couple the parked sources below VSS. It closes four steps
* after power-down, once the weak source parks have let the sources down. Its MIM makes PARK
* follow VDD from the start of a supply ramp, so the clamps hold the sources before the logic works.
xactive_delay1 active active1 flag_b VDD VSS ctrl_delay_stage
xactive_delay2 active1 active2 flag_b VDD VSS ctrl_delay_stage
xactive_delay3 active2 active3 flag_b VDD VSS ctrl_delay_stage
xactive_delay4 active3 active4 flag_b VDD VSS ctrl_delay_stage
xclamp active3 active4 clamp VDD VSS ctrl_nor2

* test entry window
* The clamps also close for ten steps from TEST entry, so every sensor terminal is held while the
* tester switches join the force bus to the tester's pad. TEST falling clears the chain at once, so
* a quick return to test mode gets a whole window again.
xwindow_delay1 test_active window1 test_active VDD VSS ctrl_delay_stage
xwindow_delay2 window1 window2 test_active VDD VSS ctrl_delay_stage
xwindow_delay3 window2 window3 test_active VDD VSS ctrl_delay_stage
xwindow_delay4 window3 window4 test_active VDD VSS ctrl_delay_stage
xwindow_delay5 window4 window5 test_active VDD VSS ctrl_delay_stage
xwindow_delay6 window5 window6 test_active VDD VSS ctrl_delay_stage
xwindow_delay7 window6 window7 test_active VDD VSS ctrl_delay_stage
xwindow_delay8 window7 window8 test_active VDD VSS ctrl_delay_stage
xwindow_delay9 window8 window9 test_active VDD VSS ctrl_delay_stage
xwindow_delay10 window9 window_end test_active VDD VSS ctrl_delay_stage
xwindow_end_invert window_end window_end_b VDD VSS ctrl_inverter
xwindow window_end_b test_active window_b VDD VSS ctrl_nand2
xwindow_invert window_b window VDD VSS ctrl_inverter
xclamp_invert clamp window clamp_b VDD VSS ctrl_nor2
xclamp_drive_p PARK clamp_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ closes over about 1 us, within the first steps of the test window
xclamp_drive_n PARK clamp_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ opens over about 0.8 us, so the clamps return their channel charge to VSS
xclamp_hold PARK VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ 1.6 pF, about twenty times the other load on PARK, so PARK tracks a fast VDD ramp closely

* force on, while a force switch is closed in read mode
xforce12 force1_on_b force2_on_b force12 VDD VSS ctrl_nand2
xforce34 force3_on_b force4_on_b force34 VDD VSS ctrl_nand2
xforce_none force12 force34 force_none VDD VSS ctrl_nor2
xforce_read force_none read_b force_on VDD VSS ctrl_nor2
xforce_invert force_on force_on_b VDD VSS ctrl_inverter
xforce_drive force_on_b FON VDD VSS ctrl_driver
xforce_drive_b FON FONB VDD VSS ctrl_driver

* amplifier preset one-shot
* The timer charges from a copy of the buffer's bias current, so PRE cannot fall before that bias
* is up; the MIM sets 13 to 16 us from EN to the inverter's trip.
xtimer_source timer BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ a quarter of the 0.25 uA bias device
xtimer_reset timer read_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xtimer_cap timer VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xtimer_invert timer timer_b VDD VSS ctrl_inverter
* preset again in the gap of a channel change, so the gate bus meets the new sensor from VSS
xforce_any force_none force_any VDD VSS ctrl_inverter
xpreset_when timer force_any preset_when_b VDD VSS ctrl_nand2
xpreset read preset_when_b preset_b VDD VSS ctrl_nand2
xread_invert read_b read VDD VSS ctrl_inverter
xpreset_drive preset_b PRE VDD VSS ctrl_driver
xpreset_drive_b PRE PREB VDD VSS ctrl_driver

* mode and trim drivers
xcheck_drive gate4_on_b CHK VDD VSS ctrl_driver
xcheck_drive_b CHK CHKB VDD VSS ctrl_driver
* EN rises two gates after PRE and one after PREB falls, so at wake-up neither amplifier's second
* stage (closed by EN, ENB and PRE, PREB together) connects before its preset has started.
* EN falls one step after read mode ends, so the OTA still holds the gate bus while the gate
* switch turns off and the old source falls through its sensor.
xenable_late read read_late flag_b VDD VSS ctrl_delay_stage
xenable_late_invert read_late read_late_b VDD VSS ctrl_inverter
xenable_request read_b read_late_b enable_request VDD VSS ctrl_nand2
xenable_delay1 enable_request enable_delay1 VDD VSS ctrl_inverter
xenable_delay2 enable_delay1 enable_delay2 VDD VSS ctrl_inverter
xenable_delay3 enable_delay2 enable_delay3 VDD VSS ctrl_inverter
xenable_drive enable_delay3 EN VDD VSS ctrl_driver
xenable_drive_b EN ENB VDD VSS ctrl_driver
xtrim2_drive trim2_hb T2 VDD VSS ctrl_driver
xtrim1_drive trim1_hb T1 VDD VSS ctrl_driver
xtrim0_drive trim0_hb T0 VDD VSS ctrl_driver
xtrim2_drive_b T2 T2B VDD VSS ctrl_driver
xtrim1_drive_b T1 T1B VDD VSS ctrl_driver
xtrim0_drive_b T0 T0B VDD VSS ctrl_driver

* estimated wire loads
c_wire_en EN VSS 20f
c_wire_enb ENB VSS 20f
c_wire_chk CHK VSS 20f
c_wire_chkb CHKB VSS 20f
c_wire_tt TT VSS 20f
c_wire_ttb TTB VSS 20f
c_wire_fs1 FS1 VSS 20f
c_wire_fsb1 FSB1 VSS 20f
c_wire_g1 G1 VSS 20f
c_wire_gb1 GB1 VSS 20f
c_wire_zg1 ZG1 VSS 20f
c_wire_zs1 ZS1 VSS 20f
c_wire_fs2 FS2 VSS 20f
c_wire_fsb2 FSB2 VSS 20f
c_wire_g2 G2 VSS 20f
c_wire_gb2 GB2 VSS 20f
c_wire_zg2 ZG2 VSS 20f
c_wire_zs2 ZS2 VSS 20f
c_wire_fs3 FS3 VSS 20f
c_wire_fsb3 FSB3 VSS 20f
c_wire_g3 G3 VSS 20f
c_wire_gb3 GB3 VSS 20f
c_wire_zg3 ZG3 VSS 20f
c_wire_zs3 ZS3 VSS 20f
c_wire_fs4 FS4 VSS 20f
c_wire_fsb4 FSB4 VSS 20f
c_wire_g4 G4 VSS 20f
c_wire_gb4 GB4 VSS 20f
c_wire_zg4 ZG4 VSS 20f
c_wire_zs4 ZS4 VSS 20f
c_wire_t2 T2 VSS 20f
c_wire_t2b T2B VSS 20f
c_wire_t1 T1 VSS 20f
c_wire_t1b T1B VSS 20f
c_wire_t0 T0 VSS 20f
c_wire_t0b T0B VSS 20f
c_wire_fon FON VSS 20f
c_wire_fonb FONB VSS 20f
c_wire_pre PRE VSS 20f
c_wire_preb PREB VSS 20f
c_wire_park PARK VSS 20f
.ends ctrl
