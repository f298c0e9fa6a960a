* sweep: stepped-frequency sweep up then down at 0.6 Vpp, high range
.include benches/channel.spice
.param range_v={vdd} fc=3400 amp=0.5 trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}
.options reltol=1e-4 klu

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

* frequency steps of 20/fc each, 0.5 fc to 2 fc and back
vfr fr 0 pwl(0 0 1n {0.5*fc} {20/fc} {0.5*fc} {20/fc+1n} {0.63*fc} {40/fc} {0.63*fc} {40/fc+1n} {0.794*fc}
+ {60/fc} {0.794*fc} {60/fc+1n} {fc} {80/fc} {fc} {80/fc+1n} {1.26*fc} {100/fc} {1.26*fc} {100/fc+1n} {1.587*fc}
+ {120/fc} {1.587*fc} {120/fc+1n} {2*fc} {160/fc} {2*fc} {160/fc+1n} {1.587*fc} {180/fc} {1.587*fc}
+ {180/fc+1n} {1.26*fc} {200/fc} {1.26*fc} {200/fc+1n} {fc} {220/fc} {fc} {220/fc+1n} {0.794*fc}
+ {240/fc} {0.794*fc} {240/fc+1n} {0.63*fc} {260/fc} {0.63*fc} {260/fc+1n} {0.5*fc} {280/fc} {0.5*fc})

* phase-continuous tone: integrate the frequency into a phase
bph 0 ph i=6.283185307*v(fr)
cph ph 0 1
rph ph 0 1e12
bsrc tone 0 v=0.6+amp*sin(v(ph))
vac src tone dc 0 ac 1
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save v(in) v(out) v(fr)

* size the drive for 0.6 Vpp at the centre frequency
ac dec 100 500 50k
let gain = db(v(out)/v(in))
meas ac peak max gain
let edge = gain - peak + 3.0103
meas ac flow when edge=0 rise=1
meas ac fhigh when edge=0 fall=1
let f0 = sqrt(flow*fhigh)
let drive = 0.3/10^(peak/20)
set centre = "$&f0"
set drive = "$&drive"
alterparam fc = $centre
alterparam amp = $drive
reset
option gmin=$&gmin_value

* Run 1/fc past the last step, because fc and tstop pass through six-digit strings
let tstop = 281/$centre
let tmax = 1/(f0*200)
set tstop = "$&tstop"
set tmax = "$&tmax"
echo "sweep run at fc $centre Hz with drive $drive V peak"
tran $tmax $tstop 0 $tmax
write sweep.raw v(in) v(out) v(fr)
.endc
.end
