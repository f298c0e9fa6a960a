* fingers: a small extracted netlist for the reduction and wiring scripts
.subckt core in fout vref range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd vss va vb g1out g2out g3out
X0 vdd vbg1 ta vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.31 as=1.2 ps=8.6 w=4 l=20
X1 ta vbg1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=0.62 ps=4.31 w=4 l=20
X2 vdd vbg1 ta vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=20
X3 ta vbg1 va vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=20
X4 fout va vss vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.31 as=0.62
+ ps=4.31 w=4 l=10
X5 va in sky130_fd_pr__cap_mim_m3_1 l=61.8 w=61.8
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=61.8 w=61.8
Cw0 fout vb 5.5e-14
Cw1 fout vss 12f
Cw2 va g1out 1.5e-15
Cw3 vb g2out 2e-15
Cw4 g3out vss 3f
.ends core
