* Bias mirror bank

.subckt bias ibias range range_buf rangeb trim4 trim3 trim2 trim1 trim0 vbg1 vbg1h vbg2 vbg2h vbg3 vbbuf vdd vss

* Sink the master current
* Every group of NMOS units sits under a wide cascode that shares its gate. The unit drains then stay
* near 0.1 V at any output voltage, and each copy matches the diode within about 0.2%.
* Copies made with m also get mult, so the kit scales their mismatch to the group's area.
XMC0 ibias ibias unit0 vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ W/L 53 times the unit, holds its drain near 0.1 V
XMN0a unit0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA unit, moderate inversion, 20 um2 for matching
XMN0b unit0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMN0c unit0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMN0d unit0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy

* Restore range on this channel's own vdd
* A logic high from a lower rail would leave the pull-ups on the reference lines partly on, so the
* pin drives only this inverter pair, and every switch below sees range_buf and rangeb at the rails.
* The first PMOS is long, so a high 0.36 V below vdd leaks little through it.
XMI1 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, W/L 0.21 limits the leak at a low logic high
XMI2 rangeb range vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow logic device, L=0.5 for low leakage
XMI3 range_buf rangeb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMI4 range_buf rangeb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input

* Steer the high-range gates
* The extra units are switched at their gates, so no switch carries mirror current.
XMS1 high_gate range_buf ibias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries no DC current
XMS2 high_gate rangeb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, only holds the extra gates at vss

* Decode the trim code
* Each bit is restored as range is: a weak first inverter gives trimNb at the rails, a second gives trimN_buf.
XMB0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as XMI1
XMB0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow logic device
XMR0p trim0_buf trim0b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMR0n trim0_buf trim0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMB1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as XMI1
XMB1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow logic device
XMR1p trim1_buf trim1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMR1n trim1_buf trim1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMB2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as XMI1
XMB2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow logic device
XMR2p trim2_buf trim2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMR2n trim2_buf trim2b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMB3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as XMI1
XMB3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow logic device
XMR3p trim3_buf trim3b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMR3n trim3_buf trim3b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMB4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as XMI1
XMB4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow logic device
XMR4p trim4_buf trim4b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input
XMR4n trim4_buf trim4b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter, rail input

* Trim reference
* A fixed copy of the master sinks 20 nA from a diode of 52 PMOS units, so a unit carries ibias/52.
* The B units (W=2 L=40 as two halves) give four times the area of a W=1 L=20 unit at the same W/L,
* for matching. The same B unit turns the trimmed current back into a gate voltage below, so their
* ratio to the master's W=1 units cancels along the chain.
XMCt1 tp ibias tsink vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ as XMC0, holds the unit drains near 0.1 V
XMNt1a tsink ibias tsink_mid vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ 4 B units, 20 nA at 27 C
XMNt1b tsink_mid ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ lower half of the B units
XMPtc tp tp tdiode vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=52 m=52 $ one cascode a unit, W/L 40 times the unit, so the unit drains sit as in the DAC
XMPta tdiode_mid tp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=52 m=52 $ 52 PMOS units, 0.385 nA each at 27 C
XMPtb tdiode tp tdiode_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=52 m=52 $ lower half of the units

* Trim DAC
* 36 fixed units plus 1, 2, 4, 8 and 16 units whose gates the code steers, as the high-range
* units are steered, so no switch carries DC current. An off group's gates sit at vdd.
XMPfc vtrim tp tfix vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=36 m=36 $ cascode of the fixed units
XMPfa tfix_mid tp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=36 m=36 $ 36 fixed units
XMPfb tfix tp tfix_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=36 m=36 $ lower half
XMPd0c vtrim tg0 td0 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode of bit 0
XMPd0a td0_mid tg0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit of bit 0
XMPd0b td0 tg0 td0_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half
XMS0p tg0 trim0_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMS0n tp trim0_buf tg0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMS0t tp trim0b tg0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMPd1c vtrim tg1 td1 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ cascode of bit 1
XMPd1a td1_mid tg1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ 2 units of bit 1
XMPd1b td1 tg1 td1_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ lower half
XMS1p tg1 trim1_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMS1n tp trim1_buf tg1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMS1t tp trim1b tg1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMPd2c vtrim tg2 td2 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ cascode of bit 2
XMPd2a td2_mid tg2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ 4 units of bit 2
XMPd2b td2 tg2 td2_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ lower half
XMS2p tg2 trim2_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMS2n tp trim2_buf tg2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMS2t tp trim2b tg2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMPd3c vtrim tg3 td3 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ cascode of bit 3
XMPd3a td3_mid tg3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ 8 units of bit 3
XMPd3b td3 tg3 td3_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ lower half
XMS3p tg3 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMS3n tp trim3_buf tg3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMS3t tp trim3b tg3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMPd4c vtrim tg4 td4 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ cascode of bit 4
XMPd4a td4_mid tg4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ 16 units of bit 4
XMPd4b td4 tg4 td4_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ lower half
XMS4p tg4 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMS4n tp trim4_buf tg4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMS4t tp trim4b tg4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current

* Trimmed master
* The DAC's 20*(36+k)/52 nA flows into four B units under a cascode, mirrored from the
* master's own structure, so the G1 and G2 references copy it at the master's ratios.
XMCt2 vtrim vtrim ttrim vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ as XMC0, so the unit drains match those of the G1 and G2 copies
XMNt2a ttrim vtrim ttrim_mid vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ 4 B units, as XMNt1a
XMNt2b ttrim_mid vtrim vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ lower half

* Mirror into the G1 tail reference
* G1 and G2 keep this current in both ranges, because their high-range slices are switched on instead.
* The reference is four wide, short devices in series instead of a copy of the W=4 L=40 tail unit. In
* the kit, the threshold of a W=8.75 L=4 device falls faster with temperature than that of a W=4 unit,
* so the tails take about 5% more of the reference at 0 C and 6% less at 70 C than at 27 C. That cancels
* most of the rise of the lvt pair's gm/Id with temperature, which moved G1 by -6% and +8% over 0 to 70 C
* on a plain copy. A single device of the same W/L would be longer than 8 um, where the kit's
* coefficient is weaker, so the length is split into four.
* The ratio rests on how the kit scales the threshold's temperature coefficient with W and L, so
* measure it again after any change of W or L here.
XMPg1a g1_mid1 vbg1 vdd vdd sky130_fd_pr__pfet_01v8 W=8.75 L=4 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 $ 10 nA in each W=4 L=40 tail unit at 27 C from 50 nA
XMPg1b g1_mid2 vbg1 g1_mid1 vdd sky130_fd_pr__pfet_01v8 W=8.75 L=4 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 $ second of four in series
XMPg1c g1_mid3 vbg1 g1_mid2 vdd sky130_fd_pr__pfet_01v8 W=8.75 L=4 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 $ third of four
XMPg1d vbg1 vbg1 g1_mid3 vdd sky130_fd_pr__pfet_01v8 W=8.75 L=4 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 $ lowest of four, diode
XMCg1l vbg1 vtrim g1_low vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10 $ same current density as XMCt2
XMNg1 g1_low vtrim vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10 $ 10 unit copies of the trimmed master, 50 nA at code 16

* Mirror into the G2 tail reference
* A wide reference as at G1. G2's pair needs a smaller correction, which the L=40 stack gives.
* The kit's models end at L=20.2, so every L=40 device is two L=20 devices in series.
XMPg2a g2_mid vbg2 vdd vdd sky130_fd_pr__pfet_01v8 W=16.3 L=20 ad=4.727 as=4.727 pd=33.18 ps=33.18 $ 10 nA in each W=4 L=40 tail unit at 27 C from 30 nA
XMPg2b vbg2 vbg2 g2_mid vdd sky130_fd_pr__pfet_01v8 W=16.3 L=20 ad=4.727 as=4.727 pd=33.18 ps=33.18 $ lower half of the stack
XMCg2l vbg2 vtrim g2_low vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6 $ same current density as XMCt2
XMNg2 g2_low vtrim vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6 $ 6 unit copies of the trimmed master, 30 nA at code 16

* Mirror into the buffer tail reference
* The buffer's tail is built as copies of this W=4 L=20 unit (m and mult), because a single W=32 device
* carries about 30% less than eight units. The reference is two units, so each of the 24 tail units
* carries half of a reference unit's current, 5 nA in the low range and 25 nA in the high range.
XMPbufa vbbuf vbbuf vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two tail units, so each of the 24 in the tail carries half of one
XMCbufl vbbuf ibias buf_low vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ same current density as XMC0
XMNbuf_1 buf_low ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMNbuf_2 buf_low ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMCbufh vbbuf high_gate buf_high vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8 $ same current density as XMC0
XMNbuf_3 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_4 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_5 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_6 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_7 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_8 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_9 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNbuf_10 buf_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only

* Mirror into the G3 tail reference
* The kit's models do not scale with W at these currents, so a single W=32 device would bias a W=1
* tail about four times too high. The reference is 37 copies of the W=1 tail instead.
XMPg3a g3_mid vbg3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=37 m=37 $ 37 G3 tail units, so each G3 tail carries 1/37 of the reference
XMPg3b vbg3 vbg3 g3_mid vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=37 m=37 $ lower half of the units
XMCg3l vbg3 ibias g3_low vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same current density as XMC0
XMNg3_1 g3_low ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMCg3h vbg3 high_gate g3_high vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ same current density as XMC0
XMNg3_2 g3_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNg3_3 g3_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNg3_4 g3_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only
XMNg3_5 g3_high high_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, high range only

* Switch the high-range slices of G1 and G2
* In the low range the slice gates are pulled to vdd, so those tails are off. In the high range they
* join the reference line through a transmission gate and copy it exactly.
XMH1p vbg1h range_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMH1n vbg1 range_buf vbg1h vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMH1t vbg1 rangeb vbg1h vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMH2p vbg2h range_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, carries only gate charge
XMH2n vbg2 range_buf vbg2h vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current
XMH2t vbg2 rangeb vbg2h vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, no DC current

.ends bias
