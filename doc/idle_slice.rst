Idle slice on fout
==================

With slice B of G2 switched off, its output-side device still had its drain on fout and its source floating. At each positive peak of fout it conducted backwards into that source node, which then discharged through the other half of the slice, so the idle slice rectified the signal. THD in the low band rose to 2.0% at fast_hot, where junction leakage charges the floating node fastest. Pulling the slice's sources to ground made it worse (3.1%), because the device then conducted from fout at every peak.

A transmission gate (NMOS and PMOS, W = 20 um drawn as four 5 um fingers, L = 0.5 um) now disconnects slice B's output drain in the low band. ``thd_low`` at fast_hot is 0.68%. In the high band the gate is weakest at the fout peak and the low supply. At slow_cold and 1.62 V with fout at 0.9 V it measures 59 kOhm and drops 42 mV at slice B's 700 nA, so slice B's output-side pair device has less drain margin than slice A's, and the ``op`` bench takes the smaller of the two.
