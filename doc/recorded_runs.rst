Recorded runs outside CI
========================

Some runs are too long for CI, or need conditions that the three sign-off corners do not give. They are made with ``signoff sim`` or ``make crossings`` and recorded here with their results, failures too. Every run below simulates the extracted core (``build/extracted/core_reduced.spice``) with the schematic buffer and bank, from the design as committed on 2026-12-22, with the wide G1 and G2 references in the bank (doc/g_temperature.rst).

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
     - 607.4
     - 787.5
     - 754.8
     - 629.9
   * - f0, high band (Hz)
     - 2980
     - 3851
     - 3701
     - 3088
   * - band ratio
     - 4.907
     - 4.891
     - 4.902
     - 4.903
   * - THD at 0.6 Vpp, low band, worst supply (%)
     - 0.584
     - 0.435
     - 0.587
     - 0.437
   * - THD at 0.6 Vpp, high band, worst supply (%)
     - 0.534
     - 0.320
     - 0.532
     - 0.319
   * - fout's settled mean, low band, worst supply (mV)
     - 1.20
     - 2.65
     - 2.49
     - 1.48
   * - fout's settled mean, high band, worst supply (mV)
     - -3.59
     - -2.03
     - -1.87
     - -3.58
   * - output noise, low and high band (uVrms)
     - 166.8, 175.6
     - 203.9, 207.1
     - 186.7, 190.7
     - 182.5, 190.8
   * - dynamic range, low and high band (dB)
     - 62.09, 61.64
     - 60.35, 60.21
     - 61.11, 60.93
     - 61.31, 60.92
   * - filter-node DC at rest, no mismatch (mV)
     - -1.77
     - -0.57
     - -1.77
     - -0.93
   * - transient gain at 700 Hz and 3.5 kHz (dB)
     - -4.46, -4.47
     - -4.70, -4.64
     - -4.50, -4.47
     - -4.57, -4.57
   * - RANGE switch to high, to low (ms)
     - 2.86, 1.43
     - 1.43, 1.43
     - 2.86, 1.43
     - 2.86, 1.43
   * - smallest phase margin, low and high band (deg)
     - 85.7, 85.9
     - 84.6, 84.6
     - 85.1, 85.3
     - 85.2, 85.4
   * - supply current, high band (uA)
     - 2.90
     - 3.48
     - 2.90
     - 3.49
   * - va above vref, low band (mV)
     - 106.0
     - 114.5
     - 105.5
     - 116.9
   * - G1 and G2, low band (nS)
     - 520, 1567
     - 561, 1543
     - 519, 1534
     - 559, 1574
   * - pseudo-resistor share of G3 (%)
     - 0.062
     - 1.03
     - 0.066
     - 1.05
   * - model f0 against the channel, low and high band (%)
     - +1.89, +1.81
     - +0.84, +1.48
     - +1.69, +1.61
     - +1.78, +1.85
   * - model THD at 0.6 Vpp, low and high band (%)
     - 0.472, 0.405
     - 0.491, 0.397
     - 0.452, 0.348
     - 0.336, 0.252
   * - jump predicted by the describing function
     - no
     - no
     - no
     - no

The op margins at the crossings equal those of the sign-off corners with the same process and temperature, because the op rows already run at both supply ends: the least were 122.9 mV (buffer tail, ss, 0 C, 1.62 V) and 149.7 mV (G2 output pair, ff, 70 C, 1.62 V).

G over temperature
------------------

``signoff sim signoff/channel.toml ota_dc --corner C --at temp=0,27,70`` runs the schematic G1 and G2 with the bank at each process corner and its supply, across the temperature range. The G1 and G2 reference diodes in the bank are wide devices that flatten G (doc/g_temperature.rst).

.. list-table::
   :header-rows: 1

   * - corner
     - G1, low band, 0 / 27 / 70 C (nS)
     - G1 from 27 C
     - G2, low band, 0 / 27 / 70 C (nS)
     - G2 from 27 C
   * - tt, 1.8 V
     - 526.3 / 538.0 / 550.8
     - -2.18% / +2.38%
     - 1553.3 / 1555.2 / 1565.8
     - -0.12% / +0.68%
   * - ss, 1.62 V
     - 518.7 / 530.1 / 542.4
     - -2.16% / +2.31%
     - 1533.5 / 1539.8 / 1554.7
     - -0.41% / +0.97%
   * - ff, 1.98 V
     - 533.1 / 545.3 / 559.2
     - -2.22% / +2.56%
     - 1568.6 / 1566.8 / 1573.7
     - +0.11% / +0.44%

The high band moves by the same shares within 0.1 point. With ``--at vdd=1.62,1.98`` at tt and 27 C, G1 stays within 0.13% and G2 within 1.1%.

Power-up
--------

``signoff sim signoff/channel.toml powerup --corner slow_cold`` ramps vdd, vref and the master current from 0 V over 100 us, with every capacitor discharged, and runs for 1 s in the low band. fout sits about 0.73 V above vref until G3 has recharged vb through its 0.14 nA tail, and it enters and stays within 20 mV of vref after 584 ms (final offset -1.8 mV). The design review expected about 0.4 s. No start-up aid is fitted, so a system that switches the channel on must allow about 0.6 s at slow_cold before the filter output is valid.
