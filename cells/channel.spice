* Bandpass channel
.subckt channel in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd vss
XCORE in fout vref range_buf rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd vss va vb va fout vb core
XBUF fout out vbbuf vdd vss buffer
XBIAS ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd vss bias

.ends channel
