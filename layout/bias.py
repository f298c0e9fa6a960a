# Bias bank layout

import os

import klayout.db as db

import devices as dev
from devices import Canvas, Wiring, mos_block, pin, poly_contact, tap_row
from ota import _pin_stub, _strip

OUTPUT = "build/gds/bias.gds"

UNIT_L = 20.0
SHORT_L = 0.5
PULLUP_L = 2.0
CASCODE_L = 1.5
TRIM_CASCODE_L = 1.0

# bands of met2 tracks under each row
FIRST_TRACK = 0.65
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
BAR_CLEAR = 1.0
RAIL_WIDTH = 0.32
TAP_ABOVE = 0.2 + dev.TAP_HEIGHT / 2

# logic gates are contacted on a bar stub past the drain
LOGIC_REACH = 0.65
LOGIC_GAP = 0.9

# cell edges
EDGE = 3.0
INNER = EDGE + 0.5
PIN_WIDTH = 0.6
RISER_PITCH = 1.0
BUS_PITCH = 0.8

# left part: range slice, five trim bit slices, riser bus, then cascodes and references
RANGE_X = 4.0
RANGE_WIDTH = 15.0
SLICE_WIDTH = 10.0
BUS_X = RANGE_X + RANGE_WIDTH + 5 * SLICE_WIDTH + 2.5
BLOCKS_X = BUS_X + 22.0

TRIM_SLOTS = 12


class Row:
    """Strips on one diffusion baseline over a band of met2 tracks and a tap row.

    Every gate is contacted on the bar below its strip, and every source,
    drain and gate column runs down to its own track, or to the tap for the rail.
    """

    def __init__(self, canvas, wiring, kind, y_tap, slots, internal=()):
        self.canvas = canvas
        self.wiring = wiring
        self.kind = kind
        self.rail = "vdd" if kind == "pmos" else "vss"
        self.y_tap = y_tap
        self.slots = slots
        self.internal = set(internal)
        self.y = self.track_y(len(slots) - 1) + BAR_CLEAR
        self.top = self.y
        self.blocks = []
        for index, slot in enumerate(slots):
            for net, x0, x1 in slot:
                wiring.track(net, self.track_y(index), x0, x1, TRACK_WIDTH)

    def track_y(self, index):
        return self.y_tap + FIRST_TRACK + TRACK_PITCH * index

    def _track(self, net, x):
        for index, slot in enumerate(self.slots):
            for name, x0, x1 in slot:
                if name == net and x0 + 0.2 <= x <= x1 - 0.2:
                    return self.track_y(index)
        raise ValueError(f"no {net} track at x={x:.3f} in the band over y={self.y_tap:.3f}")

    def _drop(self, net, x, y):
        low = self.y_tap - 0.25 if net == self.rail else self._track(net, x) - 0.25
        self.wiring.column(net, x, low, y)

    def strip(self, x, w, strip, gate, rows=1, logic=False):
        reach = LOGIC_REACH if logic else 0.0
        block = mos_block(self.canvas, x, self.y, self.kind, w, rows, [strip], bottom=gate,
                          bar_reach=(0.0, reach))
        self.top = max(self.top, block.extent[3])
        self.blocks.append(block)

        # run sources and drains down to their tracks
        for net, cx, _, c1 in block.columns:
            if net not in self.internal:
                self._drop(net, cx, c1)

        # contact the bar under the first gate, or on its stub
        bar_y = sum(block.bar_bottom) / 2
        if logic:
            gate_x = block.diff[2] + reach - 0.165
        else:
            gate_x = (block.gates[0][1] + block.gates[0][2]) / 2
        poly_contact(self.canvas, gate_x, bar_y)
        self._drop(gate, gate_x, bar_y)
        return block.diff[2] + (LOGIC_GAP if logic else dev.STRIP_GAP)

    def next_tap(self):
        return self.top + TAP_ABOVE

    # Fill the implant across strip gaps narrower than its spacing rule
    def close_implant(self):
        layer = "psdm" if self.kind == "pmos" else "nsdm"
        blocks = sorted(self.blocks, key=lambda block: block.diff[0])
        for left, right in zip(blocks, blocks[1:]):
            if right.diff[0] - left.diff[2] < 0.38 + 2 * dev.IMPLANT_ENCLOSURE:
                self.canvas.rect(layer, left.diff[2], left.extent[1], right.diff[0],
                                 min(left.extent[3], right.extent[3]))


def rail_tap(canvas, wiring, kind, x0, x1, y, left, right):
    tap_row(canvas, x0, x1, y, "ntap" if kind == "pmos" else "ptap")
    dev.tap_metal(canvas, x0, x1, y)
    wiring.track("vdd" if kind == "pmos" else "vss", y, left, right, RAIL_WIDTH)


def strip_width(strip):
    gates = [part[1] for part in strip[1::2]]
    return 2 * dev.SD_END + sum(gates) + dev.SD_INNER * (len(gates) - 1)


# Lay strips left to right from x, each with its gate net
def lay(row, x, parts, w, rows=1):
    for strip, gate in parts:
        x = row.strip(x, w, strip, gate, rows=rows)
    row.close_implant()
    return x


def row_width(parts):
    return sum(strip_width(strip) for strip, _ in parts) + dev.STRIP_GAP * (len(parts) - 1)


# NMOS unit rows

def unit(drain, gate, outward):
    strip = _strip(["vss", drain], [(gate, UNIT_L)])
    return (strip if outward else strip[::-1]), gate


def pair(inner, outer, gate, right):
    strip = _strip([inner, "vss", outer], [(gate, UNIT_L)] * 2)
    return (strip if right else strip[::-1]), gate


def stack(drain, middle, gate, outward):
    strip = _strip(["vss", middle, drain], [(gate, UNIT_L)] * 2)
    return (strip if outward else strip[::-1]), gate


def mirrored(right):
    left = [(strip[::-1], gate) for strip, gate in reversed(right)]
    return left, right


# Master, buffer and G3 copies about the lone G3 low-range unit: positions 1 to 9 each side
def ibias_units():
    right = [pair("buf_high", "g3_high", "high_gate", True),
             pair("buf_low", "unit0", "ibias", True),
             pair("buf_high", "g3_high", "high_gate", True),
             pair("buf_high", "buf_high", "high_gate", True),
             unit("unit0", "ibias", True),
             unit("vss", "vss", True)]
    left, right = mirrored(right)
    return left + [unit("g3_low", "ibias", True)] + right


# G1 and G2 copies of the trimmed master: positions 1 to 8 each side
def vtrim_units():
    right = [pair("g1_low", "g2_low", "vtrim", True),
             pair("g1_low", "g1_low", "vtrim", True),
             pair("g2_low", "g1_low", "vtrim", True),
             pair("g2_low", "g1_low", "vtrim", True),
             unit("vss", "vss", True)]
    left, right = mirrored(right)
    return left + right


# B units of the trim reference (t1) and the trimmed master (t2), t1 t2 t2 t1 t1 t2 t2 t1
def b_units():
    t2_pair = _strip(["ttrim", "ttrim_mid", "vss", "ttrim_mid", "ttrim"], [("vtrim", UNIT_L)] * 4)
    right = [(t2_pair, "vtrim"),
             stack("tsink", "tsink_mid", "ibias", True),
             stack("vss", "vss", "vss", True)]
    left, right = mirrored(right)
    centre = _strip(["tsink", "tsink_mid", "vss", "tsink_mid", "tsink"], [("ibias", UNIT_L)] * 4)
    return left + [(centre, "ibias")] + right


# PMOS trim array

TRIM_GROUPS = {
    "D": ("tp", "tdiode_mid", "tdiode", "tp"),
    "F": ("tp", "tfix_mid", "tfix", "vtrim"),
    "0": ("tg0", "td0_mid", "td0", "vtrim"),
    "1": ("tg1", "td1_mid", "td1", "vtrim"),
    "2": ("tg2", "td2_mid", "td2", "vtrim"),
    "3": ("tg3", "td3_mid", "td3", "vtrim"),
    "4": ("tg4", "td4_mid", "td4", "vtrim"),
    "x": ("vdd", "vdd", "vdd", "vdd"),
}

# Rows above the centre row, nearest first; each is two unit rows. The rows
# below are their point reflections, so every group has its centroid on the
# bit 0 unit.
TRIM_UPPER = ["DF4D3FD", "FDD4FDF", "D3FDF4D", "DFD4DFD"]
TRIM_CENTRE = "2210122"


def trim_strip(group):
    gate, middle, low, drain = TRIM_GROUPS[group]
    strip = _strip(["vdd", middle, low, drain], [(gate, UNIT_L), (gate, UNIT_L), (gate, TRIM_CASCODE_L)])
    return strip, gate


def trim_nets(pattern):
    nets = []
    for group in pattern:
        gate, middle, low, drain = TRIM_GROUPS[group]
        for net in (drain, gate, middle, low):
            if net != "vdd" and net not in nets:
                nets.append(net)
    return nets


class Bank:
    def __init__(self, layout):
        self.canvas = Canvas(layout, "bias")
        self.wiring = Wiring(self.canvas)
        self.pins = {}

    # Slots from a list of net lists; a plain name spans the inner width
    def slots(self, entries):
        result = []
        for entry in entries:
            if isinstance(entry, str):
                result.append([(entry, INNER, self.width - INNER)])
            else:
                result.append(entry)
        return result

    def riser(self, net, x, low=None, high=None):
        ys = [y for name, y, t0, t1 in self.wiring.tracks if name == net and t0 + 0.2 <= x <= t1 - 0.2]
        y0 = min(ys) - 0.3 if low is None else low
        y1 = max(ys) + 0.3 if high is None else high
        self.wiring.riser(net, x, y0, y1)

    def bottom_pin(self, net, x):
        _pin_stub(self.canvas, self.pins, net, x, PIN_WIDTH / 2, "met3", PIN_WIDTH)
        self.riser(net, x, low=0.1)

    def top_pin(self, net, x):
        _pin_stub(self.canvas, self.pins, net, x, self.height - PIN_WIDTH / 2, "met3", PIN_WIDTH)
        self.riser(net, x, high=self.height - 0.1)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    bank = Bank(layout)
    canvas, wiring = bank.canvas, bank.wiring

    ibias_parts = ibias_units()
    vtrim_parts = vtrim_units()
    b_parts = b_units()
    trim_width = 9 * strip_width(trim_strip("D")[0]) + 8 * dev.STRIP_GAP
    widest = max(row_width(ibias_parts), row_width(vtrim_parts), row_width(b_parts), trim_width)
    bank.width = round(widest + 2 * (EDGE + 1.5), 1)
    width = bank.width
    centre = width / 2
    print(f"bias: drawing, {width:.1f} um wide")

    slices = [RANGE_X + RANGE_WIDTH + SLICE_WIDTH * k for k in range(5)]
    range_span = (RANGE_X, RANGE_X + RANGE_WIDTH - 0.5)
    slice_spans = [(x, x + SLICE_WIDTH - 0.5) for x in slices]
    bits_span = (slices[0], slices[-1] + SLICE_WIDTH - 0.5)
    bus = BUS_X - 0.5

    def per_slice(net_of_bit, range_net=None):
        entries = [(net_of_bit.format(k=k), x0, x1) for k, (x0, x1) in enumerate(slice_spans)]
        if range_net:
            entries.append((range_net, *range_span))
        return entries

    # NMOS unit rows
    y_tap = 1.4
    for parts, w, band in ((b_parts, 2.0, ["tsink", "tsink_mid", "ttrim", "ttrim_mid", "ibias", "vtrim"]),
                           (vtrim_parts, 1.0, ["g1_low", "g2_low", "vtrim"]),
                           (ibias_parts, 1.0, ["unit0", "buf_low", "buf_high", "g3_high", "g3_low",
                                               "ibias", "high_gate"])):
        row = Row(canvas, wiring, "nmos", y_tap, bank.slots(band))
        x0 = centre - row_width(parts) / 2
        lay(row, x0, parts, w)
        rail_tap(canvas, wiring, "nmos", x0 - 0.3, x0 + row_width(parts) + 0.3, y_tap, 0.0, width)
        y_tap = row.next_tap()

    # logic NMOS and cascodes
    cascode_end = width - INNER
    mid_slots = [[("ibias", RANGE_X, cascode_end)],
                 [("high_gate", RANGE_X, cascode_end)],
                 [("vbg1", RANGE_X, cascode_end)],
                 [("vbg2", RANGE_X, cascode_end)],
                 [("range", *range_span), ("tp", bits_span[0], cascode_end)],
                 per_slice("trim{k}", "rangeb") + [("vtrim", bus, cascode_end)],
                 per_slice("trim{k}b", "range_buf") + [("unit0", bus, cascode_end)],
                 per_slice("trim{k}_buf", "vbg1h") + [("tsink", bus, cascode_end)],
                 per_slice("tg{k}", "vbg2h") + [("ttrim", bus, cascode_end)]]
    for net in ("g1_low", "g2_low", "buf_low", "buf_high", "g3_low", "g3_high", "vbbuf", "vbg3"):
        mid_slots.append([(net, bus, cascode_end)])
    mid = Row(canvas, wiring, "nmos", y_tap, mid_slots)

    def logic(row, x, devices):
        for left, gate, right, w, length in devices:
            x = row.strip(x, w, _strip([left, right], [(gate, length)]), gate, logic=True)

    logic(mid, RANGE_X + 0.2, [("vss", "range", "rangeb", 1.0, SHORT_L),
                               ("vss", "rangeb", "range_buf", 1.0, SHORT_L),
                               ("vss", "rangeb", "high_gate", 1.0, SHORT_L),
                               ("ibias", "range_buf", "high_gate", 1.0, SHORT_L),
                               ("vbg1", "range_buf", "vbg1h", 1.0, SHORT_L),
                               ("vbg2", "range_buf", "vbg2h", 1.0, SHORT_L)])
    for k, x in enumerate(slices):
        logic(mid, x + 0.2, [("vss", f"trim{k}", f"trim{k}b", 1.0, SHORT_L),
                             ("vss", f"trim{k}b", f"trim{k}_buf", 1.0, SHORT_L),
                             ("tp", f"trim{k}_buf", f"tg{k}", 1.0, SHORT_L)])

    def cascode(source, drain, gate, count):
        nets = [source] + [drain, source] * (count // 2) + ([drain] if count % 2 else [])
        return _strip(nets, [(gate, CASCODE_L)] * count), gate

    cascodes = [cascode("unit0", "ibias", "ibias", 4),
                cascode("tsink", "tp", "ibias", 4),
                cascode("buf_low", "vbbuf", "ibias", 2),
                cascode("g3_low", "vbg3", "ibias", 1),
                cascode("ttrim", "vtrim", "vtrim", 4),
                cascode("g1_low", "vbg1", "vtrim", 10),
                cascode("g2_low", "vbg2", "vtrim", 6),
                cascode("buf_high", "vbbuf", "high_gate", 8),
                cascode("g3_high", "vbg3", "high_gate", 4)]
    cascode_x1 = lay(mid, BLOCKS_X, cascodes, 4.0)
    rail_tap(canvas, wiring, "nmos", RANGE_X, cascode_x1, y_tap, 0.0, width)

    # The band under the cascodes is deep, so a second p-tap over them keeps
    # their drains within latch-up reach.
    mid_tap = mid.next_tap()
    rail_tap(canvas, wiring, "nmos", RANGE_X, cascode_x1, mid_tap, 0.0, width)

    # well edge: the n-tap of the PMOS row clears the p-tap by the well spacing
    y_tap = mid_tap + dev.TAP_HEIGHT + 0.34 + dev.NWELL_ENCLOSURE
    well_bottom = y_tap - dev.TAP_HEIGHT / 2 - dev.NWELL_ENCLOSURE
    reference_end = width - INNER
    upper_slots = [[("vbg1", RANGE_X, reference_end)],
                   [("vbg2", RANGE_X, reference_end)],
                   [("range", *range_span), ("tp", *bits_span), ("vbbuf", bus, width)],
                   per_slice("trim{k}", "rangeb") + [("vbg3", bus, reference_end)],
                   per_slice("trim{k}b", "range_buf") + [("g3_mid", bus, reference_end)],
                   per_slice("trim{k}_buf", "vbg1h"),
                   per_slice("tg{k}", "vbg2h")]
    upper = Row(canvas, wiring, "pmos", y_tap, upper_slots,
                internal=("g1_mid1", "g1_mid2", "g1_mid3", "g2_mid"))
    logic(upper, RANGE_X + 0.2, [("vdd", "range", "rangeb", 0.42, PULLUP_L),
                                 ("vdd", "rangeb", "range_buf", 1.0, SHORT_L),
                                 ("vdd", "range_buf", "vbg1h", 1.0, SHORT_L),
                                 ("vbg1", "rangeb", "vbg1h", 1.0, SHORT_L),
                                 ("vdd", "range_buf", "vbg2h", 1.0, SHORT_L),
                                 ("vbg2", "rangeb", "vbg2h", 1.0, SHORT_L)])
    for k, x in enumerate(slices):
        logic(upper, x + 0.2, [("vdd", f"trim{k}", f"trim{k}b", 0.42, PULLUP_L),
                               ("vdd", f"trim{k}b", f"trim{k}_buf", 1.0, SHORT_L),
                               ("vdd", f"trim{k}_buf", f"tg{k}", 1.0, SHORT_L),
                               ("tp", f"trim{k}b", f"tg{k}", 1.0, SHORT_L)])

    # references: G1 and G2 stacks as single fingers, two buffer units, 37 G3 units
    x = BLOCKS_X
    x = upper.strip(x, 8.75, _strip(["vdd", "g1_mid1", "g1_mid2", "g1_mid3", "vbg1"], [("vbg1", 4.0)] * 4), "vbg1")
    x = upper.strip(x, 16.3, _strip(["vdd", "g2_mid", "vbg2"], [("vbg2", UNIT_L)] * 2), "vbg2")
    x = upper.strip(x, 4.0, _strip(["vbbuf", "vdd", "vbbuf"], [("vbbuf", UNIT_L)] * 2), "vbbuf")
    x = upper.strip(x, 1.0, _strip(["vbg3", "g3_mid", "vdd", "g3_mid", "vbg3"], [("vbg3", UNIT_L)] * 4), "vbg3",
                    rows=12)
    reference_x1 = upper.strip(x, 1.0, _strip(["vdd", "g3_mid", "vbg3"], [("vbg3", UNIT_L)] * 2), "vbg3", rows=13)
    upper.close_implant()
    rail_tap(canvas, wiring, "pmos", RANGE_X, reference_x1, y_tap, 0.0, width - INNER)
    upper_tap = y_tap
    y_tap = upper.next_tap()

    # trim array, lowest block first
    trim_x0 = centre - trim_width / 2
    patterns = [pattern[::-1] for pattern in reversed(TRIM_UPPER)] + [TRIM_CENTRE] + TRIM_UPPER
    trim_taps = []
    for pattern in patterns:
        nets = trim_nets(pattern)
        row = Row(canvas, wiring, "pmos", y_tap, bank.slots(nets + [[]] * (TRIM_SLOTS - len(nets))))
        count = 1 if pattern == TRIM_CENTRE else 2
        lay(row, trim_x0, [trim_strip(group) for group in "x" + pattern + "x"], 2.0, count)
        rail_tap(canvas, wiring, "pmos", trim_x0 - 0.3, trim_x0 + trim_width + 0.3, y_tap, 0.0, width)
        trim_taps.append(y_tap)
        y_tap = row.next_tap()
    top_tap = y_tap
    rail_tap(canvas, wiring, "pmos", trim_x0 - 0.3, trim_x0 + trim_width + 0.3, top_tap, 0.0, width)
    well_top = top_tap + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE
    canvas.rect("nwell", INNER, well_bottom, width - INNER, well_top)
    bank.height = round(well_top + 1.2, 1)
    height = bank.height

    # risers of the range slice
    print("bias: wiring risers and pins")
    range_risers = ["range", "ibias", "high_gate", "rangeb", "range_buf", "vbg1h", "vbg2h", "vbg1", "vbg2"]
    riser_x = {net: RANGE_X + 0.5 + RISER_PITCH * k for k, net in enumerate(range_risers)}
    for net in ("range", "ibias"):
        bank.bottom_pin(net, riser_x[net])
    bank.riser("high_gate", riser_x["high_gate"])
    for net in ("rangeb", "range_buf", "vbg1h", "vbg2h", "vbg1", "vbg2"):
        bank.top_pin(net, riser_x[net])

    # risers of the bit slices, tp in slice 0
    for k, x in enumerate(slices):
        bank.bottom_pin(f"trim{k}", x + 0.5)
        for offset, net in enumerate((f"trim{k}b", f"trim{k}_buf", f"tg{k}"), 1):
            bank.riser(net, x + 0.5 + RISER_PITCH * offset)
    bank.riser("tp", slices[0] + 0.5 + RISER_PITCH * 4)

    # bus between the logic and the cascodes
    bus_nets = ["vtrim", "vbg3", "vbbuf", "unit0", "tsink", "ttrim", "g1_low", "g2_low", "buf_low", "buf_high",
                "g3_low", "g3_high", "tdiode_mid", "tdiode", "tfix_mid", "tfix", "td3_mid", "td3",
                "td4_mid", "td4"]
    for k, net in enumerate(bus_nets):
        x = BUS_X + BUS_PITCH * k
        if net == "vbg3":
            bank.top_pin(net, x)
        else:
            bank.riser(net, x)

    # supply pins on both sides, vbbuf on the right
    for x0 in (0.0, width - EDGE):
        pin(canvas, bank.pins, "vss", x0, 0.0, x0 + EDGE, mid_tap + 0.3)
    pin(canvas, bank.pins, "vdd", 0.0, upper_tap - 0.3, EDGE, height)
    pin(canvas, bank.pins, "vdd", width - EDGE, trim_taps[0] - 1.0, width, height)
    vbbuf_y = upper.track_y(2)
    pin(canvas, bank.pins, "vbbuf", width - 1.0, vbbuf_y - 0.15, width, vbbuf_y + 0.15)

    wiring.drop_vias()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = canvas.cell.dbbox()
    print(f"bias: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
