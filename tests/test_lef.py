"""Channel macro abstract"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

WIDTH, HEIGHT = 100000, 60000


def draw_macro(path, skip=(), inner=()):
    """A small macro with every port on the outline, some inner metal and a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("channel")
    child = layout.create_cell("block")
    child.shapes(layout.layer(70, 20)).insert(db.Box(20000, 20000, 60000, 40000))
    child.shapes(layout.layer(71, 20)).insert(db.Box(10000, 10000, 90000, 15000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    top.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, WIDTH, HEIGHT))

    # signal pins along the bottom edge on met3, supplies on met4 at both sides, in on met2 at the left
    names = [name for name in lef.PORTS if name not in ("in", "vdd", "vss")]
    for index, name in enumerate(names):
        if name in skip:
            continue
        x = 5000 + index * 8000
        y0 = 3000 if name in inner else 0
        top.shapes(layout.layer(70, 20)).insert(db.Box(x, y0, x + 1000, y0 + 2000))
        top.shapes(layout.layer(70, 5)).insert(db.Text(name, db.Trans(x + 500, y0 + 1000)))
    if "in" not in skip:
        top.shapes(layout.layer(69, 20)).insert(db.Box(0, 30000, 2000, 31000))
        top.shapes(layout.layer(69, 5)).insert(db.Text("in", db.Trans(1000, 30500)))
    for name, x0 in (("vdd", 0), ("vss", WIDTH - 5000)):
        top.shapes(layout.layer(71, 20)).insert(db.Box(x0, 40000, x0 + 5000, HEIGHT))
        top.shapes(layout.layer(71, 5)).insert(db.Text(name, db.Trans(x0 + 2500, 50000)))
    layout.write(str(path))


def test_abstract_has_every_pin_and_obstructs_every_layer(tmp_path):
    gds, target = tmp_path / "macro.gds", tmp_path / "macro.lef"
    draw_macro(gds)
    lef.write_abstract(str(gds), str(target))
    size, pins, obstructions = lef.read_abstract(str(target))
    print(f"size {size}, {len(pins)} pins, layers {sorted(obstructions)}")

    assert size == (WIDTH, HEIGHT)
    assert sorted(pins) == sorted(lef.PORTS)
    assert pins["in"] == [("met2", db.Box(0, 30000, 2000, 31000))]
    assert pins["vss"] == [("met4", db.Box(WIDTH - 5000, 40000, WIDTH, HEIGHT))]
    text = target.read_text()
    assert "CLASS BLOCK ;" in text
    assert "PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN out\n    DIRECTION OUTPUT ;" in text

    # every routing layer through met5 is covered except where a pin sits
    for layer_name in ("li1", "met1", "met2", "met3", "met4", "met5"):
        covered = db.Region()
        for box in obstructions[layer_name]:
            covered.insert(box)
        holes = db.Region(db.Box(0, 0, WIDTH, HEIGHT)) - covered.merged()
        pin_area = sum(box.area() for shapes in pins.values() for layer, box in shapes if layer == layer_name)
        print(f"{layer_name}: {len(obstructions[layer_name])} boxes, open {holes.area()}, pins {pin_area}")
        assert holes.area() == pin_area
        assert (covered & db.Region(db.Box(20000, 20000, 60000, 40000))).area() == 40000 * 20000
    assert lef.check_obstruction(str(target)) == []


def test_check_finds_an_open_layer(tmp_path):
    gds, target = tmp_path / "macro.gds", tmp_path / "macro.lef"
    draw_macro(gds)
    lef.write_abstract(str(gds), str(target))

    # drop met5 from the obstruction, then cut a hole in met2's
    text = target.read_text()
    start = text.index("    LAYER met5 ;")
    end = text.index("  END\nEND channel")
    (tmp_path / "no_met5.lef").write_text(text[:start] + text[end:])
    problems = lef.check_obstruction(str(tmp_path / "no_met5.lef"))
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("met5: 6000.000 um2 open")

    lines = text.splitlines()
    first = lines.index("    LAYER met2 ;") + 1
    del lines[first]
    (tmp_path / "hole.lef").write_text("\n".join(lines))
    problems = lef.check_obstruction(str(tmp_path / "hole.lef"))
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("met2:")


def test_missing_or_inner_pin_fails(tmp_path):
    gds = tmp_path / "macro.gds"
    draw_macro(gds, skip=("trim2",))
    with pytest.raises(lef.AbstractError, match="no pin for trim2"):
        lef.write_abstract(str(gds), str(tmp_path / "out.lef"))
    draw_macro(gds, inner=("ibias",))
    with pytest.raises(lef.AbstractError, match="ibias on met3 does not reach the outline"):
        lef.write_abstract(str(gds), str(tmp_path / "out.lef"))


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    script = str(ROOT / "layout" / "lef.py")
    result = subprocess.run([sys.executable, script, "--gds", str(tmp_path / "none.gds"),
                             "--lef", str(tmp_path / "out.lef")], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO channel\n  SIZE 10 BY 10 ;\n  OBS\n    LAYER met1 ;\n      RECT 0 0 10 ;\n")
    result = subprocess.run([sys.executable, script, "--check", "--lef", str(garbled)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0 and "cannot read" in result.stderr
