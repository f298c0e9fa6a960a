# weightcap-bandpass

weightcap-bandpass is a second-order audio bandpass channel for the analog front end of a hearing aid or cochlear implant, on SKY130. A capacitive divider of ratio 12 sits at the input of each subthreshold transconductor, so OTAs with a linear range of about 150 mV carry a 0.6 Vpp output. The channel has two bands, 700 Hz and 3.5 kHz, selected by a static `range` pin, and draws 2.9 uA in the high band.

```
in ──C1──┬── va ──────────── G2(+)      G2 out ──┬── fout ── buffer ── out
         ├── 11·C1 ── vss    G2(−) ── vb          ├── C3 ── vss
         └── pseudo-R ── vref      vb ──┬── C2 ───┘
                                        ├── 11·C2 ── vss
G1: (+) vref, (−) va, out va            └── pseudo-R ── vref
G3: (+) fout, (−) vref, out vb
bias: ibias, range → tail gates of G1, G2 (two slices each), G3 and the buffer
```

G1 sets the lower pole and G2 the upper one. G1's vp side is eight times weaker than its vn side, so G1 holds va about 0.11 V above vref, and vb follows through G3's loop. That keeps G2's output-side pair device saturated at the 0.9 V peak of fout down to 1.62 V. G3 holds fout at the 0.6 V reference through vb, and a PMOS source follower lifts the output by 0.2 to 0.5 V, depending on the corner, to drive the next channel. In the high band G1 and G2 switch in a second slice four times the first, at the same current density, so their transconductance scales by five.

The core (the three OTAs and both capacitor arrays) is drawn, and every channel bench simulates its extraction joined to the schematic buffer and bias bank. doc/layout.rst describes the layout, and doc/layout.png shows it.

## Results

The figures below are from `signoff run signoff/channel.toml` and `signoff run signoff/core.toml` of 2026-12-21, at the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, MIM and resistors high) and fast_hot (ff, 1.98 V, 70 C, MIM and resistors low). "Extracted" means the drawn core's capacitance extraction with the schematic buffer and bank. "Schematic" means a bench that builds blocks from their subcircuits. The table gives the worst value over the corners, and over the supply ends where the row says so.

| row | limit | worst | where | source |
|---|---|---|---|---|
| centre frequency, low band | 560 to 840 Hz | 822.7 Hz (582.3 to 822.7) | fast_hot | extracted |
| centre frequency, high band | 2800 to 4200 Hz | 2855 Hz (2855 to 4034) | slow_cold | extracted |
| THD at 0.6 Vpp, low band, settled | at most 1% | 0.55% | slow_cold | extracted |
| THD at 0.6 Vpp, high band, settled | at most 1% | 0.42% | tt | extracted |
| THD at 0.6 Vpp at 1.62 and 1.98 V, low band | at most 1% | 0.58% | slow_cold, 1.98 V | extracted |
| THD at 0.6 Vpp at 1.62 and 1.98 V, high band | at most 1% | 0.53% | slow_cold, 1.98 V | extracted |
| fout's settled mean under 0.6 Vpp, low band, both supplies | ±20 mV | 2.96 mV | fast_hot, 1.62 V | extracted |
| fout's settled mean under 0.6 Vpp, high band, both supplies | ±20 mV | -3.73 mV | slow_cold, 1.98 V | extracted |
| output noise, 100 Hz to 10 kHz, low band | at most 280 uVrms | 205.3 uVrms | fast_hot | extracted |
| output noise, 100 Hz to 10 kHz, high band | at most 280 uVrms | 205.7 uVrms | fast_hot | extracted |
| dynamic range, low band | at least 57 dB (stretch 60 dB) | 60.29 dB | fast_hot | extracted |
| dynamic range, high band | at least 57 dB (stretch 60 dB) | 60.27 dB | fast_hot | extracted |
| filter-node DC at rest, mean ± 3 sigma of 30 samples | ±20 mV | -9.0 mV | tt | extracted |
| the same at slow_cold and fast_hot | ±20 mV | -9.4 mV | slow_cold | extracted |
| fout's settled mean under 0.6 Vpp, mean ± 3 sigma of 20 samples | ±20 mV | 13.7 mV low band, -14.4 mV high band | tt | extracted |
| THD at 0.6 Vpp, every one of 20 mismatch samples | at most 1% | 0.56% low band, 0.47% high band | tt | extracted |
| centre frequency, every one of 30 mismatch samples | the windows above | 657.9 to 707.2 Hz, 3265 to 3445 Hz | tt | extracted |
| band ratio, mean ± 3 sigma of 30 samples | 4.7 to 5.3 | 4.77 to 5.05 | tt | extracted |
| supply current, high band | at most 4 uA | 2.91 uA | tt | extracted |
| transient gain at 700 Hz, low band | -6 to 0 dB | -4.72 dB | fast_hot | extracted |
| transient gain at 3.5 kHz, high band | -6 to 0 dB | -4.71 dB | slow_cold | extracted |
| phase margin of the G1, G2 and G3 loops | at least 45 deg | 84.5 deg | fast_hot | extracted |
| up and down stepped sweeps at 0.6 Vpp (stretch) | at most 1 dB | 0.001 dB | tt | extracted |
| G2 and buffer headroom at the swing ends, both supplies | at least 0 mV | 122.9 mV (buffer tail) | slow_cold, 1.62 V | schematic |
| G1 and G2 transconductance, high band over low band | 4.85 to 5.15 | 4.969 (G1) | fast_hot | schematic |
| pseudo-resistor conductance over G3's | at most 5% | 1.06% | fast_hot | schematic |
| core area | at most 680,000 um² | 669,160 um² | | layout |
| model centre frequency against transistors | ±5% | not measured | | model not built |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules, and LVS matches 103 devices and 17 ports. Its extracted wiring capacitance is 323 fF on fout (plus 63 fF on G2's output, which the channel joins to it), 972 fF on va and 857 fF on vb (`make layout`).

The model rows and the items in `signoff/pending` are still open, so the channel is not signed off.

## Using the channel

RANGE is static. After RANGE goes from low to high, the gain at 3.5 kHz is within 0.5 dB of its final value after 5.7 ms (7.1 ms at slow_cold), because slice B's tail gate lines must charge. From high to low it settles within 1.4 ms. These figures come from the `func` bench on the extracted core in the sign-off run.

After the supply comes up, fout enters and stays within 20 mV of vref after 0.58 s at slow_cold in the low band, while G3 recharges vb through its tail (doc/recorded_runs.rst). A system that switches the channel on must allow that long before the filter output is valid.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Python 3 with venv, and `signoff`, the project's sign-off command, with the KLayout, Magic and netgen installations that it drives for the layout checks. Only a run that ends in SIGNOFF PASS is signed off. The Makefile builds a Python environment in `.venv` on first use.

```
make typ RANGE=low      # gain, centre frequency, THD at 0.6 Vpp and supply power at tt
make layout             # draw the core, DRC, LVS, extraction, wiring of the sensitive nets
make check              # unit tests, then signoff run on signoff/core.toml and signoff/channel.toml
```

| target | what it does |
|---|---|
| `make typ RANGE=low\|high` | ac, thd and supply benches at tt |
| `make noise RANGE=low\|high` | integrated output noise from .noise, with the largest device contributions |
| `make mc` | filter-node offset over the fixed-seed mismatch set |
| `make gds` | draws the core into build/gds/core.gds |
| `make extracted` | extracts the core and merges its parallel fingers into build/extracted/core_reduced.spice, which the channel benches simulate |
| `make layout` | signs off the drawn core and prints DRC, LVS and wiring capacitance |
| `make crossings` | every channel bench at the crossings that the sign-off corners leave out (runs/crossings.toml), recorded in doc/recorded_runs.rst |
| `make test` | the unit tests of the measurement package and the layout scripts |
| `make check` | what CI runs (`.ci/run` calls it) |
| `make model`, `make datasheet` | not built yet, listed in `signoff/pending` |

## Ports

| port | direction | level | note |
|---|---|---|---|
| in | input | any DC, AC coupled | about 15 pF load |
| out | output | fout + 0.2 to 0.5 V | drives the next channel's `in` |
| vref | input | 0.6 V | gates and pseudo-resistors only |
| ibias | input | PTAT, 20 nA at 27 C | sunk by an NMOS diode in the bank |
| range | input | CMOS level | 0 selects 700 Hz, 1 selects 3.5 kHz; static |
| vdd, vss | supply | 1.62 to 1.98 V | |

The drawn core adds va and vb as ports, and each OTA output (g1out, g2out, g3out) has its own port that the channel joins to va, fout and vb. A loop bench opens a loop between the two.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the klayout scripts that draw the core, the finger merge, the wiring report and the plot |
| benches/ | plain ngspice decks, one a bench, and their post scripts in benches/post/ |
| python/bandpass/ | raw-file reader and measurements |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/ | the crossing configuration, outside the sign-off |
| doc/ | design review table, layout, recorded runs and notes on design failures |

The reference documents are cited by title: C. D. Salthouse, "Analog Adaptive Nonlinear Filtering and Spectral Analysis for Low-Power Audio Applications" (PhD thesis, MIT, 2006), chapter 2 for the capacitive attenuation filter, chapter 1, section 2A, for the degeneration techniques, and chapter 4, section 2A, for the degenerated transconductor.
