* PMOS source-follower buffer
.subckt buffer in out vbias vdd vss
XT1 out vbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24 $ 24 tail units of 25 nA in the high range, 600 nA slews 15 pF at 3.5 kHz; single L=20 units at this density stay saturated with a 74 nA master
XF1 vss in out out sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt with well at source, VSG near 0.5 V
.ends buffer
