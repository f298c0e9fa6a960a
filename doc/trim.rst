Centre-frequency trim
=====================

The centre frequency follows G/C, and over the three corners and mismatch it spreads across most of the ±20% window. The trim code scales the G1 and G2 references together, so both poles move by the same factor while the band ratio, G3, the buffer and the noise stay as they are.

Circuit
-------

The trim sits in the bias bank (cells/bias.spice) between the master diode and the G1 and G2 reference sinks.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - Function
   * - trim reference
     - A fixed copy of the master (four B units under a cascode, gate on ibias) sinks 20 nA at 27 C from a diode of 52 PMOS units, so a PMOS unit carries ibias/52.
   * - DAC
     - 36 fixed PMOS units and groups of 1, 2, 4, 8 and 16 units, each unit under its own cascode. The code steers each group's gates to the diode or to vdd through a transmission gate and a pull-up, so no switch carries DC current.
   * - trimmed master
     - The DAC output, 20·(36 + k)/52 nA, flows into four B units under a cascode, a copy of the trim reference's sink. The G1 and G2 reference sinks (40 and 6 units) copy this diode at the master's own ratios.
   * - decoder
     - Five inverters give each bit its complement for the transmission gates.

A B unit is an nfet of W = 2 um and L = 40 um, drawn as two L = 20 um halves, with four times the area of the master's W = 1 um, L = 20 um unit at the same W/L. B units sit on both sides of the DAC, so their ratio to the master's units cancels along the chain, and the chain adds little mismatch. The PMOS units are of the same size. G3, the buffer and the master diode stay on ibias.

The law is I(k) = I(16)·(36 + k)/52. At code 16 the G1 and G2 references carry the currents of the untrimmed bank, within 0.32% (an .op of the schematic bank at tt: 200.80 nA against 200.15 nA for G1). That residue comes from the cascode of the trim reference's sink, whose drain sits at the PMOS diode (0.95 V at tt) while the trimmed master's sits at its own gate (0.51 V). At code 16 f0 is 0.28% above the untrimmed channel at tt (688.9 Hz against 687.0 Hz, ``ac_low``).

An off group's gates sit at vdd, and its leakage at ff and 70 C is 2e-15 A against a unit current of 0.55 nA. The transmission gates of the off bits leak 0.034 nA into the PMOS diode there, 0.12% of its current.

Setting the code
----------------

The code is set once for each band at 27 C and 1.8 V (the trim condition) and then held. f0 goes as about the 0.85th power of the reference current, so from f0 at code 16 the code for a target f is

    k = round(52·(f/f0(16))^(1/0.85) − 36), clamped to 0 to 31.

The law's pick and its two neighbours are then measured, and the one nearest the target is kept. The ``trim`` deck does exactly this for each band and then measures f0 with the kept code at 0, 27 and 70 C and 1.62, 1.8 and 1.98 V. It prints the code, the trimmed f0 and its error, the worst held deviation from the target (held_*_pct) and the worst drift from the trimmed value (drift_*_pct). The deck is plain, so the sign-off runs it at every corner and on mismatch samples.

One code a band
---------------

The band ratio varies by about 1% sigma, which one code for both bands cannot absorb, so the system keeps a code for each band and applies it together with ``range``. The ``func`` bench switches RANGE and the code together (parameters trim_low and trim_high), and rows function_low_codes and function_high_codes hold it with each band at the other end code.

Results
-------

The figures of the sign-off run are in doc/datasheet.md (section "Trimming the channel"), and the recorded runs of ``make trim-records`` are in doc/recorded_runs.rst.
