* G3 output-offset adaptation OTA
.subckt ota_g3 vp vn out vbias vdd vss
XT1a ta vbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/32 of the vbg3 reference, 0.16 nA low range
XT1b sa vbias ta vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the stack
XT2a tb vbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XT1a
XT2b sb vbias tb vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XT1b
XP1 da vp sa vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 um2 for a 12 mV 3-sigma offset with little load on fout
XP2 out vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XP1
XD1 sa vp sm vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair W/L, two in series halve G
XD2 sm vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gates on the inputs keep the degeneration symmetric
XN1 da da vss vss sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 um2 like the pair
XN2 out da vss vss sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XN1
XWA sa vss wire_load c=3f
XWB sb vss wire_load c=3f
XWM da vss wire_load c=3f
.ends ota_g3
