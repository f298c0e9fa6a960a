* trim: code of each band at 27 C and 1.8 V, then f0 with that code held over temperature and supply
.include benches/channel.spice
.options klu
.param trim=16 logic_drop=0 ibias=20n gmin=1e-12 target_low=700 target_high=3500 bands=2
* the simulator's shunt across every junction, lowered where G3's tails carry a few pA
.csparam gmin_value={gmin}
* bands: 0 trims the low range alone, 1 the high range alone, 2 both
.csparam drop={logic_drop}
.csparam target_low={target_low}
.csparam target_high={target_high}
.csparam bands={bands}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
vrg rg 0 0
rrg rg range 10k

* trim code, CMOS levels through 10 kOhm, the high logic_drop below vdd
vtr4 tr4 0 {(vdd-logic_drop)*floor(trim/16)}
rtr4 tr4 trim4 10k
vtr3 tr3 0 {(vdd-logic_drop)*(floor(trim/8)-2*floor(trim/16))}
rtr3 tr3 trim3 10k
vtr2 tr2 0 {(vdd-logic_drop)*(floor(trim/4)-2*floor(trim/8))}
rtr2 tr2 trim2 10k
vtr1 tr1 0 {(vdd-logic_drop)*(floor(trim/2)-2*floor(trim/4))}
rtr1 tr1 trim1 10k
vtr0 tr0 0 {(vdd-logic_drop)*(trim-2*floor(trim/2))}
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
save v(in) v(out)

* Steps of each band: 0 measures code 16 at the trim condition, 1 to 3 the code that the
* law picks and its neighbours, 4 to 12 the kept code at 0, 27 and 70 C times 1.62, 1.8
* and 1.98 V, less step 8, which is the trim condition again. Shell variables carry the
* state, because each analysis opens a new plot.
foreach band 0 1
  if bands < 2
    if bands ne $band
      continue
    end
  end
  let value = target_low + (target_high - target_low)*$band
  set target = "$&value"
  let value = $target/7
  set fstart = "$&value"
  let value = 50*$fstart
  set fstop = "$&value"
  set code = 16
  set pick = 16
  set best = 16
  set best_f0 = 0
  set best_error = 1e9
  set worst = 0
  set drift = 0
  foreach step 0 1 2 3 4 5 6 7 9 10 11 12

    * condition and code of this step
    set celsius = 27
    set supply = 1.8
    if $step ge 1
      let value = $pick + $step - 2
      if value < 0
        let value = 0
      end
      if value > 31
        let value = 31
      end
      set code = "$&value"
    end
    if $step ge 4
      set code = $best
      let index = $step - 4
      let third = floor(index/3)
      let value = 27*third + 8*third*(third - 1)
      set celsius = "$&value"
      let value = 1.62 + 0.18*(index - 3*floor(index/3))
      set supply = "$&value"
    end

    * a neighbour at code 16 was measured in step 0
    set measured = 0
    if $step ge 1
      if $step le 3
        if $code eq 16
          set f0 = $f16
          set measured = 1
        end
      end
    end

    if $measured eq 0
      * apply it
      option temp=$celsius
      alter vdd dc = $supply
      alter vddl dc = $supply
      alter vrg dc = ($supply - drop)*$band
      alter vtr4 dc = ($supply - drop)*floor($code/16)
      alter vtr3 dc = ($supply - drop)*(floor($code/8) - 2*floor($code/16))
      alter vtr2 dc = ($supply - drop)*(floor($code/4) - 2*floor($code/8))
      alter vtr1 dc = ($supply - drop)*(floor($code/2) - 2*floor($code/4))
      alter vtr0 dc = ($supply - drop)*($code - 2*floor($code/2))

      * centre frequency, geometric mean of the -3 dB edges
      ac dec 200 $fstart $fstop
      let gain = db(v(out)/v(in))
      meas ac peak max gain
      let edge = gain - peak + 3.0103
      meas ac flow when edge=0 rise=1
      meas ac fhigh when edge=0 fall=1
      let f0 = sqrt(flow*fhigh)
      set f0 = "$&f0"
      echo "trim: band $band, step $step, code $code, $celsius C, $supply V, f0 $f0 Hz"
    end

    * code 16 gives the law's pick, f0 going as the 0.85th power of the reference current
    if $step eq 0
      set f16 = $f0
      let value = floor(52*($target/$f0)^(1/0.85) - 36 + 0.5)
      if value < 0
        let value = 0
      end
      if value > 31
        let value = 31
      end
      set pick = "$&value"
    end

    * keep the candidate nearest the target
    if $step ge 1
      if $step le 3
        let value = abs($f0 - $target)
        if value < $best_error
          set best_error = "$&value"
          set best = $code
          set best_f0 = $f0
        end
      end
    end

    * worst deviation from the target, and from the trimmed f0, with the code held
    if $step ge 4
      let value = 100*($f0/$target - 1)
      if abs(value) > abs($worst)
        set worst = "$&value"
      end
      let value = 100*($f0/$best_f0 - 1)
      if abs(value) > abs($drift)
        set drift = "$&value"
      end
    end
  end

  * figures of this band
  let value = 100*($best_f0/$target - 1)
  set error = "$&value"
  if $band eq 0
    echo "code_low = $best"
    echo "f0_low_hz = $best_f0"
    echo "error_low_pct = $error"
    echo "held_low_pct = $worst"
    echo "drift_low_pct = $drift"
  else
    echo "code_high = $best"
    echo "f0_high_hz = $best_f0"
    echo "error_high_pct = $error"
    echo "held_high_pct = $worst"
    echo "drift_high_pct = $drift"
  end
end
.endc
.end
