* Bandpass channel
.subckt channel in out vref ibias range vdd vss
XCORE in fout vref range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd vss core
XBUF fout out vbbuf vdd vss buffer
XBIAS ibias range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd vss bias

* estimated wire loads
XW1 vbg1 vss wire_load c=30f
XW2 vbg1h vss wire_load c=30f
XW3 vbg2 vss wire_load c=40f
XW4 vbg2h vss wire_load c=40f
XW5 vbg3 vss wire_load c=60f
XW6 vbbuf vss wire_load c=40f
XW7 out vss wire_load c=60f
.ends channel
