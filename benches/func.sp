* func: tones through low, high and low range again
.include cells/channel.spice

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
bib vdd ibias i=20n*(temper+273.15)/300.15
bibl vddl ibiasl i=20n*(temper+273.15)/300.15

* range low, high from 30 ms, low again from 45 ms, 10 us edges through 10 kOhm
vrg rg 0 pwl(0 0 30m 0 30.01m {vdd} 45m {vdd} 45.01m 0)
rrg rg range 10k

* 700 Hz and 3.5 kHz tones, 0.2 Vpp each, through 10 kOhm
vlow src mid 0 sin(0 0.1 700)
vhigh mid 0 dc 0.6 sin(0 0.1 3500)
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range vdd 0 channel
xload out out2 vref ibiasl range vddl 0 channel

.control
set num_threads=1
save v(in) v(out) v(range)
op
tran 5u 75m 0 5u
write func.raw v(in) v(out) v(range)
.endc
.end
