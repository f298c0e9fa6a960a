* bias: a small extracted bank for the wiring script
.subckt bias ibias vbg1 vbbuf vdd vss
X0 vbg1 vbg1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
C0 vbg1 vss 20f
C1 vbbuf vss 6f
.ends bias
