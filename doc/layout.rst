Channel macro
=============

The channel is drawn as one macro by ``layout/channel.py`` with the klayout Python package, from the three blocks that ``layout/core.py``, ``layout/bias.py`` and ``layout/buffer.py`` draw into build/gds/. The core (the three OTAs and both attenuator arrays) fills the top of the macro, with the input array on the left, the OTA strip in the middle and the feedback array on the right, so va runs from the input array straight into G1 and G2, and vb and fout stay short between the feedback array, G2 and G3. The bias bank sits under the OTA strip and the buffer under the feedback array, next to fout. ``doc/layout.png`` shows the macro with its pins named and is made by ``layout/render.py``.

.. image:: layout.png

Macro wiring
------------

Seven bias lines leave the bank's top edge on met2 and turn into their own met3 track under the core, one track a line, before they rise to the core's pins. G1's pins face up, so vbg1 and vbg1h come down the channel between the input array and the OTA strip, under the met4 supply straps. They cross the va and vref tracks once, at right angles and on met2 under met3, and run beside no sensitive net. vref leaves the core's reference stub on the same channel, below the va track, and reaches the bottom edge left of the bank.

The core keeps each OTA output on its own port, so that a loop bench can open it. The macro joins them. G1's and G3's outputs drop on met2 into the va and vb tracks beside them, and G2's output reaches fout on met4, over the strip and clear of the va and vb tracks. fout leaves the core on a 0.4 um met2 stub at its bottom edge, beside G3, and enters the buffer's input on the buffer's left edge. The buffer's output runs to the bottom edge at the right, far from ``in``, which enters on met1 at the left edge.

The core's vdd rail lies above its vss rail, so vdd reaches the bottom edge through a 20 um met3 crossing under the vss rail and a met4 strap over the bank. Two met4 straps carry vss from the core's rail to the bottom edge on either side of the bank. The bank and the buffer take their supplies from these straps through via stacks at their edges.

The abstract, build/lef/channel.lef, is written by ``layout/lef.py`` (``make lef``). It holds the outline, every port on the metal rectangle that carries its label at the edge, and an obstruction on li1 and met1 to met5 over the whole outline except the pins themselves. The obstruction covers met5 too, because the core draws nothing above met4 and the top plates of va, vb and C3 would otherwise lie open to a router.

Bias bank
---------

``layout/bias.py`` draws the bank in rows of strips over bands of met2 tracks, each row with a tap row under its band. The PMOS trim units (52 diode units, 36 fixed units and the 1, 2, 4, 8 and 16 units of the code bits) are one strip each, two L = 20 um halves and an L = 1 um cascode in one diffusion, placed in nine blocks of seven with a dummy at each row end. The four lower blocks are point reflections of the upper four about the centre row, whose middle unit is bit 0, so each bit's units share the array's centroid. The NMOS unit mirrors are common-centroid rows with dummies at their ends: the master's, the buffer's and G3's copies (their high-range units included) are mirrored about G3's single low-range unit, the G1 and G2 copies share a row, and the B units of the trim reference and the trimmed master alternate as t1 t2 t2 t1 t1 t2 t2 t1. The G1 reference is four single fingers of W = 8.75 um, L = 4 um and the G2 reference two of W = 16.3 um, L = 20 um, because their temperature correction rests on W and L. The buffer reference is two parallel fingers of the buffer's W = 4 um, L = 20 um tail unit. Every ``m`` of the schematic is drawn as that many fingers, and the middle nodes of the stacks are joined in metal under their schematic names. The logic inputs, ``ibias`` and the bank's outputs are on met2 pins at its bottom and top edges.

Buffer
------

``layout/buffer.py`` draws the 24 tail units as single W = 4 um, L = 20 um fingers in six rows of dummy, four units, dummy, each row one diffusion with the units' drains on two ``out`` columns. A met2 track joins the follower to the left-hand column, and a second track joins both columns to the ``out`` pin at the right edge. The follower is four lvt fingers of W = 10 um in its own n-well, which an n-tap row ties to ``out``, 1.6 um from the tail's well. doc/top_headroom.rst explains why the buffer's units are single L = 20 um devices, unlike the L = 40 um tail units elsewhere.

Arrays
------

Each unit is one cap_mim_m3_1 with its bottom plate on met3 and its top plate reached by via3. The input array holds 2 C1 units and 22 units of A·C1 inside a ring of dummies, with C1 on a diagonal pair about the centre. The feedback array holds C3 at its centre, the two C2 units directly above and below it, and 22 units of A·C2, also inside a dummy ring. Every dummy has both plates on vss. The bottom plates of C1 and C2 are on the driven nets (in and fout), so their parasitic to the substrate loads a low-impedance node or fout, never va or vb.

The top plates carry met4 only along a 1 um cross over their via3 cuts. Magic's extraction deck does not treat capm as a shield, so a full met4 plate over a unit is extracted as about 84 aF/um² of met4 to met3 coupling, 4% of a unit.

OTAs
----

``layout/ota.py`` draws G1, G2, G3 and the pseudo-resistors with the device functions of ``layout/devices.py``. Every tail unit is its own W = 4 um finger with two L = 20 um gates in one diffusion, and the middle nodes of all units of a tail are joined in metal, because the kit's models do not give a wide device the current of its fingers. The pair and degeneration devices of each OTA lie in chains of drain, pair, degeneration, degeneration, pair, drain, mirrored in a second band for a common centroid. Mirrors are interdigitated, and G3's mirror cascodes are lvt devices under their own lvtn layer. The pair wells are at vdd, and each pseudo-resistor device has its own well on its gate end.

Checks and extraction
---------------------

``make layout`` draws every block and the macro, writes the LEF, runs the four layout sign-offs side by side (signoff/core.toml, bias.toml, buffer.toml and macro.toml: DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen, capacitance extraction, the area and each block's own rows), renders doc/layout.png and prints DRC, LVS, the LEF check and the wiring of the sensitive nets. In the clean-clone CI run of 2026-12-23 (``make check``) every configuration ended in SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - block
     - size
     - DRC
     - LVS
     - own rows (extracted)
   * - core
     - 1357.9 x 492.8 um, 669,158 um²
     - no violation
     - 103 devices, 17 ports
     - rest offset at three corners
   * - bias bank
     - 442.9 x 175.9 um, 77,906 um²
     - no violation
     - 111 devices, 17 ports
     - one G1 tail unit over half the master, 0.944 to 1.061
   * - buffer
     - 175.0 x 29.7 um, 5,196 um²
     - no violation
     - 2 devices, 5 ports
     - level shift 103 to 409 mV and tail 109 to 138 nA, low band
   * - macro
     - 1357.9 x 689.7 um, 936,523 um²
     - no violation
     - 216 devices, 12 ports
     - fout's rest offset and the buffer's shift through the macro wiring; LEF with 12 pins and no metal outside a pin or obstruction

The core's extracted wiring is 341.7 fF on fout (plus 62.5 fF on G2's output, which the macro joins to it), 971.5 fF on va and 857.2 fF on vb. The macro adds 20.4 fF to fout between the blocks (G2's output link and the stub to the buffer), 1.0 fF to va and 1.7 fF to vb, and 18 to 72 fF to each bias line (``make wiring``).

doc/macro_assembly.rst records the failures met while assembling the macro.

Planted faults: tests/faults/load_tie_without_via3.patch leaves out the via3 cuts that tie C3's top plate to fout in the feedback array, and tests/faults/buffer_out_track_short.patch starts the buffer's tail track to the ``out`` pin past the left-hand ``out`` column, so twelve tail units and the follower lose the pin. DRC passes both, and LVS catches both.

Simulated views
---------------

The channel's benches simulate each block's own extraction, and benches/channel.spice joins them with the wiring that the macro adds between them, lumped to vss. ``layout/wiring.py`` takes every net of the macro's extraction, subtracts the capacitance that each block's own extraction already holds on the port joined to that net, and writes the rest as one capacitor a net (``make wiring``). A coupling between two ports that the macro joins (G1's output and va, for example) is a short in the macro and counts nowhere. ``make check`` extracts the macro again and refuses a committed bench view that differs.

Magic's flat netlists hold every finger as its own device, 640 MOS fingers and 97 MIM units in the core and 690 fingers in the bank. ``make extracted`` therefore merges fingers that share all four nets, W and L into one instance with ``m`` copies and ``mult`` for the mismatch of their whole area, and drops the dummy MIM units (``layout/reduce.py``). Every capacitor of the extraction is kept. signoff checks that each merged netlist matches its schematic before it simulates it. On the core, the merged netlist gave the same centre frequency as the full one to the printed digit (678.4 Hz and 3317.7 Hz at tt, both forms, with an earlier 61.8 um unit), and ``ac_low`` with ``ac_high`` ran in 11 s instead of 43 s.
