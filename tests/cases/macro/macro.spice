* channel: a small extracted macro for the wiring script
.subckt channel in out vref ibias vdd vss
X0 fout va vss vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=10
X1 vss fout out out sky130_fd_pr__pfet_01v8_lvt ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=1
X2 vbg1 vbg1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
C0 fout vss 385f
C1 vbg1 vss 75f
C2 va vss 2f
C3 fout vb 5f
C4 out vss 50f
C5 vbbuf vss 30f
C6 vbbuf vdd 3f
C7 ibias vss 12f
.ends channel
