* stare supply

* gates
* Every logic device has L=1 to keep power-down leakage low at ff, 70 C.
.subckt stare_inverter A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ twice the nMOS for a mid-rail trip
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ narrowest bin, least leakage
.ends stare_inverter

.subckt stare_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xpb Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xna Y A stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68  $ doubled for the two-high stack
xnb stack B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
.ends stare_nand2

* tap select
* Y follows A while S is low and B while S is high.
.subckt stare_select A B Y S SB VDD VSS
xna A SB Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ passes the low taps; no DC current, so narrowest
xpa A S Y VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ passes the high taps, where the nMOS is nearly off at VDD 3.0 V
xnb B S Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpb B SB Y VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends stare_select


* reference
* The follower copies VREF onto the string top, and its output device, which carries the string
* current, is also the block's bias: a fifth of it feeds the nMOS bias line, and a copy of that the
* pMOS bias line. That loop can rest with no current, so a start-up kick feeds the nMOS bias line
* until the string top passes about 1 V.
.subckt stare_reference VDD VSS VREF ON ON_B C0 C1 C2 C3 C4 C5 C0B C1B C2B C3B C4B C5B CODE_LEVEL CELL_LEVEL NBIAS PBIAS

* follower
xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 50 nA, a copy of the nMOS bias diode
xfeedback mirror top tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9  $ W/L 2 keeps the pair's source above 0.8 V at VREF 2.4 V
xinput drive VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xmirror_diode mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 25 nA
xmirror_out drive mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xdrive top drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41  $ the string's 0.25 uA at ten times the mirror's density
xcomp drive miller sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: about 70 kHz with the pair's 0.4 uS
xzero miller top VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kohm, near 1/gm of the output device
xtop_hold top VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2 pF holds the string top against decoder edges

* bias lines
xbias_copy NBIAS drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9  $ 50 nA, a fifth of the string current
xnbias_diode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xpbias_copy PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 50 nA
xpbias_diode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* start-up
xstart_enable start_supply ON_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xstart_pull start_flag top start_supply VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak: under 1 nA with the string top at 2.4 V
xstart_sense start_flag top VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ wins once the string top passes about 1 V
xstart_clear start_flag ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xstart_kick VDD start_flag NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ a follower into the bias diode, a few uA at most

* power down
xoff_drive drive ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_mirror mirror ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_nbias NBIAS ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_pbias PBIAS ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_top top ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* resistor string
* 96 units of 100 kohm from the follower to VSS; tap k sits at VREF k/96. V0 uses taps 12 to 75,
* VC tap 72.
xstring0 tap1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm: 0.25 uA in the string at VREF 2.4 V
xstring1 tap2 tap1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring2 tap3 tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring3 tap4 tap3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring4 tap5 tap4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring5 tap6 tap5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring6 tap7 tap6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring7 tap8 tap7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring8 tap9 tap8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring9 tap10 tap9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring10 tap11 tap10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring11 tap12 tap11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring12 tap13 tap12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring13 tap14 tap13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring14 tap15 tap14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring15 tap16 tap15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring16 tap17 tap16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring17 tap18 tap17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring18 tap19 tap18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring19 tap20 tap19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring20 tap21 tap20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring21 tap22 tap21 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring22 tap23 tap22 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring23 tap24 tap23 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring24 tap25 tap24 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring25 tap26 tap25 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring26 tap27 tap26 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring27 tap28 tap27 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring28 tap29 tap28 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring29 tap30 tap29 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring30 tap31 tap30 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring31 tap32 tap31 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring32 tap33 tap32 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring33 tap34 tap33 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring34 tap35 tap34 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring35 tap36 tap35 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring36 tap37 tap36 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring37 tap38 tap37 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring38 tap39 tap38 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring39 tap40 tap39 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring40 tap41 tap40 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring41 tap42 tap41 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring42 tap43 tap42 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring43 tap44 tap43 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring44 tap45 tap44 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring45 tap46 tap45 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring46 tap47 tap46 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring47 tap48 tap47 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring48 tap49 tap48 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring49 tap50 tap49 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring50 tap51 tap50 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring51 tap52 tap51 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring52 tap53 tap52 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring53 tap54 tap53 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring54 tap55 tap54 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring55 tap56 tap55 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring56 tap57 tap56 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring57 tap58 tap57 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring58 tap59 tap58 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring59 tap60 tap59 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring60 tap61 tap60 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring61 tap62 tap61 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring62 tap63 tap62 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring63 tap64 tap63 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring64 tap65 tap64 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring65 tap66 tap65 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring66 tap67 tap66 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring67 tap68 tap67 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring68 tap69 tap68 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring69 tap70 tap69 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring70 tap71 tap70 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring71 tap72 tap71 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring72 tap73 tap72 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring73 tap74 tap73 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring74 tap75 tap74 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring75 tap76 tap75 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring76 tap77 tap76 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring77 tap78 tap77 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring78 tap79 tap78 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring79 tap80 tap79 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring80 tap81 tap80 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring81 tap82 tap81 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring82 tap83 tap82 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring83 tap84 tap83 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring84 tap85 tap84 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring85 tap86 tap85 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring86 tap87 tap86 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring87 tap88 tap87 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring88 tap89 tap88 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring89 tap90 tap89 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring90 tap91 tap90 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring91 tap92 tap91 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring92 tap93 tap92 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring93 tap94 tap93 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring94 tap95 tap94 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xstring95 top tap95 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* tap decoder
* A binary tree of transmission gates, C0 at the taps and C5 at the output.
xselect0_0 tap12 tap13 select1_0 C0 C0B VDD VSS stare_select
xselect0_1 tap14 tap15 select1_1 C0 C0B VDD VSS stare_select
xselect0_2 tap16 tap17 select1_2 C0 C0B VDD VSS stare_select
xselect0_3 tap18 tap19 select1_3 C0 C0B VDD VSS stare_select
xselect0_4 tap20 tap21 select1_4 C0 C0B VDD VSS stare_select
xselect0_5 tap22 tap23 select1_5 C0 C0B VDD VSS stare_select
xselect0_6 tap24 tap25 select1_6 C0 C0B VDD VSS stare_select
xselect0_7 tap26 tap27 select1_7 C0 C0B VDD VSS stare_select
xselect0_8 tap28 tap29 select1_8 C0 C0B VDD VSS stare_select
xselect0_9 tap30 tap31 select1_9 C0 C0B VDD VSS stare_select
xselect0_10 tap32 tap33 select1_10 C0 C0B VDD VSS stare_select
xselect0_11 tap34 tap35 select1_11 C0 C0B VDD VSS stare_select
xselect0_12 tap36 tap37 select1_12 C0 C0B VDD VSS stare_select
xselect0_13 tap38 tap39 select1_13 C0 C0B VDD VSS stare_select
xselect0_14 tap40 tap41 select1_14 C0 C0B VDD VSS stare_select
xselect0_15 tap42 tap43 select1_15 C0 C0B VDD VSS stare_select
xselect0_16 tap44 tap45 select1_16 C0 C0B VDD VSS stare_select
xselect0_17 tap46 tap47 select1_17 C0 C0B VDD VSS stare_select
xselect0_18 tap48 tap49 select1_18 C0 C0B VDD VSS stare_select
xselect0_19 tap50 tap51 select1_19 C0 C0B VDD VSS stare_select
xselect0_20 tap52 tap53 select1_20 C0 C0B VDD VSS stare_select
xselect0_21 tap54 tap55 select1_21 C0 C0B VDD VSS stare_select
xselect0_22 tap56 tap57 select1_22 C0 C0B VDD VSS stare_select
xselect0_23 tap58 tap59 select1_23 C0 C0B VDD VSS stare_select
xselect0_24 tap60 tap61 select1_24 C0 C0B VDD VSS stare_select
xselect0_25 tap62 tap63 select1_25 C0 C0B VDD VSS stare_select
xselect0_26 tap64 tap65 select1_26 C0 C0B VDD VSS stare_select
xselect0_27 tap66 tap67 select1_27 C0 C0B VDD VSS stare_select
xselect0_28 tap68 tap69 select1_28 C0 C0B VDD VSS stare_select
xselect0_29 tap70 tap71 select1_29 C0 C0B VDD VSS stare_select
xselect0_30 tap72 tap73 select1_30 C0 C0B VDD VSS stare_select
xselect0_31 tap74 tap75 select1_31 C0 C0B VDD VSS stare_select
xselect1_0 select1_0 select1_1 select2_0 C1 C1B VDD VSS stare_select
xselect1_1 select1_2 select1_3 select2_1 C1 C1B VDD VSS stare_select
xselect1_2 select1_4 select1_5 select2_2 C1 C1B VDD VSS stare_select
xselect1_3 select1_6 select1_7 select2_3 C1 C1B VDD VSS stare_select
xselect1_4 select1_8 select1_9 select2_4 C1 C1B VDD VSS stare_select
xselect1_5 select1_10 select1_11 select2_5 C1 C1B VDD VSS stare_select
xselect1_6 select1_12 select1_13 select2_6 C1 C1B VDD VSS stare_select
xselect1_7 select1_14 select1_15 select2_7 C1 C1B VDD VSS stare_select
xselect1_8 select1_16 select1_17 select2_8 C1 C1B VDD VSS stare_select
xselect1_9 select1_18 select1_19 select2_9 C1 C1B VDD VSS stare_select
xselect1_10 select1_20 select1_21 select2_10 C1 C1B VDD VSS stare_select
xselect1_11 select1_22 select1_23 select2_11 C1 C1B VDD VSS stare_select
xselect1_12 select1_24 select1_25 select2_12 C1 C1B VDD VSS stare_select
xselect1_13 select1_26 select1_27 select2_13 C1 C1B VDD VSS stare_select
xselect1_14 select1_28 select1_29 select2_14 C1 C1B VDD VSS stare_select
xselect1_15 select1_30 select1_31 select2_15 C1 C1B VDD VSS stare_select
xselect2_0 select2_0 select2_1 select3_0 C2 C2B VDD VSS stare_select
xselect2_1 select2_2 select2_3 select3_1 C2 C2B VDD VSS stare_select
xselect2_2 select2_4 select2_5 select3_2 C2 C2B VDD VSS stare_select
xselect2_3 select2_6 select2_7 select3_3 C2 C2B VDD VSS stare_select
xselect2_4 select2_8 select2_9 select3_4 C2 C2B VDD VSS stare_select
xselect2_5 select2_10 select2_11 select3_5 C2 C2B VDD VSS stare_select
xselect2_6 select2_12 select2_13 select3_6 C2 C2B VDD VSS stare_select
xselect2_7 select2_14 select2_15 select3_7 C2 C2B VDD VSS stare_select
xselect3_0 select3_0 select3_1 select4_0 C3 C3B VDD VSS stare_select
xselect3_1 select3_2 select3_3 select4_1 C3 C3B VDD VSS stare_select
xselect3_2 select3_4 select3_5 select4_2 C3 C3B VDD VSS stare_select
xselect3_3 select3_6 select3_7 select4_3 C3 C3B VDD VSS stare_select
xselect4_0 select4_0 select4_1 select5_0 C4 C4B VDD VSS stare_select
xselect4_1 select4_2 select4_3 select5_1 C4 C4B VDD VSS stare_select
xselect5_0 select5_0 select5_1 code_level C5 C5B VDD VSS stare_select

xcell_tap tap72 CELL_LEVEL VSS sky130_fd_pr__res_high_po w=0.35 l=1  $ a short link: the port cannot be the tap node itself

* wiring
c_wire_top top VSS 50f  $ estimated wire load
c_wire_code code_level VSS 20f  $ estimated wire load
c_wire_cell tap72 VSS 20f  $ estimated wire load
.ends stare_reference

* V0 regulator
* A two-stage amplifier whose output stage is an nMOS sink under a 0.4 uA source, so it sinks the
* array's charge at stare entry, which the stare switch lets through slowly.
.subckt stare_v0_regulator VDD VSS REF FB OUT PBIAS ON ON_B
xtail tail PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 50 nA, a copy of the pMOS bias diode
xfeedback mirror FB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=15 as=15 pd=61 ps=61  $ wide for a low VSG: the tail keeps 0.15 V at code 63, 3.0 V and 0 C
xinput gate REF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=15 as=15 pd=61 ps=61
xmirror_diode mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3  $ 25 nA
xmirror_out gate mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xsink OUT gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33  $ 0.4 uA at the mirror's density
xsource OUT PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33  $ 0.4 uA, eight bias units
xcomp gate miller sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF: 35 kHz crossover, 68 deg; 4.4 pF gave 80 deg but slewed too slowly at power-up
xzero miller OUT VSS sky130_fd_pr__res_high_po w=0.35 l=800  $ 800 kohm: the zero sits near the output pole
xhold OUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF decoupling

* power down
* The output is held at VDD, so at power-up the sink brings it down from above.
xoff_gate gate ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_mirror mirror ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_out OUT ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* wiring
c_wire_gate gate VSS 10f  $ estimated wire load
c_wire_out OUT VSS 50f  $ estimated wire load
.ends stare_v0_regulator

* VC regulator
* A two-stage amplifier with a class-AB output: the floating pair between the two output gates
* and the two bias stacks form translinear loops that set 0.1 uA idle in each output device, while
* either one can carry several microamperes: the source for the array's crowbar, the sink for the
* array's charge at stare entry.
.subckt stare_vc_regulator VDD VSS REF FB OUT NBIAS PBIAS ON ON_B
xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 50 nA
xfeedback mirror FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xinput gate_p REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xmirror_diode mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 25 nA
xmirror_out gate_p mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* class-AB control
xtop gate_p PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 50 nA through the floating pair
xfloat_p gate_n bias_p gate_p gate_p sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5  $ well on its source, as its replica
xfloat_n gate_p bias_n gate_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xbottom gate_n NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5  $ 50 nA
xstack_p1 stack_p stack_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9  $ a quarter of the output source
xstack_p2 bias_p bias_p stack_p stack_p sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5  $ replica of the floating pMOS
xstack_p_sink bias_p NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3  $ 25 nA
xstack_n1 stack_n stack_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  $ a quarter of the output sink
xstack_n2 bias_n bias_n stack_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5  $ replica of the floating nMOS
xstack_n_source bias_n PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3  $ 25 nA

* output stage
xsource OUT gate_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33  $ 0.1 uA idle; 1.5 uA of crowbar at about 0.1 V more VSG
xsink OUT gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17  $ 0.1 uA idle
xcomp_p gate_p miller_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF on each output gate
xzero_p zero_p OUT VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcomp_n gate_n miller_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xzero_n zero_n OUT VSS sky130_fd_pr__res_high_po w=0.35 l=200
xhold OUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF decoupling

* power down
xoff_gate_p gate_p ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_gate_n gate_n ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_mirror mirror ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_bias_p bias_p ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_bias_n bias_n ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Miller links
* Open each Miller capacitor from the output in power-down and hold both plates at its gate's
* level. Across the output held at VDD they would charge to 3.3 V and slew back at 16 mV/us, 105 us
* at fs; from zero they start within about 1 V of their operating voltages.
xlink_p miller_p ON_B zero_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_miller_p miller_p ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlink_n miller_n ON zero_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_miller_n miller_n ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_out OUT ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ at VDD, as V0's, so a stare resumed after power-down meets VC from above

* wiring
c_wire_gate_p gate_p VSS 10f  $ estimated wire load
c_wire_gate_n gate_n VSS 10f  $ estimated wire load
c_wire_out OUT VSS 50f  $ estimated wire load
.ends stare_vc_regulator

* switches
* The read switches open before the stare switches close, and close only after the stare
* switches have opened: each side's gate waits for the other's driven gate.
.subckt stare_switches VDD VSS SUPPLY_ON STARE V0_LEVEL VC_LEVEL V0 VC
xrequest STARE SUPPLY_ON request_b VDD VSS stare_nand2
xrequest_invert request_b request VDD VSS stare_inverter
xread request_b stare_off read_off VDD VSS stare_nand2
xstare request read_off stare_on_b VDD VSS stare_nand2
xstare_invert stare_on_b stare_on VDD VSS stare_inverter
xstare_sense stare_on stare_off VDD VSS stare_inverter
xv0_read V0 read_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21  $ holds the array at VDD through its accesses
xvc_read VC read_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
xv0_stare_n v0_slow stare_on V0_LEVEL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ passes the low codes
xv0_stare_p v0_slow stare_on_b V0_LEVEL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ passes the array's charge down from VDD
xv0_slow V0 v0_slow VSS sky130_fd_pr__res_high_po w=0.35 l=400  $ 400 kohm: the array comes down from VDD over about 30 us, so the sink follows without undershoot; its leakage drops 2 mV here at fast
xvc_stare_n VC stare_on VC_LEVEL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xvc_stare_p VC stare_on_b VC_LEVEL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
c_wire_read read_off VSS 20f  $ estimated wire load
.ends stare_switches

.subckt stare_supply VDD VSS VREF SUPPLY_ON SUPPLY_ON_B STARE STARE_B C0 C1 C2 C3 C4 C5 C0B C1B C2B C3B C4B C5B V0 VC
* STARE_B is not needed: the switch logic makes its own complements.
xreference VDD VSS VREF SUPPLY_ON SUPPLY_ON_B C0 C1 C2 C3 C4 C5 C0B C1B C2B C3B C4B C5B code_level cell_level nbias pbias stare_reference
xv0_regulator VDD VSS code_level v0_level v0_level pbias SUPPLY_ON SUPPLY_ON_B stare_v0_regulator
xvc_regulator VDD VSS cell_level vc_level vc_level nbias pbias SUPPLY_ON SUPPLY_ON_B stare_vc_regulator
xswitches VDD VSS SUPPLY_ON STARE v0_level vc_level V0 VC stare_switches
.ends stare_supply
