# MIM attenuator arrays

import klayout.db as db

MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Unit geometry in nm, about the centre of the capm square. The capm side
# must equal W and L in the array netlists. The plate surround of 0.2 um and
# the 4.2 um channel clear capm.2b, capm.3 and the 1.34 um capm to foreign
# met3 spacing of Magic's deck.
CAP_HALF = 30800
PLATE_HALF = CAP_HALF + 200
PITCH = 2 * PLATE_HALF + 4200
TAB = (17000, -PLATE_HALF - 2600, 21000, -PLATE_HALF)
TAB_CUTS = [17400 + 800 * k for k in range(4)]
LINE_Y = (-PLATE_HALF - 2550, -PLATE_HALF - 2050)
DRIVE_CUT_Y = -PLATE_HALF - 1400
TIE_CUT_Y = -PLATE_HALF - 700
RUN_WIDTH = 300
RUN_Y = (-PLATE_HALF + 2350, -PLATE_HALF + 2350 + RUN_WIDTH)
JOG_X = (17000, 17000 + RUN_WIDTH)
CUT = 200

# Magic's deck counts met4 over a capm as met4 to met3 overlap, about
# 84 aF/um2 or 4% of a unit, so the top plate is met4 only along a 1 um cross.
ARM_HALF = 500

# Mid exit strap, 0.45 um clear of the plates and of the dummy ties
STRAP_Y = (-PITCH + CAP_HALF + 450, TIE_CUT_Y - 550)
BRIDGE_HALF = ARM_HALF
BUS_HEIGHT = 4000
SPINE_GAP = 2000
SPINE_WIDTH = 2000


def layer(layout, spec):
    return layout.layer(*spec)


def rect(cell, spec, x1, y1, x2, y2):
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), spec)).insert(box)
    return box


def cut(cell, spec, x, y):
    rect(cell, spec, x, y, x + CUT, y + CUT)


def via_stack(cell, x, y, bottom, top):
    """Square landing of 2x2 cuts at (x, y), from metal level bottom to top."""
    metals = [MET1, MET2, MET3, MET4]
    vias = [VIA1, VIA2, VIA3]
    for level in range(bottom, top):
        for dx in (-300, 100):
            for dy in (-300, 100):
                cut(cell, vias[level - 1], x + dx, y + dy)
    for level in range(bottom, top + 1):
        rect(cell, metals[level - 1], x - 500, y - 500, x + 500, y + 500)


def unit_cell(layout):
    cell = layout.create_cell("mim_unit")

    # draw plates and tab
    rect(cell, CAPM, -CAP_HALF, -CAP_HALF, CAP_HALF, CAP_HALF)
    rect(cell, MET3, -PLATE_HALF, -PLATE_HALF, PLATE_HALF, PLATE_HALF)
    rect(cell, MET3, *TAB)

    # contact the top plate along a cross
    rect(cell, MET4, -CAP_HALF, -ARM_HALF, CAP_HALF, ARM_HALF)
    rect(cell, MET4, -ARM_HALF, -CAP_HALF, ARM_HALF, CAP_HALF)
    for step in range(-20, 21):
        cut(cell, VIA3, 1500 * step - 100, -100)
        if step != 0:
            cut(cell, VIA3, -100, 1500 * step - 100)
    return cell


def tab_cells(layout):
    # ground the bottom plate on the channel line
    vss = layout.create_cell("mim_tab_vss")
    for x in TAB_CUTS:
        cut(vss, VIA2, x, LINE_Y[0] + 150)
    rect(vss, MET2, TAB[0], LINE_Y[0], TAB[2], LINE_Y[1])

    # drop the driven bottom plate to met1, clear of the channel line
    drive = layout.create_cell("mim_tab_drive")
    for x in TAB_CUTS:
        cut(drive, VIA2, x, DRIVE_CUT_Y)
        rect(drive, VIA1, x + 400 - 75, DRIVE_CUT_Y + 25, x + 400 + 75, DRIVE_CUT_Y + 175)
    rect(drive, MET2, TAB[0], DRIVE_CUT_Y - 100, TAB[2], DRIVE_CUT_Y + CUT + 100)
    rect(drive, MET1, TAB[0], DRIVE_CUT_Y - 100, TAB[2], DRIVE_CUT_Y + CUT + 100)
    rect(drive, MET1, JOG_X[0], DRIVE_CUT_Y - 100, JOG_X[0] + RUN_WIDTH, RUN_Y[1])

    # short a dummy's top plate to its bottom plate
    tie = layout.create_cell("mim_tie")
    for x in TAB_CUTS:
        cut(tie, VIA3, x, TIE_CUT_Y)
    rect(tie, MET4, TAB[0], TIE_CUT_Y - 100, TAB[2], -CAP_HALF)
    rect(tie, MET4, TAB[0], -CAP_HALF, TAB[0] + 2 * ARM_HALF, 0)
    return vss, drive, tie


def draw_array(layout, name, roles, driven, mid_side, resistor=None):
    """Draw one common-centroid array from a grid of unit roles.

    roles[r][c] is 'dummy', 'couple' (bottom plate on the driven net),
    'atten' (bottom plate on vss) or 'load' (top plate on the driven net).
    Row 0 is the bottom row. A 'load' unit must sit directly below a
    'couple' unit, whose tab it reaches with its top plate.
    """
    rows, cols = len(roles), len(roles[0])
    cell = layout.create_cell(name)
    unit = unit_cell(layout) if not layout.has_cell("mim_unit") else layout.cell("mim_unit")
    if layout.has_cell("mim_tab_vss"):
        tab_vss, tab_drive, tie = (layout.cell(n) for n in ("mim_tab_vss", "mim_tab_drive", "mim_tie"))
    else:
        tab_vss, tab_drive, tie = tab_cells(layout)
    pins = {driven: [], "mid": [], "vss": [], "ref": []}

    def centre(r, c):
        return c * PITCH, r * PITCH

    def place(child, r, c):
        x, y = centre(r, c)
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def is_mid(r, c):
        return 0 <= r < rows and 0 <= c < cols and roles[r][c] in ("couple", "atten")

    left = -PLATE_HALF
    right = (cols - 1) * PITCH + PLATE_HALF
    top = (rows - 1) * PITCH + PLATE_HALF

    # place units and their tab contacts
    for r in range(rows):
        for c in range(cols):
            role = roles[r][c]
            place(unit, r, c)
            place(tab_drive if role == "couple" else tab_vss, r, c)
            if role == "dummy":
                place(tie, r, c)

    # join top plates of the mid units
    for r in range(rows):
        for c in range(cols):
            if not is_mid(r, c):
                continue
            x, y = centre(r, c)
            if is_mid(r, c + 1):
                rect(cell, MET4, x + CAP_HALF, y - BRIDGE_HALF, x + PITCH - CAP_HALF, y + BRIDGE_HALF)
            if is_mid(r + 1, c):
                rect(cell, MET4, x - BRIDGE_HALF, y + CAP_HALF, x + BRIDGE_HALF, y + PITCH - CAP_HALF)

    # tie the load's top plate to the couple unit above it
    for r in range(rows):
        for c in range(cols):
            if roles[r][c] != "load":
                continue
            assert roles[r + 1][c] == "couple", "a load unit needs a couple unit above it"
            x, y = centre(r + 1, c)
            for xc in TAB_CUTS:
                cut(cell, VIA3, x + xc, y + TIE_CUT_Y)
            rect(cell, MET4, x + TAB[0], y - PITCH + CAP_HALF, x + TAB[2], y + TIE_CUT_Y + CUT + 100)
            rect(cell, MET4, x + TAB[0], y - PITCH, x + TAB[0] + 2 * ARM_HALF, y - PITCH + CAP_HALF)

    # run channel lines to the spine on the right
    spine_x = right + SPINE_GAP
    for r in range(rows):
        x, y = centre(r, 0)
        rect(cell, MET2, x + TAB[0], y + LINE_Y[0], spine_x + SPINE_WIDTH, y + LINE_Y[1])
    pins["vss"].append((MET2, rect(cell, MET2, spine_x, LINE_Y[0], spine_x + SPINE_WIDTH,
                                   (rows - 1) * PITCH + LINE_Y[1])))

    # bus the dummy rows on met4
    pins["vss"].append((MET4, rect(cell, MET4, left, top - PLATE_HALF + CAP_HALF, right,
                                   top - PLATE_HALF + CAP_HALF + BUS_HEIGHT)))
    pins["vss"].append((MET4, rect(cell, MET4, left, -CAP_HALF - BUS_HEIGHT, right, -CAP_HALF)))

    # run the driven bottom plates out on the left in met1, which couples
    # to the plates above about half as much as met2
    joiner_x = left - 3000
    run_rows = []
    for r in range(rows):
        for c in range(cols):
            if roles[r][c] == "couple":
                x, y = centre(r, c)
                rect(cell, MET1, joiner_x - 500, y + RUN_Y[0], x + JOG_X[1], y + RUN_Y[1])
                run_rows.append(y)
    pins[driven].append((MET1, rect(cell, MET1, joiner_x - 500, min(run_rows) + RUN_Y[0], joiner_x,
                                    max(run_rows) + RUN_Y[1])))

    # take mid out through the middle channel
    exit_row = rows // 2
    live_cols = [c for c in range(cols) if is_mid(exit_row, c) and is_mid(exit_row - 1, c)]
    _, y = centre(exit_row, 0)
    if mid_side == "right":
        x_inner = live_cols[-1] * PITCH - BRIDGE_HALF
        x_outer = spine_x + SPINE_WIDTH + 6000
        landing = x_outer - 1000
    else:
        x_inner = live_cols[0] * PITCH + BRIDGE_HALF
        x_outer = joiner_x - 1000 - 6000
        landing = x_outer + 1000
    strap = rect(cell, MET4, x_inner, y + STRAP_Y[0], x_outer, y + STRAP_Y[1])
    pins["mid"].append((MET4, strap))
    landing_y = y + (STRAP_Y[0] + STRAP_Y[1]) // 2
    via_stack(cell, landing, landing_y, 2, 4)
    pins["mid"].append((MET2, db.Box(landing - 500, landing_y - 500, landing + 500, landing_y + 500)))

    # place the pseudo-resistor beside the landing
    if resistor is not None:
        attach_resistor(cell, resistor, landing, landing_y, mid_side, pins)
    return cell, pins


def to_box(pin):
    """Pin rectangle in um, as a tuple or DBox, to a Box in nm."""
    if isinstance(pin, db.Box):
        return pin
    if isinstance(pin, db.DBox):
        pin = (pin.left, pin.bottom, pin.right, pin.top)
    return db.Box(*(int(round(value * 1000)) for value in pin))


def attach_resistor(cell, resistor, landing_x, landing_y, side, pins):
    res_cell, res_pins = resistor
    box = res_cell.bbox()
    mid = to_box(res_pins["mid"][0])

    # put the resistor's mid pin level with the landing, 3 um outboard
    gap = 3000
    if side == "right":
        dx = landing_x + 500 + gap - box.left
    else:
        dx = landing_x - 500 - gap - box.right
    dy = landing_y - mid.center().y
    trans = db.Trans(dx, dy)
    cell.insert(db.CellInstArray(res_cell.cell_index(), trans))

    # wire mid to the landing on met2
    placed = mid.transformed(trans)
    half = min(250, placed.height() // 2)
    rect(cell, MET2, landing_x, landing_y - half, placed.center().x, landing_y + half)
    for pin in res_pins["ref"]:
        pins["ref"].append((MET2, to_box(pin).transformed(trans)))


def input_roles():
    """Six rows of eight: 24 live units in a dummy ring, C1 on a diagonal pair."""
    roles = [["dummy"] * 8 for _ in range(6)]
    for r in range(1, 5):
        for c in range(1, 7):
            roles[r][c] = "atten"
    roles[2][3] = roles[3][4] = "couple"
    return roles


def feedback_roles():
    """Seven rows of seven: C3 at the centre, C2 above and below it."""
    roles = [["dummy"] * 7 for _ in range(7)]
    for r in range(1, 6):
        for c in range(1, 6):
            roles[r][c] = "atten"
    roles[3][3] = "load"
    roles[2][3] = roles[4][3] = "couple"
    return roles


def atten_in(layout, resistor=None):
    return draw_array(layout, "atten_in", input_roles(), "in", "right", resistor)


def atten_fb(layout, resistor=None):
    return draw_array(layout, "atten_fb", feedback_roles(), "fout", "left", resistor)
