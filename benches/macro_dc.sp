* macro_dc: the drawn macro at rest, low range, code 16
.param trim=16 ibias=20n

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.6
vrg range 0 0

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

* quiet source with 10 kOhm impedance, out loaded by the next channel's input
vsrc src 0 dc 0.6
rsrc src in 10k
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
cload out 0 15p

.control
set num_threads=1
op
let offset_mv = (v(xdut.fout) - v(vref))*1000
let shift_mv = (v(out) - v(xdut.fout))*1000
let idd_ua = -i(vdd)*1e6
print offset_mv shift_mv idd_ua
.endc
.end
