* powerup: supply ramp from 0 V, low range (high=1: high range), no tone
.include benches/channel.spice
.param trim=16 ibias=20n gmin=1e-12 window=1 high=0
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}
* window is the simulated time in seconds at 20 nA; time scales as 1/ibias, because every
* time constant of G3's loop does
.csparam tstop={window*20n/ibias}

* supply ramped over 100 us, reference and master current with it
vdd vdd 0 pwl(0 0 100u {vdd})
vref vrefs 0 pwl(0 0 100u 0.6)
rref vrefs vref 10k
vrg rg 0 pwl(0 0 100u {high*vdd})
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
bib vdd ibias i={ibias}*(temper+273.15)/300.15*min(max(time/100u, 0), 1)
bibl vdd ibiasl i={ibias}*(temper+273.15)/300.15*min(max(time/100u, 0), 1)

* quiet source with 10 kOhm impedance
vsrc src 0 dc 0.6
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vdd 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save v(xdut.fout) v(out) v(xdut.va) v(xdut.vb) v(vref)
let tmax = tstop*10e-6
let tstep = tstop*1e-3
set tmax = "$&tmax"
set tstep = "$&tstep"
set tstop = "$&tstop"
tran $tmax $tstop 0 $tstep uic
write powerup.raw v(xdut.fout) v(out) v(xdut.va) v(xdut.vb) v(vref)
.endc
.end
