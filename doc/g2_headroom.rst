G2 headroom at low supply
=========================

The G2 pair wells sit at vdd, so the pair's sources follow the supply through the body effect. At ff, 70 C and 1.62 V they sat at 1.027 V with va at vref, and the output-side pair device was at the edge of saturation when fout reached its 0.9 V peak. ``signoff sim signoff/channel.toml thd_low --corner fast_hot --at vdd=1.62`` gave 1.56% THD in the low band and 1.48% in the high band, against 1%, while the sign-off corner at 1.98 V passed.

The fix moves G2's input common mode away from fout instead of touching G2. G1's vp side (its pair device and the degeneration device gated by vp) is eight times weaker than its vn side, with W/L 6.25 (W = 12.5 um, L = 2 um) against W/L 50 (W = 50 um, L = 1 um). In weak inversion that is the balanced stage with vp raised by n·UT·ln 8, so G1 settles va about 0.11 V above vref (``ota_dc``: 102 to 112 mV from 0 to 70 C at tt). vb follows va through G3's loop, and G3's (−) input stays on vref, so fout still sits at vref. The level is made without any new node, current or noise source, and vref keeps no DC load.

A first try scaled the vp side by L alone (W = 50 um, L = 8 um). It shifted va as intended but added about 0.3% of second harmonic, because a long device has a different slope factor from the L = 1 um device it is meant to copy. The 2 um length keeps the two sides close enough that the settled THD at slow_cold (0.53%) equals that of a balanced G1 (0.52%).

The ``op`` bench now takes va from a G1 follower, and its rows hold at both ends of the supply at every corner. On the schematic the output pair margin at fast_hot and 1.62 V rose from 55 mV to 151 mV, and the G2 tail margin at slow_cold fell from 268 mV to 182 mV.
