import os
import sys

import klayout.db as db

from devices import Drawing, mos_row, poly_resistor, tap_ring

# Matching: the three bottom mirrors share one row of four-finger devices in common centroid
# (ota, in, buf, buf, in, ota by drain pairs, sources on vss between them), so a linear gradient
# moves all three alike. The cascodes have sources of their own, so each is an island of two
# fingers with a dummy at each end, in the order ota, in, buf and centred over the reference.
# Their dummies have gate, source and drain on the island's source, so they carry no current
# and LVS drops them. The drop resistor lies between two dummy strips tied to vss.
BOTTOM_ORDER = "DBBAACCCCAABBD"
ISLAND_ORDER = "DAAD"

WIDTH = 66.0
HEIGHT = 18.34
RING = 0.34

ROW_X = 1.6
ROW_Y = 1.7
CASCODE_Y = 7.8
ISLAND_GAP = 2.5
SWITCH_X = 63.5
SWITCH_Y = 3.0
RESISTOR_Y = 15.0

# met2 lines
TRACK_Y = {"drain_ota": 5.0, "drain_in": 5.6, "drain_buf": 6.2, "gate_bottom": 6.8}
OUTPUT_LINE = 13.9
IBIAS_LINE = 14.5
VDDA_LINE = HEIGHT + 0.6


def riser(draw, x, y0, y1):
    draw.box("met1", x - 0.145, min(y0, y1), x + 0.145, max(y0, y1))


def jumper(draw, x, y0, y1):
    draw.via1(x, y0)
    draw.via1(x, y1)
    draw.vline("met2", x, y0, y1, 0.3)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lifecap_bias")
    draw = Drawing(layout, top)

    tap_ring(draw, "p", 0.0, 0.0, WIDTH, HEIGHT, RING)
    ring_bottom, ring_top = RING / 2, HEIGHT - RING / 2

    # bottom mirrors: A in, B ota, C buf
    bottom = mos_row(draw, "nfet_01v8", ROW_X, ROW_Y, 2.0, 4.0, BOTTOM_ORDER, bottom="BCD")
    strips = bottom.strips
    drains = {"drain_ota": (2, 12), "drain_in": (4, 10), "drain_buf": (6, 8)}
    for net, pair in drains.items():
        for index in pair:
            riser(draw, strips[index], bottom.metal_high, TRACK_Y[net])
            draw.via1(strips[index], TRACK_Y[net])
    for index in (0, 1, 3, 5, 7, 9, 11, 13, 14):
        riser(draw, strips[index], ring_bottom, bottom.metal_low)
    for which in (0, 1):
        level, x0, x1 = bottom.bar("D", which)
        middle = (x0 + x1) / 2
        draw.mcon(middle, level)
        riser(draw, middle, ring_bottom, level)

    # reference gate up the centre, output gates to the switch below the row
    centre = strips[7]
    gate_level = bottom.bar("A")[0]
    draw.mcon(centre, gate_level)
    mirror_level = bottom.bar("B")[0]
    draw.mcon(strips[12], mirror_level)
    draw.via1(strips[12], mirror_level)

    # cascode islands, the reference's drain over the centre strip
    island_width = 4 * 1.29 + 0.29
    reference_x = centre - 0.145 - 2 * 1.29
    islands = {
        "drain_ota": reference_x - ISLAND_GAP - island_width,
        "drain_in": reference_x,
        "drain_buf": reference_x + island_width + ISLAND_GAP,
    }
    outputs = {}
    bars = []
    for net, x in islands.items():
        island = mos_row(draw, "nfet_01v8", x, CASCODE_Y, 4.0, 1.0, ISLAND_ORDER, bottom="A")
        for index in (0, 1, 3, 4):
            riser(draw, island.strips[index], TRACK_Y[net], island.metal_low)
            draw.via1(island.strips[index], TRACK_Y[net])
        for which, end in ((0, 0), (1, 4)):
            level, x0, x1 = island.bar("D", which)
            strip = island.strips[end]
            draw.box("li", min(x0, strip - 0.165), level - 0.085, max(x1, strip + 0.165), level + 0.085)
            draw.mcon(strip, level)
            riser(draw, strip, island.metal_high, level)
        bars.append(island.bar("A"))
        outputs[net] = island
    cascode_level = bars[0][0]
    draw.box("li", bars[0][1], cascode_level - 0.085, bars[-1][2], cascode_level + 0.085)

    # tracks joining each drain pair to its cascode
    for net, level in TRACK_Y.items():
        if net == "gate_bottom":
            continue
        xs = [strips[index] for index in drains[net]] + [outputs[net].strips[index] for index in (0, 4)]
        draw.hline("met2", level, min(xs), max(xs), 0.3)
        draw.label("met2", net, min(xs), level)

    # gate_bottom: the reference cascode's drain, the mirror gates, the switch and the resistor
    reference = outputs["drain_in"]
    riser(draw, centre, gate_level, reference.metal_low)
    riser(draw, centre, reference.metal_high, IBIAS_LINE)
    draw.via1(centre, TRACK_Y["gate_bottom"])
    draw.via1(centre, IBIAS_LINE)
    draw.label("met1", "gate_bottom", centre, TRACK_Y["gate_bottom"])

    # power-down switches: xsw_gate (A) from gate_bottom to gate_mirror, xsn_gate (B) to vss
    switch = mos_row(draw, "nfet_01v8", SWITCH_X, SWITCH_Y, 1.0, 0.15, "AB", bottom="B")
    gate_x, mirror_x, ground_x = switch.strips
    riser(draw, gate_x, switch.metal_high, TRACK_Y["gate_bottom"])
    draw.via1(gate_x, TRACK_Y["gate_bottom"])
    draw.hline("met2", TRACK_Y["gate_bottom"], centre, gate_x, 0.3)
    riser(draw, mirror_x, mirror_level - 0.16, switch.metal_low)
    draw.via1(mirror_x, mirror_level, landing=False)
    draw.hline("met2", mirror_level, strips[12], mirror_x, 0.3)
    draw.label("met2", "gate_mirror", strips[12] + 1.0, mirror_level)
    riser(draw, ground_x, ring_bottom, switch.metal_low)

    # switch gates reach their contacts on li, clear of the strips' met1
    pd_b_level, x0, x1 = switch.bar("A")
    draw.box("li", x0, pd_b_level - 0.085, ground_x + 0.165, pd_b_level + 0.085)
    draw.mcon(ground_x, pd_b_level)
    draw.via1(ground_x, pd_b_level)
    draw.hline("met2", pd_b_level, ground_x, WIDTH, 0.3)
    draw.label("met2", "pd_b", WIDTH - 0.5, pd_b_level, port=True)
    pd_level, x0, x1 = switch.bar("B")
    pd_x = gate_x - 0.3
    draw.box("li", pd_x - 0.165, pd_level - 0.085, x1, pd_level + 0.085)
    draw.mcon(pd_x, pd_level)
    draw.via1(pd_x, pd_level)
    draw.hline("met2", pd_level, pd_x, WIDTH, 0.3)
    draw.label("met2", "pd", WIDTH - 0.5, pd_level, port=True)

    # outputs
    for net, name, end in (("drain_ota", "iota", 0.0), ("drain_buf", "ibuf", WIDTH)):
        x = outputs[net].strips[2]
        riser(draw, x, outputs[net].metal_high, OUTPUT_LINE)
        draw.via1(x, OUTPUT_LINE)
        draw.hline("met2", OUTPUT_LINE, x, end, 0.3)
        draw.label("met2", name, end + (0.5 if end == 0.0 else -0.5), OUTPUT_LINE, port=True)

    draw.label("met1", "vss", WIDTH / 2, ring_bottom, port=True)

    # drop resistor, its right head over the centre
    total = 20.0 + 2 * 2.08
    resistor_x = centre + 1.6 - total
    resistor = poly_resistor(draw, resistor_x, RESISTOR_Y, 0.35, 20.0, horizontal=True, dummies=1)
    (left_x, middle_y), (right_x, _) = resistor.ends
    inner_left, inner_right = resistor_x + 1.6, centre
    jumper(draw, centre, IBIAS_LINE, middle_y)
    jumper(draw, inner_left, IBIAS_LINE, middle_y)

    # dummy strips to vss, the lower one across the resistor's heads on met2
    (lower_left, lower_right), (upper_left, upper_right) = resistor.dummy_ends
    for outer in (resistor_x + 0.5, resistor_x + total - 0.5):
        jumper(draw, outer, lower_left[1], upper_left[1])
        riser(draw, outer, upper_left[1], ring_top)

    # ibias: the cascode gates' li, up between two islands, to the resistor and the pin
    gap_x = (islands["drain_ota"] + island_width + islands["drain_in"]) / 2
    draw.mcon(gap_x, cascode_level)
    riser(draw, gap_x, cascode_level, IBIAS_LINE)
    draw.via1(gap_x, IBIAS_LINE)
    draw.hline("met2", IBIAS_LINE, 0.0, gap_x, 0.3)
    draw.label("met2", "ibias", 0.5, IBIAS_LINE, port=True)

    # vdda has no device here, and its rail is left for the level above
    draw.hline("met2", VDDA_LINE, 0.0, WIDTH, 0.5)
    draw.label("met2", "vdda", 0.5, VDDA_LINE, port=True)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {WIDTH:.2f} x {VDDA_LINE + 0.25:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lifecap_bias.gds")
