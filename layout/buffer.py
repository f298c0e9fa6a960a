# Output buffer layout

import os

import klayout.db as db

import devices as dev
from devices import Canvas, Wiring, mos_block, pin, poly_contact, tap_row, tap_metal
from ota import BAR_REACH, TAIL_LENGTH, TAIL_WIDTH, TAP_TO_DIFF, _contact_x, _strip

OUTPUT = "build/gds/buffer.gds"

TAIL_ROWS = 6               # six rows of four units: within the 15 um latch-up reach of the tap rows
FOLLOWER = (10.0, 1.0, 4)   # finger W, L and count: W=40 in all
WELL_GAP = 1.6              # follower well to tail well, over nwell.2a's 1.27 um
PIN = 0.8                   # side of a signal pin box


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "buffer")
    wiring = Wiring(canvas)
    pins = {}

    # rows and columns of the floor plan
    y_ptap = 0.45                      # substrate tap row, vss
    y_tap_low = y_ptap + 1.2           # lower n-tap row of the tail well
    y_tail = y_tap_low + TAP_TO_DIFF   # bottom of the tail diffusion
    y_follower = y_tail + 1.5          # bottom of the follower diffusion
    x_follower = 2.5
    fw, fl, fingers = FOLLOWER

    # follower: vss F out F vss F out F vss, gate bar at the bottom
    follower_strip = _strip(["vss", "out"] * (fingers // 2) + ["vss"], [("in", fl)] * fingers)
    follower = mos_block(canvas, x_follower, y_follower, "pmos", fw, 1, [follower_strip], bottom="in",
                         lvt=True, bar_reach=(BAR_REACH, 0.0))
    fx0, fy0, fx1, fy1 = follower.diff

    # tie the follower's well to out with an n-tap row over it
    f_tap = fy1 + 0.6
    tap_row(canvas, fx0, fx1, f_tap, "ntap")
    canvas.rect("nwell", fx0 - BAR_REACH - 0.2, follower.extent[1] - 0.2,
                fx1 + dev.NWELL_ENCLOSURE + 0.02, f_tap + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE)

    # tail: six rows of dummy, four units, dummy in one diffusion each
    dummy = _strip(["vdd"] * 3, [("vdd", TAIL_LENGTH)] * 2)
    units = _strip(["vdd", "out", "vdd", "out", "vdd"], [("vbias", TAIL_LENGTH)] * 4)
    tail_strip = dummy + units[1:] + dummy[1:]
    x_tail = fx1 + dev.NWELL_ENCLOSURE + 0.02 + WELL_GAP + BAR_REACH + 0.2
    tail = mos_block(canvas, x_tail, y_tail, "pmos", TAIL_WIDTH, TAIL_ROWS, [tail_strip], top="vdd",
                     bottom="vbias", bar_reach=(BAR_REACH, BAR_REACH))
    tx0, ty0, tx1, ty1 = tail.diff
    y_tap_high = tail.extent[3] + 0.2 + dev.TAP_HEIGHT / 2
    for y in (y_tap_low, y_tap_high):
        tap_row(canvas, tx0, tx1, y, "ntap")
        tap_metal(canvas, tx0, tx1, y)
    x_right = tx1 + BAR_REACH + 0.2
    canvas.rect("nwell", tx0 - BAR_REACH - 0.2, y_tap_low - dev.TAP_HEIGHT / 2 - dev.NWELL_ENCLOSURE,
                x_right, y_tap_high + dev.TAP_HEIGHT / 2 + dev.NWELL_ENCLOSURE)

    # substrate tap row along the bottom, under both wells
    tap_row(canvas, 0.5, x_right - 0.5, y_ptap, "ptap")
    tap_metal(canvas, 0.5, x_right - 0.5, y_ptap)

    # tail columns: vdd over both tap rows, the others over the block
    for net, x, y0, y1 in tail.columns:
        if net == "vdd":
            wiring.column(net, x, y_tap_low - 0.15, y_tap_high + 0.15)
        else:
            wiring.column(net, x, y0, y1)

    # gate bars: vbias and the dummies' vdd bar, both contacted at the left end
    contact_x = _contact_x(tail, "left")
    vbias_y = sum(tail.bar_bottom) / 2
    vdd_bar_y = sum(tail.bar_top) / 2
    poly_contact(canvas, contact_x, vbias_y)
    poly_contact(canvas, contact_x, vdd_bar_y)
    first_vdd = tail.columns[0][1]
    canvas.rect("met1", contact_x, vdd_bar_y - 0.16, first_vdd + dev.M1_COLUMN / 2, vdd_bar_y + 0.16)
    dev.via1(canvas, contact_x, vbias_y)

    # follower columns: out up to its well tap, vss down to the substrate taps
    for net, x, y0, y1 in follower.columns:
        if net == "out":
            wiring.column(net, x, y0, f_tap + 0.15)
            dev.mcon(canvas, x, f_tap)
        else:
            wiring.column(net, x, y_ptap - 0.15, y1)
    in_x = _contact_x(follower, "left")
    in_y = sum(follower.bar_bottom) / 2
    poly_contact(canvas, in_x, in_y)
    dev.via1(canvas, in_x, in_y)

    # join the follower to the tail's first out column, and the tail's out columns to the pin
    tail_out_x = [x for net, x, _, _ in tail.columns if net == "out"]
    out_x = [x for net, x, _, _ in follower.columns if net == "out"]
    tail_out_y = ty0 + 3.0
    out_y = fy0 + 8.0
    wiring.track("out", out_y, out_x[0] - 0.3, tail_out_x[0] + 0.3)
    wiring.track("out", tail_out_y, tail_out_x[0] - 0.3, x_right)

    # pins
    x_left = 0.0
    y_bottom = y_ptap - 0.45
    y_top = y_tap_high + 0.45
    wiring.track("vbias", vbias_y, x_left, contact_x)
    wiring.track("in", in_y, x_left, in_x)
    pin(canvas, pins, "vbias", x_left, vbias_y - 0.3, x_left + PIN, vbias_y + 0.3)
    pin(canvas, pins, "in", x_left, in_y - 0.3, x_left + PIN, in_y + 0.3)
    pin(canvas, pins, "out", x_right - PIN, tail_out_y - 0.3, x_right, tail_out_y + 0.3)
    pin(canvas, pins, "vss", x_left, y_bottom, x_right, y_ptap + 0.3)
    pin(canvas, pins, "vdd", tx0, y_tap_high - 0.3, tx1, y_top)
    for x in range(int(tx0) + 5, int(tx1), 10):
        dev.via1(canvas, x, y_tap_high)
    for x in range(5, int(x_right), 10):
        dev.via1(canvas, x, y_ptap)

    wiring.drop_vias()

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = canvas.cell.dbbox()
    print(f"buffer: wrote {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    return canvas.cell, pins


if __name__ == "__main__":
    main()
