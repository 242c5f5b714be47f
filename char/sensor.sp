* sensor candidates against temperature

* each candidate is one instance, source at VREF, well on source, drain at VSS
vsource source 0 2.4
vgate gate 0 0.6
vw042l20 source source_w042l20 0
vw050l16 source source_w050l16 0
vw075l16 source source_w075l16 0
vw100l16 source source_w100l16 0
vw100l08 source source_w100l08 0
vw500l08 source source_w500l08 0
xw042l20 0 gate source_w042l20 source_w042l20 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xw050l16 0 gate source_w050l16 source_w050l16 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.25 as=0.25 pd=2 ps=2
xw075l16 0 gate source_w075l16 source_w075l16 sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=16 ad=0.375 as=0.375 pd=2.5 ps=2.5
xw100l16 0 gate source_w100l16 source_w100l16 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
xw100l08 0 gate source_w100l08 source_w100l08 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
xw500l08 0 gate source_w500l08 source_w500l08 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=2.5 as=2.5 pd=11 ps=11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach celsius 0 27 70
  set temp = $celsius
  dc vgate 1.2 0.2 -2m
  let vsg = 2.4 - v(gate)
  let w042l20 = i(vw042l20)
  let w050l16 = i(vw050l16)
  let w075l16 = i(vw075l16)
  let w100l16 = i(vw100l16)
  let w100l08 = i(vw100l08)
  let w500l08 = i(vw500l08)
  wrdata sensor_{$celsius}.txt vsg w042l20 w050l16 w075l16 w100l16 w100l08 w500l08
end
echo "swept_temperatures = 3"
.endc
.end
