Design review
=============

The plan was reviewed twice by reviewers who had no part in it: once before any design work, by hand, and once on the first cut as built, with operating-point and DC runs of single blocks and channel runs that confirmed each serious finding. A second reading of the plan found the same faults from the plan's side. This page keeps every finding with its fix and the test or run that now covers it. Figures of rows come from the sign-off run named in the README, on the extracted core unless a row's bench builds a block from its schematic (op, ota_dc and pres). Runs named ``signoff sim`` were made with ``signoff sim signoff/channel.toml BENCH --corner ...``, and the crossing and power-up runs are in doc/recorded_runs.rst.

First review of the plan
------------------------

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
     - Degeneration devices of the pair's flavour, length and well. Their gates sit on the two inputs (item c), so they track the pair even more closely than a gate at vref.
     - ``ota_dc`` at tt with ``--at vdd=1.62,1.98``: G1 within 0.13% and G2 within 1.1% of 1.8 V. With ``--at temp=0,70`` the first bank gave G1 -5.9% and +7.9% and G2 -3.0% and +4.5%, from the lvt pairs' gm/Id rising with temperature. The G1 and G2 reference diodes are now wide devices whose threshold falls faster with temperature, and G1 moves -2.2% and +2.4%, G2 -0.1% and +0.7% (doc/g_temperature.rst).
   * - 2
     - No pair flavour fits the headroom window: the G2 pair leaves saturation at fout = 0.9 V at fast_hot, or the tail collapses at slow_cold.
     - serious
     - pfet_01v8_lvt pairs with the well at vdd, G2's pair at W/L 3, and va held about 0.11 V above vref by G1 (item 10).
     - ``op`` rows g2_tail_headroom, g2_pair_headroom, g2_mirror_headroom and buffer_headroom at 1.62 and 1.98 V at every corner, va taken from a G1 follower.
   * - 3
     - The noise budget did not close with Cu = 4 pF (300 to 320 uV at fast_hot).
     - serious
     - Cu of 7.6 pF (a 61.6 um square), mirror and tail gate areas at least four times the pair's.
     - ``noise_low`` and ``noise_high`` rows at every corner, with the per-device breakdown in post.log.
   * - 4
     - f0 left the 20% window at fast_hot.
     - serious
     - Slices at one current density in both bands (item a), and the unit size chosen on the extracted core so that both bands keep their margin at slow_cold and fast_hot.
     - ``ac_low`` and ``ac_high`` rows on the extracted core; the crossings, MIM corners against the transistor corners included, in doc/recorded_runs.rst.
   * - 5
     - G2's output conductance and the device capacitance on fout, both multiplied by A + 1, move p2 by up to 19%, which a model from I(vp - vn) and the netlist capacitors misses.
     - serious
     - G2's mirror is L = 20 um. The model takes I(vp - vn, vout) from DC sweeps of the extracted core and the capacitance matrix, device capacitance included, from its .ac admittance (doc/model.rst).
     - Rows model_low and model_high at every corner. With G2's output conductance set to zero the same model is off by -5.2 to -6.8%, and with it +1.5 to +1.9% (doc/model.rst).
   * - 6
     - The THD bench drove the nominal frequency, and one rescale of the drive can land below 0.6 Vpp.
     - serious
     - ``thd_low`` and ``thd_high`` find f0 with .ac and iterate the drive until the output is 0.600 to 0.606 Vpp, first on short runs and then on the long settled run (item 12).
     - Each run prints its iterations in run.log; the swing rows thd_low_swing, thd_high_swing and their supply rows hold at every corner.
   * - 7
     - A pseudo-resistor on vb competing with G3 turns G1 and G2 offsets into fout error.
     - serious
     - Back-to-back pfet_01v8 pseudo-resistors of W = 0.42 um, L = 1 um with each well on its gate end.
     - ``pres`` row pseudo_res_share at every corner, stepped about the level that G1 gives va, since vb now sits there; the bench also prints the leak into vref and the fout error it causes.
   * - 8
     - A 400 um2 G3 adds 0.5 to 0.9 pF on fout, counted twelvefold in p2.
     - minor
     - G3 pair devices of 40 um2 (W = 2 um, L = 20 um).
     - ``mc`` rows offset and offset_corners, and the settled rows under a tone (item 11). The model bench's capacitance matrix puts 23.48 pF on fout at tt, 0.52 pF above C2 and C3 (three units of 7.65 pF, the unit taken from C1's 15.31 pF in the same matrix), so wiring and device capacitance together stay near the 0.5 pF that the layout allowed.
   * - 9
     - Power-up was never simulated, RANGE switched one way only, and the crossing runs were missing.
     - minor
     - ``func`` switches low, high and low again, and prints how long each switch takes to settle.
     - ``func`` rows at every corner; the power-up and crossing runs in doc/recorded_runs.rst.

Changes while building the first cut
------------------------------------

Simulation of the first cut showed faults that the first review had not, and the fixes changed the plan. The second review below covered them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - a
     - Scaling the tail current by five moved the G2 pair into moderate inversion in the high band, so f0 scaled by only 4.5 to 4.8, and a wide G2 pair left saturation at fast_hot in the low band (THD up to 4.8%).
     - serious
     - G1 and G2 each have a slice A and a slice B four times wider, at one current density; the bank switches slice B's tail gate (doc/range_slices.rst).
     - ``ota_dc`` rows g1_range_ratio and g2_range_ratio; ``bands`` row band_ratio_mismatch over 30 mismatch samples.
   * - b
     - The idle slice B of G2 conducted backwards from fout into its floating source at each positive peak, so THD rose to 2.0% at fast_hot in the low band.
     - serious
     - A transmission gate disconnects slice B's output drain in the low band (doc/idle_slice.rst).
     - ``thd_low`` rows at every corner and both supplies.
   * - c
     - With the degeneration gate at vref, G1's single-ended drive moves the pair's common mode against the gate, and THD at 0.6 Vpp reached 10.3% (low band, tt).
     - serious
     - Two degeneration devices in series, gated by vp and vn (doc/degeneration_gate.rst).
     - ``thd_low`` rows.

Second review, of the first cut as built
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 10
     - ff, 70 C, 1.62 V, 0.6 Vpp at f0: the G2 pair wells at vdd tie its sources to the supply, and the output-side device left saturation at the fout peak (1.56% THD low band, 1.48% high band).
     - serious
     - G1's vp side is eight times weaker than its vn side, so G1 holds va, and through G3's loop vb, about 0.11 V above vref without a new node or any load on vref (doc/g2_headroom.rst).
     - Rows thd_low_supply and thd_high_supply (THD at 1.62 and 1.98 V at every corner, settled) and the ``op`` rows at both supplies.
   * - 11
     - tt, low band, 0.6 Vpp at f0: G3 saturates on the full swing and sank 173 pA one way and sourced 148 pA the other, so fout's mean settled 32.6 mV above vref (36.4 mV at fast_hot).
     - serious
     - G3 has a cascoded 400 um2 mirror, a bridge sixteen times the pair's W/L, a W/L 0.1 pair that stays saturated with vb above vref, and a mirror input device 4.5% shorter than its output device, which cancels the larger share of its tail that the pair device on da takes (doc/g3_symmetry.rst).
     - Rows settled_low and settled_high (fout's settled mean within 20 mV of vref at both supplies at every corner) and settled_low_mismatch and settled_high_mismatch (20 samples at tt, mean and 3 sigma).
   * - 12
     - Every corner: G3's loop settles fout's DC under a tone with a time constant of tens of ms, and the thd benches read periods 12 to 20 (0.68% in the window against 0.90% after 200 periods at fast_hot).
     - serious
     - ``thd_low`` runs 300 ms and ``thd_high`` 60 ms under the tone before its 8-period window, after a drive search on short runs, and prints the window's fout mean and its drift from the 8 periods before.
     - Every thd run in the sign-off; the drift figure stays within a few uV.
   * - 13
     - slow_cold, high band: f0 had 1.6% of margin, and every 0.1 pF on fout counts about twelvefold; C2's bottom plates add about 0.12 pF.
     - minor
     - fout's wiring kept short between the feedback array, G2 and G3, and the unit re-sized on the extracted core.
     - ``make layout`` prints fout's wiring capacitance (doc/layout.rst); row f0_high at slow_cold on the extracted core.
   * - 14
     - RANGE low to high: slice B's gate line shares charge with vbg2 and cuts every G2 tail for a few ms.
     - minor
     - The settling time is stated in the README for the user.
     - ``func`` prints switch_high_ms and switch_low_ms at every corner.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, with no simulation, found four cases. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - P1
     - A degeneration gate fixed at vref lets the single-ended drive modulate G1 and G2, about 8% THD.
     - serious
     - Held in the first cut (10.3%, item c) and already fixed there by input-gated degeneration.
     - ``thd_low`` and ``thd_high`` rows.
   * - P2
     - G3 rectifies the tone and pulls fout away from vref after the benches have ended.
     - serious
     - Held in the first cut in another form (+32.6 mV, item 11); G3 made symmetric, and the thd benches read the settled state (item 12).
     - Rows settled_low, settled_high and their mismatch rows.
   * - P3
     - G2's pair leaves saturation at the output peak at ff, 70 C and 1.62 V.
     - serious
     - Held (1.56%, item 10); va and vb held about 0.11 V above vref by G1.
     - Rows thd_low_supply and thd_high_supply.
   * - P4
     - Rows that the specification sets on extracted transistors were judged on the schematic, and 1 pF of fout wiring would have moved f0 by 2%.
     - serious
     - Held. The core is drawn, signoff/core.toml (kind analog) holds its DRC, LVS and extraction, and in signoff/channel.toml the core has its layout and extracted netlist, so every channel bench joins the extracted core to the schematic buffer and bank. The run logs' cells.spice holds the extracted core.
     - Every row of signoff/channel.toml except those of op, ota_dc and pres, which build blocks from their schematics because they read device operating points or force a node inside a block, and the extracted netlist renumbers its devices. The range ratios are also taken on the extracted core by the model bench (rows g1_range_ratio_extracted and g2_range_ratio_extracted).
