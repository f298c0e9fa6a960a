# weightcap-bandpass

weightcap-bandpass is a second-order audio bandpass channel for the analog front end of a hearing aid or cochlear implant, on SKY130. A capacitive divider of ratio 12 sits at the input of each subthreshold transconductor, so OTAs with a linear range of about 150 mV carry a 0.6 Vpp output. The channel has two bands, 700 Hz and 3.5 kHz, selected by a static `range` pin, and draws about 2.9 uA in the high band.

```
in ──C1──┬── va ──────────── G2(+)      G2 out ──┬── fout ── buffer ── out
         ├── 11·C1 ── vss    G2(−) ── vb          ├── C3 ── vss
         └── pseudo-R ── vref      vb ──┬── C2 ───┘
                                        ├── 11·C2 ── vss
G1: (+) vref, (−) va, out va            └── pseudo-R ── vref
G3: (+) fout, (−) vref, out vb
bias: ibias, range → tail gates of G1, G2 (two slices each), G3 and the buffer
```

G1 sets the lower pole and G2 the upper one. G3 holds fout at the 0.6 V reference through vb, and a PMOS source follower lifts the output by 0.2 to 0.5 V, depending on the corner, to drive the next channel. In the high band G1 and G2 switch in a second slice four times the first, at the same current density, so their transconductance scales by exactly five.

## Results

Every figure below is from `signoff run signoff/channel.toml` on 2026-12-21, on schematic transistors with estimated wire loads (no layout is extracted yet), at the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, cap high) and fast_hot (ff, 1.98 V, 70 C, cap low). The table gives the worst corner.

| row | limit | worst | where | source |
|---|---|---|---|---|
| centre frequency, low band | 560 to 840 Hz | 825.1 Hz (579.8 to 825.1) | fast_hot | schematic |
| centre frequency, high band | 2800 to 4200 Hz | 2846 Hz (2846 to 4046) | slow_cold | schematic |
| THD at 0.6 Vpp, low band | at most 1% | 0.68% | fast_hot | schematic |
| THD at 0.6 Vpp, high band | at most 1% | 0.56% | fast_hot | schematic |
| output noise, 100 Hz to 10 kHz, low band | at most 280 uVrms | 197.8 uVrms | fast_hot | schematic |
| output noise, 100 Hz to 10 kHz, high band | at most 280 uVrms | 199.7 uVrms | fast_hot | schematic |
| dynamic range, low band | at least 57 dB (stretch 60 dB) | 60.61 dB | fast_hot | schematic |
| dynamic range, high band | at least 57 dB (stretch 60 dB) | 60.53 dB | fast_hot | schematic |
| filter-node DC, mean ± 3 sigma of 30 samples | ±20 mV | 12.9 mV | tt | schematic |
| supply current, high band | at most 4 uA | 2.92 uA | tt | schematic |
| transient gain at 700 Hz, low band | -6 to 0 dB | -4.63 dB | fast_hot | schematic |
| transient gain at 3.5 kHz, high band | -6 to 0 dB | -4.62 dB | slow_cold | schematic |
| phase margin of the G1, G2 and G3 loops | at least 45 deg | 88.7 deg | fast_hot | schematic |
| up and down stepped sweeps at 0.6 Vpp (stretch) | at most 1 dB | 0.009 dB | tt | schematic |
| model centre frequency against transistors | ±5% | not measured | | model not built |

The model rows and the items in `signoff/pending` are still open, so the channel is not signed off.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Python 3 with venv, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. The Makefile builds a Python environment in `.venv` on first use.

```
make typ RANGE=low      # gain, centre frequency, THD at 0.6 Vpp and supply power at tt
make check              # unit tests, then signoff run on signoff/channel.toml
```

| target | what it does |
|---|---|
| `make typ RANGE=low\|high` | ac, thd and supply benches at tt |
| `make noise RANGE=low\|high` | integrated output noise from .noise, with the largest device contributions |
| `make mc` | filter-node offset over the fixed-seed mismatch set |
| `make test` | the measurement package's unit tests |
| `make check` | what CI runs (`.ci/run` calls it) |
| `make model`, `make layout`, `make datasheet` | not built yet, listed in `signoff/pending` |

## Ports

| port | direction | level | note |
|---|---|---|---|
| in | input | any DC, AC coupled | about 15 pF load |
| out | output | fout + 0.2 to 0.5 V | drives the next channel's `in` |
| vref | input | 0.6 V | gates and pseudo-resistors only |
| ibias | input | PTAT, 20 nA at 27 C | sunk by an NMOS diode in the bank |
| range | input | CMOS level | 0 selects 700 Hz, 1 selects 3.5 kHz; static |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | plain ngspice decks, one a bench, and their post scripts in benches/post/ |
| python/bandpass/ | raw-file reader and measurements |
| tests/ | unit tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |

The reference documents are cited by title: C. D. Salthouse, "Analog Adaptive Nonlinear Filtering and Spectral Analysis for Low-Power Audio Applications" (PhD thesis, MIT, 2006), chapter 2 for the capacitive attenuation filter and chapter 4, section 2A, for the degenerated transconductor.
