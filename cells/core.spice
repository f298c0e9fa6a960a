* Filter core
* Each OTA output has its own port, joined to its net at the level above,
* so a loop probe can open it on the drawn core.
.subckt core in fout vref range rangeb vbg1 vbg1h vbg2 vbg2h vbg3 vdd vss va vb g1out g2out g3out
XAI in va vref vdd vss atten_in
XAF fout vb vref vdd vss atten_fb
XG1 vref va g1out vbg1 vbg1h vdd vss ota_g1
XG2 va vb g2out vbg2 vbg2h range rangeb vdd vss ota_g2
XG3 fout vref g3out vbg3 vdd vss ota_g3
.ends core
