Range scaling by slices
=======================

Scaling every tail current by five with one pair per OTA gave an f0 ratio of only 4.5 to 4.8 between the bands, because the pairs moved towards moderate inversion at the higher current. The two bands then could not both be centred, and at least one corner of each band missed its f0 row. Widening the pairs to restore weak inversion lowered VSG, and G2's output-side device left saturation at fout = 0.9 V at fast_hot, with THD of 2.3 to 4.8% in the low band.

G1 and G2 now have two slices, A always on and B four times wider, both at the same current density. The bank pulls slice B's tail gate line to vdd in the low band and joins it to the reference line through a transmission gate in the high band. Every tail current still scales by five, and G scales by 4.985 to 5.010 because the inversion level is the same in both bands. G2's pair could then be made narrow (W/L 3), which lifts its VSG and keeps the output side saturated.
