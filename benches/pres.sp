* pres: pseudo-resistor on vb against G3, low range
.include cells/pseudo_res.spice
.include cells/ota_g1.spice
.include cells/ota_g3.spice
.param trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}

* supplies, reference and bias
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
xbias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias

* vb sits where G1 puts va, and swings 25 mV either way about it
xg1 vref vq vq vbg1 vbg1h vdd 0 ota_g1
vmid mid vq 0
xpr mid vref pseudo_res

* G3 with its output held at vb's level and its input stepped about vref
vin vp 0 0.6
xg3 vp vref o3 vbg3 vdd 0 ota_g3
vo3 o3 vq 0

.control
set num_threads=1
option gmin=$&gmin_value
dc vmid -25m 25m 25m
let pres_ps = (i(vmid)[0] - i(vmid)[2])/50m*1e12
let leak = -i(vmid)[1]*1e12
set pres = "$&pres_ps"
set leak = "$&leak"
dc vin 0.59 0.61 0.01
let g3_ns = (i(vo3)[2] - i(vo3)[0])/20m*1e9
let pres_ps = $pres
let leak_pa = $leak
let share_pct = 100*pres_ps*1e-3/g3_ns
let fout_error_mv = leak_pa/g3_ns
echo "pres: conductance over +-25 mV about va's level, gmin of the simulator included"
print pres_ps leak_pa g3_ns share_pct fout_error_mv
.endc
.end
