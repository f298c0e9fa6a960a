Pseudo-resistor
===============

Each attenuated node is held near vref by two pfet_01v8 devices in series (W = 0.42 um, L = 1 um), back to back, with each n-well tied to its own gate end. Every p+ junction then sits at v(mid) - v(ref), so nothing leaks into the node at rest. With the wells at vdd the junctions on the node leaked about 0.13 pA at ff and 70 C.

The element conducts through its junctions near zero bias, about 3.4 pS at ff and 70 C and 0.03 pS at tt. ngspice's default gmin of 1 pS a junction is larger than that, so the benches overstate its conductance, but it stays far below G3. Lowering gmin is not a fix, because the operating point on the floating node then fails.

Note that the kit's FET model gives junction current no noise, so .noise sees the pseudo-resistor as almost silent. A hand estimate of the missing noise at ff and 70 C is 0.25 uV at fout, against 280 uV allowed.

These figures come from scratch current-voltage and .noise decks of the element alone, which are not kept in the project.
