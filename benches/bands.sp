* bands: channel response in both ranges, for the band ratio
.include cells/channel.spice
.param range_v=0

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
vrg rg 0 {range_v}
rrg rg range 10k
bib vdd ibias i=20n*(temper+273.15)/300.15
bibl vddl ibiasl i=20n*(temper+273.15)/300.15

* source with 10 kOhm impedance
vsrc src 0 dc 0.6 ac 1
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range vdd 0 channel
xload out out2 vref ibiasl range vddl 0 channel

.control
set num_threads=1
save v(in) v(out) v(vdd)
op
let supply = v(vdd)
set supply = "$&supply"
ac dec 200 10 100k
write bands.raw v(in) v(out)

* switch to the high range on the same sample
alter vrg dc=$supply
op
ac dec 200 10 100k
set appendwrite
write bands.raw v(in) v(out)
.endc
.end
