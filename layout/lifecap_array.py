import os
import sys

import klayout.db as db

from devices import Drawing, contact_column

PITCH = 26.0
COLUMNS = 5
ROWS = 8
FEEDBACK_SITE = (2, 4)
INNER_DUMMY_SITE = (2, 3)

# mim and channel, tile coordinates
CAP_LOW = 0.5
CAP_HIGH = 22.71
ISLAND_LOW = 24.1
ISLAND_HIGH = 25.1

# heights in the tile
CELL_ROW = 0.8
TAP_ROW = 13.0
NFET_BAR = 13.825
NFET_BOTTOM = 14.1
TRACK_VIA = 14.6
JOG_LOW = 15.3
JOG_HIGH = 15.6
NWELL_LOW = 15.45
DROP_VIA = 20.2
PFET_TOP = 20.7
PFET_BAR = 21.02
NTAP_ROW = 21.75
NWELL_HIGH = 22.2
TRACKS = ["vcm", "refline", "hold", "reset_b", "sample", "sample_wide",
          "sel_a", "sel_b", "sel_c", "reset", "ref_vref1", "ref_vcm", "vref1"]
TRACK_Y = {name: 4.5 + 0.65 * index for index, name in enumerate(TRACKS)}
SHARED_TRACKS = TRACKS[:6]
TOP_NODE_Y = 24.6
BOTTOM_NODE_Y = 22.98

# left straps, outside the sites
STRAPS = ["vss", "vccd", "vcm", "refline", "hold", "reset_b", "sample", "sample_wide"]
STRAP_X = {name: -1.2 - 0.9 * index for index, name in enumerate(STRAPS)}
TRACK_END = -9.0
FEEDBACK_INPUTS = ["reset", "ref_vref1", "ref_vcm", "vref1"]
FEEDBACK_STRAP_X = {name: STRAP_X[STRAPS[-1]] - 0.9 * (index + 1) for index, name in enumerate(FEEDBACK_INPUTS)}
FEEDBACK_LINE_END = -12.0

# summing bus on met5 along the top channel, output line on met4 down the right channel
SUM_BUS = (23.805, 25.405)
OUT_LINE = (24.1, 25.1)
SUM_BAR = (131.6, 133.2)
# the bus starts this far into the left dummy column, well clear of the first unit's plates
SUM_BUS_START = 20.0


def mos(draw, cx, width, length, kind):
    """One transistor with a vertical gate; returns its strips' x and their lower and upper ends."""
    half = length / 2
    if kind == "n":
        y0, y1 = NFET_BOTTOM, NFET_BOTTOM + width
    else:
        y0, y1 = PFET_TOP - width, PFET_TOP
    draw.box("diff", cx - half - 0.29, y0, cx + half + 0.29, y1)
    draw.box("nsdm" if kind == "n" else "psdm", cx - half - 0.415, y0 - 0.125, cx + half + 0.415, y1 + 0.125)
    draw.box("lvtn", cx - half - 0.47, y0 - 0.18, cx + half + 0.47, y1 + 0.18)

    # gate pads face away from the other device of the pair
    pad = max(0.33, length)
    if kind == "n":
        draw.box("poly", cx - half, y0 - 0.11, cx + half, y1 + 0.13)
        pad_y = y0 - 0.275
    else:
        # p+ diffusion wants 0.235 to a poly contact, so this pad sits further out
        draw.box("poly", cx - half, y0 - 0.13, cx + half, y1 + 0.155)
        pad_y = y1 + 0.32
    draw.box("poly", cx - pad / 2, pad_y - 0.165, cx + pad / 2, pad_y + 0.165)
    draw.square("licon", cx, pad_y, 0.17)
    draw.square("npc", cx, pad_y, 0.37)
    draw.box("li", cx - 0.17, pad_y - 0.085, cx + 0.17, pad_y + 0.085)
    draw.square("mcon", cx, pad_y, 0.17)

    # source and drain columns
    offset = half + 0.145
    count = int((width - 0.12 + 0.17) / 0.34 + 1e-6)
    licons = contact_column(0.34, count, y0, y1)
    li_low, li_high = licons[0] - 0.085 - 0.09, licons[-1] + 0.085 + 0.09
    mcount = max(1, int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1)
    mcons = contact_column(0.36, mcount, li_low, li_high)
    for x in (cx - offset, cx + offset):
        for y in licons:
            draw.square("licon", x, y, 0.17)
        draw.box("li", x - 0.085, li_low, x + 0.085, li_high)
        for y in mcons:
            draw.square("mcon", x, y, 0.17)
        draw.box("met1", x - 0.145, mcons[0] - 0.145, x + 0.145, mcons[-1] + 0.145)
    return cx - offset, cx + offset, mcons[0] - 0.145, mcons[-1] + 0.145


def gate_pair(draw, cx, nfet_width, pfet_width, pfet_length=0.35):
    """Transmission gate, nfet under pfet; returns the strips' x at the pfet and at the nfet."""
    n_left, n_right, _, n_high = mos(draw, cx, nfet_width, 0.15, "n")
    p_left, p_right, p_low, _ = mos(draw, cx, pfet_width, pfet_length, "p")
    for n_x, p_x in ((n_left, p_left), (n_right, p_right)):
        draw.box("met1", n_x - 0.145, n_high - 0.1, n_x + 0.145, JOG_HIGH)
        draw.box("met1", p_x - 0.145, JOG_LOW, p_x + 0.145, p_low + 0.1)
    return p_left, p_right, n_left, n_right


def gate_bar(draw, y, x0, x1):
    draw.box("met1", x0 - 0.16, y - 0.115, x1 + 0.16, y + 0.115)


def stub(draw, x, y0, y1, upper=True, landing=True):
    draw.vline("met2", x, y0, y1)
    draw.via1(x, y0, landing)
    if upper:
        draw.via1(x, y1)


def strip_stub(draw, x, y0, y1, upper=True):
    """Riser from a source or drain strip, whose own met1 encloses the via."""
    stub(draw, x, y0, y1, upper, landing=False)


# kit cell pins, cell coordinates
PIN = {
    ("nand2_1", "A"): (1.11, 1.2), ("nand2_1", "B"): (0.26, 1.19), ("nand2_1", "Y"): (0.70, 1.9),
    ("inv_1", "A"): (0.485, 1.195), ("inv_1", "Y"): (0.885, 0.57),
    ("inv_2", "A"): (0.27, 1.2), ("inv_2", "Y"): (0.69, 1.9),
}


def pin(draw, kind, name, x):
    px, py = PIN[(kind, name)]
    draw.mcon(x + px, CELL_ROW + py)
    return x + px, CELL_ROW + py


def hop(draw, start, end):
    """Met1 link from an output pad to the next cell's input pad, over the top of the row."""
    (x0, y0), (x1, y1) = start, end
    draw.box("met1", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 0.1)
    draw.box("met1", x1 - 0.1, y1, x1 + 0.1, y0 + 0.1)


def tap_strip(draw, implant, x0, x1, y, half_tap, half_implant):
    draw.box("tap", x0 + 0.2, y - half_tap, x1 - 0.2, y + half_tap)
    draw.box(implant, x0 + 0.075, y - half_implant, x1 - 0.075, y + half_implant)
    draw.box("li", x0 + 0.2, y - 0.165, x1 - 0.2, y + 0.165)
    x = x0 + 0.5
    while x < x1 - 0.5:
        draw.square("licon", x, y, 0.17)
        draw.square("mcon", x, y, 0.17)
        x += 0.5


def row_wells(draw, x0, x1):
    # pfet well with its tap under the upper vccd line
    draw.box("nwell", x0, NWELL_LOW, x1, NWELL_HIGH)
    tap_strip(draw, "nsdm", x0, x1, NTAP_ROW, 0.25, 0.375)

    # substrate tap under the vss line
    tap_strip(draw, "psdm", x0, x1, TAP_ROW, 0.27, 0.395)


def tile_rails(draw):
    """Rails and tracks that run through every site of a row."""
    draw.hline("met1", CELL_ROW, 0.0, PITCH, 0.48)
    draw.hline("met1", CELL_ROW + 2.72, 0.0, PITCH, 0.48)
    draw.hline("met1", TAP_ROW, 0.0, PITCH, 0.5)
    draw.hline("met1", NTAP_ROW, 0.0, PITCH, 0.5)
    for name in SHARED_TRACKS:
        draw.hline("met1", TRACK_Y[name], 0.0, PITCH, 0.3)


def plates(draw, top_tab=True, bottom_tab=True, sum_stack=True):
    draw.box("capm", CAP_LOW, CAP_LOW, CAP_HIGH, CAP_HIGH)
    draw.box("met3", CAP_LOW - 0.14, CAP_LOW - 0.14, CAP_HIGH + 0.14, CAP_HIGH + 0.14)

    # sum drop from the bus, in the top channel
    middle = (ISLAND_LOW + ISLAND_HIGH) / 2
    if sum_stack:
        draw.box("met4", 2.6, 23.3, 4.6, 25.3)
        draw.square("via4", 3.4, middle, 0.8)
        draw.box("met3", 3.0, ISLAND_LOW, 4.5, ISLAND_HIGH)
        draw.square("via3", 4.2, middle, 0.2)

    # top plate tab to its own island
    if top_tab:
        top_patch(draw, 6.0, 7.2, ISLAND_HIGH)
        draw.box("met3", 6.0, ISLAND_LOW, 7.2, ISLAND_HIGH)
        draw.square("via3", 6.3, middle, 0.2)
        draw.via2(6.9, TOP_NODE_Y)
        draw.hline("met2", TOP_NODE_Y, 4.22, 9.08)

    # bottom plate tab, via2 kept off the capm and the tab below the bus
    if bottom_tab:
        draw.box("met3", 16.5, CAP_HIGH, 17.5, 23.3)
        draw.via2(17.0, BOTTOM_NODE_Y)
        draw.hline("met2", BOTTOM_NODE_Y, 14.58, 20.08)


def top_patch(draw, x0, x1, y1):
    # Magic counts met4 over met3 across the capm as wiring in parallel with the mim (45 fF for a
    # full plate, a 4 % dilution of every deviation), so the top plate is reached through a patch
    draw.box("met4", x0, 21.3, x1, y1)
    for x in (x0 + 0.35, x1 - 0.45):
        for y in (21.6, 22.0, 22.4):
            draw.square("via3", x, y, 0.2)


def bus_lines(draw, bus_start=0.0, bus=True):
    if bus:
        draw.box("met5", bus_start, SUM_BUS[0], PITCH, SUM_BUS[1])
    draw.box("met4", OUT_LINE[0], 0.0, OUT_LINE[1], PITCH)


def dummy_tile(draw, sum_copy=False, near=True, bus_start=0.0, bus=True):
    tile_rails(draw)
    plates(draw, sum_stack=near)
    bus_lines(draw, bus_start, bus)
    # both plates to vss through the same drops as a unit's
    for x in (4.22, 9.08):
        stub(draw, x, TAP_ROW, TOP_NODE_Y, upper=False)
    for x in (14.58, 20.08):
        stub(draw, x, TAP_ROW, BOTTOM_NODE_Y, upper=False)

    # A dummy to the right of a unit or under one copies the summing side of the hold switch,
    # which the unit's bottom plate sees in every other neighbour (7 aF to the right, 3 aF above).
    if sum_copy:
        draw.via2(3.58, TOP_NODE_Y)
        strip_stub(draw, 3.58, DROP_VIA, TOP_NODE_Y, upper=False)
        draw.box("met1", 3.435, 15.3, 3.725, 20.6)
        draw.box("met1", 3.535, NFET_BOTTOM, 3.825, JOG_HIGH)

    # the reset_b riser of a unit's top switch, so that the top plate below sees it in every row
    stub(draw, 0.7 + 5.5 + PIN[("nand2_1", "B")][0], CELL_ROW + PIN[("nand2_1", "B")][1], TRACK_Y["reset_b"])


def unit_tile(draw, cells, unit, sel_track):
    tile_rails(draw)
    plates(draw)
    bus_lines(draw)
    draw.via2(3.58, TOP_NODE_Y)
    row_wells(draw, 0.3, 21.4)

    groups = [("hold", "hold"), ("top", "reset_b"), ("ref", "sample"), ("bot", "sample_wide")]
    # (nfet, pfet) widths as in the array's netlist, whose comments give the reasons
    widths = {"hold": (0.42, 5.0), "top": (0.42, 1.0), "ref": (1.0, 5.0), "bot": (1.0, 5.0)}
    strips = {}
    for index, (name, phase) in enumerate(groups):
        x = 0.7 + 5.5 * index
        draw.place(cells["nand2_1"], x, CELL_ROW)
        draw.place(cells["inv_1"], x + 1.38, CELL_ROW)
        draw.place(cells["tapvpwrvgnd_1"], x + 2.76, CELL_ROW)

        b_pin = pin(draw, "nand2_1", "B", x)
        a_pin = pin(draw, "nand2_1", "A", x)
        nand_out = pin(draw, "nand2_1", "Y", x)
        inv_in = pin(draw, "inv_1", "A", x + 1.38)
        inv_out = pin(draw, "inv_1", "Y", x + 1.38)
        hop(draw, nand_out, inv_in)
        stub(draw, b_pin[0], b_pin[1], TRACK_Y[phase])
        # every select riser is drawn to the last select line, whichever it lands on, so that
        # the top and bottom drops beside it see the same metal in every column
        stub(draw, a_pin[0], a_pin[1], TRACK_Y["sel_c"], upper=False)
        draw.via1(a_pin[0], TRACK_Y[sel_track])

        cx = x + 3.2
        strips[name] = gate_pair(draw, cx, *widths[name])
        # the nand drives the pfet for hold and ref, the nfet for top and bot
        if name in ("hold", "ref"):
            p_source, n_source = nand_out, inv_out
        else:
            p_source, n_source = inv_out, nand_out
        stub(draw, p_source[0], p_source[1], PFET_BAR)
        gate_bar(draw, PFET_BAR, p_source[0], cx)
        stub(draw, n_source[0], n_source[1], NFET_BAR)
        gate_bar(draw, NFET_BAR, n_source[0], cx)

    # source and drain strips to their nets
    strip_stub(draw, strips["hold"][0], DROP_VIA, TOP_NODE_Y, upper=False)
    strip_stub(draw, strips["hold"][1], DROP_VIA, TOP_NODE_Y, upper=False)
    strip_stub(draw, strips["top"][0], DROP_VIA, TOP_NODE_Y, upper=False)
    strip_stub(draw, strips["top"][3], TRACK_VIA, TRACK_Y["vcm"])
    strip_stub(draw, strips["ref"][0], DROP_VIA, BOTTOM_NODE_Y, upper=False)
    strip_stub(draw, strips["ref"][3], TRACK_VIA, TRACK_Y["refline"])
    strip_stub(draw, strips["bot"][0], DROP_VIA, BOTTOM_NODE_Y, upper=False)
    strip_stub(draw, strips["bot"][3], TRACK_VIA, TRACK_Y["vcm"])

    draw.label("met4", f"top{unit}", 6.6, 22.0)
    draw.label("met3", f"bottom{unit}", 17.0, 23.3)


def feedback_tile(draw, cells):
    tile_rails(draw)
    plates(draw, top_tab=False, bottom_tab=False)
    bus_lines(draw)
    draw.via2(3.58, TOP_NODE_Y)
    row_wells(draw, 0.3, 20.8)

    # top plate joins the sum drop that every tile has, so the unit above sees no other sum metal
    top_patch(draw, 2.6, 4.6, 23.3)

    # A unit's top tab, held at vcm, stands where every other tile has its own, because without it
    # the unit above sees more of the sum drop than the others do.
    draw.box("met4", 6.0, 23.3, 7.2, ISLAND_HIGH)
    draw.box("met3", 6.0, ISLAND_LOW, 7.2, ISLAND_HIGH)
    draw.square("via3", 6.3, (ISLAND_LOW + ISLAND_HIGH) / 2, 0.2)
    draw.via2(6.9, TOP_NODE_Y)
    draw.hline("met2", TOP_NODE_Y, 4.22, 9.08)
    stub(draw, 4.22, TRACK_Y["vcm"], TOP_NODE_Y, upper=False)

    # bottom plate to the output line in the corner of the channels
    draw.box("met3", 22.0, CAP_HIGH, 24.9, 23.6)
    draw.square("via3", 24.6, 23.2, 0.2)
    draw.via2(22.3, BOTTOM_NODE_Y)
    draw.hline("met2", BOTTOM_NODE_Y, 5.62, 22.3)

    # grounded met2 at the left edge, between the reset risers and the plate of the unit beside
    draw.vline("met2", 0.35, CELL_ROW, PFET_BAR + 1.0, 0.3)
    draw.via1(0.35, CELL_ROW)
    draw.via1(0.35, TAP_ROW)

    # feedback reset
    x = 0.7
    draw.place(cells["inv_2"], x, CELL_ROW)
    draw.place(cells["inv_1"], x + 1.38, CELL_ROW)
    draw.place(cells["tapvpwrvgnd_1"], x + 2.76, CELL_ROW)
    reset_in = pin(draw, "inv_2", "A", x)
    reset_b = pin(draw, "inv_2", "Y", x)
    buffer_in = pin(draw, "inv_1", "A", x + 1.38)
    reset_on = pin(draw, "inv_1", "Y", x + 1.38)
    hop(draw, reset_b, buffer_in)
    stub(draw, reset_in[0], reset_in[1], TRACK_Y["reset"])

    sum_left, middle_one, _, _ = gate_pair(draw, 3.9, 0.42, 5.0)
    middle_two, out_right, _, _ = gate_pair(draw, 5.3, 1.0, 5.0)
    middle_three, _, _, rest_vcm = gate_pair(draw, 7.2, 0.42, 1.0)

    # reset_b: pfets of both series switches, the rest nfet, and the track of every tile
    stub(draw, reset_b[0], reset_b[1], PFET_BAR)
    draw.via1(reset_b[0], TRACK_Y["reset_b"])
    gate_bar(draw, PFET_BAR, reset_b[0], 5.3)
    stub(draw, 8.3, NFET_BAR, TRACK_Y["reset_b"])
    gate_bar(draw, NFET_BAR, 7.2, 8.3)

    # reset_on jogs right on met2 inside the cell row to come up between the switches
    on_x = 6.25
    draw.hline("met2", reset_on[1], reset_on[0], on_x)
    draw.via1(reset_on[0], reset_on[1])
    draw.vline("met2", on_x, reset_on[1], PFET_BAR)
    draw.via1(on_x, PFET_BAR)
    draw.via1(on_x, NFET_BAR)
    gate_bar(draw, PFET_BAR, on_x, 7.2)
    gate_bar(draw, NFET_BAR, 3.9, on_x)

    # middle node on li, passing under the output strip of the second switch
    draw.box("li", middle_one - 0.085, (JOG_LOW + JOG_HIGH) / 2 - 0.085, middle_three + 0.085, (JOG_LOW + JOG_HIGH) / 2 + 0.085)
    for x in (middle_one, middle_two, middle_three):
        draw.square("mcon", x, (JOG_LOW + JOG_HIGH) / 2, 0.17)
    draw.box("met1", middle_one - 0.145, JOG_LOW, middle_two + 0.145, JOG_HIGH)
    draw.label("met1", "middle", middle_one, 18.0)

    strip_stub(draw, sum_left, DROP_VIA, TOP_NODE_Y, upper=False)
    strip_stub(draw, out_right, DROP_VIA, BOTTOM_NODE_Y, upper=False)
    strip_stub(draw, rest_vcm, TRACK_VIA, TRACK_Y["vcm"])

    # reference line select, each side split in two parallel gates
    for x, track, level in ((9.5, "ref_vref1", "vref1"), (15.0, "ref_vcm", "vcm")):
        draw.place(cells["inv_2"], x, CELL_ROW)
        draw.place(cells["tapvpwrvgnd_1"], x + 1.38, CELL_ROW)
        select_in = pin(draw, "inv_2", "A", x)
        select_b = pin(draw, "inv_2", "Y", x)
        stub(draw, select_in[0], select_in[1], TRACK_Y[track])
        first, second = x + 2.5, x + 3.9
        for cx in (first, second):
            _, _, refline, level_strip = gate_pair(draw, cx, 1.0, 5.0)
            strip_stub(draw, refline, TRACK_VIA, TRACK_Y["refline"])
            strip_stub(draw, level_strip, TRACK_VIA + 0.4, TRACK_Y[level])
        stub(draw, select_b[0], select_b[1], PFET_BAR)
        gate_bar(draw, PFET_BAR, select_b[0], second)
        stub(draw, (first + second) / 2, NFET_BAR, TRACK_Y[track])
        gate_bar(draw, NFET_BAR, first, second)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    library = db.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    top = layout.create_cell("lifecap_array")
    cells = {}
    for name in ("nand2_1", "inv_1", "inv_2", "tapvpwrvgnd_1"):
        source = library.cell(f"sky130_fd_sc_hd__{name}")
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        cells[name] = target

    draw = Drawing(layout, top)
    core = [(column, row) for row in range(1, ROWS - 1) for column in range(1, COLUMNS - 1)]
    units = [site for site in core if site not in (FEEDBACK_SITE, INNER_DUMMY_SITE)]
    unit_of = {site: index for index, site in enumerate(units)}
    sel_tracks = {1: "sel_a", 2: "sel_b", 3: "sel_c"}

    for row in range(ROWS):
        for column in range(COLUMNS):
            draw.dx, draw.dy = column * PITCH, row * PITCH
            site = (column, row)
            if site == FEEDBACK_SITE:
                feedback_tile(draw, cells)
            elif site in unit_of:
                unit_tile(draw, cells, unit_of[site], sel_tracks[column])
            else:
                # Dummies in the left column and the top row are further from every unit than the
                # neighbours that a unit sees, so they carry neither sum drop nor bus, which keeps
                # that wiring off the summing node.
                far = column == 0 or row == ROWS - 1
                dummy_tile(draw, (column - 1, row) in unit_of or (column, row + 1) in unit_of, near=not far,
                           bus_start=SUM_BUS_START if column == 0 else 0.0, bus=row < ROWS - 1)

    draw.dx = draw.dy = 0.0
    height = ROWS * PITCH
    width = COLUMNS * PITCH

    # straps joining the rows at the left edge
    vss_rows = [CELL_ROW, TAP_ROW]
    for name, x in STRAP_X.items():
        draw.vline("met2", x, CELL_ROW - 0.3, (ROWS - 1) * PITCH + NTAP_ROW + 0.3, 0.4)
        for row in range(ROWS):
            levels = {"vss": vss_rows, "vccd": [CELL_ROW + 2.72, NTAP_ROW]}.get(name, [TRACK_Y.get(name, 0.0)])
            for level in levels:
                draw.via1(x, row * PITCH + level)
        draw.label("met2", name, x, CELL_ROW, port=name not in ("refline", "reset_b"))
    for row in range(ROWS):
        y = row * PITCH
        draw.hline("met1", y + CELL_ROW, TRACK_END, 0.0, 0.48)
        draw.hline("met1", y + CELL_ROW + 2.72, TRACK_END, 0.0, 0.48)
        draw.hline("met1", y + TAP_ROW, TRACK_END, 0.0, 0.5)
        draw.hline("met1", y + NTAP_ROW, TRACK_END, 0.0, 0.5)
        for name in SHARED_TRACKS:
            draw.hline("met1", y + TRACK_Y[name], TRACK_END, 0.0, 0.3)

    # select lines run the whole row so that every unit sees the same three; a line with no
    # unit in its row is tied to vss at the strap
    for row in range(1, ROWS - 1):
        for column, track in sel_tracks.items():
            y = row * PITCH + TRACK_Y[track]
            draw.hline("met1", y, TRACK_END - 1.0, width, 0.3)
            if (column, row) in unit_of:
                draw.label("met1", f"sel{unit_of[(column, row)]}", TRACK_END - 0.8, y, port=True)
            else:
                draw.via1(STRAP_X["vss"], y)

    # The feedback site's inputs run the whole of every core row and join at their own straps,
    # because a line that ends at the feedback site passes under the unit beside it alone, and
    # the reset edge under that unit's bottom plate is sampled with its top plate.
    for name, x in FEEDBACK_STRAP_X.items():
        low, high = PITCH + TRACK_Y[name], (ROWS - 2) * PITCH + TRACK_Y[name]
        draw.vline("met2", x, low - 0.3, high + 0.3, 0.4)
        for row in range(1, ROWS - 1):
            y = row * PITCH + TRACK_Y[name]
            draw.hline("met1", y, FEEDBACK_LINE_END, width, 0.3)
            draw.via1(x, y)
        draw.label("met1", name, FEEDBACK_LINE_END + 0.2, FEEDBACK_SITE[1] * PITCH + TRACK_Y[name], port=True)

    # summing bar at the right edge, output bar along the bottom
    for row in range(ROWS - 1):
        draw.box("met5", width, row * PITCH + SUM_BUS[0], SUM_BAR[1], row * PITCH + SUM_BUS[1])
    draw.box("met5", SUM_BAR[0], SUM_BUS[0], SUM_BAR[1], (ROWS - 2) * PITCH + SUM_BUS[1])
    for column in range(COLUMNS):
        x = column * PITCH
        draw.box("met4", x + OUT_LINE[0], -1.0, x + OUT_LINE[1], 0.0)
    draw.box("met4", OUT_LINE[0], -2.0, (COLUMNS - 1) * PITCH + OUT_LINE[1], -1.0)
    draw.label("met5", "sum", (SUM_BAR[0] + SUM_BAR[1]) / 2, SUM_BUS[0] + 0.8, port=True)
    draw.label("met4", "out", OUT_LINE[0] + 0.5, -1.5, port=True)

    # implants closer than their spacing rule are merged
    for name in ("nsdm", "psdm", "lvtn"):
        index = draw.index[name]
        region = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region.sized(190).sized(-190))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {width:.0f} x {height:.0f} um sites, {len(units)} units")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lifecap_array.gds")
