Tuning by the master current
============================

The poles follow the G1 and G2 tail currents, and every tail copies the master current on ``ibias``, so the master current tunes the centre frequency of both bands. The trim code, the band ratio and the attenuation do not depend on it. The project holds the channel to its rows at two tuning points, code 16:

.. list-table::
   :header-rows: 1

   * - point
     - band
     - master current at 27 C
     - f0 at tt
   * - bottom
     - low
     - 2.4 nA
     - 100 Hz
   * - top
     - high
     - 73 nA
     - 10 kHz

Any master current between the two can be used in either band. The README's Tuning the channel section gives f0 against the master current and the rule that ``make tune`` uses where both bands reach a target.

Benches at any master current
-----------------------------

Every channel bench takes the master current as the parameter ``ibias`` (20 nA PTAT by default, which is what the specification's rows use). The windows that depend on the filter follow it, with s = ibias / 20 nA:

- ``thd_low`` and ``thd_high`` find f0 by an ac sweep from 50·s Hz to 50·s kHz and settle G3's loop under the tone for 300 ms / s (low band) or 60 ms / s (high band), because G3's tail and therefore its rate scale with the master current.
- ``noise_low`` and ``noise_high`` with ``wide=1`` integrate from 20 Hz to 20 kHz, or to twice the upper −3 dB edge where that is higher, so the top point's passband counts in full. The default band is the specification's 100 Hz to 10 kHz.
- ``powerup`` runs for 1 s / s, with its time step scaled the same way.
- ``trim`` takes its targets (``target_low``, ``target_high``) and can trim one band alone (``bands``).

The ac benches sweep 10 Hz to 100 kHz, which holds both edges at either end.

Failures and their fixes
------------------------

Settled mean at the bottom
~~~~~~~~~~~~~~~~~~~~~~~~~~

fout's settled mean under 0.6 Vpp at 2.37 nA was +23.5 mV at tt and +26.4 mV at slow_cold (``thd_low``, extracted layout, gmin 1 pS), against ±20 mV. At rest the filter node sat within 0.2 mV of vref (``powerup``), so the shift came from G3's saturated currents under the tone. The ``g3_balance`` bench (schematic G3 biased by the drawn bank's extraction, ``make g3-balance``) steps fout to 0.3 and 0.9 V with G3's output held at vb's level:

.. list-table::
   :header-rows: 1

   * - master current, band
     - gmin 1 pS, tt
     - gmin 1 pS, slow_cold
     - gmin 1 pS, fast_hot
     - gmin 0.1 pS, tt
     - gmin 0.1 pS, slow_cold
     - gmin 0.1 pS, fast_hot
   * - 2.4 nA, low
     - −7.0%
     - −8.3%
     - −6.7%
     - +0.27%
     - +0.24%
     - −1.8%
   * - 20 nA, low
     - +0.22%
     - +0.15%
     - +0.17%
     - +1.9%
     - +1.8%
     - +1.7%
   * - 73 nA, high
     - +2.1%
     - +2.1%
     - +2.1%
     - +2.2%
     - +2.2%
     - +2.2%

The figure is source current less sink current over their sum. The simulator puts gmin across every junction, so about 0.7 pA per device sits on G3's nodes at 0.7 V, and this is several percent of the 30 pA that G3 saturates at on the bottom point. The kit's own junction leakage is about 0.13 pA at ff and 70 C. With gmin at 0.1 pS, G3 is balanced within 2.2% at every master current and corner. The bottom's rows therefore set ``gmin = 1e-13``. At 0.01 pS the operating point at tt came out wrong (f0 17 Hz in ``thd_low``), so 0.1 pS is the lowest value tried that converges at every corner. At 2.37 nA and 0.1 pS, ``thd_low`` gave +2.6 mV at tt, +2.5 mV at slow_cold, −12.7 mV at fast_hot and −5.6 mV at fast_hot and 1.62 V. At the bottom point, 2.4 nA, the clean-clone sign-off run of 2026-12-23 gave +2.9, +2.8 and −7.0 mV at the three corners and +0.1 mV at fast_hot and 1.62 V.

The rows at 20 nA keep the default gmin of 1 pS, so they are computed as before. At 20 nA the default gmin balances G3 to 0.2% in the low band, against 1.9% with 0.1 pS.

G2 pair margin in the low range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``op`` bench took the smaller pair margin of G2's two slices. In the low range slice B carries no current, so it read −34 mV at the bottom. The bench now reads slice A alone in the low range.

Distortion at the bottom and 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 2.37 nA, fast_hot and 1.62 V, THD at 0.6 Vpp was 1.09% (``thd_low``, gmin 0.1 pS), and 0.57% at fast_hot's own 1.98 V. At 2.4 nA it was 0.84% at 1.70 V (gmin 0.1 pS) and 1.56% at 1.62 V with gmin 1 pS. The ``op`` bench at 2.4 nA, fast_hot and 1.62 V gives G2's output-side pair 63.8 mV of margin at fout 0.9 V, against 139.9 mV at 20 nA in the high range. va stays about 0.1 V above vref at any current, while the pair's VSG falls with its current, so the pair's source, and with it the margin, falls towards the bottom. In the clean-clone sign-off run at 2.4 nA it was 1.16% (tune_bottom_thd_supply). Raising va, or lowering the pair's W/L to raise its VSG, would take the same margin from G2's tail at the top point, which keeps 91 mV at slow_cold and 1.62 V, so the row stays in signoff/pending, and the README advises a supply of at least 1.70 V near the bottom of the span.

Simulation time
~~~~~~~~~~~~~~~

The tuning rows add about 30 runs to the channel sign-off, eight of them thd runs, and the bottom's thd runs settle for 2.5 s of simulated time. To keep CI within 30 minutes, each analysis now finds its own operating point (an ``op`` ahead of ``ac`` or ``tran`` doubled it, and each one runs gmin stepping for about a second), which took the trim deck from 53 s to 31 s at tt with the same figures. The thd search aims its first drive at 0.6036 Vpp, so most searches accept their first short run. The benches are listed longest first. With the tuning rows, three clean-clone CI runs of 2026-12-23 took 1611 s, 1746 s and 1838 s, of which the channel sign-off took 1572 s, 1709 s and 1801 s, against 1652 s and 1619 s before. The three runs differ only in documents and in make targets that CI does not run, so the spread is the machine's. The slowest is 38 s over 30 minutes, which stands in signoff/pending. The thd runs dominate: 62 at 20 nA, most of them the mismatch rows, and eight at the tuning points, of which the bottom's four settle for 2.5 s of simulated time each.
