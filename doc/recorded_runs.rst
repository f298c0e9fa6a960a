Recorded runs outside CI
========================

Some runs are too long for CI, or need conditions that the three sign-off corners do not give. They are made with ``signoff sim`` or ``make crossings`` and recorded here with their results, failures too. The crossings and the trim records below simulate the drawn macro: the extracted core, bias bank and buffer (``build/extracted/*_reduced.spice``) joined by the macro's wiring (benches/channel.spice). The other runs simulate the extracted core with the schematic buffer and bank, from the design as committed on 2026-12-22 before the bank and buffer were drawn, and say so where their design predates the trim or the 50 nA G1 reference stack (doc/trim.rst, doc/g_temperature.rst).

Crossings
---------

``make crossings`` runs every channel bench once at each crossing that the specification's ranges allow and the sign-off corners leave out. Its corners are in runs/crossings.toml:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - MIM and resistors
   * - slow_cold_high_supply
     - ss
     - 1.98 V
     - 0 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - slow_cold_cap_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - fast_hot_cap_high
     - ff
     - 1.98 V
     - 70 C
     - high

Rows with supply, band or code points run at those points at every crossing too (``signoff sim`` runs every point of a bench's rows at the corner it is given, including the end codes that CI holds at one corner only). Every row of signoff/channel.toml was met at every crossing except supply_code31, which CI holds at tt alone: at fast_hot_low_supply and fast_hot_cap_high the high band draws 4.10 and 4.12 uA at code 31 against 4 uA. A die at fast_hot is trimmed to code 11 in the high band (trim deck), where it draws 3.13 uA (``signoff sim signoff/channel.toml supply --corner fast_hot --at trim=11``), so code 31 and fast_hot do not meet in use. The specification states the supply current at typical, where code 31 draws 3.70 uA. No block stopped working, so no new row came from these runs.

``make crossings`` was run again on 2026-12-23, after the buffer's tail and G3's cascodes were changed and the tuning rows were added. Every row at 20 nA was met again at every crossing except supply_code31 (4.10 uA at fast_hot_low_supply, 4.12 uA at fast_hot_cap_high, as before). The tuning rows missed at three crossings:

- tune_bottom_thd and tune_bottom_thd_supply at fast_hot_low_supply, 1.163% against 1%, and tune_bottom_thd_supply at fast_hot_cap_high and 1.62 V, 1.157%. This is the condition of the open row tune_bottom_thd_supply (fast_hot and 1.62 V), which stands in signoff/pending.
- tune_bottom_trim_held at fast_hot_cap_high, 4.05% against 4%. The trim deck picks the code at 27 C and 1.8 V with that corner's process and passives, and f0 then rises by 4.05% at 70 C. CI runs the trim deck at the tuning points at tt alone (2.23%), so this miss stands in signoff/pending as the project's own item.
- tune_top_dr_stretch, a stretch row that gates nothing, at fast_hot_low_supply, slow_cold_cap_low and fast_hot_cap_high (58.89, 59.83 and 59.77 dB against 60 dB). tune_top_dr holds 57 dB at every crossing.

The dynamic range in the table below comes from noise_low and noise_high at the two tuning points alone, over the band that the rows name (``signoff sim runs/crossings.toml noise_low --at ibias=2.4e-9 --at gmin=1e-13 --at wide=1`` and ``noise_high --at ibias=73e-9 --at wide=1`` at each crossing, 2026-12-23); the other rows come from ``make crossings``.

.. list-table:: Tuning rows at the crossings, 2026-12-23 (worst over each row's points)
   :header-rows: 1

   * - figure
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_cold_cap_low
     - fast_hot_cap_high
   * - f0 at the bottom, 2.4 nA (Hz)
     - 87.56
     - 118.53
     - 109.28
     - 93.00
   * - f0 at the top, 73 nA (Hz)
     - 9035
     - 11206
     - 11080
     - 9086
   * - THD at the bottom and the top (%)
     - 0.681, 0.475
     - 1.163, 0.187
     - 0.659, 0.297
     - 0.575, 0.263
   * - fout's settled mean at the bottom and the top (mV)
     - 2.34, -4.86
     - 0.10, -3.38
     - 4.23, -3.79
     - -7.77, -4.95
   * - dynamic range at the bottom and the top (dB)
     - 62.99, 60.68
     - 61.27, 58.89
     - 61.92, 59.83
     - 62.27, 59.77
   * - pseudo-resistor share at the bottom (%)
     - 0.046
     - 4.49
     - 0.049
     - 4.86
   * - trimmed and held f0 at the bottom (%)
     - -0.43, -2.18
     - -0.35, 3.97
     - -0.74, -2.50
     - 0.21, 4.05
   * - trimmed and held f0 at the top (%)
     - 0.27, 2.15
     - 0.84, 2.35
     - 0.93, 2.39
     - -0.42, -2.10
   * - supply current at the top (uA)
     - 9.92
     - 11.91
     - 9.87
     - 11.95

The table below gives the figures at 20 nA from the run of 2026-12-22. These figures come from ``make crossings`` on the drawn macro as committed on 2026-12-22 (commit df2b418 with the op bench probing the drawn buffer): the extracted core, bias bank and buffer joined by the macro's wiring, with op, ota_dc and pres building G1, G2 and G3 from their schematics. The results agree with the previous crossings on the schematic bank and buffer to within 0.2% in f0 and 0.02 percentage points in THD, except the trimmed and held f0 at fast_hot_cap_high (+0.72% and +2.28% against -0.71% and -1.84%), where the trim deck now picks the neighbouring code.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_cold_cap_low
     - fast_hot_cap_high
   * - f0, low band (Hz)
     - 613.8
     - 782.7
     - 760.9
     - 627.3
   * - f0, high band (Hz)
     - 3012
     - 3828
     - 3730
     - 3075
   * - band ratio
     - 4.907
     - 4.890
     - 4.902
     - 4.902
   * - THD at 0.6 Vpp, low band, worst supply (%)
     - 0.590
     - 0.435
     - 0.594
     - 0.437
   * - THD at 0.6 Vpp, high band, worst supply (%)
     - 0.545
     - 0.319
     - 0.544
     - 0.319
   * - THD at code 31 and 1.62 V, low and high band (%)
     - 0.595, 0.415
     - 0.416, 0.310
     - 0.597, 0.391
     - 0.418, 0.309
   * - THD at code 0, high band, worst supply (%)
     - 0.502
     - 0.374
     - 0.507
     - 0.376
   * - fout's settled mean, low band, worst supply (mV)
     - 1.24
     - 2.60
     - 2.56
     - 1.43
   * - fout's settled mean, high band, worst supply (mV)
     - -3.48
     - -2.07
     - -1.79
     - -3.62
   * - output noise, low and high band (uVrms)
     - 167.2, 176.4
     - 204.1, 207.5
     - 187.0, 191.2
     - 182.7, 191.4
   * - output noise at code 0, high band, worst supply (uVrms)
     - 173.6
     - 205.0
     - 188.9
     - 188.2
   * - dynamic range, low and high band (dB)
     - 62.07, 61.60
     - 60.34, 60.19
     - 61.09, 60.90
     - 61.30, 60.89
   * - filter-node DC at rest, no mismatch (mV)
     - -1.77
     - -0.57
     - -1.77
     - -0.93
   * - transient gain at 700 Hz and 3.5 kHz, code 16 (dB)
     - -4.49, -4.50
     - -4.66, -4.61
     - -4.55, -4.52
     - -4.54, -4.54
   * - the same with each band at the other end code (dB)
     - -4.59, -5.15
     - -5.21, -4.64
     - -5.01, -4.66
     - -4.71, -5.09
   * - RANGE switch to high, to low, code 16 (ms)
     - 2.86, 1.43
     - 1.43, 1.43
     - 2.86, 1.43
     - 1.43, 1.43
   * - smallest phase margin, low and high band (deg)
     - 85.7, 85.9
     - 84.6, 84.6
     - 85.1, 85.3
     - 85.2, 85.4
   * - supply current, high band, code 16 (uA)
     - 2.83
     - 3.36
     - 2.82
     - 3.37
   * - supply current, high band, code 31 (uA)
     - 3.46
     - 4.10
     - 3.44
     - 4.12
   * - supply current, low band, code 16 (uA)
     - 0.680
     - 0.810
     - 0.677
     - 0.812
   * - trimmed f0 against 700 Hz and 3.5 kHz (%)
     - +0.02, -0.46
     - -0.90, -0.79
     - -0.06, +0.06
     - +0.72, +0.17
   * - held f0 against 700 Hz and 3.5 kHz, worst (%)
     - +1.52, -1.75
     - -1.84, -1.79
     - +1.26, +1.40
     - +2.28, +1.74
   * - f0 at code 0 and code 31 over code 16, low band
     - 0.710, 1.265
     - 0.712, 1.262
     - 0.709, 1.265
     - 0.712, 1.263
   * - largest code step, low and high band (%)
     - 2.58, 2.58
     - 2.56, 2.56
     - 2.60, 2.59
     - 2.56, 2.56
   * - va above vref, low band (mV)
     - 99.2
     - 111.4
     - 99.0
     - 113.6
   * - G1 and G2, low band (nS)
     - 523, 1571
     - 552, 1544
     - 520, 1534
     - 550, 1577
   * - pseudo-resistor share of G3 (%)
     - 0.062
     - 0.960
     - 0.066
     - 0.966
   * - model f0 against the channel, low and high band (%)
     - +1.92, +1.84
     - +0.93, +1.58
     - +1.72, +1.66
     - +1.86, +1.93
   * - model THD at 0.6 Vpp, low and high band (%)
     - 0.475, 0.409
     - 0.491, 0.398
     - 0.455, 0.348
     - 0.335, 0.251
   * - jump predicted by the describing function
     - no
     - no
     - no
     - no

The op margins at the crossings equal those of the sign-off corners with the same process and temperature, because the op rows already run at both supply ends: the least were 122.9 mV (buffer tail, ss, 0 C, 1.62 V), 139.9 mV (G2 output pair, slice B, ff, 70 C, 1.62 V) and 22.8 mV (G3 pair device on da, ff, 70 C, 1.62 V).

Trim records
------------

``make trim-records`` (run of 2026-12-22 on the drawn macro) runs the trim benches where CI does not: f0 at every code at the three sign-off corners, the trim deck over 20 mismatch samples at slow_cold and fast_hot, the supply against code at tt, and ``func`` with each band's code at 0, 16 and 31 at the three corners. The README gives f0 at five codes, the supply against code and the settling by code from these runs, and doc/datasheet.md lists every code.

f0 rises with every code at every corner. Code 0 gives 0.710 to 0.712 and code 31 gives 1.261 to 1.265 of the f0 at code 16, in both bands at all three corners, and one code step moves f0 by 1.37% to 2.58%, as before the bank was drawn (rows trim_bottom_*, trim_top_*, trim_rising_* and trim_step_* hold them across the carries in CI).

The trim deck over 20 mismatch samples, code 16 untrimmed and then trimmed at 27 C and 1.8 V, and held over 0 to 70 C and 1.62 to 1.98 V:

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
   * - code picked, low and high band
     - 22 to 25, 23 to 26
     - 9 to 11, 10 to 12
   * - trimmed f0 against 700 Hz (%)
     - -0.73 to +0.75
     - -0.97 to +0.98
   * - trimmed f0 against 3.5 kHz (%)
     - -0.73 to +0.62
     - -0.93 to +0.78
   * - held f0 against 700 Hz, worst of each sample (%)
     - -1.80 to +2.22
     - -1.86 to +2.48
   * - held f0 against 3.5 kHz, worst of each sample (%)
     - -1.93 to +2.20
     - -1.97 to +2.18
   * - drift from the trimmed f0, low and high band (%)
     - 1.18 to 1.60, 1.23 to 1.70
     - 1.05 to 1.49, 1.04 to 1.51

Every sample met the trim rows (within 2% trimmed, within 4% held). The supply at tt is 0.56, 0.73 and 0.89 uA in the low band and 2.33, 3.04 and 3.70 uA in the high band at codes 0, 16 and 31. RANGE switched together with the code settles within 4.29 ms to the high band and 4.29 ms back to the low band at every corner and code pair (the return takes 4.29 ms only at fast_hot with the low band at code 0 and the high band at code 31), and every func gain stayed within -6 to 0 dB (-5.26 dB at worst, slow_cold, high band at code 0).

Settled mean over mismatch at ff, 70 C and 1.62 V
-------------------------------------------------

``make settled-mismatch`` runs ``thd_low`` and ``thd_high`` over 20 mismatch samples at fast_hot with the supply at 1.62 V, where G3's pair device on da has its least margin (row g3_pair_headroom, 22.8 mV). fout's settled mean under 0.6 Vpp spans -7.72 to +13.35 mV in the low band and -12.51 to +9.12 mV in the high band (mean ± 3 sigma), and THD is at most 0.568% and 0.377% on every sample. Both are within the limits that settled_low_mismatch and settled_high_mismatch hold at tt.

G over temperature
------------------

``signoff sim signoff/channel.toml ota_dc --corner C --at temp=0,27,70`` runs the schematic G1 and G2 with the bank at each process corner and its supply, across the temperature range, at code 16. G1 and G2 are written as their drawn fingers, and G1 takes its 50 nA reference stack (doc/g_temperature.rst).

.. list-table::
   :header-rows: 1

   * - corner
     - G1, low band, 0 / 27 / 70 C (nS)
     - G1 from 27 C
     - G2, low band, 0 / 27 / 70 C (nS)
     - G2 from 27 C
   * - tt, 1.8 V
     - 526.4 / 533.1 / 543.6
     - -1.26% / +1.97%
     - 1555.8 / 1557.0 / 1566.8
     - -0.08% / +0.63%
   * - ss, 1.62 V
     - 520.3 / 526.9 / 537.0
     - -1.25% / +1.92%
     - 1533.8 / 1539.5 / 1553.7
     - -0.37% / +0.92%
   * - ff, 1.98 V
     - 531.9 / 538.7 / 550.2
     - -1.28% / +2.13%
     - 1573.6 / 1570.9 / 1576.8
     - +0.17% / +0.38%

The high band moves by the same shares within 0.1 point. With ``--at vdd=1.62,1.98`` at tt and 27 C, G1 stayed within 0.13% and G2 within 1.1% on the bank before the trim (not run again).

Power-up
--------

``signoff sim signoff/channel.toml powerup --corner slow_cold`` ramps vdd, vref and the master current from 0 V over 100 us, with every capacitor discharged, and runs for 1 s in the low band. fout sits about 0.73 V above vref until G3 has recharged vb through its 0.14 nA tail, and it enters and stays within 20 mV of vref after 580 ms (final offset -1.8 mV; 584 ms on the bank before the trim). The design review expected about 0.4 s. No start-up aid is fitted, so a system that switches the channel on must allow about 0.6 s at slow_cold before the filter output is valid.
