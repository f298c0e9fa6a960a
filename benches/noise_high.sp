* noise_high: integrated output noise, high range
.include benches/channel.spice
.param range_v={vdd} trim=16 ibias=20n gmin=1e-12 wide=0
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}
* wide=1 integrates from 20 Hz to 20 kHz, or to twice the upper -3 dB edge where that is higher,
* so a channel tuned to either end counts its whole passband
.csparam wide={wide}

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

* source with 10 kOhm impedance
vsrc src 0 dc 0.6 ac 1
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value

* spectrum, then the per-device totals
set nstart = 100
set nstop = 10e3
set sweepstop = 10e3
if wide > 0
  ac dec 100 1 1meg
  let gain = db(v(out)/v(in))
  meas ac peak max gain
  let edge = gain - peak + 3.0103
  meas ac fhigh when edge=0 fall=1
  let value = 20e3
  if 2*fhigh > value
    let value = 2*fhigh
  end
  set nstart = 20
  set nstop = "$&value"
  * the sweep runs on to the first point of its 50-a-decade grid at least 0.04% above the band's
  * top, so that the post integrates the whole band through rounding of the printed values
  let steps = ceil(50*log10(value/20) + 0.01)
  let last = 20*10^(steps/50)*1.001
  set sweepstop = "$&last"
end
echo "noise band $nstart Hz to $nstop Hz"
echo "noise sweep $nstart Hz to $sweepstop Hz"
noise v(out) vsrc dec 50 $nstart $sweepstop 1
setplot noise1
write noise_high.raw onoise_spectrum
setplot noise2
write noise_high_devices.raw all
.endc
.end
