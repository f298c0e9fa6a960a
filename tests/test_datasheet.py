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
"""

VALUES = """row,where,value,unit,netlist
f0_low,tt,685.29,Hz,schematic
dr_low_stretch,tt,61.26,dB,schematic
offset,"tt, 3sigma of 2 samples",-9.01,mV,schematic
offset,"tt, 3sigma of 2 samples",5.49,mV,schematic
settled_low,tt vdd=1.62,1.814,mV,schematic
settled_low,tt vdd=1.98,-2.5,mV,schematic
g1_range_ratio,tt,4.9728,,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency, low range | at least 560, at most 840 | 685.29 | Hz | tt | 685.29 | 685.29 | met on the schematic |
| stretch: dynamic range of 60 dB, low range | at least 60 | 61.26 | dB | tt | 61.26 | 61.26 | met on the schematic (stretch) |
| filter-node DC minus the 0.6 V reference, mean +/- 3 sigma | at least -20, at most 20 | -9.01 | mV | tt, 3sigma of 2 samples | -9.01 | 5.49 | met on the schematic |
| model centre frequency against the transistors, low range | at least -5, at most 5 |  | % |  |  |  | not measured |
| fout's settled mean, low range | at least -20, at most 20 | -2.5 | mV | tt vdd=1.98 | -2.5 | 1.814 | met on the schematic |
| G1 transconductance, high range over low range | at least 4.85, at most 5.15 | 4.9728 |  | tt | 4.9728 | 4.9728 | met on the schematic |
"""

FIGURES = {"spec.f0_low": 685.29, "spec.dr_low_stretch": 61.26, "spec.offset": -9.01,
           "spec.settled_low": -2.5, "spec.g1_range_ratio": 4.9728}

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
                 "--pending", str(tmp_path / "pending"), "--out", str(out), "--readme", str(tmp_path / "README.md")]
    return tmp_path, arguments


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
    assert "![Layout of the core](layout.png)" in sheet

    print("checking the README")
    assert "old table" not in readme and "Text after the table." in readme
    assert "generated by `make datasheet`" in readme
    assert "| centre frequency, low band | 560 to 840 Hz | 685.3 Hz (685.3 to 685.3) | tt | extracted core |" in readme
    assert "| G1 and G2 transconductance, high band over low band | 4.85 to 5.15 | 4.973 (G1) | tt | schematic |" \
        in readme
    assert "| centre frequency, high band |  | not in the configuration |  |  |" in readme
    assert "| model centre frequency against transistors | ±5% | 1.2% | tt, low band | model records" in readme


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
