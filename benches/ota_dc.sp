* ota_dc: transconductance of G1 and G2 at their operating points, both ranges
.include cells/ota_g1.spice
.include cells/ota_g2.spice
.param trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vref 0 0.6
vlow rl 0 0
vhigh rh 0 {vdd}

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
bibl vdd ibl i={ibias}*(temper+273.15)/300.15
bibh vdd ibh i={ibias}*(temper+273.15)/300.15
xbl ibl rl rlbuf rlb trim4 trim3 trim2 trim1 trim0 l1 l1h l2 l2h l3 lb vdd 0 bias
xbh ibh rh rhbuf rhb trim4 trim3 trim2 trim1 trim0 h1 h1h h2 h2h h3 hb vdd 0 bias

* G1 as the follower it is in the core, its output forced through an ammeter
vsweep sw 0 0.65
xg1l vref o1l o1l l1 l1h vdd 0 ota_g1
vo1l o1l sw 0
xg1h vref o1h o1h h1 h1h vdd 0 ota_g1
vo1h o1h sw 0

* free followers give va in each range, and G2 works about it with fout held at vref
xfl vref val val l1 l1h vdd 0 ota_g1
xfh vref vah vah h1 h1h vdd 0 ota_g1
vdl vpl val 0
vdh vph vah 0
xg2l vpl val o2l l2 l2h rlbuf rlb vdd 0 ota_g2
vo2l o2l 0 0.6
xg2h vph vah o2h h2 h2h rhbuf rhb vdd 0 ota_g2
vo2h o2h 0 0.6

.control
set num_threads=1
option gmin=$&gmin_value

* G1 at the output level where its current crosses zero
dc vsweep 0.6 0.8 1m
let slope_low = -deriv(i(vo1l))
let slope_high = -deriv(i(vo1h))
meas dc va_low when i(vo1l)=0
meas dc va_high when i(vo1h)=0
meas dc g1_low find slope_low when i(vo1l)=0
meas dc g1_high find slope_high when i(vo1h)=0
let value = (va_low - 0.6)*1000
set va_shift_low = "$&value"
let value = (va_high - 0.6)*1000
set va_shift_high = "$&value"
let value = g1_low*1e9
set g1_low = "$&value"
let value = g1_high*1e9
set g1_high = "$&value"

* G2 about va, as the core sees it
dc vdl -5m 5m 1m
let value = (i(vo2l)[10] - i(vo2l)[0])/10m*1e9
set g2_low = "$&value"
dc vdh -5m 5m 1m
let g2_high_ns = (i(vo2h)[10] - i(vo2h)[0])/10m*1e9

let va_shift_low_mv = $va_shift_low
let va_shift_high_mv = $va_shift_high
let g1_low_ns = $g1_low
let g1_high_ns = $g1_high
let g2_low_ns = $g2_low
let g1_ratio = g1_high_ns/g1_low_ns
let g2_ratio = g2_high_ns/g2_low_ns
print va_shift_low_mv va_shift_high_mv g1_low_ns g1_high_ns g2_low_ns g2_high_ns g1_ratio g2_ratio
.endc
.end
