# Channel macro abstract

import argparse
import os
import sys

import klayout.db as db

SOURCE = "build/gds/channel.gds"
TARGET = "build/lef/channel.lef"
CELL = "channel"

# Routing layers from li1 up, with their drawing and label layers
ROUTING = [("li1", (67, 20), (67, 5)), ("met1", (68, 20), (68, 5)), ("met2", (69, 20), (69, 5)),
           ("met3", (70, 20), (70, 5)), ("met4", (71, 20), (71, 5)), ("met5", (72, 20), (72, 5))]

# Ports of the channel with their direction and use
PORTS = {
    "in": ("INPUT", "SIGNAL"),
    "out": ("OUTPUT", "SIGNAL"),
    "vref": ("INPUT", "SIGNAL"),
    "ibias": ("INPUT", "SIGNAL"),
    "range": ("INPUT", "SIGNAL"),
    "trim4": ("INPUT", "SIGNAL"),
    "trim3": ("INPUT", "SIGNAL"),
    "trim2": ("INPUT", "SIGNAL"),
    "trim1": ("INPUT", "SIGNAL"),
    "trim0": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


class AbstractError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def rect_line(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def rectangles(region):
    """A Manhattan region as boxes."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise AbstractError(f"obstruction piece {polygon} is not a rectangle")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def find_pins(layout, cell, outline):
    """Each port's metal in the top cell under its label, which must touch the outline."""
    pins = {}
    for layer_name, drawing, label in ROUTING:
        metal = db.Region(cell.shapes(layout.layer(*drawing)))
        metal.merged_semantics = False
        for shape in cell.shapes(layout.layer(*label)).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            if name not in PORTS:
                continue
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            under = metal.interacting(db.Region(point))
            if under.is_empty():
                raise AbstractError(f"label {name} on {layer_name} has no metal under it")

            # the pin is the label's own rectangle at the outline, not the wire behind it
            boxes = [polygon.bbox() for polygon in under.each() if polygon.is_box()]
            edge = [box for box in boxes if box.left == outline.left or box.right == outline.right or
                    box.bottom == outline.bottom or box.top == outline.top]
            if not edge:
                raise AbstractError(f"pin {name} on {layer_name} does not reach the outline")
            pins.setdefault(name, []).append((layer_name, min(edge, key=lambda box: box.area())))
    missing = [name for name in PORTS if name not in pins]
    if missing:
        raise AbstractError(f"no pin for {', '.join(missing)}")
    return pins


def write_abstract(source, target, cell_name=CELL):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    if cell is None:
        raise AbstractError(f"{source} holds no cell {cell_name}")
    outline = cell.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise AbstractError(f"{cell_name} does not start at the origin: {outline}")
    pins = find_pins(layout, cell, outline)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}", "  CLASS BLOCK ;", f"  FOREIGN {cell_name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;", "  SYMMETRY X Y ;"]

    # write the pins
    for name, (direction, use) in PORTS.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer_name, box in pins[name]:
            lines += [f"      LAYER {layer_name} ;", f"        {rect_line(box)}"]
        lines += ["    END", f"  END {name}"]

    # obstruct every routing layer over the outline, except the pins themselves
    lines.append("  OBS")
    for layer_name, _, _ in ROUTING:
        free = db.Region(outline)
        for name in pins:
            for pin_layer, box in pins[name]:
                if pin_layer == layer_name:
                    free -= db.Region(box)
        lines.append(f"    LAYER {layer_name} ;")
        lines += [f"      {rect_line(box)}" for box in rectangles(free)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]

    with open(target, "w") as handle:
        handle.write("\n".join(lines))
    return outline, pins


def read_abstract(path):
    """Size, pins and obstructions of a LEF macro, in nm."""
    size, pins, obstructions = None, {}, {}
    section, layer, pin = None, None, None
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            words = raw.replace(";", " ").split()
            if not words:
                continue
            key = words[0]
            if key == "SIZE":
                size = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
            elif key == "PIN":
                section, pin = "pin", words[1]
                pins[pin] = []
            elif key == "OBS":
                section = "obs"
            elif key == "LAYER":
                layer = words[1]
            elif key == "RECT":
                if len(words) != 5 or layer is None:
                    raise AbstractError(f"{path}:{number}: cannot read {raw.strip()!r}")
                box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
                if section == "pin":
                    pins[pin].append((layer, box))
                elif section == "obs":
                    obstructions.setdefault(layer, []).append(box)
                else:
                    raise AbstractError(f"{path}:{number}: RECT outside a pin or OBS")
            elif key == "END" and len(words) == 1 and section == "obs":
                section = None
    if size is None:
        raise AbstractError(f"{path}: no SIZE")
    return size, pins, obstructions


def check_obstruction(path):
    """Every routing layer through met5 covered over the outline except the pins' own shapes."""
    (width, height), pins, obstructions = read_abstract(path)
    outline = db.Region(db.Box(0, 0, width, height))
    problems = []
    for layer_name, _, _ in ROUTING:
        covered = db.Region()
        for box in obstructions.get(layer_name, []):
            covered.insert(box)
        pin_shapes = db.Region()
        for shapes in pins.values():
            for pin_layer, box in shapes:
                if pin_layer == layer_name:
                    pin_shapes.insert(box)
        open_area = (outline - covered.merged() - pin_shapes).area()
        outside = (covered - outline).area()
        if open_area or outside:
            problems.append(f"{layer_name}: {open_area / 1e6:.3f} um2 open, {outside / 1e6:.3f} um2 outside")
        print(f"lef: {layer_name} obstructed except {len(pin_shapes)} pin shapes, "
              f"{open_area / 1e6:.3f} um2 open")
    return problems


def main():
    parser = argparse.ArgumentParser(description="write or check the channel macro's LEF abstract")
    parser.add_argument("--gds", default=SOURCE)
    parser.add_argument("--lef", default=TARGET)
    parser.add_argument("--check", action="store_true", help="check the obstruction of an existing LEF")
    arguments = parser.parse_args()
    try:
        if not arguments.check:
            os.makedirs(os.path.dirname(arguments.lef) or ".", exist_ok=True)
            outline, pins = write_abstract(arguments.gds, arguments.lef)
            print(f"lef: wrote {arguments.lef}, {outline.width() / 1000:.1f} x {outline.height() / 1000:.1f} um, "
                  f"{len(pins)} pins")
        problems = check_obstruction(arguments.lef)
    except (AbstractError, OSError, RuntimeError) as error:
        sys.exit(f"lef: {error}")
    if problems:
        sys.exit("lef: " + "; ".join(problems))
    print("lef: every routing layer through met5 is obstructed outside the pins")


if __name__ == "__main__":
    main()
