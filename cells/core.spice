* Filter core
.subckt core in fout vref range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd vss
XAI in va vref vdd vss atten_in
XAF fout vb vref vdd vss atten_fb
XG1 vref va va vbg1 vbg1h vdd vss ota_g1
XG2 va vb fout vbg2 vbg2h range rangeb vdd vss ota_g2
XG3 fout vref vb vbg3 vdd vss ota_g3

* estimated wire loads
XWVA va vss wire_load c=30f
XWVB vb vss wire_load c=30f
XWF fout vss wire_load c=40f
.ends core
