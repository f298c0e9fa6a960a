* Bandpass channel
.subckt channel in out vref ibias range trim4 trim3 trim2 trim1 trim0 vdd vss
XCORE in fout vref range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd vss va vb va fout vb core
XBUF fout out vbbuf vdd vss buffer
XBIAS ibias range rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd vss bias

* estimated wire loads between the blocks
CW1 vbg1 vss 30f
CW2 vbg1h vss 30f
CW3 vbg2 vss 40f
CW4 vbg2h vss 40f
CW5 vbg3 vss 60f
CW6 vbbuf vss 40f
CW7 out vss 60f
.ends channel
