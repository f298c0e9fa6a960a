* thd_low: distortion at the centre frequency and 0.6 Vpp, low range
.include cells/channel.spice
.param range_v=0 amp=0.1 fsig=700
.options reltol=1e-4

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
vrg rg 0 {range_v}
rrg rg range 10k
bib vdd ibias i=20n*(temper+273.15)/300.15
bibl vddl ibiasl i=20n*(temper+273.15)/300.15

* tone source with 10 kOhm impedance
vsrc src 0 dc 0.6 ac 1 sin(0.6 {amp} {fsig})
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range vdd 0 channel
xload out out2 vref ibiasl range vddl 0 channel

.control
set num_threads=1
save v(in) v(out)
op

* find the centre frequency
ac dec 100 50 50k
let gain = db(v(out)/v(in))
meas ac peak max gain
let edge = gain - peak + 3.0103
meas ac flow when edge=0 rise=1
meas ac fhigh when edge=0 fall=1
let f0 = sqrt(flow*fhigh)
let drive = 0.3/10^(peak/20)
set centre = "$&f0"
set drive = "$&drive"

* iterate the drive until the output is 0.600 to 0.606 Vpp
* Shell variables carry the search, because each tran opens a new plot.
let period = 1/f0
let tstop = 20*period
let tstart = 12*period
let tmax = period/256
set tstop = "$&tstop"
set tstart = "$&tstart"
set tmax = "$&tmax"
set count = 0
while $count < 6
  let next = $count + 1
  set count = "$&next"
  alterparam fsig = $centre
  alterparam amp = $drive
  reset
  tran $tmax $tstop 0 $tmax
  meas tran top max v(out) from=$tstart to=$tstop
  meas tran bottom min v(out) from=$tstart to=$tstop
  let swing = top - bottom
  set swing = "$&swing"
  echo "thd iteration $count: f0 $centre Hz, drive $drive V peak, out $swing Vpp"
  if $swing ge 0.6
    if $swing le 0.606
      break
    end
  end
  let next = $drive*0.603/$swing
  set drive = "$&next"
end
echo "thd run at f0 $centre Hz with drive $drive V peak"
write thd_low.raw v(out)
.endc
.end
