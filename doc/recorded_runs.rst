Recorded runs outside CI
========================

Some runs are too long for CI, or need conditions that the three sign-off corners do not give. They are made with ``signoff sim`` or ``make crossings`` and recorded here with their results, failures too. Every run below simulates the extracted core (``build/extracted/core_reduced.spice``) with the schematic buffer and bank, from the design as committed on 2026-12-21.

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

Rows with supply points (the THD, settled-mean and op rows) run at 1.62 and 1.98 V at every crossing too. Every row of signoff/channel.toml was met at every crossing. No block stopped working, so no new row came from these runs.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_cold_cap_low
     - fast_hot_cap_high
   * - f0, low band (Hz)
     - 588.5
     - 817.9
     - 731.2
     - 654.3
   * - f0, high band (Hz)
     - 2888
     - 4000
     - 3585
     - 3208
   * - band ratio
     - 4.907
     - 4.890
     - 4.903
     - 4.903
   * - THD at 0.6 Vpp, low band, worst supply (%)
     - 0.579
     - 0.428
     - 0.582
     - 0.431
   * - THD at 0.6 Vpp, high band, worst supply (%)
     - 0.528
     - 0.314
     - 0.530
     - 0.313
   * - fout's settled mean, low band (mV)
     - 1.05
     - 2.96
     - 2.29
     - 1.71
   * - fout's settled mean, high band (mV)
     - -3.73
     - -1.68
     - -2.11
     - -3.35
   * - output noise, low and high band (uVrms)
     - 166.9, 175.1
     - 205.2, 206.2
     - 186.9, 189.9
     - 183.8, 190.5
   * - dynamic range, low and high band (dB)
     - 62.08, 61.66
     - 60.29, 60.24
     - 61.10, 60.96
     - 61.25, 60.93
   * - filter-node DC at rest, no mismatch (mV)
     - -1.77
     - -0.56
     - -1.77
     - -0.92
   * - transient gain at 700 Hz and 3.5 kHz (dB)
     - -4.45, -4.66
     - -4.80, -4.75
     - -4.44, -4.58
     - -4.61, -4.63
   * - RANGE switch to high, to low (ms)
     - 7.14, 1.43
     - 4.29, 1.43
     - 7.14, 1.43
     - 5.71, 1.43
   * - smallest phase margin, low and high band (deg)
     - 85.7, 85.9
     - 84.6, 84.7
     - 85.1, 85.2
     - 85.3, 85.4
   * - supply current, high band (uA)
     - 2.65
     - 3.33
     - 2.65
     - 3.34
   * - va above vref, low band (mV)
     - 105.6
     - 114.9
     - 105.2
     - 117.3
   * - G1 and G2, low band (nS)
     - 500, 1531
     - 588, 1585
     - 499, 1499
     - 586, 1617
   * - pseudo-resistor share of G3 (%)
     - 0.062
     - 1.04
     - 0.066
     - 1.06

The op margins at the crossings equal those of the sign-off corners with the same process and temperature, because the op rows already run at both supply ends: the least were 122.9 mV (buffer tail, ss, 0 C, 1.62 V) and 150.9 mV (G2 output pair, ff, 70 C, 1.62 V).

G over temperature
------------------

``signoff sim signoff/channel.toml ota_dc --corner tt --at temp=0,27,70`` gives G1 of 504.8, 536.5 and 579.0 nS and G2 of 1505, 1552 and 1621 nS in the low band, so G1 moves by -5.9% and +7.9% and G2 by -3.0% and +4.5% from 27 C. The review's target was 3% (signoff/pending, temperature_flatness). With ``--at vdd=1.62,1.98`` at 27 C, G1 stays within 0.13% and G2 within 1.1%.

Power-up
--------

``signoff sim signoff/channel.toml powerup --corner slow_cold`` ramps vdd, vref and the master current from 0 V over 100 us, with every capacitor discharged, and runs for 1 s in the low band. fout sits about 0.73 V above vref until G3 has recharged vb through its 0.14 nA tail, and it enters and stays within 20 mV of vref after 577 ms (final offset -1.8 mV). The design review expected about 0.4 s. No start-up aid is fitted, so a system that switches the channel on must allow about 0.6 s at slow_cold before the filter output is valid.
