* mc: filter-node DC against the reference, low range, one mismatch sample
.include cells/channel.spice

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
vrg rg 0 0
rrg rg range 10k
bib vdd ibias i=20n*(temper+273.15)/300.15
bibl vddl ibiasl i=20n*(temper+273.15)/300.15

* quiet source with 10 kOhm impedance
vsrc src 0 dc 0.6
rsrc src in 10k

* channel, loaded by an identical channel
xdut in out vref ibias range vdd 0 channel
xload out out2 vref ibiasl range vddl 0 channel

.control
set num_threads=1
op
let offset_mv = (v(xdut.fout) - v(vref))*1000
print offset_mv
.endc
.end
