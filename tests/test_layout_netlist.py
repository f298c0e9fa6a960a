"""Extracted-netlist scripts"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "fingers.spice"


def run(script, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / script), *map(str, arguments)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_reduce_merges_parallel_fingers(tmp_path):
    target = tmp_path / "reduced.spice"
    assert run("reduce.py", CASE, target).returncode == 0
    devices = [line.split() for line in target.read_text().splitlines() if line.startswith("XR")]
    mims = [line for line in target.read_text().splitlines() if "cap_mim" in line]
    print(f"{len(devices)} instances, {len(mims)} MIM units")

    # three mirrored fingers between vdd and ta, one to va, one nfet; the dummy MIM is gone
    assert len(devices) == 3
    assert len(mims) == 1
    tails = [fields for fields in devices if "m=3" in fields]
    assert len(tails) == 1 and "mult=3" in tails[0]
    assert sorted(tails[0][1:4:2]) == ["ta", "vdd"]
    assert sum(1 for fields in devices if not any(field.startswith("m=") for field in fields)) == 2
    assert "Cw0 fout vb 5.5e-14" in target.read_text()


def test_reduce_averages_areas_in_source_order(tmp_path):
    target = tmp_path / "reduced.spice"
    run("reduce.py", CASE, target)
    tail = next(line.split() for line in target.read_text().splitlines() if "m=3" in line)
    values = dict(field.split("=") for field in tail if "=" in field)
    drain = tail[1]
    print(f"merged tail drain {drain}: {values}")

    # ta carries the 1.2 um2 edge junction of two fingers, vdd only inner ones
    areas = {tail[1]: float(values["ad"]), tail[3]: float(values["as"])}
    assert areas["ta"] == pytest.approx((1.2 + 1.2 + 0.62) / 3, rel=1e-3)
    assert areas["vdd"] == pytest.approx(0.62, rel=1e-3)


def test_reduce_rejects_a_garbled_device(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=4 l=20\nX3", "w=4\nX3"))
    assert run("reduce.py", garbled, tmp_path / "out.spice").returncode != 0
    assert run("reduce.py", tmp_path / "missing.spice", tmp_path / "out.spice").returncode != 0


def test_wiring_sums_each_net():
    result = run("wiring.py", CASE)
    assert result.returncode == 0
    totals = {line.split()[1]: float(line.split()[2]) for line in result.stdout.splitlines()
              if line.startswith("wiring: ") and line.endswith(" fF")}
    assert totals["fout"] == pytest.approx(67.0)
    assert totals["vb"] == pytest.approx(57.0)
    assert totals["va"] == pytest.approx(1.5)
    assert totals["g3out"] == pytest.approx(3.0)


def test_wiring_rejects_a_missing_net_or_file(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("g3out", "g3x"))
    assert run("wiring.py", broken).returncode != 0
    assert run("wiring.py", tmp_path / "missing.spice").returncode != 0


MACRO = Path(__file__).parent / "cases" / "macro"


def macro_arguments(*extra):
    leaves = [f"--leaf={cell}={MACRO / (cell + '.spice')}" for cell in ("core", "buffer", "bias")]
    return [MACRO / "macro.spice", *leaves, f"--schematic={MACRO / 'channel.spice'}", *extra]


def test_macro_loads_take_off_each_block_once(tmp_path):
    target = tmp_path / "channel.spice"
    result = run("wiring.py", *macro_arguments(f"--out={target}"))
    assert result.returncode == 0
    loads = {line.split()[1]: float(line.split()[-2]) for line in result.stdout.splitlines()
             if "between blocks" in line}
    print(loads)

    # fout carries the core's own 300 + 60 + 5 fF and the buffer's 4 fF against 390 fF in the macro
    assert loads["fout"] == pytest.approx(21.0)
    assert loads["vbg1"] == pytest.approx(45.0)
    assert loads["vbbuf"] == pytest.approx(24.0)
    assert loads["out"] == pytest.approx(42.0)
    assert loads["ibias"] == pytest.approx(12.0)

    # the core's va to g1out coupling is a short in the macro and counts nowhere
    assert loads["va"] == pytest.approx(2.0)
    view = target.read_text()
    assert "CW_fout fout vss 21.0f" in view and "CW_va va vss 2.0f" in view and "CW_vdd" not in view
    assert "XBUF fout out vbbuf vdd vss buffer" in view
    assert view.splitlines()[0] == "* Channel as the benches simulate it"


def test_macro_loads_reject_a_block_larger_than_the_macro(tmp_path):
    larger = tmp_path / "macro.spice"
    larger.write_text((MACRO / "macro.spice").read_text().replace("C0 fout vss 385f", "C0 fout vss 360f"))
    arguments = macro_arguments()
    arguments[0] = larger
    result = run("wiring.py", *arguments)
    assert result.returncode != 0 and "fout" in result.stderr


def test_macro_loads_need_every_block(tmp_path):
    arguments = [argument for argument in macro_arguments() if "bias" not in str(argument)]
    assert run("wiring.py", *arguments).returncode != 0
    arguments = macro_arguments()
    arguments[1] = f"--leaf=core={tmp_path / 'missing.spice'}"
    assert run("wiring.py", *arguments).returncode != 0
