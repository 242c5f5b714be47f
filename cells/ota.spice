* alamon forcing amplifier
.subckt ota VDD VSS INP INN OUT IBIAS ISINK EN ENB

* bias mirror
* Units of 0.25 uA: four in the tail, six in the output sink.
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail1 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail2 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail3 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xtail4 tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33

* input pair
* Narrow and long for strong inversion: I_tail/gm near 0.4 V keeps Cc near 13 pF.
xinp first_out INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3
xinn mirror INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3

* mirror load
* L=16 for output resistance; VSG stays under 1.5 V at the slow corner.
xload_diode mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xload_out first_out mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9

* output stage
* Three copies of the load device give the same VSG at 1.5 uA, so the pair sees no systematic offset.
xdrive1 OUT first_out VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xdrive2 OUT first_out VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xdrive3 OUT first_out VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=2 as=2 pd=9 ps=9
xsink1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xsink6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33

* check channel sink
* 1:1 copy of ISINK, off when ISINK carries nothing.
xcheck_diode ISINK ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xcheck_sink OUT ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* miller network
* 12.8 pF for a 30 kHz loop; about 50 kohm moves the zero out of the loop band.
xcomp first_out miller sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xzero miller OUT VSS sky130_fd_pr__res_high_po w=0.35 l=54

* power down
* Cc is held at VDD (first_out to VDD, output plate to VSS) rather than left to discharge.
* Wake-up then waits for the tail to pull first_out down by about VSG of the output stage.
xoff_bias IBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_check ISINK ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_mirror mirror EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_first first_out EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xoff_miller miller ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* wiring
c_wire_first first_out VSS 20f  $ estimated wire load
c_wire_tail tail VSS 10f  $ estimated wire load
c_wire_out OUT VSS 30f  $ estimated wire load

.ends ota
