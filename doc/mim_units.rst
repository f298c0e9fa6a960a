MIM unit multiplier
===================

In the kit's combined models the multiplier MF of sky130_fd_pr__cap_mim_m3_1 has no effect: an array written with MF=2 and MF=22 divided by 2, not 12, and the first ac run put f0 several times too high. Each array is now written as one instance per unit, which also matches the common-centroid layout unit by unit.
