* PMOS pseudo-resistor

.subckt pseudo_res mid ref

* Tie each n-well to its device's gate end. Every p+ junction then sits at
* v(mid) - v(ref), so nothing leaks into mid at rest. Wells at vdd would
* reverse-bias the junctions on mid, which then leak about 0.13 pA into it at
* ff 70 C.
XM1 mid ref ref ref sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow standard VT keeps the channel off at rest, junctions give about 3 pS at ff 70 C
XM2 ref mid mid mid sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XM1 for the swing below ref, L=1 adds channel current on overload

.ends pseudo_res
