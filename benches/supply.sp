* supply: channel supply current, high range, no tone
.include benches/channel.spice
.param range_v={vdd} trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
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
bibl vddl ibiasl i={ibias}*(temper+273.15)/300.15

* quiet source with 10 kOhm impedance
vsrc src 0 dc 0.6
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save i(vdd) v(vdd)
tran 10u 5m 0 10u
meas tran drawn avg i(vdd) from=3m to=5m
let idd_ua = -drawn*1e6
let power_uw = idd_ua*v(vdd)[0]
echo "supply: vdd current includes the 20 nA master current"
print idd_ua power_uw
.endc
.end
