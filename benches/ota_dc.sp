* ota_dc: transconductance of G1 and G2 at balance, both ranges
.include cells/wire_load.spice
.include cells/ota_g1.spice
.include cells/ota_g2.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.6
vlow rl 0 0
vhigh rh 0 {vdd}
bibl vdd ibl i=20n*(temper+273.15)/300.15
bibh vdd ibh i=20n*(temper+273.15)/300.15
xbl ibl rl rlb l1 l1h l2 l2h l3 lb vdd 0 bias
xbh ibh rh rhb h1 h1h h2 h2h h3 hb vdd 0 bias

* OTAs with the output held at vref, input stepped about vref
vd vp vref 0
xg1l vp vref o1l l1 l1h vdd 0 ota_g1
vo1l o1l 0 0.6
xg1h vp vref o1h h1 h1h vdd 0 ota_g1
vo1h o1h 0 0.6
xg2l vp vref o2l l2 l2h rl rlb vdd 0 ota_g2
vo2l o2l 0 0.6
xg2h vp vref o2h h2 h2h rh rhb vdd 0 ota_g2
vo2h o2h 0 0.6

.control
set num_threads=1
dc vd -5m 5m 1m
let g1_low_ns = (i(vo1l)[10] - i(vo1l)[0])/10m*1e9
let g1_high_ns = (i(vo1h)[10] - i(vo1h)[0])/10m*1e9
let g2_low_ns = (i(vo2l)[10] - i(vo2l)[0])/10m*1e9
let g2_high_ns = (i(vo2h)[10] - i(vo2h)[0])/10m*1e9
let g1_ratio = g1_high_ns/g1_low_ns
let g2_ratio = g2_high_ns/g2_low_ns
print g1_low_ns g1_high_ns g2_low_ns g2_high_ns g1_ratio g2_ratio
.endc
.end
