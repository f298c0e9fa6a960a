G3's saturated currents
=======================

G3 sees the whole 0.6 Vpp swing of fout, far beyond its linear range, so under a tone it spends most of each cycle saturated in one direction or the other. fout's cycle mean then settles where the two saturated currents, weighted by the time spent in each, cancel. Any difference between them rectifies the tone. The first cut sourced 177 pA and sank 147 pA (tt, low band), because its mirror's output sat near 0.6 V and its diode near 0.2 V. Over 200 periods at f0 fout's mean settled 32.6 mV above vref at tt and 36.4 mV at fast_hot, against 20 mV.

With split tails and a bridge, each saturated current is the tail current less twice the share that the off-side pair device takes from its half of the bridge. That share depends on the pair device's drain voltage, on its mismatch against the bridge device beside it, and on the mirror's gain. With the fout amplitude A = 0.3 V, a relative difference e between the two currents moves the settled mean by about A·π·e/4, so 1% of difference costs about 2.4 mV.

G3 was changed in three ways:

- The NMOS mirror is cascoded (W = 4 um, L = 10 um cascodes), so both mirror devices see one drain voltage.
- The bridge devices are four times the pair's W/L (W = 16 um, L = 2.5 um), so a saturated tail sends most of its current through the bridge, and the pair's share and its mismatch matter less.
- The mirror devices are 400 um² (W = L = 20 um), which cuts their mismatch, because the mismatch of the mirror's gain enters the difference directly. They are not on fout, so their size costs no pole.

A plain OTA with one tail would saturate exactly at plus and minus its tail current, but with well-tied lvt pairs the diode degeneration that such a stage would need leaves the tail no headroom at slow_cold. A DC sweep of G3 alone from 0.2 to 1.0 V at tt now ends at 257 pA and 249 pA, and the settled mean under the tone is held by the rows settled_low and settled_high.
