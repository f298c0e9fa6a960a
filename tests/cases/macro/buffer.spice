* buffer: a small extracted buffer for the wiring script
.subckt buffer in out vbias vdd vss
X0 vss in out out sky130_fd_pr__pfet_01v8_lvt ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=1
C0 in vss 4f
C1 out vss 8f
C2 vbias vdd 3f
.ends buffer
