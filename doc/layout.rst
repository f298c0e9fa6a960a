Drawn core
==========

The core (the three OTAs and both attenuator arrays) is drawn by ``layout/core.py`` with the klayout Python package and written to ``build/gds/core.gds``. The input array sits on the left, the OTA strip in the middle and the feedback array on the right, so va runs from the input array straight into G1 and G2, and vb and fout stay short between the feedback array, G2 and G3. ``doc/layout.png`` shows it and is made by ``layout/render.py``.

.. image:: layout.png

Arrays
------

Each unit is one cap_mim_m3_1 with its bottom plate on met3 and its top plate reached by via3. The input array holds 2 C1 units and 22 units of A·C1 inside a ring of dummies, with C1 on a diagonal pair about the centre. The feedback array holds C3 at its centre, the two C2 units directly above and below it, and 22 units of A·C2, also inside a dummy ring. Every dummy has both plates on vss. The bottom plates of C1 and C2 are on the driven nets (in and fout), so their parasitic to the substrate loads a low-impedance node or fout, never va or vb.

The top plates carry met4 only along a 1 um cross over their via3 cuts. Magic's extraction deck does not treat capm as a shield, so a full met4 plate over a unit is extracted as about 84 aF/um² of met4 to met3 coupling, 4% of a unit.

OTAs
----

``layout/ota.py`` draws G1, G2, G3 and the pseudo-resistors with the device functions of ``layout/devices.py``. Every tail unit is its own W = 4 um finger with two L = 20 um gates in one diffusion, and the middle nodes of all units of a tail are joined in metal, because the kit's models do not give a wide device the current of its fingers. The pair and degeneration devices of each OTA lie in chains of drain, pair, degeneration, degeneration, pair, drain, mirrored in a second band for a common centroid. Mirrors are interdigitated. The pair wells are at vdd, and each pseudo-resistor device has its own well on its gate end.

Checks and extraction
---------------------

``make layout`` draws the core, runs ``signoff run signoff/core.toml`` (DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen, capacitance extraction, the core's area and its rest offset with the schematic bank) and prints the DRC and LVS results and the wiring capacitance of the sensitive nets. In the run of 2026-12-21 DRC found no violation, LVS matched 103 devices and 17 ports, and the wiring was 323 fF on fout, 63 fF on G2's output, 972 fF on va and 857 fF on vb. Most of va's and vb's share is the coupling of the top-plate crosses to the bottom plates, the same on every unit, so it does not move the divider ratio.

The planted fault tests/faults/load_tie_without_via3.patch leaves out the via3 cuts that tie C3's top plate to fout, which DRC passes and LVS catches.

The channel's benches simulate the extracted core. Magic's flat netlist holds every finger as its own device, 632 MOS fingers and 97 MIM units (dummies included) in each channel. On that netlist the operating point and the first short drive-search run of ``thd_low`` took about three minutes together, so a settled run would have taken well over ten. ``make extracted`` therefore merges fingers that share all four nets, W and L into one instance with ``m`` copies and ``mult`` for the mismatch of their whole area, and drops the dummy units (``layout/reduce.py``). Every capacitor of the extraction is kept. The merged netlist gave the same centre frequency as the full one to the printed digit (678.4 Hz and 3317.7 Hz at tt, both forms, with the earlier 61.8 um unit), and ``ac_low`` with ``ac_high`` ran in 11 s instead of 43 s. signoff checks that the merged netlist matches the schematic before it simulates it.
