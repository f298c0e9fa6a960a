State-space model
=================

The model describes the channel by the node equations of va, vb and fout, with every OTA as its
large-signal DC curve at the corner. It is used for the records that are too long for CI (THD
against amplitude, dynamic range, stepped sweeps and the jump-resonance check) and is held against
the extracted transistors on the centre frequency by the rows model_low and model_high.

Equations
---------

With x = (va, vb, fout) and vin the input, the model (python/bandpass/model.py) integrates

.. code-block:: text

   C dx/dt = i(x) - c_in dvin/dt

   i_va   = I1(vref - va, va)   - load_va(va)
   i_vb   = I3(fout - vref, vb) - load_vb(vb)
   i_fout = I2(va - vb, fout)   - load_fout(fout)

C is the 3 by 3 capacitance matrix of the extracted core with each OTA joined to its net. It holds
C1, 11·C1, C2, 11·C2, C3, the wiring and the device capacitance, and c_in is the column that couples
the input through C1. I1, I2 and I3 are the output currents of G1, G2 and G3 against their
differential input and their output voltage, so G2's output conductance, which the upper pole
counts twelvefold, is part of I2. The loads are the currents that va, vb and fout draw through the
pseudo-resistors and gates with every OTA output held elsewhere. The buffer is taken as a linear
gain, out/fout at f0 from the channel's own .ac, and its noise is left out (about 8 uV against 180 uV).

Where the parameters come from
------------------------------

The ``model`` bench (benches/model.py) is one command bench. At each corner it writes its own decks,
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core, the schematic buffer and bank),
runs them, and stores the results in blocks.json in its run folder. Nothing is shared with the other
benches, and nothing is cached.

.. list-table::
   :header-rows: 1

   * - deck
     - what it runs
     - what the model takes
   * - channel_low, channel_high
     - the channel loaded by a second channel, as in ac_low: .op, .ac, .noise at out
     - operating point, the channel's response (f0 against the model), its output noise
   * - admittance_low, admittance_high
     - every net held by a source, each OTA joined to its net, .ac at 700 Hz or 3.5 kHz with one
       source driven at a time
     - C = Im(Y)/ω
   * - noise_low, noise_high
     - every net and OTA output held by a source, .noise of each source's current
     - current-noise densities of G1, G2, G3 and both pseudo-resistors
   * - rest_low, rest_high
     - nets and OTA outputs held at the operating point, .op
     - nothing (the nodesets of the curve decks)
   * - curves_RANGE_g1, _g2, _g3
     - nets and OTA outputs held, DC sweeps of one OTA's input against its output level
     - I1, I2, I3 on cubic splines, and the net loads

The two channel decks run first, because every other deck holds its nets at their operating point,
and the two rest decks next. The other ten decks follow, with the slowest sweeps started first. At
most three ngspice processes run at once, each on one thread, and the bench takes about 50 s a
corner.

The sweep grids are in volts about the operating point, except G2's output axis, which is absolute.

.. list-table::
   :header-rows: 1

   * - curve
     - input axis
     - output axis
     - points
   * - G1
     - va ± 0.2 V in 10 mV steps, 5 mV within ± 0.1 V
     - va ± 0.15 V in 75 mV steps
     - 61 × 5
   * - G2
     - va ± 0.1 V in 10 mV steps, 5 mV within ± 0.05 V
     - 0 to 1.4 V in 50 mV steps, 25 mV within 0.2 V of either end
     - 31 × 37
   * - G3
     - fout at vref ± 0.65 V in 20 mV steps
     - vb − 0.1, − 0.02, + 0.02 and + 0.1 V
     - 66 × 4

For G2 the sweep moves va and takes vb to 2·vcm − va, so the common mode stays at the operating
point, and its input axis in vd is twice the one above. The input axes are finest where the model
takes the slopes at the operating point. G2's output axis is finest near the swing ends, because its
output device leaves saturation there (below). Each stretch of equal steps on both axes is one dc
sweep, and the bench joins the sweeps of a curve into one grid. Every node of the curve decks that no
source holds has a nodeset at the operating point from the rest deck, and the curve decks converge
to a reltol of 1e-5 (below).

Large signal and jump resonance
-------------------------------

The periodic state under a tone is found by shooting: the state at phase zero is corrected by
Newton's method until one period of integration returns to it. G3's slow loop settles this way in a
few steps, where a plain transient would need about 300 ms. THD is taken from harmonics 2 to 9 of
that period. A stepped sweep starts each frequency from the state that the previous one ended in,
upwards and then downwards.

The describing function follows Salthouse, chapter 3 (Jump Resonance), section 3 (Graphical Method).
G2 alone is nonlinear, with N(A) = (1/πA)∫I2(vd0 + A sin θ) sin θ dθ from its curve. The linear
system with G2's transconductance set to N(A) gives G2's input amplitude, and every amplitude at
which the two agree is an operating point. More than one operating point at a frequency predicts a
jump. The state-space sweep is the check of chapter 3, section 6 (State Space Analysis).

Running the model
-----------------

``make model ARGS="--range high --amp 0.6 --sweep up,down"`` reads the newest blocks.json that a
model bench wrote (build/signoff/channel, then build/signoff/channel.sim.model, then build/model/sim)
and runs the bench first where there is none. The README lists the arguments.
``make model-records`` writes build/model/CORNER/RANGE.json for the datasheet.

Agreement with the transistors
------------------------------

From the model bench of the channel sign-off run of 2026-12-22 (``signoff run signoff/channel.toml``),
which simulated the extracted core, and ``make model-records`` on the same block simulations. The
bench's own ``signoff sim`` runs at each corner gave the same figures. The channel's noise is the
.noise of the bench's channel deck, and the column without go2 is the same model with G2's output
conductance set to zero.

.. list-table::
   :header-rows: 1

   * - corner, band
     - model f0 (Hz)
     - channel f0 (Hz)
     - error
     - error without go2
     - model THD at 0.6 Vpp
     - channel THD (thd bench)
     - model noise (uVrms)
     - channel noise (uVrms)
   * - tt, low
     - 699.5
     - 687.0
     - +1.83%
     - −6.70%
     - 0.382%
     - 0.482%
     - 178.9
     - 182.9
   * - tt, high
     - 3428.3
     - 3369.6
     - +1.74%
     - −5.22%
     - 0.311%
     - 0.418%
     - 182.8
     - 189.1
   * - slow_cold, low
     - 611.9
     - 601.0
     - +1.82%
     - −6.88%
     - 0.451%
     - 0.553%
     - 163.3
     - 167.0
   * - slow_cold, high
     - 2998.4
     - 2946.0
     - +1.78%
     - −5.36%
     - 0.346%
     - 0.416%
     - 170.2
     - 176.2
   * - fast_hot, low
     - 804.4
     - 791.8
     - +1.59%
     - −6.72%
     - 0.336%
     - 0.397%
     - 199.8
     - 204.0
   * - fast_hot, high
     - 3946.0
     - 3882.7
     - +1.63%
     - −5.13%
     - 0.253%
     - 0.306%
     - 200.0
     - 206.6

Without go2 the model would miss the 5% of model_low and model_high at every corner, which confirms
review item 5 on G2's output conductance (doc/design_review.rst). The channel
THD is the thd bench's settled figure from the sign-off run. The model reads 0.05 to 0.11 points
lower. The buffer's own distortion, G2's dependence on its input common mode and the voltage
dependence of the device capacitance are not in the model, and their shares were not measured.

The remaining f0 error of +1.6 to +1.9% is not from the curves. A model built from the admittance
matrix alone at 700 Hz, with no DC curve, gives +2.3% at tt. The matrix is taken at one frequency,
while G3's mirror has a pole of a few hundred hertz (its transconductance at 700 Hz is half its DC
slope), so the pole-zero pair that G3 adds near f0 is not exact in either form. Refining the G2
output axis from 100 mV to 25 mV steps moved the model's f0 by 0.2%.

At 0.6 Vpp the describing function gives one operating point from f0/2 to 2·f0 in both bands at
every corner, and the model's upward and downward sweeps agree to 0.0001 dB. The transistor sweep
bench at tt (high band) shows at most 0.001 dB. The model reaches 1% THD at 0.89 to 1.04 Vpp,
depending on band and corner (make model-records).

With the shorted degeneration device of the planted fault g2_degeneration_shorted, applied to a copy
of the project and rebuilt with ``make extracted``, ``signoff sim`` of the model bench at tt gave a
low-band model f0 of 801.5 Hz (channel 786.6 Hz, error +1.89%) and a model THD of 0.89% at 0.6 Vpp,
against 0.38% on the clean core. The thd_low bench gave 0.83% against 0.48% on an earlier copy.
The short adds about 510 nS to G2 in both bands (1557 to 2076 nS low, 7768 to 8276 nS high at tt),
so the bench's G2 range ratio falls to 3.99 at tt, 4.00 at slow_cold and 3.96 at fast_hot. The row
g2_range_ratio_extracted therefore fails at every corner, as well as f0_low at fast_hot, and each
row has its own fault entry.

Problems met
------------

- The first THD curve zigzagged with amplitude (0.39% at 0.6 Vpp, 0.81% at 0.7 Vpp, 0.67% at
  0.8 Vpp). G2's output axis had 100 mV steps, and the spline could not follow the output device as
  it left saturation at the swing ends. With 25 mV steps the curve rises smoothly (0.38% at 0.6 Vpp,
  0.72% at 1.0 Vpp at tt, low band).
- Under the sign-off's ngspice compatibility mode (ngbehavior=hsa, from its .spiceinit) a DC sweep
  solves every point as a fresh operating point from the junction guesses, not from the point
  before. A point of the held core took 150 to 300 Newton steps and often ended in gmin stepping,
  and more steps for a continued sweep point (itl2) do not help, because the mode never takes that
  path. The bench took 4 to 6 minutes a corner. With a nodeset at the operating point on every node
  that no source holds, a point takes about ten steps, and ngspice releases the nodesets before it
  converges.
- From a nodeset a point converges from close by, and the default reltol of 1e-3 then left errors of
  a few 1e-4 in the OTA currents. They moved the f0 error at slow_cold by 0.07 points and the G1
  range ratio by 0.002. With a reltol of 1e-5 in the curve decks every printed figure is within
  0.001 of the fresh solutions' at the three corners, except the high-band THD at slow_cold (below).
- The grids were chosen by subsampling the block simulations of the former grids (5 mV input steps,
  G2's output axis at 25 mV throughout) at the three corners. Only the high-band THD at slow_cold
  moved by more than 0.0001 points, by −0.003, and that figure moves by up to 0.008 between grids
  that differ only near the operating point. G2's output axis at 50 mV throughout moved the
  low-band THD at 1.0 Vpp at tt from 0.717% to 0.751%, so its ends keep 25 mV steps.
- The describing function first looked past the end of G2's sweep and clipped the curve there. It
  now stops at the sweep's end less the operating-point offset.
- The sweep bench's post script refused a complete record once the bank changed f0 to 3369.8156 Hz.
  The deck passes fc and tstop through six-digit strings, and the transient ended 1.7e-6 short of the
  last step that the stimulus, built from the rounded fc, actually ran. The deck now runs to 281/fc of
  the rounded fc, one 1/fc past the last step, and the post keeps its 1e-6 check. The stretch row
  sweep_updown had printed "not measured" in that run.
