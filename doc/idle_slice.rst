Idle slice on fout
==================

With slice B of G2 switched off, its output-side device still had its drain on fout and its source floating. At each positive peak of fout it conducted backwards into that source node, which then discharged through the other half of the slice, so the idle slice rectified the signal. THD in the low band rose to 2.0% at fast_hot, where junction leakage charges the floating node fastest. Pulling the slice's sources to ground made it worse (3.1%), because the device then conducted from fout at every peak.

A transmission gate (NMOS and PMOS, W = 20 um, L = 0.5 um) now disconnects slice B's output drain in the low band. ``thd_low`` at fast_hot is 0.68%.
