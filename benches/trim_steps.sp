* trim_steps: f0 against the trim code in both bands, across the carries or at every code
.include benches/channel.spice
.options klu
.param trim=16 every=0 ibias=20n gmin=1e-12
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
vrg rg 0 0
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

* 1 sweeps every code, 0 the codes on each side of a carry of two or more bits
vevery every 0 {every}

* source with 10 kOhm impedance
vsrc src 0 dc 0.6 ac 1
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd 0 channel
xload out out2 vref ibiasl range trim4 trim3 trim2 trim1 trim0 vddl 0 channel

.control
set num_threads=1
option gmin=$&gmin_value
save v(in) v(out) v(every) v(vdd)
op
let value = v(vdd)
set supply = "$&value"
if v(every) > 0.5
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
else
  set codes = ( 0 1 2 3 4 7 8 11 12 15 16 19 20 23 24 27 28 31 )
end

* Shell variables carry the sweep, because each analysis opens a new plot
foreach band 0 1
  set previous = -10
  set previous_f0 = 0
  set step_min = 1e9
  set step_max = -1e9
  set f0_first = 0
  set f0_mid = 0
  set f0_last = 0
  alter vrg dc = $supply*$band
  let value = 100 + 400*$band
  set fstart = "$&value"
  let value = 50*$fstart
  set fstop = "$&value"
  foreach code $codes

    * apply the code
    alter vtr4 dc = $supply*floor($code/16)
    alter vtr3 dc = $supply*(floor($code/8) - 2*floor($code/16))
    alter vtr2 dc = $supply*(floor($code/4) - 2*floor($code/8))
    alter vtr1 dc = $supply*(floor($code/2) - 2*floor($code/4))
    alter vtr0 dc = $supply*($code - 2*floor($code/2))

    * centre frequency, geometric mean of the -3 dB edges
    ac dec 200 $fstart $fstop
    let gain = db(v(out)/v(in))
    meas ac peak max gain
    let edge = gain - peak + 3.0103
    meas ac flow when edge=0 rise=1
    meas ac fhigh when edge=0 fall=1
    let f0 = sqrt(flow*fhigh)
    set f0 = "$&f0"
    if $band eq 0
      echo "f0_low_code_$code = $f0"
    else
      echo "f0_high_code_$code = $f0"
    end

    * step from the code below
    if $code eq $previous + 1
      let value = 100*($f0/$previous_f0 - 1)
      if value < $step_min
        set step_min = "$&value"
      end
      if value > $step_max
        set step_max = "$&value"
      end
    end
    set previous = $code
    set previous_f0 = $f0
    if $code eq 0
      set f0_first = $f0
    end
    if $code eq 16
      set f0_mid = $f0
    end
    if $code eq 31
      set f0_last = $f0
    end
  end

  * figures of this band
  let value = $f0_first/$f0_mid
  set bottom = "$&value"
  let value = $f0_last/$f0_mid
  set top = "$&value"
  if $band eq 0
    echo "ratio_low_k0 = $bottom"
    echo "ratio_low_k31 = $top"
    echo "step_low_min_pct = $step_min"
    echo "step_low_max_pct = $step_max"
  else
    echo "ratio_high_k0 = $bottom"
    echo "ratio_high_k31 = $top"
    echo "step_high_min_pct = $step_min"
    echo "step_high_max_pct = $step_max"
  end
end
.endc
.end
