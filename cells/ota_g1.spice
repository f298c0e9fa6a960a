* G1 lower-pole OTA
.subckt ota_g1 vp vn out vbias vbhigh vdd vss

* Devices are written as the fingers that are drawn, because a narrow finger does not
* simulate as its share of a wide device.

* slice A, always on
* The vp side is eight times weaker than the vn side. In weak inversion that is the
* balanced stage with vp raised by n*UT*ln(8), so va and vb sit about 0.1 V above vref
* and G2's pair keeps its drain headroom at the fout peak.
XT1a ta vbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 $ 5 tail units, 50 nA, W=4 L=40 stacks like the bank's reference
XT1b sa vbias ta vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 $ lower half of the stack
XT2a tb vbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 $ matches XT1a
XT2b sb vbias tb vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 $ matches XT1b
XP1 da vp sa vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=2 mult=2 $ W/L 8 times below XP2, so G1 settles va about 0.1 V above vref
XP2 out vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=8 mult=8 $ W/L 50 at 25 nA, deep weak inversion
XD1 sa vp sm vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=2 mult=2 $ sized as XP1, so the vp side is the vn side with its gate shifted
XD2 sm vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=8 mult=8 $ sized as XP2, gates on the inputs keep the degeneration symmetric

* slice B, four times slice A, on in the high range
XT3a tc vbhigh vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ 4x slice A at the same current density
XT3b sc vbhigh tc vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ lower half of the stack
XT4a td vbhigh vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ matches XT3a
XT4b sd vbhigh td vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ matches XT3b
XP3 da vp sc vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=8 mult=8 $ 4x XP1, so G scales by exactly five
XP4 out vn sd vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=32 mult=32 $ 4x XP2
XD3 sc vp sn vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=8 mult=8 $ 4x XD1
XD4 sn vn sd vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=32 mult=32 $ 4x XD2

* mirror, shared by both slices
XN1 da da vss vss sky130_fd_pr__nfet_01v8 W=12.5 L=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=4 mult=4 $ 1000 um2, 4x the pair area for flicker noise
XN2 out da vss vss sky130_fd_pr__nfet_01v8 W=12.5 L=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=4 mult=4 $ matches XN1

.ends ota_g1
