Logic levels on the reference lines
===================================

The PMOS pull-ups that park vbg1h, vbg2h and the trim DAC's gate groups at vdd had their gates on the ``range`` and ``trim`` pins directly. A logic high from a 1.62 V rail on a channel at 1.98 V left them 0.36 V of VSG, enough at ff and 70 C to feed current into the reference lines. At fast_hot, high band and code 21, f0 fell from 4210.7 Hz to 4190.2 Hz (-0.49%), and the held high-band deviation of the trim deck moved from -1.71% to -0.95%. Because the leak is fixed while the references scale with the master current, it would grow at lower master currents.

Each logic input now drives only a first inverter with a weak PMOS (W = 0.42 um, L = 2 um), whose output reaches the rails even with the high 0.36 V low, and a second inverter on the channel's own vdd. Every pull-up, transmission gate and steering switch, and G2's range switch in the core, sees the restored levels (``range_buf``, ``rangeb``, ``trimN_buf``, ``trimNb``).

Both ``ac_high`` and ``trim`` take ``logic_drop``, the amount by which every logic high sits below vdd. With the restored inputs, ``signoff sim signoff/channel.toml ac_high --corner fast_hot --at trim=21 --at logic_drop=0,0.36 --samples 0`` gives 4210.7 Hz at both levels, and the trim deck at fast_hot gives the same codes and the same trimmed and held figures to five digits (extracted core with the schematic bank and buffer, before the bank was drawn). The figures before the fix come from the same commands on the previous bank.
