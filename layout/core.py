# Filter core layout

import os

import klayout.db as db

import arrays
import ota
from arrays import MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, rect, to_box

OUTPUT = "build/gds/core.gds"

# Channel tracks between G1 and G2, relative to the array exits
TRACK_HALF = 400
TRACK_STEP = 2000
CELL_CLEARANCE = 3500
G3_DROP = 6000
FOUT_Y = -4500
FOUT_STUB_GAP = 3000
FOUT_STUB_HALF = 200

# Supply straps
STRAP = 6000
STRAP_GAP = 2000
RAIL = 10000
EDGE_MARGIN = 3000


class Top:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("core")

    def place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans

    def pin(self, pins, net, trans, index=0):
        return to_box(pins[net][index]).transformed(trans)

    def label(self, spec, box, net):
        rect(self.cell, spec, box.left, box.bottom, box.right, box.top)
        text = db.Text(net, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(*arrays.LABELS[spec])).insert(text)

    def stub(self, box, y):
        """Met2 from a pin box at a cell edge straight out to y."""
        if y > box.top:
            return rect(self.cell, MET2, box.left, box.bottom, box.right, y)
        return rect(self.cell, MET2, box.left, y, box.right, box.top)

    def via2(self, x, y):
        arrays.cut(self.cell, VIA2, x - 100, y - 100)

    def via1(self, x, y):
        rect(self.cell, VIA1, x - 75, y - 75, x + 75, y + 75)

    def drop(self, x0, x1, y0, y1):
        """Tie met2 to a met4 strap over a box with via2 and via3 arrays."""
        rect(self.cell, MET2, x0, y0, x1, y1)
        rect(self.cell, MET3, x0, y0, x1, y1)
        columns = max(1, (x1 - x0 - 400) // 600 + 1)
        rows = max(1, (y1 - y0 - 400) // 600 + 1)
        start_x = x0 + (x1 - x0 - (columns - 1) * 600 - 200) // 2
        start_y = y0 + (y1 - y0 - (rows - 1) * 600 - 200) // 2
        start_x -= start_x % 5
        start_y -= start_y % 5
        for i in range(columns):
            for j in range(rows):
                arrays.cut(self.cell, VIA2, start_x + 600 * i, start_y + 600 * j)
                arrays.cut(self.cell, VIA3, start_x + 600 * i, start_y + 600 * j)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Top(layout)

    # draw the leaf cells
    print("core: drawing cells")
    resistor = ota.pseudo_res(layout)
    g1, g1_pins = ota.ota_g1(layout)
    g2, g2_pins = ota.ota_g2(layout)
    g3, g3_pins = ota.ota_g3(layout)
    atten_in, in_pins = arrays.atten_in(layout, resistor)
    atten_fb, fb_pins = arrays.atten_fb(layout, resistor)

    # place the input array at the origin
    print("core: placing")
    in_trans = top.place(atten_in, db.Trans(0, 0))
    in_box = atten_in.bbox()
    mid_in = [box for spec, box in in_pins["mid"] if spec == MET2][0]
    level = mid_in.center().y

    # stack G1 (flipped) over G2 on the strip, with the tracks between them
    vss_x = in_box.right + 3000
    vdd_x = vss_x + STRAP + STRAP_GAP
    strip_left = vdd_x + STRAP + 3000
    g2_box = g2.bbox()
    g2_trans = top.place(g2, db.Trans(strip_left - g2_box.left, level - CELL_CLEARANCE - g2_box.top))
    g1_box = g1.bbox()
    g1_trans = top.place(g1, db.Trans(0, True, strip_left - g1_box.left, level + CELL_CLEARANCE + g1_box.top))
    g3_box = g3.bbox()
    g3_left = g2_box.transformed(g2_trans).right + 6000
    g3_trans = top.place(g3, db.Trans(g3_left - g3_box.left, level - G3_DROP - g3_box.top))

    # place the feedback array to the right, with its exit level with the input array's
    fb_box = atten_fb.bbox()
    mid_fb = [box for spec, box in fb_pins["mid"] if spec == MET2][0]
    fb_x = g3_box.transformed(g3_trans).right + 6000 - fb_box.left
    fb_trans = top.place(atten_fb, db.Trans(fb_x, level - mid_fb.center().y))

    def placed(pins, net, trans, spec):
        return [box.transformed(trans) for s, box in pins[net] if s == spec]

    y_vb = level - TRACK_STEP
    y_va = level
    y_ref = level + TRACK_STEP

    def track(y, x0, x1):
        return rect(top.cell, MET3, x0, y - TRACK_HALF, x1, y + TRACK_HALF)

    # va from the input array to G1's vn and G2's vp
    print("core: routing va, vb, vref and fout")
    landing_in = placed(in_pins, "mid", in_trans, MET2)[0]
    g1_vn = top.pin(g1_pins, "vn", g1_trans)
    g2_vp = top.pin(g2_pins, "vp", g2_trans)
    va = track(y_va, landing_in.left, max(g1_vn.right, g2_vp.right))
    top.stub(g1_vn, y_va - TRACK_HALF)
    top.stub(g2_vp, y_va + TRACK_HALF)
    top.via2(g1_vn.center().x, y_va)
    top.via2(g2_vp.center().x, y_va)
    top.label(MET3, db.Box(va.left + 20000, va.bottom, va.left + 21000, va.top), "va")

    # vb from the feedback array to G2's vn
    landing_fb = placed(fb_pins, "mid", fb_trans, MET2)[0]
    g2_vn = top.pin(g2_pins, "vn", g2_trans)
    vb = track(y_vb, g2_vn.left, landing_fb.right)
    rect(top.cell, MET3, landing_fb.left, y_vb - TRACK_HALF, landing_fb.right, landing_fb.top)
    top.stub(g2_vn, y_vb + TRACK_HALF)
    top.via2(g2_vn.center().x, y_vb)
    top.label(MET3, db.Box(vb.right - 21000, vb.bottom, vb.right - 20000, vb.top), "vb")

    # vref from both resistors to G1's vp and G3's vn
    ref_in = placed(in_pins, "ref", in_trans, MET2)[0]
    ref_fb = placed(fb_pins, "ref", fb_trans, MET2)[0]
    ref_in_x = ref_in.right + 1000
    ref_fb_x = ref_fb.left - 1000
    for pin, x in ((ref_in, ref_in_x), (ref_fb, ref_fb_x)):
        rect(top.cell, MET2, min(pin.right, x), pin.bottom, max(pin.left, x), pin.top)
        rect(top.cell, MET2, x - 250, pin.bottom, x + 250, y_ref + TRACK_HALF)
        top.via2(x, y_ref)
    vref = track(y_ref, ref_in_x - 400, ref_fb_x + 400)
    for box in (top.pin(g1_pins, "vp", g1_trans), top.pin(g3_pins, "vn", g3_trans)):
        top.stub(box, y_ref + TRACK_HALF if box.top < y_ref else y_ref - TRACK_HALF)
        top.via2(box.center().x, y_ref)
    top.label(MET3, db.Box(vref.center().x - 500, vref.bottom, vref.center().x + 500, vref.top), "vref")

    # fout from the feedback array's joiner to G3's vp
    joiner = placed(fb_pins, "fout", fb_trans, MET1)[0]
    g3_vp = top.pin(g3_pins, "vp", g3_trans)
    y_fout = level + FOUT_Y
    top.stub(g3_vp, y_fout + 200)
    rect(top.cell, MET2, g3_vp.left, y_fout - 200, joiner.right, y_fout + 200)
    rect(top.cell, MET1, joiner.left, y_fout - 200, joiner.right, y_fout + 200)
    top.via1(joiner.center().x, y_fout)
    top.label(MET2, db.Box(g3_vp.right + 5000, y_fout - 200, g3_vp.right + 6000, y_fout + 200), "fout")
    fout_x = g3_box.transformed(g3_trans).right + FOUT_STUB_GAP

    # the input on the input array's joiner
    joiner = placed(in_pins, "in", in_trans, MET1)[0]
    top.label(MET1, db.Box(joiner.left, joiner.center().y - 500, joiner.right, joiner.center().y + 500), "in")

    # OTA outputs stay separate nets, each with its own label
    for pins, trans, net in ((g1_pins, g1_trans, "g1out"), (g2_pins, g2_trans, "g2out"),
                             (g3_pins, g3_trans, "g3out")):
        top.label(MET2, top.pin(pins, "out", trans), net)

    # straps: vss full width at the bottom, vdd under the strip, both up the left side to G1
    print("core: drawing supply straps")
    fb_placed = fb_box.transformed(fb_trans)
    g1_placed = g1_box.transformed(g1_trans)
    bus_bottom = min(box.bottom for spec, box in in_pins["vss"] if spec == MET4)
    vdd_rail = (bus_bottom - 1000 - RAIL, bus_bottom - 1000)
    vss_rail = (vdd_rail[0] - STRAP_GAP - RAIL, vdd_rail[0] - STRAP_GAP)
    rect(top.cell, MET4, in_box.left, vss_rail[0], fb_placed.right, vss_rail[1])
    for box in (in_box, fb_placed):
        rect(top.cell, MET4, box.left, vss_rail[1], box.right, bus_bottom + 1000)
    rect(top.cell, MET4, vdd_x, vdd_rail[0], fb_placed.left - 1000, vdd_rail[1])
    top_vdd = (g1_placed.top + 3000, g1_placed.top + 3000 + STRAP)
    top_vss = (top_vdd[1] + STRAP_GAP, top_vdd[1] + STRAP_GAP + STRAP)
    rect(top.cell, MET4, vss_x, vss_rail[0], vss_x + STRAP, top_vss[1])
    rect(top.cell, MET4, vdd_x, vdd_rail[0], vdd_x + STRAP, top_vdd[1])
    rect(top.cell, MET4, vdd_x, top_vdd[0], g1_placed.right, top_vdd[1])
    rect(top.cell, MET4, vss_x, top_vss[0], g1_placed.right, top_vss[1])
    top.label(MET4, db.Box(in_box.left + 1000, vss_rail[0], in_box.left + 2000, vss_rail[1]), "vss")
    top.label(MET4, db.Box(vdd_x + 1000, vdd_rail[0], vdd_x + 2000, vdd_rail[1]), "vdd")

    # supplies and bias pins out to the straps and edges
    print("core: wiring OTA supplies and bias")
    edge_top = top_vss[1] + EDGE_MARGIN
    edge_bottom = vss_rail[0] - EDGE_MARGIN

    # fout down to the bottom edge for the buffer, narrow and clear of vb
    rect(top.cell, MET2, fout_x - FOUT_STUB_HALF, edge_bottom, fout_x + FOUT_STUB_HALF, y_fout + 200)
    top.label(MET2, db.Box(fout_x - FOUT_STUB_HALF, edge_bottom, fout_x + FOUT_STUB_HALF, edge_bottom + 1000), "fout")
    ports = [(g1_pins, g1_trans, {"vbias": "vbg1", "vbhigh": "vbg1h"}, top_vdd, top_vss, edge_top),
             (g2_pins, g2_trans, {"vbias": "vbg2", "vbhigh": "vbg2h", "range": "range", "rangeb": "rangeb"},
              vdd_rail, vss_rail, edge_bottom),
             (g3_pins, g3_trans, {"vbias": "vbg3"}, vdd_rail, vss_rail, edge_bottom)]
    for pins, trans, bias, vdd_span, vss_span, edge in ports:
        for net, span in (("vdd", vdd_span), ("vss", vss_span)):
            for index in range(len(pins[net])):
                box = top.pin(pins, net, trans, index)
                far = span[1] if edge > box.top else span[0]
                near = span[0] if edge > box.top else span[1]
                top.stub(box, far)
                top.drop(box.left, box.right, min(near, far) + 500, max(near, far) - 500)
        for net, port in bias.items():
            box = top.pin(pins, net, trans)
            wire = top.stub(box, edge)
            end = db.Box(wire.left, edge - 1000, wire.right, edge) if edge > box.top else \
                db.Box(wire.left, edge, wire.right, edge + 1000)
            top.label(MET2, end, port)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.cell.dbbox()
    print(f"core: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
