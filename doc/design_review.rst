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

Third review, of the drawn channel and of the trim plan
-------------------------------------------------------

A reviewer who had no part in the design read the landed netlists, benches and documents and ran single benches at one corner each. No serious fault was found in the circuit as built. A second reviewer then read the plan for the centre-frequency trim and the whole channel drawn (items 20 to 24), and the plan was changed before the trim was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 15
     - f0 over 30 mismatch samples used up the ±20% window (low band 563.4 Hz at mean less 3 sigma at slow_cold, 834 Hz at mean plus 3 sigma at fast_hot), and the f0 mismatch rows sampled tt only.
     - serious for the product
     - A five-bit trim of the G1 and G2 references (doc/trim.rst). The untrimmed f0 mismatch rows now run at slow_cold and fast_hot too.
     - Rows f0_low_mismatch and f0_high_mismatch at tt, slow_cold and fast_hot (30 samples each, code 16); the trim rows trim_low, trim_high, trim_held_low, trim_held_high at every corner and their mismatch rows over 20 samples at tt; ``make trim-records`` at slow_cold and fast_hot (doc/recorded_runs.rst).
   * - 16
     - g2_pair_headroom read slice A's output device only, while slice B's carries four times the current behind its transmission gate.
     - minor
     - The op bench takes the smaller margin of the two slices in the high band and prints both.
     - Rows g2_pair_headroom at both supplies at every corner and g2_pair_headroom_code31 at slow_cold, 1.62 V. Slice B now sets the row at fast_hot and 1.62 V.
   * - 17
     - G3's pair device with its drain on da is about 23 mV from triode at the fout trough at ff, 70 C, 1.62 V, and no row held that margin. The settled-mean mismatch rows sampled tt only.
     - minor
     - The op bench adds G3 at the fout trough with its output held at vb's level.
     - Row g3_pair_headroom at both supplies at every corner; ``make settled-mismatch`` records fout's settled mean over 20 samples at ff, 70 C and 1.62 V (doc/recorded_runs.rst).
   * - 18
     - The op, pres and ota_dc benches built G1 and G2 from single wide devices, while the core draws them as fingers, which the kit does not simulate as the same device.
     - minor
     - cells/ota_g1.spice and cells/ota_g2.spice list every pair, degeneration, mirror and switch device as its drawn fingers (m and mult on the finger width), as G3 already did. LVS of the drawn core still matches 103 devices.
     - op, pres and ota_dc rows at every corner. G1 written as fingers lowers va's level by 3 to 7 mV.
   * - 19
     - The low-band supply was stated nowhere, the G1 reference took 200 nA of it, the G3 mirror trim was given as 2%, 3% and 4.5% in three places, and G2's slice-B switch comment gave a few kOhm.
     - minor
     - The G1 reference is cut to 50 nA as a stack of four W = 8.75 um, L = 4 um devices, which also flattens G1 over temperature (doc/g_temperature.rst). The G3 trim is stated once as a mirror input device 4.5% shorter than its output device. The switch comment gives the measured 59 kOhm at slow_cold, 1.62 V and fout at 0.9 V.
     - Row supply_low (low band, tt, at most 1 uA).
   * - 20
     - A die trimmed to +1.5% at 27 C and 1.8 V drifts to about +3.1% at 70 C and +3.4% at 1.98 V, so a trim picked at each corner's own temperature and supply would hide the held error.
     - serious
     - Five bits, so the nearest code leaves at most half a step. The trim deck picks the code at 27 C and 1.8 V for the corner's process and MIM and then holds it over 0, 27 and 70 C and 1.62, 1.8 and 1.98 V.
     - Rows trim_low and trim_high (within 2%) and trim_held_low and trim_held_high (within 4%) at every corner and over 20 samples at tt.
   * - 21
     - Once each block had its own configuration, the macro's wiring (bias lines, fout to the buffer, ``out``) would be in none, and a missing via on a bias line would pass every check.
     - moderate
     - The macro gets its own analog configuration (signoff/macro.toml: DRC, LVS against cells/channel.spice, extraction, area, LEF and two rows on the macro alone). The leaf blocks stay listed in signoff/channel.toml with their own extractions, and the wiring between them comes from the macro's extraction into benches/channel.spice.
     - ``signoff run signoff/macro.toml``; ``make wiring-check`` in CI refuses a bench view that is not the macro's wiring; the planted fault buffer_out_track_short (LVS).
   * - 22
     - Scaling every reference by 1.269 at the top code would put the high-band supply at 4.02 uA at tt.
     - moderate
     - Only the G1 and G2 references scale with the code, and the G1 reference was cut to 50 nA.
     - Row supply_code31 (high band, code 31, tt, at most 4 uA).
   * - 23
     - Trim rows at every corner and supply with THD at both end codes, and the trim deck over mismatch at three corners, would take CI past 30 minutes.
     - moderate
     - End-code rows at their worst corner only (code 0 at fast_hot, code 31 at slow_cold and 1.62 V). The trim deck's mismatch samples run at tt in CI and at slow_cold and fast_hot in ``make trim-records``, which also sweeps every code.
     - CI time printed by .ci/run.
   * - 24
     - One code for both bands leaves a die trimmed to 700 Hz 1.8% low in the high band on the mean and 4.6% low at −3 sigma of the band ratio, so the code must change with RANGE.
     - moderate
     - One code a band, applied by the system together with ``range``. The func bench switches RANGE and the code together.
     - Rows function_low_codes and function_high_codes at every corner (each band at the other end code); settling by code in ``make trim-records``.

The reviewer found power-up worst at slow_cold, 1.62 V and the low band (584 ms), overload and input-step recovery sound, the rest offset in the high band within its window, and leakage into vb at 70 C far below G3's tail. The plan review's minor points are in the trim as built: the search clamps its neighbours to valid codes, the return path into the references copies the trim reference's own structure, the G1 and G2 reference diodes are single devices of their schematic width, and the noise at code 0 and fast_hot is held by rows noise_low_code0 and noise_high_code0.

Fourth review, of the trim as built
-----------------------------------

The as-built review of the trim read cells/bias.spice, the trim deck, doc/trim.rst and the sign-off report, and ran its own trim deck at slow_cold and fast_hot over 0, 27 and 70 C and 1.62, 1.8 and 1.98 V. It found no fault to number. The DAC's switches carry only gate charge, the trimmed master feeds only the G1 and G2 references, every code raises f0, and its own deck agreed with the trim rows. It noted that the high band draws 4.1 uA at code 31 and fast_hot, a code that no fast_hot die needs (a fast_hot die trims to code 11, 3.13 uA, README).

Fifth review, of the plan for the macro and for tuning
------------------------------------------------------

A reviewer read the plan for the channel as a macro with its LEF and for tuning by the master current. Items 25 to 27 are answered by the macro as built, and items 28 to 30 by tuning by the master current as built (doc/tuning.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - The core draws nothing above met4, and the capm plates of va, vb and C3 are open from above. An abstract that obstructs only drawn metal leaves met5 free, and a met5 line across the feedback array would couple 15 to 20 fF onto vb (hand estimate).
     - serious
     - ``layout/lef.py`` obstructs li1 and met1 to met5 over the whole outline except the pins' own rectangles.
     - tests/test_lef.py reads a written abstract layer by layer; ``make check`` runs ``layout/lef.py --check`` on build/lef/channel.lef; signoff's lef check in ``signoff run signoff/macro.toml``.
   * - 26
     - A logic high from a 1.62 V rail on a channel at 1.98 V left 0.36 V of VSG on the PMOS pull-ups that join the reference lines. At fast_hot, high band, code 21, f0 moved from 4210.7 Hz to 4190.2 Hz (-0.49%), and the held high-band trim moved from -1.71% to -0.95%.
     - moderate
     - ``range`` and each trim bit drive only a weak first inverter (PMOS W = 0.42 um, L = 2 um) and a second inverter on the channel's own vdd, and every pull-up and transmission gate sees the restored levels. The core's range pin takes the restored level too.
     - ``signoff sim signoff/channel.toml ac_high --corner fast_hot --at trim=21 --at logic_drop=0,0.36`` and the same for ``trim``: f0 4210.7 Hz at both levels, trim figures equal to five digits (doc/logic_levels.rst).
   * - 27
     - Three more sign-off runs with single-thread DRC, LVS and extraction, run one after another, would take CI past 30 minutes.
     - serious
     - ``make signoff-runs`` starts the channel, core, bank, buffer and macro sign-offs side by side and prints each one's time. The planted layout fault sits on the buffer, the smallest block that shows it.
     - CI time printed by .ci/run and each configuration's time printed by ``make check``.
   * - 28
     - At the top tuning point (74 nA, 1.62 V) the buffer tail and G3 pair margins go negative because they run on the untrimmed master.
     - serious
     - The buffer's tail is 24 single W = 4 um, L = 20 um units mirrored from a reference of two such units, so it keeps its current at half the former density and with one device's VSD in place of an L = 40 um stack. G3's mirror cascodes XN3 and XN4 are lvt, which holds da about 0.1 V lower, so XP1 stays saturated at the fout trough. At 73 nA and 1.62 V the op bench gives the buffer 67.4 mV at slow_cold and G3's pair 45.5 mV at fast_hot.
     - Rows tune_top_g2_tail_headroom, tune_top_g2_pair_headroom, tune_top_g2_mirror_headroom, tune_top_g3_pair_headroom and tune_top_buffer_headroom (``op`` at 73 nA and 1.62 V at every corner), and tune_top_thd, tune_top_settled with their supply end at slow_cold and 1.98 V.
   * - 29
     - A single power law for f0 against the master current misses the bottom tuning point by 22%.
     - serious
     - ``make tune`` solves for the master current by ac runs at tt, and the README gives f0 against the master current from ``make tuning-sweep`` with a fit per band checked against every swept point.
     - ``make tune F0=100``, ``1250`` and ``10000``, each followed by its own ac run at the solved setting (README, Tuning the channel).
   * - 30
     - Tuning rows at every corner and supply end would add about ten minutes to CI.
     - serious
     - THD and the settled mean at the three corners and one added supply end at the worst corner; the trim deck at the points at tt only; the offset over mismatch at the bottom in ``make tune-records``. Each analysis finds its own operating point instead of repeating an ``op`` ahead of it, and the thd search aims its first drive so that most searches accept their first short run.
     - CI time printed by .ci/run: 1611 s, 1746 s and 1838 s in three clean-clone runs of 2026-12-23, so the slowest is over 30 minutes (signoff/pending).

The review's minor points on the macro are answered as follows. ``layout/wiring.py`` reads the macro's netlist, where g1out, g2out and g3out are joined to va, fout and vb, and takes each block's own extracted capacitance off the macro's total on every net once, so fout's 386 fF inside the core is not counted twice (tests/test_layout_netlist.py checks a short join and a block larger than the macro).


The minor points on tuning are answered as follows. The tuning noise rows integrate from 20 Hz to 20 kHz, or to twice the upper −3 dB edge where that is higher, which at the top point reaches 50.5 kHz at tt. The noise post script once integrated 100 Hz to 10 kHz whatever band its deck printed; it now integrates the printed band, which tests/test_noise_post.py checks. ``benches/model.py`` and the loop decks take the master current as the other benches do. Their bank's wire loads are still the estimates of 30 to 60 fF on the bias lines, where the macro's extraction gives 18 to 72 fF (benches/channel.spice), so the macro's wiring has not reached them.
