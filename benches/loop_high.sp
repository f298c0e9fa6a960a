* loop_high: loop gain of G1, G2 and G3 by double injection, high range
.include benches/channel.spice
.param range_v={vdd} trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vref 0 0.6
vrg rg 0 {range_v}
rrg rg range 10k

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
bib vdd ibias i={ibias}*(temper+273.15)/300.15
vddl vddl 0 {vdd}
xbias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias
cw1 vbg1 0 30f
cw2 vbg1h 0 30f
cw3 vbg2 0 40f
cw4 vbg2h 0 40f
cw5 vbg3 0 60f
cw6 vbbuf 0 40f

* Three copies of the core, each opened at one OTA output between the output port
* and its net. A probe is a series source from the net (+) to the OTA output (-)
* and a current source into the net.

* copy 1, opened at G1
vs1 src1 0 dc 0.6
rs1 src1 in1 10k
xcore1 in1 fo1 vref range_buf rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd 0 va1 vb1 g1 fo1 vb1 core
vp1 va1 g1 dc 0 ac 0
ip1 0 va1 dc 0 ac 0
xb1 fo1 out1 vbbuf vdd 0 buffer
bibl1 vddl ibl1 i={ibias}*(temper+273.15)/300.15
xload1 out1 next1 vref ibl1 range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

* copy 2, opened at G2
vs2 src2 0 dc 0.6
rs2 src2 in2 10k
xcore2 in2 fo2 vref range_buf rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd 0 va2 vb2 va2 g2 vb2 core
vp2 fo2 g2 dc 0 ac 0
ip2 0 fo2 dc 0 ac 0
xb2 fo2 out2 vbbuf vdd 0 buffer
bibl2 vddl ibl2 i={ibias}*(temper+273.15)/300.15
xload2 out2 next2 vref ibl2 range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

* copy 3, opened at G3
vs3 src3 0 dc 0.6
rs3 src3 in3 10k
xcore3 in3 fo3 vref range_buf rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd 0 va3 vb3 va3 fo3 g3 core
vp3 vb3 g3 dc 0 ac 0
ip3 0 vb3 dc 0 ac 0
xb3 fo3 out3 vbbuf vdd 0 buffer
bibl3 vddl ibl3 i={ibias}*(temper+273.15)/300.15
xload3 out3 next3 vref ibl3 range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save v(va1) v(g1) i(vp1) v(fo2) v(g2) i(vp2) v(vb3) v(g3) i(vp3)

* voltage injection
alter vp1 acmag=1
alter vp2 acmag=1
alter vp3 acmag=1
ac dec 50 0.1 1meg
write loop_high.raw v(va1) v(g1) i(vp1) v(fo2) v(g2) i(vp2) v(vb3) v(g3) i(vp3)

* current injection
alter vp1 acmag=0
alter vp2 acmag=0
alter vp3 acmag=0
alter ip1 acmag=1
alter ip2 acmag=1
alter ip3 acmag=1
ac dec 50 0.1 1meg
set appendwrite
write loop_high.raw v(va1) v(g1) i(vp1) v(fo2) v(g2) i(vp2) v(vb3) v(g3) i(vp3)
.endc
.end
