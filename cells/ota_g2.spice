* G2 upper-pole OTA
.subckt ota_g2 vp vn out vbias vbhigh range rangeb vdd vss

* Devices are written as the fingers that are drawn, because a narrow finger does not
* simulate as its share of a wide device.

* slice A, always on
XT1a ta vbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17 mult=17 $ 17 tail units, 170 nA, W=4 L=40 stacks like the bank's reference
XT1b sa vbias ta vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17 mult=17 $ lower half of the stack
XT2a tb vbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17 mult=17 $ matches XT1a
XT2b sb vbias tb vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17 mult=17 $ matches XT1b
XP1 da vp sa vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ W/L 3 raises VSG, so the output side stays saturated with fout at 0.9 V at fast_hot
XP2 out vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ matches XP1
XD1 sa vp sm vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ pair W/L, two in series halve G
XD2 sm vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ gates on the inputs keep the degeneration symmetric

* slice B, four times slice A, on in the high range
XT3a tc vbhigh vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=68 mult=68 $ 4x slice A at the same current density
XT3b sc vbhigh tc vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=68 mult=68 $ lower half of the stack
XT4a td vbhigh vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=68 mult=68 $ matches XT3a
XT4b sd vbhigh td vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=68 mult=68 $ matches XT3b
XP3 da vp sc vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ 4x XP1, so G scales by five
XP4 dd vn sd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ matches XP3
XD3 sc vp sn vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ 4x XD1
XD4 sn vn sd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ 4x XD2

* Disconnect slice B from the output in the low range. An idle XP4 would otherwise conduct
* backwards from fout into its floating source at each positive peak and rectify the signal.
XS1 dd range out vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ 59 kOhm at slow_cold and 1.62 V with fout at 0.9 V, so 42 mV at 700 nA
XS2 dd rangeb out vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ carries the low end of the swing

* mirror, shared by both slices
XN1 da da vss vss sky130_fd_pr__nfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4 $ L of 20 um keeps go2 far below G2/12, 4x the pair area
XN2 out da vss vss sky130_fd_pr__nfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4 $ matches XN1

.ends ota_g2
