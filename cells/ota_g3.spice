* G3 output-offset adaptation OTA
.subckt ota_g3 vp vn out vbias vdd vss

* tails
XT1a ta vbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/37 of the vbg3 reference, 0.14 nA low range, which keeps G3 near 3 nS with its strong bridge
XT1b sa vbias ta vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the stack
XT2a tb vbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XT1a
XT2b sb vbias tb vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XT1b

* pair and degeneration
* Devices are written as the fingers that are drawn, because a narrow finger does not
* simulate as its share of a wide device, and the trim below is set on the fingers.
* G3 saturates on the full fout swing, and the share of each tail that its pair device
* takes from the bridge sets the saturated current in each direction. Any difference
* between the two rectifies the tone and moves fout's settled mean, so the bridge is
* made strong and the mirror cascoded and large. The pair device whose drain sits on
* da still takes a larger share of its tail than the one on vb, and the mirror's input
* device is made 4.5% shorter than its output device to cancel it.
XP1 da vp sa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 40 um2 for the offset with little load on fout; W/L 0.1 raises VSG, so XP2 stays saturated with vb 0.1 V above vref at ff, 70 C and 1.62 V
XP2 out vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ matches XP1
XD1 sa vp sm vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ W/L 16x the pair, so a saturated tail goes mostly through the bridge and the pair mismatch hardly moves fout
XD2 sm vn sb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ matches XD1

* cascoded mirror
XN3 da da na vss sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ cascode diode, lifts da towards vb; lvt keeps da about 0.1 V lower, so XP1 stays saturated at the fout trough with a 74 nA master
XN4 out da nb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ holds nb at na, so DIBL can't skew the mirror
XN1 na na vss vss sky130_fd_pr__nfet_01v8 W=10 L=19.1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ 4.5% shorter than XN2 to cancel the larger tail share that XP1 takes
XN2 nb na vss vss sky130_fd_pr__nfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ 400 um2, its mismatch moves fout about 6 times under a tone
.ends ota_g3
