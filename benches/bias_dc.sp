* bias_dc: the bank alone at code 16, low range, read through one G1 tail unit
.param trim=16 ibias=20n

* supplies and master current
vdd vdd 0 {vdd}
vrg range 0 0
vib vdd ibsrc 0
bib ibsrc ibias i={ibias}*(temper+273.15)/300.15

* trim code, CMOS levels through 10 kOhm
vtr4 tr4 0 {vdd*floor(trim/16)}
rtr4 tr4 trim4 10k
vtr3 tr3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
rtr3 tr3 trim3 10k
vtr2 tr2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
rtr2 tr2 trim2 10k
vtr1 tr1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
rtr1 tr1 trim1 10k
vtr0 tr0 0 {vdd*(trim-2*floor(trim/2))}
rtr0 tr0 trim0 10k
xbias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias

* one G1 tail unit, W=4 L=40 as two halves, drain held at 0.6 V
xtail1 tail_mid vbg1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail_drain vbg1 tail_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail_drain 0 0.6

.control
set num_threads=1
op
let g1_tail_na = i(vtail)*1e9
let g1_ratio = i(vtail)/(i(vib)/2)
print g1_tail_na g1_ratio
.endc
.end
