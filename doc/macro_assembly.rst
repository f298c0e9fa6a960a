Macro assembly
==============

These are the failures met while the macro was assembled, in the order they were found, each with its cause and fix.

The first extraction shorted vref to vdd. The vdd crossing under the core's vss rail took its height from the first met4 shape under the core's vdd label, which is the vertical vdd strap up the core's left side, so the met3 crossing ran up through the core and over the vref track. The crossing now takes the widest met4 shape under the label, the rail itself.

The core keeps G1's, G2's and G3's outputs on their own ports, and the first assembly left them unjoined, so va, vb and fout were split in the layout's netlist (114 nets against 104). The macro now draws the three joins (doc/layout.rst).

The seven bias lines were then open between the bank and the core. Each riser from the bank's top edge stopped at the lower edge of its met3 track, 65 nm short of the via2 pad at the track's centre, so netgen found every bias line in two pieces (111 nets against 104). The risers now end at the upper edge of their track.

DRC then found met3 pads of 0.16 um² under the 0.24 um² minimum at G2's output link, via3 cuts outside met3 at the bank's vss connection, and vertices off the 5 nm grid where a pin's centre fell on half a grid step. The pads are now 0.5 um square, the met3 strap covers every cut, and every centre taken from a pin is snapped to the grid. Snapping to 10 nm instead put a via2 of the link 5 nm beside the core's own via2 on G2's output, and the two overlapped into one cut longer than 0.2 um, so the snap is now 5 nm.

The first abstract put each pin on the bounding box of its whole wire, which covered other nets' area, and signoff's lef check refused it. ``layout/lef.py`` now takes the label's own rectangle at the outline as the pin.
