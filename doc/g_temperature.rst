Transconductance over temperature
=================================

G1 and G2 are biased from the PTAT master current, so in deep weak inversion their transconductance
would not move with temperature. On the first bank, whose G1 and G2 reference diodes were copies of
the W = 4 um, L = 40 um tail unit, ``ota_dc`` at tt with ``--at temp=0,70`` gave G1 −5.9% and +7.9%
and G2 −3.0% and +4.5% of the 27 C value, beyond the 3% that the design review set (item 1).

Cause
-----

An operating-point deck of the schematic OTAs, set up as in ``ota_dc``, showed that the bank and the
tails are not the cause. The tail current over ibias stays within 0.05% from 0 to 70 C, and the tail
stacks are saturated. Body effect (gmbs/gm within 0.6%) and the degeneration bridge (G over the
series gm of the pair, −0.6% and +1.4%) add little. The lvt pair devices sit in moderate inversion,
and their gm·UT/Id rises with temperature under the PTAT current. G1's vp-side device, at eight times
the current density of the vn side, moves most (−5.9% and +7.6%), and G2's W/L 3 pair moves −3.4% and
+5.7%. A device at a hundredth of the operating current still moves −1.6% and +1.8% (G1) and −3.5%
and +3.8% (G2's L = 4 um), so the pairs cannot be made flat by their size alone.

Fix
---

The G1 and G2 reference diodes in the bank are wide devices instead of copies of the tail unit:
W = 14.3 um, L = 5 um at 200 nA for G1, and a W = 16.3 um, L = 40 um stack at 30 nA for G2. In the
kit the threshold of a wide pfet_01v8 falls faster with temperature than that of the W = 4 um unit,
so the tails take about 4% more of the reference at 0 C and 5% less at 70 C (G1) than at 27 C, which
cancels most of the pairs' rise. Each reference is sized for 10 nA in every tail unit at 27 C. The
correction rests on how the kit scales the threshold's temperature coefficient with W and L, so it
must be measured again after any change of these devices, and it is a model result until silicon
confirms it.

Results
-------

``signoff sim signoff/channel.toml ota_dc --corner tt --at temp=0,70 --samples 0`` and the plain tt
run, schematic blocks:

.. list-table::
   :header-rows: 1

   * - OTA, band
     - first bank, 0 / 70 C
     - wide references, 0 / 70 C
   * - G1, low
     - −5.92% / +7.92%
     - −2.18% / +2.38%
   * - G1, high
     - −5.93% / +7.91%
     - −2.20% / +2.37%
   * - G2, low
     - −3.01% / +4.47%
     - −0.12% / +0.68%
   * - G2, high
     - −3.00% / +4.45%
     - −0.11% / +0.67%

The two extra reference branches raise the supply current by about 0.22 uA. Because G now holds its
value at slow_cold (0 C) and fast_hot (70 C), both centre frequencies move toward the middle of their
windows at those corners. The faster bias lines also shorten RANGE switching. The figures of the
sign-off run are in the README and in doc/datasheet.md.
