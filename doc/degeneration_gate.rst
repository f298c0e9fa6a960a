Degeneration gate at vref
=========================

The first OTAs had one degeneration device between the two sources with its gate at vref. G1 is driven single-ended (vp at vref, vn on va), so the pair's common mode follows va while the degeneration gate stays put. The transfer curve became lopsided, and ``thd_low`` at tt read 10.3% at 0.6 Vpp, with va alone at 4%.

The device is now split into two in series, each of the pair's size, with gates on vp and vn. A common-mode step then moves the degeneration gates with the pair, the circuit is symmetric under an exchange of the inputs, and the series pair still halves G. ``thd_low`` at tt fell to 0.46%.
