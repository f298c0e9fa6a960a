* channel: a small channel schematic for the wiring script
.subckt channel in out vref ibias vdd vss
XCORE in fout vref vbg1 vdd vss va vb va fout core
XBUF fout out vbbuf vdd vss buffer
XBIAS ibias vbg1 vbbuf vdd vss bias
.ends channel
