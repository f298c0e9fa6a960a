* buffer_dc: the drawn buffer at rest, biased by the schematic bank, low range
.include cells/bias.spice
.param trim=16 ibias=20n

* supplies; the buffer has its own vdd source, so its current is the tail current
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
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
xbias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias

* input held at 0.6 V through 10 kOhm, 15 pF load on the output
vsrc src 0 dc 0.6
rsrc src in 10k
xbuf in out vbbuf vddb 0 buffer
cload out 0 15p

.control
set num_threads=1
op
let shift_mv = (v(out) - v(in))*1000
let tail_na = -i(vddb)*1e9
print shift_mv tail_na
.endc
.end
