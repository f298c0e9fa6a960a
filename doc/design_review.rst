Design review
=============

The plan was reviewed before design work began, by reviewers who read only the requirements and the plan and worked each case by hand. The table keeps each finding with the test or run that covers it in this design. Runs named ``signoff sim`` were made with ``signoff sim signoff/channel.toml BENCH --corner ...`` on schematic transistors, and "sign-off run" means ``signoff run signoff/channel.toml`` of 2026-12-21, also on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A degeneration gate driven from the bias bank moves G by a factor of 2 with supply, or drifts 60 mV over temperature.
     - serious
     - Degeneration devices of the pair's flavour, length and well. Their gates now sit on the two inputs (see item 10), so they track the pair even more closely than a gate at vref.
     - ``ota_dc`` at tt with ``--at vdd=1.62,1.98``: G1 within 0.2% and G2 within 1.0% of 1.8 V. With ``--at temp=0,70``: G1 -6.5% and +8.7%, G2 -2.9% and +4.4%, so the 3% target is missed over temperature and is listed in signoff/pending. The crossing runs are not made yet.
   * - 2
     - No pair flavour fits the headroom window: the G2 pair leaves saturation at fout = 0.9 V at fast_hot, or the tail collapses at slow_cold.
     - serious
     - pfet_01v8_lvt pairs with the well at vdd. G2's pair is W/L 3, which raises its VSG (item 11).
     - ``op`` bench in the sign-off run: G2 tail margin 268 mV at slow_cold with va = vref + 25 mV, G2 output pair margin 114 mV at fast_hot with fout = 0.9 V, output mirror 225 mV at fout = 0.3 V.
   * - 3
     - The noise budget did not close with Cu = 4 pF (300 to 320 uV at fast_hot).
     - serious
     - Cu of 7.9 pF (a 62.6 um square), mirror and tail gate areas at least four times the pair's.
     - ``noise_low`` and ``noise_high`` in the sign-off run: 197.8 and 199.7 uVrms at fast_hot, with the per-device breakdown in post.log. The NMOS mirrors of G1 and G2 lead it.
   * - 4
     - f0 left the 20% window at fast_hot.
     - serious
     - Slices at one current density in both bands (item 11), and the typical f0 placed at the geometric centre of slow_cold and fast_hot by the unit size.
     - ``ac_low`` and ``ac_high`` in the sign-off run: 579.8 to 825.1 Hz and 2846 to 4046 Hz. The MIM crossings are not run yet.
   * - 5
     - G2's output conductance and the device capacitance on fout, both multiplied by A + 1, move p2 by up to 19%, which a model from I(vp - vn) and the netlist capacitors misses.
     - serious
     - G2's mirror is L = 20 um. The model will take I(vp - vn, vout) and the .op capacitances.
     - Waits for the model bench, which is not built yet (signoff/pending).
   * - 6
     - The THD bench drove the nominal frequency, and one rescale of the drive can land below 0.6 Vpp.
     - serious
     - ``thd_low`` and ``thd_high`` find f0 with .ac and iterate the drive until the output is 0.600 to 0.606 Vpp.
     - Sign-off run: every corner converged within two iterations, printed in run.log; the swing rows read 0.6008 to 0.603 V.
   * - 7
     - A pseudo-resistor on vb competing with G3 turns G1 and G2 offsets into fout error.
     - serious
     - Back-to-back pfet_01v8 pseudo-resistors of W = 0.42, L = 1 with each well on its gate end, about 3.4 pS at ff and 70 C against about 2 nS for G3.
     - ``pres`` bench, held by the row pseudo_res_share at every corner: 5.6 pS against 2.39 nS for G3 at fast_hot (0.24%), gmin included. ``mc`` in the low band: mean + 3 sigma of 12.9 mV over 30 samples.
   * - 8
     - A 400 um2 G3 adds 0.5 to 0.9 pF on fout, counted twelvefold in p2.
     - minor
     - G3 devices of about 40 um2.
     - ``mc`` above.
   * - 9
     - Power-up was never simulated, RANGE switched one way only, and the crossing runs were missing.
     - minor
     - ``func`` switches low, high and low again.
     - ``func`` at all three corners in the sign-off run: -4.39 to -4.63 dB in every segment. The power-up and crossing runs are not made yet (signoff/pending).

Changes after the review
------------------------

Simulation showed faults that the review had not, and the fixes changed the plan. These changes have not had the same independent review yet, which is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 10
     - With the degeneration gate at vref, G1's single-ended drive moves the pair's common mode against the gate, and THD at 0.6 Vpp reached 10.3% (low band, tt).
     - serious
     - Two degeneration devices in series, gated by vp and vn (doc/degeneration_gate.rst).
     - ``thd_low`` at tt: 0.46%.
   * - 11
     - Scaling the tail current by five moved the G2 pair into moderate inversion in the high band, so f0 scaled by only 4.5 to 4.8, and a wide G2 pair left saturation at fast_hot in the low band (THD up to 4.8%).
     - serious
     - G1 and G2 each have a slice A and a slice B four times wider, at one current density; the bank switches slice B's tail gate. G2's pair is W/L 3 (doc/range_slices.rst).
     - ``ota_dc``: G ratio 4.985 to 5.010 at the three corners, held by rows g1_range_ratio and g2_range_ratio.
   * - 12
     - The idle slice B of G2 conducted backwards from fout into its floating source at each positive peak, so THD rose to 2.0% at fast_hot in the low band.
     - serious
     - A transmission gate disconnects slice B's output drain in the low band (doc/idle_slice.rst).
     - ``thd_low`` at fast_hot: 0.68%.
