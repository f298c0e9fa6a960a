* func: tones through low, high and low range again
.include benches/channel.spice
.options klu
.param trim_low=16 trim_high=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
bib vdd ibias i={ibias}*(temper+273.15)/300.15
bibl vddl ibiasl i={ibias}*(temper+273.15)/300.15

* range low, high from 30 ms, low again from 45 ms, 10 us edges through 10 kOhm
vrg rg 0 pwl(0 0 30m 0 30.01m {vdd} 45m {vdd} 45.01m 0)
rrg rg range 10k

* trim code of each band, switched with range, CMOS levels through 10 kOhm
vtr4 tr4 0 pwl(0 {vdd*floor(trim_low/16)} 30m {vdd*floor(trim_low/16)} 30.01m {vdd*floor(trim_high/16)} 45m {vdd*floor(trim_high/16)} 45.01m {vdd*floor(trim_low/16)})
rtr4 tr4 trim4 10k
vtr3 tr3 0 pwl(0 {vdd*(floor(trim_low/8)-2*floor(trim_low/16))} 30m {vdd*(floor(trim_low/8)-2*floor(trim_low/16))} 30.01m {vdd*(floor(trim_high/8)-2*floor(trim_high/16))} 45m {vdd*(floor(trim_high/8)-2*floor(trim_high/16))} 45.01m {vdd*(floor(trim_low/8)-2*floor(trim_low/16))})
rtr3 tr3 trim3 10k
vtr2 tr2 0 pwl(0 {vdd*(floor(trim_low/4)-2*floor(trim_low/8))} 30m {vdd*(floor(trim_low/4)-2*floor(trim_low/8))} 30.01m {vdd*(floor(trim_high/4)-2*floor(trim_high/8))} 45m {vdd*(floor(trim_high/4)-2*floor(trim_high/8))} 45.01m {vdd*(floor(trim_low/4)-2*floor(trim_low/8))})
rtr2 tr2 trim2 10k
vtr1 tr1 0 pwl(0 {vdd*(floor(trim_low/2)-2*floor(trim_low/4))} 30m {vdd*(floor(trim_low/2)-2*floor(trim_low/4))} 30.01m {vdd*(floor(trim_high/2)-2*floor(trim_high/4))} 45m {vdd*(floor(trim_high/2)-2*floor(trim_high/4))} 45.01m {vdd*(floor(trim_low/2)-2*floor(trim_low/4))})
rtr1 tr1 trim1 10k
vtr0 tr0 0 pwl(0 {vdd*(trim_low-2*floor(trim_low/2))} 30m {vdd*(trim_low-2*floor(trim_low/2))} 30.01m {vdd*(trim_high-2*floor(trim_high/2))} 45m {vdd*(trim_high-2*floor(trim_high/2))} 45.01m {vdd*(trim_low-2*floor(trim_low/2))})
rtr0 tr0 trim0 10k

* 700 Hz and 3.5 kHz tones, 0.2 Vpp each, through 10 kOhm
vlow src mid 0 sin(0 0.1 700)
vhigh mid 0 dc 0.6 sin(0 0.1 3500)
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save v(in) v(out) v(range)
tran 5u 75m 0 5u
write func.raw v(in) v(out) v(range)
.endc
.end
