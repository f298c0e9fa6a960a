Recorded runs outside CI
========================

Some runs are too long for CI, or need conditions that the three sign-off corners do not give. They are made by hand with ``signoff sim`` and recorded here with their results, failures too.

Power-up
--------

``signoff sim signoff/channel.toml powerup --corner slow_cold`` ramps vdd, vref and the master current from 0 V over 100 us, with every capacitor discharged, and runs for 1 s in the low band on schematic transistors. fout sits at 1.25 V until G3 has recharged vb through its 0.14 nA tail, and it enters and stays within 20 mV of vref after 784 ms (final offset 4.3 mV). The design review expected about 0.4 s. No start-up aid is fitted, so a system that switches the channel on must allow about 0.8 s at slow_cold before the filter output is valid.

Not made yet
------------

The crossing runs (ss at 0 C, ff at 70 C and 1.62 V, the MIM corners against the opposite transistor corners) are listed in signoff/pending.
