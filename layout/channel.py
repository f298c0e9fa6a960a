# Channel macro layout

import os

import klayout.db as db

from arrays import LABELS, MET1, MET2, MET3, MET4, VIA2, VIA3, rect, via_stack

OUTPUT = "build/gds/channel.gds"
BLOCKS = {"core": "build/gds/core.gds", "bias": "build/gds/bias.gds", "buffer": "build/gds/buffer.gds"}
LABEL_LAYERS = {label: metal for metal, label in LABELS.items()}

# Bias lines from the bank's top edge to the core, one met3 track a net under the core.
# G1's pins face up, so its two lines come down the core's left channel, clear of va and vb.
# The core's range pin takes the restored level.
LINES = [("vbg1", "vbg1"), ("vbg1h", "vbg1h"), ("vbg2h", "vbg2h"), ("range_buf", "range"),
         ("rangeb", "rangeb"), ("vbg2", "vbg2"), ("vbg3", "vbg3")]
G1_DOWN_X = {"vbg1": 524500, "vbg1h": 528500}
G1_OVER_Y = {"vbg1": 2500, "vbg1h": 1000}
TRACK_PITCH = 1500
TRACK_WIDTH = 500
CHANNEL_GAP = 2500

# Floor plan under the core
WIRE = 400
STRAP = 20000
BIAS_TO_FOUT = 11000
BUFFER_TO_FOUT = 6000
VREF_X = 370000

# The core's met2 riser from the input array's reference pin up to its vref track; the macro
# continues it downwards, clear of the va pin 2.6 um above its lower end.
VREF_STUB = (513150, 161640, 513650, 162140)
VSS_LEFT_X = 340000
VSS_RIGHT_X = 1030000
VDD_X = 795000
OUT_X = 1065000
BOTTOM_MARGIN = 5000
PIN_DEPTH = 2000


class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("channel")

    def add(self, name, x, y):
        """Copy a block from its GDS to (x, y), returning its box and pins in macro coordinates."""
        source = db.Layout()
        source.read(BLOCKS[name])
        top = source.cell(name)
        if top is None:
            raise SystemExit(f"channel: {BLOCKS[name]} holds no cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(top)
        trans = db.Trans(x - top.bbox().left, y - top.bbox().bottom)
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

        # find each label's metal in the block's top cell
        pins = {}
        for label, metal in LABEL_LAYERS.items():
            label_index = source.find_layer(*label)
            metal_index = source.find_layer(*metal)
            if label_index is None or metal_index is None:
                continue
            shapes = db.Region(top.shapes(metal_index))
            shapes.merged_semantics = False
            for text in top.shapes(label_index).each():
                if not text.is_text():
                    continue
                spot = db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1)
                for polygon in shapes.interacting(db.Region(spot)).each():
                    pins.setdefault(text.text.string, []).append((metal, polygon.bbox().transformed(trans)))
        return top.bbox().transformed(trans), pins

    def rect(self, spec, x0, y0, x1, y1):
        return rect(self.cell, spec, x0, y0, x1, y1)

    def vertical(self, spec, x, y0, y1, width=WIRE):
        return self.rect(spec, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))

    def horizontal(self, spec, y, x0, x1, width=WIRE):
        return self.rect(spec, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)

    def via2(self, x, y):
        self.rect(MET2, x - 185, y - 185, x + 185, y + 185)
        self.rect(VIA2, x - 100, y - 100, x + 100, y + 100)

    def via3_stack(self, x, y):
        """One via2 and one via3 from met2 to met4, in the narrow pads that the core's tracks leave."""
        self.rect(MET2, x - 185, y - 185, x + 185, y + 185)
        self.rect(VIA2, x - 100, y - 100, x + 100, y + 100)
        self.rect(MET3, x - 250, y - 250, x + 250, y + 250)
        self.rect(VIA3, x - 100, y - 100, x + 100, y + 100)
        self.rect(MET4, x - 200, y - 200, x + 200, y + 200)

    def label(self, net, spec, box):
        self.rect(spec, box.left, box.bottom, box.right, box.top)
        text = db.Text(net, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(*LABELS[spec])).insert(text)


def block_box(name):
    source = db.Layout()
    source.read(BLOCKS[name])
    return source.cell(name).bbox()


def block_corner(name):
    box = block_box(name)
    return box.left, box.bottom


def pin_box(pins, net, spec=MET2, side=None):
    """The block's pin of a net, on the named side of the block where it has several."""
    boxes = [box for layer, box in pins.get(net, []) if layer == spec]
    if not boxes:
        raise SystemExit(f"channel: no {net} pin on layer {spec}")
    if side == "left":
        return min(boxes, key=lambda box: box.left)
    if side == "right":
        return max(boxes, key=lambda box: box.right)
    if side == "bottom":
        return min(boxes, key=lambda box: box.bottom)
    if side == "widest":
        return max(boxes, key=lambda box: box.width())
    return boxes[0]


def grid(value):
    return value - value % 5


def supply_stack(macro, x, y):
    """A met2 to met4 landing of 2x2 cuts centred on a grid point."""
    via_stack(macro.cell, x - x % 5, y - y % 5, 2, 4)


def main():
    macro = Macro()

    # place the core at its own origin, the bank and the buffer under it
    print("channel: placing the core, the bank and the buffer")
    core_box, core_pins = macro.add("core", *block_corner("core"))
    fout = pin_box(core_pins, "fout", side="bottom")
    channel_top = core_box.bottom - CHANNEL_GAP
    track_y = {net: channel_top - index * TRACK_PITCH for index, (net, _) in enumerate(LINES + [("vref", "")])}
    bias_top = min(track_y.values()) - TRACK_WIDTH - CHANNEL_GAP
    bias_size = block_box("bias")
    bias_box, bias_pins = macro.add("bias", fout.left - BIAS_TO_FOUT - bias_size.width(),
                                    bias_top - bias_size.height())
    buffer_size = block_box("buffer")
    buffer_box, buffer_pins = macro.add("buffer", fout.right + BUFFER_TO_FOUT, channel_top - buffer_size.height())
    bottom = bias_box.bottom - BOTTOM_MARGIN
    print(f"channel: core {core_box}, bank {bias_box}, buffer {buffer_box}")

    # join G1's and G3's outputs to va and vb on met2 straight into their tracks
    print("channel: joining the OTA outputs to va, fout and vb")
    for output, net in (("g1out", "va"), ("g3out", "vb")):
        start = pin_box(core_pins, output)
        track = pin_box(core_pins, net, MET3, side="widest")
        x = grid(start.center().x)
        y = grid(track.center().y)
        macro.rect(MET2, start.left, min(start.bottom, y - 185), start.right, max(start.top, y + 185))
        macro.via2(x, y)

    # G2's output reaches fout on met4, over the strip and clear of the va and vb tracks
    start = pin_box(core_pins, "g2out")
    route = max((box for layer, box in core_pins["fout"] if layer == MET2 and box.bottom > 0),
                key=lambda box: box.width())
    y = grid(start.center().y)
    x_end = grid(route.center().x)
    macro.via3_stack(grid(start.center().x), y)
    macro.horizontal(MET4, y, grid(start.center().x) - 200, x_end + 200)
    macro.via3_stack(x_end, grid(route.center().y))
    macro.vertical(MET4, x_end, grid(route.center().y), y)

    # route every bias line through its own track
    print("channel: routing the bias lines")
    for net, core_net in LINES:
        start = pin_box(bias_pins, net)
        end = pin_box(core_pins, core_net)
        y = track_y[net]
        x0 = grid(start.center().x)
        macro.vertical(MET2, x0, start.top, y + TRACK_WIDTH // 2)
        if net in G1_DOWN_X:
            x1 = G1_DOWN_X[net]
            over = end.top + G1_OVER_Y[net]
            macro.rect(MET2, end.left, end.top - WIRE, end.right, over)
            macro.horizontal(MET2, over - WIRE // 2, end.right, x1 - WIRE // 2)
            macro.vertical(MET2, x1, over, y - TRACK_WIDTH // 2)
        else:
            x1 = grid(end.center().x)
            macro.vertical(MET2, x1, end.bottom + WIRE, y - TRACK_WIDTH // 2, end.width())
        macro.horizontal(MET3, y, x0 - 250, x1 + 250, TRACK_WIDTH)
        for x in (x0, x1):
            macro.via2(x, y)

    # vref from the core's reference stub down the left channel, under the bank's left side
    print("channel: routing vref, fout, vbbuf and out")
    vref_stub = db.Box(*VREF_STUB)
    y = track_y["vref"]
    macro.vertical(MET2, grid(vref_stub.center().x), vref_stub.top, y - TRACK_WIDTH // 2, vref_stub.width())
    macro.horizontal(MET3, y, VREF_X - 250, grid(vref_stub.center().x) + 250, TRACK_WIDTH)
    for x in (VREF_X, grid(vref_stub.center().x)):
        macro.via2(x, y)
    macro.vertical(MET2, VREF_X, y + 185, bottom)
    macro.label("vref", MET2, db.Box(VREF_X - WIRE // 2, bottom, VREF_X + WIRE // 2, bottom + PIN_DEPTH))

    # fout down its stub and into the buffer's input on its left edge
    buffer_in = pin_box(buffer_pins, "in")
    in_y = grid(buffer_in.center().y)
    macro.vertical(MET2, grid(fout.center().x), fout.bottom + WIRE, in_y - WIRE // 2, fout.width())
    macro.horizontal(MET2, in_y, fout.left, buffer_in.right)

    # vbbuf from the bank's right edge up to the buffer's vbias pin, beside the bank
    vbbuf = pin_box(bias_pins, "vbbuf")
    vbias = pin_box(buffer_pins, "vbias")
    riser_x = (bias_box.right + fout.left) // 2 + 1500
    macro.horizontal(MET2, grid(vbbuf.center().y), vbbuf.left, riser_x + WIRE // 2)
    macro.vertical(MET2, riser_x, grid(vbbuf.center().y) - WIRE // 2, grid(vbias.center().y) + WIRE // 2)
    macro.horizontal(MET2, grid(vbias.center().y), riser_x - WIRE // 2, vbias.right)

    # out from the buffer's right edge to the bottom edge
    out = pin_box(buffer_pins, "out")
    macro.horizontal(MET2, grid(out.center().y), out.left, OUT_X + WIRE // 2)
    macro.vertical(MET2, OUT_X, grid(out.center().y) + WIRE // 2, bottom)
    macro.label("out", MET2, db.Box(OUT_X - WIRE // 2, bottom, OUT_X + WIRE // 2, bottom + PIN_DEPTH))

    # the bank's logic inputs and master current straight down to the bottom edge
    for net in ["range", "ibias", "trim0", "trim1", "trim2", "trim3", "trim4"]:
        box = pin_box(bias_pins, net)
        macro.rect(MET2, box.left, bottom, box.right, box.bottom + WIRE)
        macro.label(net, MET2, db.Box(box.left, bottom, box.right, bottom + PIN_DEPTH))

    # the input on the input array's joiner at the left edge
    joiner = pin_box(core_pins, "in", MET1)
    macro.label("in", MET1, db.Box(core_box.left, grid(joiner.center().y) - 1000, core_box.left + 1000,
                                   grid(joiner.center().y) + 1000))

    # vss straps from the core's rail to the bottom edge, either side of the bank
    print("channel: drawing the supplies")
    vss_rail = pin_box(core_pins, "vss", MET4, side="widest")
    for x in (VSS_LEFT_X, VSS_RIGHT_X):
        macro.rect(MET4, x, bottom, x + STRAP, vss_rail.top)
        macro.label("vss", MET4, db.Box(x, bottom, x + STRAP, bottom + PIN_DEPTH))

    # vdd from the core's rail under the vss rail on met3, then down to the bottom edge
    vdd_rail = pin_box(core_pins, "vdd", MET4, side="widest")
    landing = vss_rail.bottom - 1500
    macro.rect(MET3, VDD_X, landing - 6000, VDD_X + STRAP, vdd_rail.top - 500)
    for x in range(VDD_X + 600, VDD_X + STRAP - 500, 1200):
        for y in list(range(vdd_rail.bottom + 600, vdd_rail.top - 1000, 1200)) + \
                list(range(landing - 5400, landing - 500, 1200)):
            macro.rect(VIA3, x, y, x + 200, y + 200)
    macro.rect(MET4, VDD_X, bottom, VDD_X + STRAP, landing)
    macro.label("vdd", MET4, db.Box(VDD_X, bottom, VDD_X + STRAP, bottom + PIN_DEPTH))

    # the bank's supplies: vss on met3 to the left strap, vdd on met4 from the strap over the bank
    vss_left = pin_box(bias_pins, "vss", side="left")
    y = grid(vss_left.center().y)
    macro.horizontal(MET3, y, VSS_LEFT_X + 1000, vss_left.right, 2000)
    for x in range(vss_left.left + 300, vss_left.right - 500, 800):
        macro.rect(VIA2, x, y - 100, x + 200, y + 100)
    for x in range(VSS_LEFT_X + STRAP // 2 - 5000, VSS_LEFT_X + STRAP // 2 + 5000, 800):
        macro.rect(VIA3, x, y - 100, x + 200, y + 100)
    vdd_right = pin_box(bias_pins, "vdd", side="right")
    y = grid(vdd_right.center().y)
    macro.horizontal(MET4, y, VDD_X + STRAP // 2, bias_box.right + 3500, 2000)
    macro.horizontal(MET2, y, vdd_right.left, bias_box.right + 3500, 2000)
    supply_stack(macro, bias_box.right + 2500, y)

    # the buffer's supplies: vdd on its top edge from the vdd strap, vss on its bottom edge to the right strap
    buffer_vdd = pin_box(buffer_pins, "vdd")
    y = buffer_box.top + 1000
    macro.horizontal(MET4, y, VDD_X + STRAP // 2, buffer_vdd.left + 3000, 2000)
    macro.rect(MET2, buffer_vdd.left + 1500, buffer_vdd.bottom, buffer_vdd.left + 2500, y)
    supply_stack(macro, buffer_vdd.left + 2000, y)
    buffer_vss = pin_box(buffer_pins, "vss")
    y = grid(buffer_vss.center().y)
    macro.horizontal(MET2, y, buffer_vss.left, VSS_RIGHT_X + STRAP // 2, buffer_vss.height())
    supply_stack(macro, VSS_RIGHT_X + STRAP // 2, y)

    # move the outline's corner to the origin
    box = db.Box(core_box.left, bottom, core_box.right, core_box.top)
    macro.cell.transform(db.Trans(-box.left, -box.bottom))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    macro.layout.write(OUTPUT)
    outline = macro.cell.bbox()
    print(f"channel: wrote {OUTPUT}, {outline.width() / 1000:.1f} x {outline.height() / 1000:.1f} um, "
          f"{outline.width() * outline.height() / 1e6:.0f} um2")


if __name__ == "__main__":
    main()
