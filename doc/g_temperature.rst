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

Reference cut to 50 nA
----------------------

The G1 reference's 200 nA was a quarter of the low-band supply current. A single device at a quarter
of the current does not keep the correction. Lengthening it past L = 8 um moves it into the kit's L
bin of 8 to 20 um, whose threshold temperature coefficient is much weaker, and narrowing it at
L = 5 um shrinks its threshold offset over the W = 4 um tail. At 50 nA a single W = 7.15 um,
L = 10.3 um device gave G1 −4.3% and +5.2% over 0 to 70 C at tt. Four W = 8.75 um, L = 4 um
devices in series keep the short-L coefficient in each device and correct G1 a little more than the
old reference did, so G1 now takes its 50 nA from 10 unit copies of the trimmed master
(cells/bias.spice). The low-band supply at tt fell from 0.88 uA to 0.73 uA.

Results
-------

``signoff sim signoff/channel.toml ota_dc --corner CORNER --at temp=0,27,70 --samples 0`` at each
corner, schematic blocks, G1 and G2 written as their drawn fingers, trim code 16. The first two
columns are the earlier runs at tt, on the blocks as they were then.

.. list-table::
   :header-rows: 1

   * - OTA, band
     - first bank, tt, 0 / 70 C
     - 200 nA reference, tt, 0 / 70 C
     - 50 nA stack, tt
     - 50 nA stack, slow_cold
     - 50 nA stack, fast_hot
   * - G1, low
     - −5.92% / +7.92%
     - −2.18% / +2.38%
     - −1.26% / +1.97%
     - −1.25% / +1.92%
     - −1.28% / +2.13%
   * - G1, high
     - −5.93% / +7.91%
     - −2.20% / +2.37%
     - −1.27% / +1.95%
     - −1.26% / +1.91%
     - −1.28% / +2.05%
   * - G2, low
     - −3.01% / +4.47%
     - −0.12% / +0.68%
     - −0.08% / +0.63%
     - −0.37% / +0.92%
     - +0.17% / +0.38%
   * - G2, high
     - −3.00% / +4.45%
     - −0.11% / +0.67%
     - −0.06% / +0.61%
     - −0.35% / +0.91%
     - +0.19% / +0.36%

The wide references raised the supply current by about 0.22 uA when they came in, and the 50 nA
stack gave 0.15 uA of it back. Because G holds its value at slow_cold (0 C) and fast_hot (70 C),
both centre frequencies sit toward the middle of their windows at those corners. The faster bias
lines also shorten RANGE switching. The figures of the sign-off run are in the README and in
doc/datasheet.md.
