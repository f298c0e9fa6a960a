Tail units and the kit's length limit
=====================================

The kit's nfet_01v8 and pfet_01v8 models stop at L = 20 um, so a device of L = 40 um fails with "could not find a valid modelname". Every tail and reference unit is therefore two W = 4 um, L = 20 um devices in series.

At these currents the models do not scale with W. A single W = 32 um tail biased from a W = 4 um reference carried only 0.67 to 0.80 of its intended current, and its ratio between the bands was 5.45 to 5.61. Every tail is now m copies of the reference unit with mult equal to m, so the kit scales the mismatch to the whole area. The copies then track the reference within 0.2%.

The G1 and G2 reference diodes are the exception. They are wide devices sized for 10 nA in each tail unit at 27 C, because their threshold's temperature coefficient differs from the unit's and flattens G over temperature (doc/g_temperature.rst). The buffer and G3 references stay unit copies.

The buffer's tail is the other exception. Its 24 units are single W = 4 um, L = 20 um devices, and its reference is two of them, so the tail runs at a quarter of the current density of an L = 40 um unit and stays saturated when the master current is raised to tune the channel (doc/top_headroom.rst).
