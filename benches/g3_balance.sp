* g3_balance: G3's saturated output current at both ends of the fout swing
.include cells/ota_g3.spice
.param range_v=0 trim=16 ibias=20n gmin=1e-12
.csparam gmin_value={gmin}

* supplies, reference and bias at code 16
vdd vdd 0 {vdd}
vref vref 0 0.6
vrg rg 0 {range_v}
rrg rg range 10k
vtr4 trim4 0 {vdd}
vtr3 trim3 0 0
vtr2 trim2 0 0
vtr1 trim1 0 0
vtr0 trim0 0 0
bib vdd ibias i={ibias}*(temper+273.15)/300.15
xbias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd 0 bias

* G3 with fout stepped over the swing and its output held at vb's level
vfout fout 0 0.6
xg3 fout vref o3 vbg3 vdd 0 ota_g3
vo3 o3 0 0.69

.control
set num_threads=1
option gmin=$&gmin_value
dc vfout 0.3 0.9 0.3
let source_pa = 1e12*abs(i(vo3)[2])
let sink_pa = 1e12*abs(i(vo3)[0])
let imbalance_pct = 100*(source_pa - sink_pa)/(source_pa + sink_pa)
print source_pa sink_pa imbalance_pct
.endc
.end
