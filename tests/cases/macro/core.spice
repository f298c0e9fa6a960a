* core: a small extracted core for the wiring script
.subckt core in fout vref vbg1 vdd vss va vb g1out g2out
X0 fout va vss vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=10
C0 fout vss 300f
C1 g2out vss 60f
C2 vbg1 vss 10f
C3 va g1out 2f
C4 fout vb 5f
.ends core
