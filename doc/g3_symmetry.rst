G3's saturated currents
=======================

G3 sees the whole 0.6 Vpp swing of fout, far beyond its linear range, so under a tone it spends most of each cycle saturated in one direction or the other. fout's cycle mean then settles where the two saturated currents, weighted by the time spent in each, cancel. Any difference between them rectifies the tone. The first cut sourced 177 pA and sank 147 pA (tt, low band), because its mirror's output sat near 0.6 V and its diode near 0.2 V. Over 200 periods at f0 fout's mean settled 32.6 mV above vref at tt and 36.4 mV at fast_hot, against 20 mV.

With split tails and a bridge, each saturated current is the tail current less twice the share that the off-side pair device takes from its half of the bridge. That share depends on the pair device's drain voltage, on its mismatch against the bridge device beside it, and on the mirror's gain. With the fout amplitude A = 0.3 V, a relative difference e between the two currents moves the settled mean by about A·π·e/4, so 1% of difference costs about 2.4 mV.

G3 was changed in four ways:

- The NMOS mirror is cascoded (W = 4 um, L = 10 um cascodes), so both mirror devices see one drain voltage. The cascodes are lvt devices, which keeps XP1 saturated at the fout trough when the master current is raised (doc/top_headroom.rst).
- The bridge devices are sixteen times the pair's W/L (W = 8 um, L = 5 um against W = 2 um, L = 20 um), so a saturated tail sends most of its current through the bridge, and the pair's share and its mismatch matter less. The bank's G3 reference now has 37 units instead of 32, which brings G3 back to about 3 nS with the weaker degeneration.
- The pair is W/L 0.1, which raises its VSG. With vb about 0.11 V above vref, a W/L 1.6 pair left its output device in triode at ff, 70 C and 1.62 V, where it passed 19 pA of a 180 pA tail while its partner passed 38 pA, and fout settled 29 mV above vref.
- The mirror devices are 400 um² (W = L = 20 um, drawn as two fingers each), which cuts their mismatch, because the mismatch of the mirror's gain enters the difference directly. They are not on fout, so their size costs no pole. The mirror's input device is 4.5% shorter than its output device (L = 19.1 um against 20 um). That cancels the larger share of its tail that the pair device with its drain on da (0.46 V) takes, against the one on vb.

A plain OTA with one tail would saturate exactly at plus and minus its tail current, but with well-tied lvt pairs the diode degeneration that such a stage would need leaves the tail no headroom at slow_cold.

The trim was first set with each device written as one wide transistor, and the drawn core then settled 7.5 mV above vref at every corner, because a W = 1 um finger does not simulate as its share of a W = 2 um device. cells/ota_g3.spice now lists every device as the fingers that are drawn, and the trim was set again on that netlist. The settled mean under the tone is held by the rows settled_low and settled_high at both supplies and every corner, and by settled_low_mismatch and settled_high_mismatch over 20 samples at tt.
