"""Datasheet generator tests"""

import copy
import json

import pytest

from bandpass import datasheet

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "f0_low"
figure = "ac_low.f0_hz"
min = 560
max = 840
unit = "Hz"
about = "centre frequency, low range"

[[spec]]
name = "dr_low_stretch"
figure = "noise_low.dr_db"
min = 60
unit = "dB"
stretch = true
about = "stretch: dynamic range of 60 dB, low range"

[[spec]]
name = "offset"
figure = "mc.offset_mv"
min = -20
max = 20
unit = "mV"
samples = 2
statistic = "3sigma"
about = "filter-node DC minus the 0.6 V reference, mean +/- 3 sigma"

[[spec]]
name = "model_low"
figure = "model.f0_err_low_pct"
min = -5
max = 5
unit = "%"
about = "model centre frequency against the transistors, low range"
"""

CHANNEL = """
include = "{limits}"

[[cell]]
name = "core"
schematic = ["cells/ota_g1.spice", "cells/core.spice"]

[[spec]]
name = "settled_low"
figure = "thd_low.fout_mean_mv"
min = -20
max = 20
unit = "mV"
at = {{vdd = [1.62, 1.98]}}
about = "fout's settled mean, low range"

[[spec]]
name = "g1_range_ratio"
figure = "ota_dc.g1_ratio"
min = 4.85
max = 5.15
about = "G1 transconductance, high range over low range"

[[spec]]
name = "supply"
figure = "supply.idd_ua"
max = 4
unit = "uA"
about = "mean supply current in the high range"

[[spec]]
name = "trim_low"
figure = "trim.error_low_pct"
min = -2
max = 2
unit = "%"
about = "trimmed low-range f0 against 700 Hz"

[[spec]]
name = "thd_low_code31"
figure = "thd_low.thd_pct"
max = 1
unit = "%"
at = {{trim = 31, vdd = 1.62}}
about = "THD at code 31"
"""

VALUES = """row,where,value,unit,netlist
f0_low,tt,685.29,Hz,schematic
dr_low_stretch,tt,61.26,dB,schematic
offset,"tt, 3sigma of 2 samples",-9.01,mV,schematic
offset,"tt, 3sigma of 2 samples",5.49,mV,schematic
settled_low,tt vdd=1.62,1.814,mV,schematic
settled_low,tt vdd=1.98,-2.5,mV,schematic
g1_range_ratio,tt,4.9728,,schematic
supply,tt,3.13,uA,schematic
trim_low,tt,0.5,%,schematic
thd_low_code31,tt trim=31 vdd=1.62,0.61,%,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency, low range | at least 560, at most 840 | 685.29 | Hz | tt | 685.29 | 685.29 | met on the schematic |
| stretch: dynamic range of 60 dB, low range | at least 60 | 61.26 | dB | tt | 61.26 | 61.26 | met on the schematic (stretch) |
| filter-node DC minus the 0.6 V reference, mean +/- 3 sigma | at least -20, at most 20 | -9.01 | mV | tt, 3sigma of 2 samples | -9.01 | 5.49 | met on the schematic |
| model centre frequency against the transistors, low range | at least -5, at most 5 |  | % |  |  |  | not measured |
| fout's settled mean, low range | at least -20, at most 20 | -2.5 | mV | tt vdd=1.98 | -2.5 | 1.814 | met on the schematic |
| G1 transconductance, high range over low range | at least 4.85, at most 5.15 | 4.9728 |  | tt | 4.9728 | 4.9728 | met on the schematic |
| mean supply current in the high range | at most 4 | 3.13 | uA | tt | 3.13 | 3.13 | met on the schematic |
| trimmed low-range f0 against 700 Hz | at least -2, at most 2 | 0.5 | % | tt | 0.5 | 0.5 | met on the schematic |
| THD at code 31 | at most 1 | 0.61 | % | tt trim=31 vdd=1.62 | 0.61 | 0.61 | met on the schematic |
"""

FIGURES = {"spec.f0_low": 685.29, "spec.dr_low_stretch": 61.26, "spec.offset": -9.01,
           "spec.settled_low": -2.5, "spec.g1_range_ratio": 4.9728, "spec.supply": 3.13, "spec.trim_low": 0.5,
           "spec.thd_low_code31": 0.61}

TRIM_LOG = """trim: band 0, step 12, code 17, 70 C, 1.98 V, f0 711.2 Hz
code_low = 17
f0_low_hz = 703.5
error_low_pct = 0.5
held_low_pct = 2.1
drift_low_pct = 1.6
code_high = 27
f0_high_hz = 3490
error_high_pct = -0.28
held_high_pct = 1.9
drift_high_pct = 2.2
"""

SUPPLY_VALUES = """row,where,value,unit,netlist
supply,tt range_v=0.0 trim=16.0,0.8802352,uA,schematic
supply,tt range_v=0.0 trim=31.0,1.079896,uA,schematic
supply,tt range_v=1.8 trim=16.0,3.189187,uA,schematic
supply,tt range_v=1.8 trim=31.0,3.883654,uA,schematic
"""

FUNC_LOG = """func: segment ending 30 ms, range at 0.00 V, 700 Hz
gain_low_db = -4.711
func: segment ending 45 ms, range at 1.80 V, 3500 Hz
gain_high_db = -4.890
func: segment ending 75 ms, range at -0.00 V, 700 Hz
gain_low_db = -4.723
switch_high_ms = 2.86
switch_low_ms = 1.43
"""


def code_log():
    """Return a trim_steps run.log with f0 = 600 + 6 k Hz in the low band and 3000 + 30 k Hz in the high band."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for band, base, step in (("low", 600, 6), ("high", 3000, 30)):
        for code in range(32):
            lines += ["flow                =  1.341806e+03", f"f0_{band}_code_{code} = {base + step * code}"]
        lines += [f"ratio_{band}_k0 = 0.72", f"step_{band}_max_pct = 2.4"]
    return "\n".join(lines) + "\n"

PENDING = """channel:spec:model_low    the model bench is not built yet
datasheet                 a check of the generator's own
"""

README = f"""# channel

## Results

{datasheet.README_BEGIN}
old table
{datasheet.README_END}

Text after the table.

## Ports

| port | direction | level | note |
|---|---|---|---|
| in | input | any DC, AC coupled | about 15 pF load |

## Macro

The channel is one macro.

| pin | side | metal | direction | level |
|---|---|---|---|---|
| in | left | met1 | input | AC coupled |
"""

RECORD = {
    "corner": "tt", "range": "low", "blocks": "build/model/tt/blocks.json", "view": "model",
    "f0_model_hz": 693.5, "f0_transistor_hz": 685.3, "f0_err_pct": 1.2, "q_model": 0.47,
    "thd_at_amp": {"out_vpp": 0.6, "thd_pct": 0.3, "drive_vpk": 0.5},
    "response": {"freq_hz": [100, 700, 5000], "model_db": [-20, -3.5, -20], "transistor_db": [-20, -3.6, -20]},
    "thd": {"out_vpp": [0.2, 0.4, 0.8], "thd_pct": [0.1, 0.2, 0.4],
            "transistor_out_vpp": 0.602, "transistor_thd_pct": 0.48},
    "noise": {"freq_hz": [100, 1000], "model_v2_per_hz": [1e-12, 2e-12], "transistor_v2_per_hz": [1e-12, 2e-12],
              "model_uvrms": 181.3, "transistor_uvrms": 185.0},
    "dynamic_range": {"amp_1pct_vpp": 1.19, "noise_uvrms": 181.3, "dr_db": 67.3,
                      "out_vpp": [0.2, 0.6], "snr_db": [50, 60], "sndr_db": [50, 59]},
    "sweep": {"out_vpp_at_f0": 0.6, "drive_vpk": 0.45, "freq_hz": [500, 700], "up_vpp": [0.5, 0.6],
              "down_vpp": [0.5, 0.6], "max_gap_db": 0.004, "df_freq_hz": [500, 700],
              "df_branches_vpp": [[0.5], [0.6]], "jump_predicted": False},
}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run_folder(root, bench, name, deck_block):
    write(root / "spec" / bench / name / "cells.spice", f"* The cells of bench {bench}\n"
          f"{datasheet.EXTRACTED_MARK}\n.subckt core in fout\n.ends\n")
    write(root / "spec" / bench / name / "run.sp", f"* run at tt\n.subckt {deck_block} a b\n.ends\n")


@pytest.fixture
def project(tmp_path):
    """Write a one-corner channel run, a core run, the pending list, two model records and a README."""
    print(f"writing the fixture in {tmp_path}")
    limits = tmp_path / "limits.toml"
    write(limits, LIMITS)
    write(tmp_path / "channel.toml", CHANNEL.format(limits=limits))

    run = tmp_path / "run"
    write(run / "spec" / "values.csv", VALUES)
    write(run / "spec" / "table.md", TABLE)
    items = [{"name": name[5:], "status": "pass", "text": f"{value} at tt"} for name, value in FIGURES.items()
             if name != "spec.dr_low_stretch"]
    items.append({"name": "model_low", "status": "fail", "text": "there is no [[bench]] named model yet",
                  "pending": "the model bench is not built yet"})
    faults = [{"name": "g3_output_on_va", "status": "pass", "text": "caught by spec:f0_low"}]
    write(run / "report.json", json.dumps({"name": "channel", "verdict": "OPEN", "not_run": [],
                                           "figures": FIGURES, "checks": {"spec": {"items": items},
                                                                          "faults": {"items": faults}}}))
    run_folder(run, "ac_low", "tt", "channel")
    run_folder(run, "noise_low", "tt", "channel")
    run_folder(run, "mc", "tt_sample_1", "channel")
    run_folder(run, "mc", "tt_sample_2", "channel")
    run_folder(run, "thd_low", "tt_vdd_1.62", "channel")
    run_folder(run, "thd_low", "tt_vdd_1.98", "channel")
    run_folder(run, "ota_dc", "tt", "ota_g1")
    run_folder(run, "supply", "tt", "channel")
    run_folder(run, "trim", "tt", "channel")
    write(run / "spec" / "trim" / "tt" / "run.log", TRIM_LOG)
    run_folder(run, "thd_low", "tt_trim_31_vdd_1.62", "channel")

    core = tmp_path / "core"
    write(tmp_path / "core.toml", LIMITS.split("[[spec]]")[0] +
          '[[spec]]\nname = "area"\nfigure = "core.area_um2"\nmax = 680000\nunit = "um2"\n')
    write(core / "report.json", json.dumps({
        "name": "core", "verdict": "PASS", "figures": {"spec.area": 669158.3},
        "checks": {"spec": {"items": [{"name": "area", "status": "pass", "text": "669158.3 um2"}]},
                   "drc": {"items": [{"name": "core", "status": "pass", "text": "no violation"}]},
                   "lvs": {"items": [{"name": "core", "status": "pass", "text": "103 devices match"}]}}}))

    model = tmp_path / "model"
    for band, f0 in (("low", 685.3), ("high", 3361.3)):
        record = copy.deepcopy(RECORD)
        record.update({"range": band, "f0_transistor_hz": f0, "f0_model_hz": f0 * 1.012})
        write(model / "tt" / f"{band}.json", json.dumps(record))

    out = tmp_path / "doc" / "datasheet.md"
    for name in datasheet.PLOTS:
        write(out.parent / name, "")
    write(tmp_path / "pending", PENDING)
    write(tmp_path / "README.md", README)
    arguments = ["--run", str(run), "--config", str(tmp_path / "channel.toml"), "--core", str(core),
                 "--core-config", str(tmp_path / "core.toml"), "--model", str(model),
                 "--pending", str(tmp_path / "pending"), "--out", str(out), "--readme", str(tmp_path / "README.md"),
                 "--trim", str(tmp_path / "trim")]
    return tmp_path, arguments


def write_trim_records(root):
    """Write a code sweep, a supply record and a func record at tt under root/trim."""
    print(f"writing the trim records in {root / 'trim'}")
    codes = root / "trim" / "codes_tt"
    run_folder(codes, "trim_steps", "tt_every_1.0", "channel")
    write(codes / "spec" / "trim_steps" / "tt_every_1.0" / "run.log", code_log())

    supply = root / "trim" / "supply"
    write(supply / "spec" / "values.csv", SUPPLY_VALUES)
    for name in ("tt_range_v_0.0_trim_16.0", "tt_range_v_0.0_trim_31.0", "tt_range_v_1.8_trim_16.0",
                 "tt_range_v_1.8_trim_31.0"):
        run_folder(supply, "supply", name, "channel")

    func = root / "trim" / "func_tt"
    run_folder(func, "func", "tt_trim_high_0.0_trim_low_31.0", "channel")
    write(func / "spec" / "func" / "tt_trim_high_0.0_trim_low_31.0" / "post.log", FUNC_LOG)


def test_datasheet_from_run(project):
    root, arguments = project
    assert datasheet.main(arguments) == 0
    sheet = (root / "doc" / "datasheet.md").read_text()
    readme = (root / "README.md").read_text()

    print("checking the datasheet")
    assert "generated by `make datasheet`" in sheet
    assert ("| `f0_low` centre frequency, low range | 560 to 840 Hz | 685.3 Hz | met | extracted core, ac_low |"
            in sheet)
    assert "| 4.973 | met | schematic, ota_dc |" in sheet
    assert "| `settled_low` fout's settled mean, low range | ±20 mV | 1.98 V | -2.5 mV | met | extracted core, thd_low |" \
        in sheet
    assert "mean ± 3 sigma spans -9.01 to 5.49 mV | met | extracted core, mc |" in sheet
    assert "| met (stretch) | extracted core, noise_low |" in sheet
    assert "| low | tt | 693.5 Hz | 685.3 Hz | 1.2% | ±5% | 0.47 |" in sheet
    assert "| low | tt | 0.3% at 0.6 Vpp | 0.48% at 0.602 Vpp (record) | 181.3 uVrms | 185 uVrms |" in sheet
    assert "| `datasheet` | a check of the generator's own |" in sheet
    assert "Row `model_low` was not measured in this run (there is no [[bench]] named model yet)" in sheet
    assert "| core area, bounding box | at most 680,000 um² | 669,158 um² | pass | layout |" in sheet
    assert "![Layout of the macro](layout.png)" in sheet
    assert "| `thd_low_code31` THD at code 31 | at most 1% | code 31, 1.62 V | 0.61% | met | extracted core, thd_low |" \
        in sheet

    print("checking the trim section without records")
    assert "| low | tt | 17 | 703.5 Hz | 0.5% | 2.1% | 1.6% | extracted core, trim |" in sheet
    assert "| high | tt | not in the configuration |" in sheet
    assert "The centre frequency at every code is not recorded at any corner. Run `make trim-records`" in sheet
    assert "The supply current against code is not recorded. Run `make trim-records`" in sheet
    assert "The func record at tt is not recorded." in sheet
    assert "| tt |  |  | not recorded | not recorded |" in sheet
    assert "The code sweeps are not recorded, so the plot is empty" in sheet

    print("checking the README")
    assert "old table" not in readme and "Text after the table." in readme
    assert "generated by `make datasheet`" in readme
    assert "| centre frequency, low band | 560 to 840 Hz | 685.3 Hz (685.3 to 685.3) | tt | extracted core |" in readme
    assert "| G1 and G2 transconductance, high band over low band | 4.85 to 5.15 | 4.973 (G1) | tt | schematic |" \
        in readme
    assert "| centre frequency, high band |  | not in the configuration |  |  |" in readme
    assert "| model centre frequency against transistors | ±5% | 1.2% | tt, low band | model records" in readme
    assert "| trimmed centre frequency, low band, against 700 Hz at 27 C and 1.8 V | ±2% | 0.5% | tt | extracted core |" \
        in readme


def test_trim_records(project):
    root, arguments = project
    write_trim_records(root)
    assert datasheet.main(arguments) == 0
    sheet = (root / "doc" / "datasheet.md").read_text()

    print("checking f0 against code")
    assert "| code | low, tt | high, tt |" in sheet
    assert "| 0 | 600 | 3000 |" in sheet
    assert "| 17 | 702 | 3510 |" in sheet
    assert "| 31 | 786 | 3930 |" in sheet
    assert "tt_every_1.0/run.log (" in sheet and "extracted core)" in sheet

    print("checking the supply against code and the range switching")
    assert "| 16 | 0.88 uA | 3.19 uA |" in sheet
    assert "| 31 | 1.08 uA | 3.88 uA |" in sheet
    assert "| tt | 31 | 0 | 2.86 ms | 1.43 ms | -4.89 dB | -4.711, -4.723 dB | extracted core, func |" in sheet
    assert "Centre frequency against the trim code in both bands at tt, extracted core" in sheet
    assert "not recorded" not in sheet.split("## Trimming the channel")[1].split("## Model")[0]


@pytest.mark.parametrize("damage", ["garbled code", "missing code", "twice", "supply where", "func figure",
                                    "trim log"])
def test_bad_trim_record_fails(project, damage, capsys):
    root, arguments = project
    write_trim_records(root)
    log = root / "trim" / "codes_tt" / "spec" / "trim_steps" / "tt_every_1.0" / "run.log"
    if damage == "garbled code":
        log.write_text(code_log().replace("f0_low_code_17 = 702", "f0_low_code_17 = 7.0x2e+02"))
        expected = f"{log} line"
    elif damage == "missing code":
        log.write_text(code_log().replace("f0_high_code_5 = 3150\n", ""))
        expected = "has no high-band f0 at code 5"
    elif damage == "twice":
        log.write_text(code_log() + "f0_low_code_3 = 618\n")
        expected = "prints f0_low_code_3 2 times"
    elif damage == "supply where":
        (root / "trim" / "supply" / "spec" / "values.csv").write_text(SUPPLY_VALUES.replace("range_v=1.8 trim=31.0",
                                                                                             "range_v=1.8"))
        expected = "names no trim code and range level"
    elif damage == "func figure":
        post = root / "trim" / "func_tt" / "spec" / "func" / "tt_trim_high_0.0_trim_low_31.0" / "post.log"
        post.write_text(FUNC_LOG.replace("switch_low_ms = 1.43\n", ""))
        expected = f"{post} prints no switch_low_ms"
    else:
        trim_log = root / "run" / "spec" / "trim" / "tt" / "run.log"
        trim_log.write_text(TRIM_LOG.replace("error_low_pct = 0.5", "error_low_pct = 0.7"))
        expected = "error_low_pct is 0.7, but row trim_low has 0.5"

    print(f"running the generator with {damage}")
    assert datasheet.main(arguments) == 1
    assert expected in capsys.readouterr().err
    assert not (root / "doc" / "datasheet.md").exists()


@pytest.mark.parametrize("at, words", [
    ("vdd=1.62", "1.62 V"),
    ("trim=0 vdd=1.62", "code 0, 1.62 V"),
    ("range_v=0.0 trim=31.0", "low band, code 31"),
    ("range_v=1.8", "high band"),
    ("trim_high=0.0 trim_low=31.0", "low-band code 31, high-band code 0"),
    ("cload=4p", "cload=4p"),
])
def test_condition_words(at, words):
    assert datasheet.supply_text(at) == words


def test_condition_left_out_at_a_corner():
    row = datasheet.Row(name="thd_low_code31", figure="thd_low.thd_pct", bench="thd_low", minimum=None, maximum=1,
                        unit="%", about="", corners=["slow_cold"], reason="", at={"trim": 31, "vdd": 1.62},
                        samples=0, statistic="", stretch=False)
    value = datasheet.Value(row=row.name, where="slow_cold trim=31 vdd=1.62", corner="slow_cold",
                            at="trim=31 vdd=1.62", sample=None, statistic="", count=0, value=0.61, unit="%", line=2)
    result = datasheet.Result(row=row, values=[value], worst=0.61, status="met", text="", pending="",
                              views={2: datasheet.SCHEMATIC})
    assert datasheet.configured_points(row) == ["trim=31 vdd=1.62"]
    corners = ["tt", "slow_cold", "fast_hot"]
    line = datasheet.row_line(result, corners, "trim=31 vdd=1.62")
    text = datasheet.render([datasheet.Table("lines", datasheet.CONDITION_COLUMNS)],
                            {"lines": [line], "axes": {"corner": corners}})
    print(text)
    assert "| code 31, 1.62 V | not run | 0.61% | not run | met | schematic, thd_low |" in text


@pytest.mark.parametrize("damage", ["missing model", "garbled value", "short line", "header", "no transistor THD"])
def test_bad_input_fails(project, damage, capsys):
    root, arguments = project
    values = root / "run" / "spec" / "values.csv"
    if damage == "missing model":
        (root / "model" / "tt" / "high.json").unlink()
        expected = "high.json is missing"
    elif damage == "garbled value":
        values.write_text(VALUES.replace("685.29", "68x.29"))
        expected = "value '68x.29' is not a number"
    elif damage == "short line":
        values.write_text(VALUES.replace("g1_range_ratio,tt,4.9728,,schematic", "g1_range_ratio,tt"))
        expected = "2 fields, not 5"
    elif damage == "header":
        values.write_text(VALUES.replace("row,where", "row;where"))
        expected = "the header is not"
    else:
        # The fixture run has no thd_low row to stand in for the record's missing point
        record = root / "model" / "tt" / "low.json"
        data = json.loads(record.read_text())
        data["thd"].update({"transistor_out_vpp": None, "transistor_thd_pct": None})
        record.write_text(json.dumps(data))
        expected = "no transistor THD for tt low"

    print(f"running the generator with {damage}")
    assert datasheet.main(arguments) == 1
    assert expected in capsys.readouterr().err
    assert not (root / "doc" / "datasheet.md").exists()
    assert "old table" in (root / "README.md").read_text()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_group_in_both_orders(order):
    row = datasheet.Row(name="g1", figure="ota_dc.g1_ratio", bench="ota_dc", minimum=4.85, maximum=5.15, unit="",
                        about="", corners=["tt"], reason="", at={}, samples=0, statistic="", stretch=False)
    near = datasheet.Result(row=row, values=[], worst=5.12, status="met", text="", pending="")
    far = datasheet.Result(row=row, values=[], worst=4.95, status="met", text="", pending="")
    assert datasheet.worst_of([near, far][::order]) is near


MISMATCH_ROWS = "".join(f"""
[[spec]]
name = "{name}"
figure = "trim.{figure}"
min = -{limit}
max = {limit}
unit = "%"
samples = 2
corners = ["tt"]
reason = "sampled at typical in CI"
""" for name, figure, limit in (("trim_low_mismatch", "error_low_pct", 2), ("trim_high_mismatch", "error_high_pct", 2),
                                 ("trim_held_low_mismatch", "held_low_pct", 4),
                                 ("trim_held_high_mismatch", "held_high_pct", 4)))


def test_mismatch_record(tmp_path):
    config = tmp_path / "channel.toml"
    write(config, LIMITS.split("[[spec]]")[0] + '[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.62\n'
          'temp = 0\n' + MISMATCH_ROWS)
    loaded = datasheet.load_config(config)
    rows = datasheet.config_rows(loaded, config)
    channel = {"rows": rows, "corners": loaded["corner"], "blocks": {"core"}}

    print("writing a mismatch record of two samples at slow_cold")
    record = tmp_path / "trim" / "mismatch_slow_cold"
    lines = ["row,where,value,unit,netlist"]
    for sample, figures in ((1, (0.4, -0.9, 2.5, 1.8)), (2, (-1.1, 0.3, 3.1, -2.2))):
        run_folder(record, "trim", f"slow_cold_sample_{sample}", "channel")
        lines += [f"{row.name},slow_cold sample {sample},{value},%,schematic" for row, value in zip(rows, figures)]
    write(record / "spec" / "values.csv", "\n".join(lines) + "\n")

    found = datasheet.mismatch_record(record, "slow_cold", channel)
    assert found["views"] == {datasheet.EXTRACTED}
    results = {row.name: datasheet.Result(row=row, values=[], worst=None, status="not measured", text="", pending="")
               for row in rows}
    spread, missing = datasheet.mismatch_lines({"slow_cold": found}, results, ["slow_cold", "fast_hot"])
    text = datasheet.render([datasheet.TRIM_MISMATCH._replace(text=None)], {"trim_mismatch": spread})
    print(text)
    assert "| slow_cold | low | 2 | -1.1 to 0.4% | 2.5 to 3.1% |" in text
    assert "| slow_cold | high | 2 | -0.9 to 0.3% | -2.2 to 1.8% |" in text
    assert "| fast_hot | low |  | not recorded | not recorded |" in text
    assert missing == ["fast_hot"]

    print("dropping one row's second sample")
    write(record / "spec" / "values.csv", "\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="do not hold the same samples"):
        datasheet.mismatch_record(record, "slow_cold", channel)
    assert datasheet.mismatch_record(tmp_path / "trim" / "mismatch_fast_hot", "fast_hot", channel) is None


def test_macro_section_is_copied_and_required(project, capsys):
    root, arguments = project
    assert datasheet.main(arguments) == 0
    sheet = (root / "doc" / "datasheet.md").read_text()
    assert "## Macro\n\nThe channel is one macro.\n\n| pin | side | metal | direction | level |" in sheet
    readme = root / "README.md"
    readme.write_text(readme.read_text().split("## Macro")[0])
    assert datasheet.main(arguments) == 1
    assert "no pin table under '## Macro'" in capsys.readouterr().err


def test_section_from_rows(project, monkeypatch, capsys):
    root, arguments = project
    write_trim_records(root)
    rows = [datasheet.Figure("supply current, high band", "supply", digits=3),
            datasheet.Figure("`{name}` at {condition}", "settled_low", at=datasheet.EVERY_POINT),
            datasheet.Figure("supply current, {condition}", "supply", run="{trim_folder}/supply",
                             at="range_v=1.8 trim=31.0")]
    section = ["## Rows from a record", "The rows below are read from the sign-off run and the supply record.",
               datasheet.Table(rows, datasheet.ROW_COLUMNS)]
    monkeypatch.setattr(datasheet, "SECTIONS", datasheet.SECTIONS + [section])

    print("adding a section of rows from the sign-off run and from a record")
    assert datasheet.main(arguments) == 0
    tuning = (root / "doc" / "datasheet.md").read_text().split("## Rows from a record")[1]
    assert "| row | limit | tt | status | view, bench |" in tuning
    assert "| supply current, high band | at most 4 uA | 3.13 uA | met | extracted core, supply |" in tuning
    assert "| `settled_low` at 1.62 V | ±20 mV | 1.814 mV | met | extracted core, thd_low |" in tuning
    assert "| `settled_low` at 1.98 V | ±20 mV | -2.5 mV | met | extracted core, thd_low |" in tuning
    assert "| supply current, high band, code 31 | at most 4 uA | 3.884 uA |  | extracted core, supply |" in tuning

    print("naming a row that the configuration lacks")
    rows.append(datasheet.Figure("power-up time, low band", "powerup_low"))
    assert datasheet.main(arguments) == 1
    assert "row powerup_low of the channel run, which is not in the configuration" in capsys.readouterr().err

    print("naming a run that was not recorded")
    rows[-1] = datasheet.Figure("f0 against the master current", "f0_low", run="{trim_folder}/tune")
    assert datasheet.main(arguments) == 1
    assert "cannot read values" in capsys.readouterr().err
