* pres: pseudo-resistor on vb against G3, low range
.include cells/wire_load.spice
.include cells/pseudo_res.spice
.include cells/ota_g3.spice

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vref 0 0.6
vrg range 0 0
bib vdd ibias i=20n*(temper+273.15)/300.15
xbias ibias range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias

* pseudo-resistor with mid stepped about the reference
vmid mid 0 0.6
xpr mid vref pseudo_res

* G3 with its output held at vref and its input stepped about vref
vin vp 0 0.6
xg3 vp vref o3 vbg3 vdd 0 ota_g3
vo3 o3 0 0.6

.control
set num_threads=1
dc vmid 0.575 0.625 0.025
let pres_ps = (i(vmid)[0] - i(vmid)[2])/50m*1e12
set pres = "$&pres_ps"
dc vin 0.59 0.61 0.01
let g3_ns = (i(vo3)[2] - i(vo3)[0])/20m*1e9
let pres_ps = $pres
let share_pct = 100*pres_ps*1e-3/g3_ns
echo "pres: conductance over +-25 mV, gmin of the simulator included"
print pres_ps g3_ns share_pct
.endc
.end
