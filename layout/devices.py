# SKY130 device drawing

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
}

GRID = 0.005

# cuts
LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA1 = 0.15
VIA2 = 0.2

# transistors
GATE_TO_LICON = 0.07
SD_INNER = 0.31
SD_END = 0.30
ENDCAP = 0.13
POLY_SPACE = 0.21
BAR_WIDTH = 0.30
BAR_OFFSET = ENDCAP + POLY_SPACE
ROW_GAP = 0.30
STRIP_GAP = 0.30
IMPLANT_ENCLOSURE = 0.125
LVTN_ENCLOSURE = 0.18
NWELL_ENCLOSURE = 0.18
TAP_HEIGHT = 0.41

# wiring
M1_COLUMN = 0.26
TRACK = 0.40
RISER = 0.40


def snap(value):
    return round(value / GRID) * GRID


def to_dbu(value):
    return int(round(snap(value) * 1000))


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))


def fit(length, size, space):
    return max(1, int(math.floor((length + space + 1e-9) / (size + space))))


# Centre a line of square cuts in a box, along its longer side
def cut_line(canvas, layer, x0, y0, x1, y1, size, space):
    width, height = x1 - x0, y1 - y0
    xs = fit(width, size, space) if width >= height else 1
    ys = fit(height, size, space) if height > width else 1
    start_x = snap(x0 + (width - xs * size - (xs - 1) * space) / 2)
    start_y = snap(y0 + (height - ys * size - (ys - 1) * space) / 2)
    for i in range(xs):
        for j in range(ys):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            canvas.rect(layer, cx, cy, cx + size, cy + size)


def mcon(canvas, x, y):
    half = MCON / 2
    canvas.rect("mcon", x - half, y - half, x + half, y + half)
    canvas.rect("li", x - half, y - half - 0.08, x + half, y + half + 0.08)
    canvas.rect("met1", x - half - 0.06, y - half - 0.06, x + half + 0.06, y + half + 0.06)


def via1(canvas, x, y, pads=True):
    half = VIA1 / 2
    canvas.rect("via", x - half, y - half, x + half, y + half)
    if pads:
        canvas.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        canvas.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(canvas, x, y, pads=True):
    half = VIA2 / 2
    canvas.rect("via2", x - half, y - half, x + half, y + half)
    if pads:
        canvas.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        canvas.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# Poly pad with one licon, its nitride cut, li and a met1 pad
def poly_contact(canvas, x, y):
    half = LICON / 2
    canvas.rect("licon", x - half, y - half, x + half, y + half)
    canvas.rect("poly", x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
    canvas.rect("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    canvas.rect("li", x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
    mcon(canvas, x, y)
    canvas.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


class Block:
    def __init__(self):
        self.columns = []
        self.gates = []
        self.bar_top = None
        self.bar_bottom = None
        self.diff = None
        self.extent = None


# Rows of identical finger strips. A strip alternates source/drain nets and
# (gate net, length) pairs. Gates on the `top` or `bottom` net run to the poly
# bar on that side, the others stop at an end cap. Each source/drain gets
# licons on every row, one li stripe and one met1 column over all rows.
def mos_block(canvas, x, y, kind, w, rows, strips, top=None, bottom=None, lvt=False,
              row_gap=ROW_GAP, strip_gap=STRIP_GAP, bar_reach=(0.0, 0.0)):
    block = Block()
    y_top = y + rows * w + (rows - 1) * row_gap
    cursor = x
    for strip in strips:
        nets = strip[0::2]
        fingers = strip[1::2]
        x_start = cursor
        sd_x = []
        gate_x = []
        position = cursor
        for index, (gate_net, length) in enumerate(fingers):
            region = SD_END if index == 0 else SD_INNER
            sd_x.append((position, position + region))
            position += region
            gate_x.append((position, position + length, gate_net))
            position += length
        sd_x.append((position, position + SD_END))
        x_end = position + SD_END
        cursor = x_end + strip_gap

        # draw diffusion rows
        for row in range(rows):
            row_y = y + row * (w + row_gap)
            canvas.rect("diff", x_start, row_y, x_end, row_y + w)

        # draw gates to their bars
        for gx0, gx1, gate_net in gate_x:
            low = y - BAR_OFFSET - BAR_WIDTH if gate_net == bottom else y - ENDCAP
            high = y_top + BAR_OFFSET + BAR_WIDTH if gate_net == top else y_top + ENDCAP
            canvas.rect("poly", gx0, low, gx1, high)
            block.gates.append((gate_net, gx0, gx1))

        # contact every source and drain
        for index, (sx0, sx1) in enumerate(sd_x):
            if index == 0:
                lx0 = sx1 - GATE_TO_LICON - LICON
            elif index == len(sd_x) - 1:
                lx0 = sx0 + GATE_TO_LICON
            else:
                lx0 = snap((sx0 + sx1 - LICON) / 2)
            lx1 = lx0 + LICON
            centre = (lx0 + lx1) / 2
            for row in range(rows):
                row_y = y + row * (w + row_gap)
                cut_line(canvas, "licon", lx0, row_y + 0.06, lx1, row_y + w - 0.06, LICON, LICON_SPACE)
            canvas.rect("li", lx0, y - 0.02, lx1, y_top + 0.02)
            cut_line(canvas, "mcon", lx0, y - 0.02, lx1, y_top + 0.02, MCON, MCON_SPACE)
            canvas.rect("met1", centre - M1_COLUMN / 2, y - 0.08, centre + M1_COLUMN / 2, y_top + 0.08)
            block.columns.append((nets[index], centre, y - 0.08, y_top + 0.08))

    # draw the gate bars
    x_end = cursor - strip_gap
    bar_x0 = x - bar_reach[0]
    bar_x1 = x_end + bar_reach[1]
    if bottom is not None:
        block.bar_bottom = (y - BAR_OFFSET - BAR_WIDTH, y - BAR_OFFSET)
        canvas.rect("poly", bar_x0, block.bar_bottom[0], bar_x1, block.bar_bottom[1])
    if top is not None:
        block.bar_top = (y_top + BAR_OFFSET, y_top + BAR_OFFSET + BAR_WIDTH)
        canvas.rect("poly", bar_x0, block.bar_top[0], bar_x1, block.bar_top[1])
    block.diff = (x, y, x_end, y_top)
    low = block.bar_bottom[0] if bottom is not None else y - ENDCAP
    high = block.bar_top[1] if top is not None else y_top + ENDCAP
    block.extent = (x, low, x_end, high)

    # cover with implant and threshold adjust
    layer = "psdm" if kind == "pmos" else "nsdm"
    canvas.rect(layer, x - IMPLANT_ENCLOSURE, min(low, y - IMPLANT_ENCLOSURE),
                x_end + IMPLANT_ENCLOSURE, max(high, y_top + IMPLANT_ENCLOSURE))
    if lvt:
        canvas.rect("lvtn", x - LVTN_ENCLOSURE, min(low, y - LVTN_ENCLOSURE),
                    x_end + LVTN_ENCLOSURE, max(high, y_top + LVTN_ENCLOSURE))
    return block


# Tap strip centred on y, licons along it under an li strip
def tap_row(canvas, x0, x1, y, kind):
    canvas.rect("tap", x0, y - TAP_HEIGHT / 2, x1, y + TAP_HEIGHT / 2)
    cut_line(canvas, "licon", x0 + 0.12, y - LICON / 2, x1 - 0.12, y + LICON / 2, LICON, LICON_SPACE)
    canvas.rect("li", x0 + 0.04, y - LICON / 2, x1 - 0.04, y + LICON / 2)
    layer = "nsdm" if kind == "ntap" else "psdm"
    canvas.rect(layer, x0 - IMPLANT_ENCLOSURE, y - TAP_HEIGHT / 2 - IMPLANT_ENCLOSURE,
                x1 + IMPLANT_ENCLOSURE, y + TAP_HEIGHT / 2 + IMPLANT_ENCLOSURE)


def tap_metal(canvas, x0, x1, y):
    cut_line(canvas, "mcon", x0 + 0.12, y - MCON / 2, x1 - 0.12, y + MCON / 2, MCON, MCON_SPACE)
    canvas.rect("met1", x0 + 0.06, y - 0.16, x1 - 0.06, y + 0.16)


# Net-named met1 columns, met2 tracks and met3 risers. A via goes wherever a
# net crosses itself on the layer above or below.
class Wiring:
    def __init__(self, canvas):
        self.canvas = canvas
        self.columns = []
        self.tracks = []
        self.risers = []

    def column(self, net, x, y0, y1, width=M1_COLUMN):
        self.canvas.rect("met1", x - width / 2, y0, x + width / 2, y1)
        self.columns.append((net, x, min(y0, y1), max(y0, y1)))

    def block(self, block):
        self.columns.extend(block.columns)

    def track(self, net, y, x0, x1, width=TRACK, draw=True):
        if draw:
            self.canvas.rect("met2", x0, y - width / 2, x1, y + width / 2)
        self.tracks.append((net, y, min(x0, x1), max(x0, x1)))

    def riser(self, net, x, y0, y1):
        self.canvas.rect("met3", x - RISER / 2, min(y0, y1), x + RISER / 2, max(y0, y1))
        self.risers.append((net, x, min(y0, y1), max(y0, y1)))

    def drop_vias(self):
        for net, x, c0, c1 in self.columns:
            for track_net, y, t0, t1 in self.tracks:
                if net == track_net and t0 + 0.2 <= x <= t1 - 0.2 and c0 + 0.2 <= y <= c1 - 0.2:
                    via1(self.canvas, x, y, pads=False)
        for net, x, r0, r1 in self.risers:
            for track_net, y, t0, t1 in self.tracks:
                if net == track_net and t0 + 0.2 <= x <= t1 - 0.2 and r0 + 0.25 <= y <= r1 - 0.25:
                    via2(self.canvas, x, y, pads=False)


# Met2 pin box with its label, recorded for the level above
def pin(canvas, pins, net, x0, y0, x1, y1):
    canvas.rect("met2", x0, y0, x1, y1)
    canvas.label("met2_label", net, (x0 + x1) / 2, (y0 + y1) / 2)
    pins.setdefault(net, []).append((snap(x0), snap(y0), snap(x1), snap(y1)))
