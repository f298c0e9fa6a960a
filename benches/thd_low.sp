* thd_low: distortion at the centre frequency and 0.6 Vpp, low range, settled
.include benches/channel.spice
.param range_v=0 amp=0.1 fsig=700 trim=16 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}
.options reltol=1e-4 klu
* the sweep and G3's settling follow the master current: f0 and G3's rate rise with it
.csparam fscale={ibias/20n}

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

* tone source with 10 kOhm impedance
vsrc src 0 dc 0.6 ac 1 sin(0.6 {amp} {fsig})
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save v(in) v(out) v(xdut.fout)

* find the centre frequency
let fstart = 50*fscale
let fstop = 50e3*fscale
set fstart = "$&fstart"
set fstop = "$&fstop"
ac dec 100 $fstart $fstop
let gain = db(v(out)/v(in))
meas ac peak max gain
let edge = gain - peak + 3.0103
meas ac flow when edge=0 rise=1
meas ac fhigh when edge=0 fall=1
let f0 = sqrt(flow*fhigh)
* Aim the first drive at 0.6036 Vpp. The tone compresses up to 1% below the small-signal
* gain and the long run reads about 0.1% below the short one, so most searches then accept
* their first short run.
let drive = 0.3018/10^(peak/20)
set centre = "$&f0"
set drive = "$&drive"

* Find the drive on short runs, then settle G3's loop under the tone on long ones.
* Shell variables carry the search, because each tran opens a new plot. A long
* run whose swing lands outside 0.600 to 0.606 Vpp is rescaled and run again.
let settle = 300e-3/fscale
let period = 1/f0
let tmax = period/256
let short_stop = 20*period
let short_start = 12*period
let cycles = floor(settle/period) + 8
let long_stop = cycles*period
let long_start = long_stop - 8*period
set tmax = "$&tmax"
set short_stop = "$&short_stop"
set short_start = "$&short_start"
set long_stop = "$&long_stop"
set long_start = "$&long_start"
set count = 0
set tstop = $short_stop
set tstart = $short_start
set long = 0
while $count < 9
  let next = $count + 1
  set count = "$&next"
  alterparam fsig = $centre
  alterparam amp = $drive
  reset
  option gmin=$&gmin_value
  tran $tmax $tstop 0 $tmax
  meas tran top max v(out) from=$tstart to=$tstop
  meas tran bottom min v(out) from=$tstart to=$tstop
  let swing = top - bottom
  set swing = "$&swing"
  echo "thd iteration $count: f0 $centre Hz, drive $drive V peak, stop $tstop s, out $swing Vpp"
  let found = 0
  if $swing ge 0.6
    if $swing le 0.606
      let found = 1
    end
  end
  if found eq 1
    if $long eq 1
      break
    end
    set long = 1
    set tstop = $long_stop
    set tstart = $long_start
  else
    let next = $drive*0.603/$swing
    set drive = "$&next"
  end
end
echo "thd run at f0 $centre Hz with drive $drive V peak for $tstop s, settled $long"
write thd_low.raw v(out) v(xdut.fout)
.endc
.end
