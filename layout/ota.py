# Filter core transistor cells

import devices as dev
from devices import Canvas, Wiring, mos_block, pin, poly_contact, tap_row

TAIL_LENGTH = 20.0
TAIL_WIDTH = 4.0
BAR_REACH = 1.0
TAP_CLEARANCE = 0.2
TAP_TO_DIFF = dev.TAP_HEIGHT / 2 + TAP_CLEARANCE + dev.BAR_OFFSET + dev.BAR_WIDTH
BOTTOM_PIN = -1.0
TRACK_FIRST = 0.5
TRACK_PITCH = 0.7

G3_PAIR = (2.0, 20.0)
G3_DEGENERATION = (8.0, 5.0)
G3_CASCODE = (4.0, 10.0)
G3_MIRROR = (20.0, 20.0)
G3_MIRROR_INPUT_L = 19.1


def _contact_x(block, side):
    if side == "left":
        return block.diff[0] - BAR_REACH + 0.165
    return block.diff[2] + BAR_REACH - 0.165


def _strip(nets, gates, mirrored=False):
    strip = [nets[0]]
    for (gate, length), net in zip(gates, nets[1:]):
        strip += [(gate, length), net]
    return strip[::-1] if mirrored else strip


# Drain, pair half, degeneration, degeneration, pair half, drain
def _chain(nets, lengths, mirrored=False):
    return _strip(nets, list(zip(("vp", "vp", "vn", "vn"), lengths)), mirrored)


def _riser_from_met1(canvas, wiring, net, x, y, y_end):
    dev.via1(canvas, x, y)
    dev.via2(canvas, x, y)
    wiring.riser(net, x, y, y_end)


# Met2 pin box at the cell edge, fed from met1 or met3 at x
def _pin_stub(canvas, pins, net, x, y, layer, width=0.8):
    pin(canvas, pins, net, x - width / 2, y - 0.3, x + width / 2, y + 0.3)
    if layer == "met1":
        dev.via1(canvas, x, y)
    else:
        dev.via2(canvas, x, y)


def _pin_bar(canvas, wiring, pins, net, x0, x1, y):
    pin(canvas, pins, net, x0, y - 0.3, x1, y + 0.3)
    wiring.track(net, y, x0, x1, draw=False)


# pseudo-resistor

def _pseudo_half(canvas, x, drain, gate):
    block = mos_block(canvas, x, 0.0, "pmos", 0.42, 1, [[drain, (gate, 1.0), gate]], top=gate)
    x0, _, x1, y1 = block.diff
    gate_x = (block.gates[0][1] + block.gates[0][2]) / 2
    bar_y = sum(block.bar_top) / 2
    poly_contact(canvas, gate_x, bar_y)

    # tie the well tap to the gate end
    tap_y = -0.525
    tap_row(canvas, x0, x1, tap_y, "ntap")
    source_x = block.columns[1][1]
    canvas.rect("li", source_x - dev.LICON / 2, tap_y, source_x + dev.LICON / 2, 0.0)

    # join the gate contact to the source column
    canvas.rect("met1", gate_x - 0.16, bar_y - 0.16, source_x + dev.M1_COLUMN / 2, bar_y + 0.16)
    canvas.rect("met1", source_x - dev.M1_COLUMN / 2, y1, source_x + dev.M1_COLUMN / 2, bar_y + 0.16)
    canvas.rect("nwell", x0 - dev.NWELL_ENCLOSURE, tap_y - dev.TAP_HEIGHT / 2 - dev.NWELL_ENCLOSURE,
                x1 + dev.NWELL_ENCLOSURE, y1 + dev.NWELL_ENCLOSURE)
    return block, bar_y


# Pins: mid on the top edge, ref on the bottom edge
def pseudo_res(layout):
    canvas = Canvas(layout, "pseudo_res")
    wiring = Wiring(canvas)
    pins = {}
    left, bar_y = _pseudo_half(canvas, 0.0, "mid", "ref")
    right, _ = _pseudo_half(canvas, 3.3, "ref", "mid")

    # run mid up and ref down to the pins
    top_y = bar_y + 0.75
    bottom_y = -1.35
    for net, x, y0, y1 in left.columns + right.columns:
        if net == "mid":
            wiring.column(net, x, y0, top_y + 0.3)
        else:
            wiring.column(net, x, bottom_y - 0.3, y1)
    x_min = left.diff[0] - 0.3
    x_max = right.diff[2] + 0.3
    pin(canvas, pins, "mid", x_min, top_y - 0.2, x_max, top_y + 0.3)
    pin(canvas, pins, "ref", x_min, bottom_y - 0.3, x_max, bottom_y + 0.2)
    wiring.track("mid", top_y, x_min, x_max, draw=False)
    wiring.track("ref", bottom_y, x_min, x_max, draw=False)
    wiring.drop_vias()
    return canvas.cell, pins


# tails

def _groups(rows):
    # Five rows at most between tap rows keeps every diffusion within the 15 um latch-up reach.
    count = -(-rows // 5)
    base, extra = divmod(rows, count)
    return [base + 1] * extra + [base] * (count - extra)


def _tail_half(canvas, y_tap, strips, rows):
    blocks = []
    taps = [y_tap]
    for count in _groups(rows):
        block = mos_block(canvas, 0.0, taps[-1] + TAP_TO_DIFF, "pmos", TAIL_WIDTH, count, strips,
                          top="vbhigh", bottom="vbias", bar_reach=(BAR_REACH, BAR_REACH))
        blocks.append(block)
        taps.append(block.extent[3] + TAP_CLEARANCE + dev.TAP_HEIGHT / 2)
    for tap_y in taps:
        tap_row(canvas, blocks[0].diff[0], blocks[0].diff[2], tap_y, "ntap")
    return blocks, taps


# Tail stacks of both slices in two halves of `rows` rows each, slice A in the
# middle column, slice B around it in swapped order in the other half
def _tails(canvas, wiring, rows):
    def unit(first, middle, last, gate):
        return [first, (gate, TAIL_LENGTH), middle, (gate, TAIL_LENGTH), last]

    def shared(first, second):
        return first[:-1] + second

    bottom_strips = [shared(unit("sd", "td", "vdd", "vbhigh"), unit("vdd", "tc", "sc", "vbhigh")),
                     unit("sb", "tb", "vdd", "vbias"),
                     shared(unit("sc", "tc", "vdd", "vbhigh"), unit("vdd", "td", "sd", "vbhigh"))]
    top_strips = [shared(unit("sc", "tc", "vdd", "vbhigh"), unit("vdd", "td", "sd", "vbhigh")),
                  unit("vdd", "ta", "sa", "vbias"),
                  shared(unit("sd", "td", "vdd", "vbhigh"), unit("vdd", "tc", "sc", "vbhigh"))]

    halves = []
    y_tap = 0.0
    for strips in (bottom_strips, top_strips):
        blocks, taps = _tail_half(canvas, y_tap, strips, rows)
        halves.append((blocks, taps))
        y_tap = taps[-1]
    x0, x1 = halves[0][0][0].diff[0], halves[0][0][0].diff[2]

    for index, (blocks, taps) in enumerate(halves):
        low, high = blocks[0].extent[1], blocks[-1].extent[3]

        # run met1 columns over the half, vdd columns also over its tap rows
        vdd_low = taps[0] - 0.15 if index else BOTTOM_PIN - 0.3
        vdd_x = []
        for net, x, _, _ in blocks[0].columns:
            if net == "vdd":
                wiring.column(net, x, vdd_low, taps[-1] + 0.15)
                vdd_x.append(x)
            else:
                wiring.column(net, x, low, high)
        for tap_y in taps[index:]:
            for x in vdd_x:
                dev.mcon(canvas, x, tap_y)

        # contact the gate bars, vbias on the right and vbhigh on the left
        for block in blocks:
            poly_contact(canvas, _contact_x(block, "right"), sum(block.bar_bottom) / 2)
            poly_contact(canvas, _contact_x(block, "left"), sum(block.bar_top) / 2)

        # join the columns of each net on met2
        nets = []
        for net, _, _, _ in blocks[0].columns:
            if net not in nets:
                nets.append(net)
        y = low + 3.0
        for net in nets:
            width = 2.0 if net == "vdd" else dev.TRACK
            wiring.track(net, y + width / 2, x0 - 0.3, x1 + 0.3, width)
            y += width + 0.6

    # run the gate spines down to the bottom edge
    last = halves[1][0][-1]
    tails = {"x0": x0, "x1": x1, "y_top": y_tap,
             "vbhigh_x": _contact_x(last, "left"), "vbias_x": _contact_x(last, "right")}
    wiring.column("vbhigh", tails["vbhigh_x"], BOTTOM_PIN - 0.3, last.bar_top[1] + 0.01, width=0.32)
    wiring.column("vbias", tails["vbias_x"], BOTTOM_PIN - 0.3, last.bar_bottom[1] + 0.01, width=0.32)

    canvas.rect("nwell", x0 - BAR_REACH - 0.2, -dev.TAP_HEIGHT / 2 - dev.NWELL_ENCLOSURE,
                x1 + BAR_REACH + 0.2, y_tap + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE)
    return tails


# pair, mirror, switch

def _track_offsets(count):
    return [TRACK_FIRST + TRACK_PITCH * k for k in range(count)]


# Two bands of chains with a shared vp bar between them and vn bars outside.
# The upper band runs each slot the other way round for a common centroid.
# Each band has one met2 track a net. Bands too narrow for their tracks take
# them `outside`: the tracks step from the band away from the other band, and
# its columns run out over the vn bar to their own tracks.
def _pair_array(canvas, wiring, x, y, width, track_nets, lower, upper, outside=False):
    band_gap = 2 * dev.BAR_OFFSET + dev.BAR_WIDTH
    bands = []
    for index, strips in enumerate((lower, upper)):
        top, bottom = ("vp", "vn") if index == 0 else ("vn", "vp")
        block = mos_block(canvas, x, y + index * (width + band_gap), "pmos", width, 1, strips, top=top,
                          bottom=bottom, lvt=True, bar_reach=(0.0, BAR_REACH))
        if not outside:
            wiring.block(block)
        bands.append(block)

    # join degeneration midpoints straight across the vp bar where they line up
    for net, cx, _, c1 in bands[0].columns:
        for other, ox, o0, _ in bands[1].columns:
            if net == other and net in ("sm", "sn") and abs(cx - ox) < 1e-3:
                canvas.rect("met1", cx - dev.M1_COLUMN / 2, c1 - 0.1, cx + dev.M1_COLUMN / 2, o0 + 0.1)

    # lay one met2 track a net in each band
    x0, x1 = bands[0].diff[0], bands[0].diff[2]
    offsets = _track_offsets(len(track_nets))
    tracks = {}
    for index, block in enumerate(bands):
        for offset, net in zip(offsets, track_nets):
            span = track_nets[net] or (x0 - 0.3, x1 + 0.3)
            track_y = block.diff[3] - offset if outside and index == 0 else block.diff[1] + offset
            wiring.track(net, track_y, span[0], span[1])
            tracks.setdefault(net, []).append(track_y)

    # Each column stops at its own track. Run on to the last track, a column
    # can land on a column of the block beyond the band and short to it.
    top_y = bands[1].extent[3]
    if outside:
        for net, cx, _, c1 in bands[0].columns:
            wiring.column(net, cx, tracks[net][0] - 0.25, c1)
        for net, cx, c0, _ in bands[1].columns:
            wiring.column(net, cx, c0, tracks[net][1] + 0.25)
        top_y = max(top_y, bands[1].diff[1] + offsets[-1] + 0.25)

    # contact vn bars at the right end and the vp bar further out
    vn_x = _contact_x(bands[0], "right")
    vp_x = vn_x + 1.6
    vp_y = sum(bands[0].bar_top) / 2
    canvas.rect("poly", x1 + BAR_REACH - 0.1, bands[0].bar_top[0], vp_x + 0.165, bands[0].bar_top[1])
    poly_contact(canvas, vn_x, sum(bands[0].bar_bottom) / 2)
    poly_contact(canvas, vn_x, sum(bands[1].bar_top) / 2)
    poly_contact(canvas, vp_x, vp_y)
    return {"bands": bands, "x0": x0, "x1": x1, "tracks": tracks, "vn_x": vn_x, "vp_x": vp_x, "vp_y": vp_y,
            "vn_low": sum(bands[0].bar_bottom) / 2, "vn_high": sum(bands[1].bar_top) / 2,
            "top": top_y}


# Tap row closing the well over the pair, strapped to a vdd track
def _pair_tap(canvas, wiring, x0, x1, y, vias):
    tap_row(canvas, x0, x1, y, "ntap")
    dev.tap_metal(canvas, x0, x1, y)
    for x in vias:
        dev.via1(canvas, x, y)
    wiring.track("vdd", y, x0, x1, 0.32)


# NMOS block above the tap row at y_tap, gate bars at both ends contacted on the left
def _nmos_block(canvas, wiring, x, y_tap, width, rows, strips, gate, lvt=False):
    block = mos_block(canvas, x, y_tap + TAP_TO_DIFF, "nmos", width, rows, strips, top=gate, bottom=gate,
                      lvt=lvt, bar_reach=(BAR_REACH, 0.0))
    wiring.block(block)
    spine_x = _contact_x(block, "left")
    low, high = sum(block.bar_bottom) / 2, sum(block.bar_top) / 2
    poly_contact(canvas, spine_x, low)
    poly_contact(canvas, spine_x, high)
    top_tap = block.extent[3] + TAP_CLEARANCE + dev.TAP_HEIGHT / 2
    return block, top_tap, spine_x, low, high


# P-tap rows at the given heights, with the block's vss columns run onto them
def _ptaps(canvas, wiring, block, x0, x1, taps, strap=True):
    for tap_y in taps:
        tap_row(canvas, x0, x1, tap_y, "ptap")
        if strap:
            dev.tap_metal(canvas, x0, x1, tap_y)
    for net, cx, _, _ in block.columns:
        if net == "vss":
            wiring.column(net, cx, min(taps) - 0.16, max(taps) + 0.16)
            if not strap:
                for tap_y in taps:
                    dev.mcon(canvas, cx, tap_y)


# NMOS mirror as da N1 vss N2 out N2 vss N1 da, p-taps above and below
def _mirror(canvas, wiring, x, y_tap, width, rows, groups=1, tap_x1=None):
    strip = _strip(["da"] + ["vss", "out", "vss", "da"] * groups, [("da", TAIL_LENGTH)] * (4 * groups))
    block, top_tap, spine_x, low, high = _nmos_block(canvas, wiring, x, y_tap, width, rows, [strip], "da")
    wiring.column("da", spine_x, low - 0.16, high + 0.16, width=0.32)
    tap_x1 = tap_x1 if tap_x1 is not None else block.diff[2] + 0.3
    _ptaps(canvas, wiring, block, spine_x - 0.5, tap_x1, (y_tap, top_tap))
    return block, top_tap


def _switch(canvas, wiring, x, y, kind, gate):
    strip = _strip(["dd", "out", "dd", "out", "dd"], [(gate, 0.5)] * 4)
    block = mos_block(canvas, x, y, kind, 5.0, 1, [strip], top=gate, bar_reach=(0.0, BAR_REACH))
    wiring.block(block)
    contact_x = _contact_x(block, "right")
    contact_y = sum(block.bar_top) / 2
    poly_contact(canvas, contact_x, contact_y)
    return contact_x, contact_y


# Pins shared by the sliced OTAs
def _slice_pins(canvas, wiring, pins, tails, pair, top_pin):
    _pin_stub(canvas, pins, "vbhigh", tails["vbhigh_x"], BOTTOM_PIN, "met1")
    _pin_stub(canvas, pins, "vss", 5.0, BOTTOM_PIN, "met3")
    _pin_bar(canvas, wiring, pins, "vdd", 120.0, 172.0, BOTTOM_PIN)
    _pin_stub(canvas, pins, "vbias", tails["vbias_x"], BOTTOM_PIN, "met1")
    _pin_stub(canvas, pins, "out", 100.0, top_pin, "met3")
    _pin_stub(canvas, pins, "vn", pair["vn_x"], top_pin, "met1")
    _pin_stub(canvas, pins, "vp", pair["vp_x"], top_pin, "met1")


# G1

# Pins: vbhigh, vss, vdd and vbias on the bottom edge, out, vn and vp on the top edge
def ota_g1(layout):
    canvas = Canvas(layout, "ota_g1")
    wiring = Wiring(canvas)
    pins = {}
    tails = _tails(canvas, wiring, 5)
    y_t = tails["y_top"]

    # place the mirror on the left, in the substrate
    mirror, mirror_top_tap = _mirror(canvas, wiring, 1.5, y_t + 0.75, 12.5, 2)
    mirror_out = [x for net, x, _, _ in mirror.columns if net == "out"][0]

    # The vn side is four times wider than the vp side, so each chain carries
    # one vp finger of each device and four vn fingers of each, in one strip.
    def chain(nets, mirrored):
        drain, source, middle, far, out = nets
        vn_side = [("vn", 1.0)] * 4
        strip = _strip([drain, source, middle], [("vp", 2.0)] * 2)
        for _ in range(2):
            strip += _strip([middle, far, out, far, middle], vn_side)[1:]
        return strip[::-1] if mirrored else strip

    slice_a = ["da", "sa", "sm", "sb", "out"]
    slice_b = ["da", "sc", "sn", "sd", "out"]
    lower = [chain(nets, mirrored) for nets, mirrored in
             ((slice_b, True), (slice_b, False), (slice_a, True), (slice_b, True), (slice_b, False))]
    upper = [strip[::-1] for strip in lower]
    local = (119.5, 198.5)
    track_nets = {"sc": local, "da": (0.3, 198.5), "out": (mirror_out - 0.4, 198.5), "sa": local, "sb": local,
                  "sd": local, "sn": local, "sm": local}
    pair = _pair_array(canvas, wiring, 120.0, y_t + TAP_TO_DIFF, 6.25, track_nets, lower, upper)

    # extend the well over the pair
    pair_tap = pair["top"] + TAP_CLEARANCE + dev.TAP_HEIGHT / 2
    _pair_tap(canvas, wiring, 119.0, pair["x1"] + 0.2, pair_tap, (125.0, 145.0, 165.0, 185.0))
    canvas.rect("nwell", 118.5, y_t, tails["x1"] + BAR_REACH + 0.2, pair_tap + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE)
    vss_y = mirror.diff[1] + 19.0
    wiring.track("vss", vss_y, 0.3, mirror.diff[2] + 0.3)

    # run risers between the blocks
    top_pin = mirror_top_tap + 1.0
    wiring.riser("vss", 5.0, BOTTOM_PIN, vss_y + 0.3)
    wiring.riser("tc", 30.0, 2.0, y_t - 2.0)
    wiring.riser("td", 31.0, 2.0, y_t - 2.0)
    wiring.riser("out", 100.0, pair["tracks"]["out"][0] - 0.3, top_pin)
    for offset, net in enumerate(("sa", "sb", "sc", "sd")):
        wiring.riser(net, 150.0 + offset, 2.0, pair["tracks"][net][1] + 0.3)
    for offset, net in enumerate(("sm", "sn")):
        wiring.riser(net, 130.0 + offset, pair["tracks"][net][0] - 0.3, pair["tracks"][net][1] + 0.3)
    for x in (140.0, 170.0):
        wiring.riser("vdd", x, BOTTOM_PIN, pair_tap + 0.3)
    wiring.column("vn", pair["vn_x"], pair["vn_low"] - 0.16, top_pin + 0.3, width=0.32)
    wiring.column("vp", pair["vp_x"], pair["vp_y"] - 0.16, top_pin + 0.3, width=0.32)

    # place the pins
    _slice_pins(canvas, wiring, pins, tails, pair, top_pin)

    wiring.drop_vias()
    return canvas.cell, pins


# G2

# Pins: vbhigh, vss, range, rangeb, vdd and vbias on the bottom edge, out, vn
# and vp on the top edge
def ota_g2(layout):
    canvas = Canvas(layout, "ota_g2")
    wiring = Wiring(canvas)
    pins = {}
    tails = _tails(canvas, wiring, 17)
    y_t = tails["y_top"]

    # place the mirror on the left, in the substrate
    mirror, mirror_top_tap = _mirror(canvas, wiring, 1.5, y_t + 0.75, 12.0, 2, tap_x1=89.2)
    mirror_out = [x for net, x, _, _ in mirror.columns if net == "out"][0]

    # place the pair on the right, in the tails' well
    lengths = (4.0, 4.0, 4.0, 4.0)
    slice_a = ["da", "sa", "sm", "sb", "out"]
    slice_b = ["da", "sc", "sn", "sd", "dd"]
    lower = [_chain(nets, lengths, mirrored) for nets, mirrored in
             ((slice_b, True), (slice_b, False), (slice_a, True), (slice_b, True), (slice_b, False))]
    upper = [strip[::-1] for strip in lower]
    local = (109.5, 199.2)
    track_nets = {"sc": local, "da": (0.3, 199.2), "out": (mirror_out - 0.4, 163.6), "dd": (84.0, 199.2),
                  "sa": local, "sb": local, "sd": local, "sn": local}
    pair = _pair_array(canvas, wiring, 110.0, y_t + TAP_TO_DIFF, 6.0, track_nets, lower, upper)

    # place the slice B drain switch between them
    upper_y = pair["bands"][1].diff[1]
    range_x, range_y = _switch(canvas, wiring, 84.5, upper_y + 0.5, "nmos", "range")
    rangeb_x, rangeb_y = _switch(canvas, wiring, 90.5, upper_y + 0.5, "pmos", "rangeb")

    # extend the well over the pair and S2
    pair_tap = pair["top"] + TAP_CLEARANCE + dev.TAP_HEIGHT / 2
    _pair_tap(canvas, wiring, 89.9, pair["x1"] + 0.2, pair_tap, (100.0, 130.0, 160.0, 190.0))
    canvas.rect("nwell", 89.6, y_t, tails["x1"] + BAR_REACH + 0.2, pair_tap + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE)
    vss_y = mirror.diff[1] + 19.0
    wiring.track("vss", vss_y, 0.3, 84.0)

    # run risers between the blocks
    top_pin = mirror_top_tap + 1.0
    wiring.riser("vss", 5.0, BOTTOM_PIN, vss_y + 0.3)
    wiring.riser("tc", 30.0, 2.0, y_t - 2.0)
    wiring.riser("td", 31.0, 2.0, y_t - 2.0)
    _riser_from_met1(canvas, wiring, "range", range_x, range_y, BOTTOM_PIN)
    _riser_from_met1(canvas, wiring, "rangeb", rangeb_x, rangeb_y, BOTTOM_PIN)
    wiring.riser("out", 100.0, pair["tracks"]["out"][0] - 0.3, top_pin)
    wiring.riser("dd", 104.0, pair["tracks"]["dd"][0] - 0.3, pair["tracks"]["dd"][1] + 0.3)
    for offset, net in enumerate(("sa", "sb", "sc", "sd")):
        wiring.riser(net, 150.0 + offset, 2.0, pair["tracks"][net][1] + 0.3)
    for x in (140.0, 170.0):
        wiring.riser("vdd", x, BOTTOM_PIN, pair_tap + 0.3)
    wiring.column("vn", pair["vn_x"], pair["vn_low"] - 0.16, top_pin + 0.3, width=0.32)
    wiring.column("vp", pair["vp_x"], pair["vp_y"] - 0.16, top_pin + 0.3, width=0.32)

    # place the pins
    _pin_stub(canvas, pins, "range", range_x, BOTTOM_PIN, "met3")
    _pin_stub(canvas, pins, "rangeb", rangeb_x, BOTTOM_PIN, "met3")
    _slice_pins(canvas, wiring, pins, tails, pair, top_pin)

    wiring.drop_vias()
    return canvas.cell, pins


# G3

# Pins: vbias, vdd and vss on the bottom edge, out, vn and vp on the top edge
def ota_g3(layout):
    canvas = Canvas(layout, "ota_g3")
    wiring = Wiring(canvas)
    pins = {}
    pair_w, pair_l = G3_PAIR
    deg_w, deg_l = G3_DEGENERATION
    cascode_w, cascode_l = G3_CASCODE
    mirror_w, mirror_l = G3_MIRROR

    # draw the tails as sa ta vdd tb sb in one strip
    tail_strip = _strip(["sa", "ta", "vdd", "tb", "sb"], [("vbias", TAIL_LENGTH)] * 4)
    tails = mos_block(canvas, 0.0, TAP_TO_DIFF, "pmos", 1.0, 1, [tail_strip], top="vbias",
                      bar_reach=(BAR_REACH, 0.0))
    wiring.block(tails)
    x0, x1 = tails.diff[0], tails.diff[2]
    tap_row(canvas, x0, x1, 0.0, "ntap")
    vbias_x = _contact_x(tails, "left")
    poly_contact(canvas, vbias_x, sum(tails.bar_top) / 2)
    tail_track = TAP_TO_DIFF + 0.5
    wiring.track("sa", tail_track, x0 - 0.3, 3.0)
    wiring.track("sb", tail_track, x1 - 3.5, x1 + 0.3)
    vdd_x = [x for net, x, _, _ in tails.columns if net == "vdd"][0]
    dev.mcon(canvas, vdd_x, 0.0)

    # split each pair device over both bands, the degeneration device's extra
    # fingers in strips of their own
    fingers = round(deg_w / pair_w)
    chain = _chain(["da", "sa", "sm", "sb", "out"], (pair_l, deg_l, deg_l, pair_l))
    extra = _strip(["sa", "sm", "sb"], [("vp", deg_l), ("vn", deg_l)])
    lower = [chain] + [extra[::-1]] * (fingers - 1)
    upper = [extra] * (fingers - 1) + [chain[::-1]]

    # A band half the pair's W wide is too narrow for its tracks, so they lie
    # outside it; the lowest clears the tails' tracks by one pitch.
    track_nets = {"da": None, "sa": None, "sm": None, "sb": None, "out": None}
    band_w = pair_w / 2
    pair_y = tail_track + TRACK_PITCH + _track_offsets(len(track_nets))[-1] - band_w
    pair = _pair_array(canvas, wiring, 1.5, pair_y, band_w, track_nets, lower, upper, outside=True)
    right = max(x1, pair["x1"])

    # Fill the implant between the tail bar and the pair to avoid a psdm gap under 0.38 um.
    canvas.rect("psdm", x0 - dev.IMPLANT_ENCLOSURE, tails.bar_top[0], pair["x1"] + dev.IMPLANT_ENCLOSURE, pair_y)

    # close the well with a tap row over the pair
    pair_tap = pair["top"] + TAP_CLEARANCE + dev.TAP_HEIGHT / 2
    _pair_tap(canvas, wiring, x0, right, pair_tap, (30.0, 50.0, 70.0))
    canvas.rect("nwell", x0 - BAR_REACH - 0.2, -dev.TAP_HEIGHT / 2 - dev.NWELL_ENCLOSURE, right + BAR_REACH + 0.2,
                pair_tap + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE)
    wiring.column("vn", pair["vn_x"], pair["vn_low"] - 0.16, pair["vn_high"] + 0.16, width=0.32)

    # draw the mirror na N1 vss N2 nb N2 vss N1 na and the lvt cascodes
    # da N3 na, nb N4 out N4 nb, na N3 da above it
    mirror_tap = pair_tap + 0.75
    mirror_strip = _strip(["na", "vss", "nb", "vss", "na"],
                          [("na", G3_MIRROR_INPUT_L), ("na", mirror_l), ("na", mirror_l), ("na", G3_MIRROR_INPUT_L)])
    mirror, middle_tap, na_x, na_low, na_high = _nmos_block(canvas, wiring, 1.0, mirror_tap, mirror_w / 2, 1,
                                                            [mirror_strip], "na")
    wiring.column("na", na_x, na_low - 0.16, na_high + 0.16, width=0.32)
    cascode_strips = [_strip(["da", "na"], [("da", cascode_l)]),
                      _strip(["nb", "out", "nb"], [("da", cascode_l)] * 2),
                      _strip(["na", "da"], [("da", cascode_l)])]
    cascodes, top_tap, da_x, _, da_high = _nmos_block(canvas, wiring, 26.0, middle_tap, cascode_w / 2, 1,
                                                      cascode_strips, "da", lvt=True)

    # strap the p-taps, the middle row only through the mirror's vss columns
    tap_x1 = x1 + 0.8
    _ptaps(canvas, wiring, mirror, na_x - 0.5, tap_x1, (mirror_tap,))
    _ptaps(canvas, wiring, mirror, na_x - 0.5, tap_x1, (middle_tap,), strap=False)
    tap_row(canvas, na_x - 0.5, tap_x1, top_tap, "ptap")
    dev.tap_metal(canvas, na_x - 0.5, tap_x1, top_tap)
    for x in (10.0, 75.0):
        dev.via1(canvas, x, top_tap)
    wiring.track("vss", top_tap, na_x - 0.5, tap_x1, 0.32)

    # run the cascode columns down into the mirror, where the tracks are
    mirror_y = mirror.diff[1]
    for net, cx, _, c1 in cascodes.columns:
        wiring.column(net, cx, mirror_y + 1.0, c1)
    wiring.column("da", da_x, mirror_y + 1.0, da_high + 0.16, width=0.32)
    for offset, net in zip((1.5, 3.0, 4.5, 6.0, 7.5), ("na", "nb", "vss", "da", "out")):
        wiring.track(net, mirror_y + offset, na_x - 0.3, mirror.diff[2] + 0.3)

    # run risers between the blocks
    top_pin = top_tap + 1.0
    wiring.riser("sa", 2.5, tail_track - 0.3, pair["tracks"]["sa"][1] + 0.3)
    wiring.riser("sb", x1 - 3.0, tail_track - 0.3, pair["tracks"]["sb"][1] + 0.3)
    wiring.riser("sm", 12.0, pair["tracks"]["sm"][0] - 0.3, pair["tracks"]["sm"][1] + 0.3)
    wiring.riser("da", 14.0, pair["tracks"]["da"][0] - 0.3, mirror_y + 6.3)
    wiring.riser("out", 16.0, pair["tracks"]["out"][0] - 0.3, top_pin)
    wiring.riser("vss", x1 - 1.5, BOTTOM_PIN, top_tap + 0.3)
    wiring.riser("vdd", 40.0, BOTTOM_PIN, pair_tap + 0.3)
    _riser_from_met1(canvas, wiring, "vn", pair["vn_x"], pair["vn_high"], top_pin)
    _riser_from_met1(canvas, wiring, "vp", pair["vp_x"], pair["vp_y"], top_pin)
    wiring.column("vbias", vbias_x, BOTTOM_PIN - 0.3, sum(tails.bar_top) / 2 + 0.16, width=0.32)
    wiring.column("vdd", vdd_x, BOTTOM_PIN - 0.3, tails.diff[1])

    # place the pins
    _pin_stub(canvas, pins, "vbias", vbias_x, BOTTOM_PIN, "met1")
    _pin_bar(canvas, wiring, pins, "vdd", 39.5, 41.5, BOTTOM_PIN)
    _pin_stub(canvas, pins, "vss", x1 - 1.5, BOTTOM_PIN, "met3")
    _pin_stub(canvas, pins, "out", 16.0, top_pin, "met3")
    _pin_stub(canvas, pins, "vn", pair["vn_x"], top_pin, "met3")
    _pin_stub(canvas, pins, "vp", pair["vp_x"], top_pin, "met3")

    wiring.drop_vias()
    return canvas.cell, pins
