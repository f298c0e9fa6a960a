Headroom at a high master current
=================================

The buffer's tail and G3's two tails copy the untrimmed master current, so they grow with it when you raise the master to tune the channel. At 74 nA the high band's f0 is 10 kHz at tt, and both blocks must then stay saturated at the ends of the fout swing at 1.62 V. The buffer's tail is 24 single W = 4 um, L = 20 um units, biased from a reference of two such units in the bank, so each unit carries 25 nA in the high band with a 20 nA master and the tail carries 600 nA as before. G3's mirror cascodes XN3 and XN4 are nfet_01v8_lvt devices (W = 2 um, L = 10 um, two fingers each), which hold da about 0.1 V lower than the nfet_01v8 cascodes did.

The rows buffer_headroom and g3_pair_headroom in signoff/channel.toml judge these margins at the default 20 nA master, and tune_top_buffer_headroom and tune_top_g3_pair_headroom at the top tuning point, 73 nA.

Cause
-----

The figures in this section are from the op bench at 1.62 V, with the schematic bank and buffer for the buffer and with G3's schematic and the extracted bank for G3.

The earlier tail was twelve W = 4 um, L = 40 um units (two L = 20 um halves in series) at 50 nA each in the high band, about 500 nA a square, in moderate inversion. At 74 nA each unit carries 185 nA. The lower half's VDSAT rose from 84 to 145 mV at slow_cold, and the follower's own VSG rose with its current, lifting ``out`` from 1.377 to 1.445 V at the 0.9 V fout peak. The follower needs only about 0.3 uA of peak current to drive the next channel's 15 pF at 0.3 V amplitude and 10 kHz, so the tail's current was never short. Its density was too high.

G3's da sits at the sum of two NMOS diode voltages (XN1 and the cascode diode XN3), and each rises by about n·UT·ln of the current ratio. The source of the pair device XP1 rises by one VSG. From 20 to 74 nA at tt with fout at 0.3 V, da rose by 109 mV and XP1's source by 74 mV, while XP1's VDSAT grew from 49 to 72 mV, so XP1 left saturation at the fout trough.

Attempts
--------

Every figure in this section is the op bench's margin at 1.62 V with a 74 nA master, from scratch copies of the op deck that are not kept in the project. The buffer attempts use the schematic bank and buffer, and the G3 attempts use G3's schematic with the drawn bank and buffer extracted.

.. list-table::
   :header-rows: 1

   * - block
     - change
     - corner
     - margin
     - outcome
   * - buffer
     - none
     - slow_cold
     - -24.3 mV
     - misses
   * - buffer
     - reference of two L = 40 um units, 24 L = 40 um tail units, half the density
     - slow_cold
     - 23.1 mV
     - rows of twelve gates instead of eight would make the buffer about 7,600 um² (estimated), over its 5,700 um² area row
   * - buffer
     - reference of two single L = 20 um units, 24 single L = 20 um tail units, a quarter of the density
     - slow_cold
     - 67.6 mV
     - kept, in the same footprint, because each L = 40 um stack becomes two parallel units
   * - G3
     - none
     - fast_hot
     - -48.8 mV
     - misses
   * - G3
     - nfet_01v8 cascodes of W = 2 um, L = 2 um
     - fast_hot
     - -11.5 mV
     - misses
   * - G3
     - nfet_01v8 cascodes of W = 4 um, L = 1 um
     - fast_hot
     - 21.6 mV
     - short channel, little margin
   * - G3
     - nfet_01v8_lvt cascodes of W = 2 um, L = 10 um
     - fast_hot
     - 44.7 mV
     - kept

The lvt cascodes keep their drawn size, so the layout gains only an lvtn layer over them. Shorter lvt cascodes gave more margin (73.1 mV at L = 4 um, 91.1 mV at L = 2 um) but move da further from vb, which doc/g3_symmetry.rst needs close. Note that the cascode only lowers da. At tt the stack on da still rises by 102 mV from 20 to 74 nA, against 57 mV on XP1's source, so the margin comes from the lower start. G3's mirror trim (XN1 4.5% shorter than XN2) was kept, because the settled means and the offset below moved by at most 0.6 mV and 1.3 mV.

Results
-------

The figures below are from ``signoff sim signoff/channel.toml`` on this tree before and after the change. "Extracted" means the extracted core, bank and buffer joined by the macro's wiring. The op bench builds G1, G2 and G3 from their schematics with the drawn bank and buffer extracted, so its buffer margin is extracted and its G2 and G3 margins are schematic.

.. list-table:: Headroom, op bench, 1.62 V
   :header-rows: 1

   * - figure
     - master
     - tt
     - slow_cold
     - fast_hot
   * - buffer_margin_mv, before
     - 74 nA
     - 84.5
     - -25.8
     - 211.4
   * - buffer_margin_mv, after
     - 74 nA
     - 187.3
     - 66.1
     - 327.6
   * - g3_pair_margin_mv, before
     - 74 nA
     - -34.9
     - -14.7
     - -48.8
   * - g3_pair_margin_mv, after
     - 74 nA
     - 65.4
     - 92.9
     - 44.7
   * - buffer_margin_mv, before
     - 20 nA
     - 245.7
     - 121.3
     - 389.9
   * - buffer_margin_mv, after
     - 20 nA
     - 304.2
     - 175.3
     - 455.6
   * - g3_pair_margin_mv, before
     - 20 nA
     - 23.2
     - 38.6
     - 22.8
   * - g3_pair_margin_mv, after
     - 20 nA
     - 125.9
     - 145.5
     - 118.6

At 1.98 V and 74 nA the smallest margins after the change are 425.1 mV on the buffer and 99.5 mV on G3, against 330.3 mV and -3.7 mV before. The G2 margins do not move. At 74 nA the smallest are 90.1 mV on the tail (66.4 mV at code 31), 165.0 mV on the pair and 183.9 mV on the mirror (171.4 mV at code 31).

.. list-table:: Other rows, extracted unless noted
   :header-rows: 1

   * - bench, figure
     - corner, supply
     - master
     - before
     - after
   * - thd_high, thd_pct and fout_mean_mv
     - slow_cold, 1.62 V
     - 74 nA
     - 0.645%, -5.816 mV
     - 0.2545%, -5.501 mV
   * - thd_high at code 31, thd_pct
     - slow_cold, 1.62 V
     - 74 nA
     - 0.7265%
     - 0.3136%
   * - thd_high, thd_pct and fout_mean_mv
     - fast_hot, 1.62 V
     - 74 nA
     - 0.188%, -3.781 mV
     - 0.1864%, -3.4 mV
   * - thd_low, thd_pct and fout_mean_mv
     - tt, 1.62 V
     - 20 nA
     - 0.4631%, 1.82 mV
     - 0.4624%, 2.388 mV
   * - thd_low, thd_pct and fout_mean_mv
     - fast_hot, 1.62 V
     - 20 nA
     - 0.4347%, 2.597 mV
     - 0.4345%, 3.109 mV
   * - thd_high, thd_pct and fout_mean_mv
     - tt, 1.62 V
     - 20 nA
     - 0.3785%, -2.769 mV
     - 0.3794%, -2.529 mV
   * - thd_high, thd_pct and fout_mean_mv
     - fast_hot, 1.62 V
     - 20 nA
     - 0.3192%, -1.851 mV
     - 0.3184%, -1.777 mV
   * - ac_low, f0_hz
     - slow_cold and fast_hot
     - 20 nA
     - 605.91 and 788.23 Hz
     - 605.92 and 788.17 Hz
   * - ac_high, f0_hz
     - slow_cold and fast_hot
     - 20 nA
     - 2970.1 and 3865.1 Hz
     - 2969.9 and 3864.3 Hz
   * - noise_low and noise_high, vn_uv
     - fast_hot, 1.98 V
     - 20 nA
     - 204.22 and 206.94 uVrms
     - 204.62 and 207.13 uVrms
   * - supply, idd_ua in the high band, at code 31 and in the low band
     - tt
     - 20 nA
     - 3.038, 3.705 and 0.7295 uA
     - 3.038, 3.705 and 0.7296 uA
   * - mc, offset_mv, mean ± 3 sigma of 30 samples
     - tt
     - 20 nA
     - -9.01 to 5.48 mV
     - -7.71 to 4.87 mV
   * - loop_low and loop_high, pm_deg
     - tt
     - 20 nA
     - 85.23 and 85.37 deg
     - 85.28 and 85.42 deg
   * - pres, share_pct (schematic G3)
     - fast_hot
     - 20 nA
     - 0.9664%
     - 0.9659%
   * - core_dc, offset_mv (extracted core, schematic bank)
     - tt, slow_cold and fast_hot
     - 20 nA
     - -1.77 to -0.93 mV
     - -1.42 to -0.64 mV

With the lvt cascodes in G3 but the earlier bank and buffer, thd_high at slow_cold, 1.62 V and 74 nA gives 0.6486% (extracted). The drop to 0.2545% therefore comes from the buffer, whose tail had reached triode at the fout peak. The mismatch rows on the settled mean (settled_low_mismatch and settled_high_mismatch, 20 samples) were not run on this change.
