import os
import sys

import klayout.db as db

from devices import Drawing, mim, mos_row, tap_ring, tap_strip

# Matching: the input pair xm1/xm2 is a common-centroid quad of two lvt rows, AABB over BBAA,
# in a guard ring of its own. Each row has the tail on its outer strips and between the devices,
# so its end dummies are tied to the tail and the drains (the fold nodes) are single shared
# strips. The inn bars of both rows lie between the rows and leave to the left on one short met2
# stub, while the drains and the tail leave to the right on met2. The folding sources xm3/xm4
# alternate in pairs on shared vdda strips (AABBBBAA three times, the second row crossed), and
# the sinks xm9/xm10 stand ABBA on shared vss strips. The cascodes xm5/xm6 and xm7/xm8 have
# sources of their own, so each pair is one island of the first device between two islands of
# the second (BBAAAABB and BAAB by fingers, each on one centroid).
#
# No dummy puts a strip on fold_left, fold_right, mirror, sink_left or sink_right. A dummy beside
# a strip of those nets is held off, with its gate and outer strip on the rail, and the schematic
# lists it (xmd5, xmd7, xmd8, xmd9) so that LVS keeps matching. Dummies beside out are shorted on
# out. The fold and mirror lines run on minimum-width met2 and 0.3 um met3, and the two fold
# verticals stand 1.7 um apart.
# The load MIM lies right of the output devices with its bottom plate on vss.

RING = 0.34
SIGNAL = 0.14
WIDTH = 36.67
MIM_X = 38.67
MIM_Y = 1.2
MIM_SIZE = 55.0

# pmos band, in an n-tap ring on vdda
PMOS_Y = 26.5
ROW_X = 1.9
CASCODE_Y = PMOS_Y + 1.46
LOWER_Y = CASCODE_Y + 11.74
UPPER_Y = LOWER_Y + 6.0
BIAS_Y = UPPER_Y + 5.74
PMOS_TOP = BIAS_Y + 5.46
SPINE_X = 1.0
ISLAND_GAP = 0.6
DIODE_X = 29.5
PCASC_LINE = CASCODE_Y + 8.04
SWITCH_X = 33.0
SWITCH_Y = 31.0
PD_B_LINE = CASCODE_Y + 10.87

# nmos band, in a p-tap ring on vss
NMOS_TOP = 25.0
PAIR_RING = (1.0, 8.54, 6.81, 23.16)
PAIR_X = 1.84
PAIR_LOW = 10.0
PAIR_HIGH = 16.7
TAIL_X = 7.9
TAIL_Y = 11.33
SINK_X = 15.5
SINK_Y = 23.0
NCASCODE_X = 23.0
NCASCODE_Y = 15.06
SINK_LEFT_LINE = 22.0
SINK_RIGHT_LINE = 21.4
NCASCODE_VSS_LINE = NCASCODE_Y + 3.0
INP_X = 0.55
BIAS_TOP = 13.0
REFERENCE_X = 23.2
SPLIT_X = 26.9
CASCODE_DIODE_X = 30.2
PCASC_LOW_LINE = 12.0
SWITCH_LOW_Y = 3.0
PD_X = 31.0

# met3 lines between the bands
VERTICAL_X = {
    "fold_left": 8.5, "fold_right": 10.5, "nbias": 21.5, "ncasc": 22.5,
    "pcasc": 26.5, "mirror": 28.0, "out": 37.0,
}

FAST = ("fold_left", "fold_right", "mirror")
FOLD_ORDER = "D" + "AABBBBAA" * 3 + "D"
FOLD_CROSSED = "D" + "BBAAAABB" * 3 + "D"
BIAS_ORDER = "DPCCQQPPQQPPQD"


def riser(draw, x, y0, y1):
    draw.box("met1", x - 0.145, min(y0, y1), x + 0.145, max(y0, y1))


def tie(draw, row, which, end):
    """Join a dummy's gate bar to the outer strip at index end on li and met1."""
    level, x0, x1 = row.bar("D", which)
    strip = row.strips[end]
    draw.box("li", min(x0, strip - 0.165), level - 0.085, max(x1, strip + 0.165), level + 0.085)
    draw.mcon(strip, level)
    riser(draw, strip, row.metal_high if level > row.high else row.metal_low, level)


def track(draw, y, x0, x1, vias, landing=True, width=0.3):
    draw.hline("met2", y, x0, x1, width)
    for x in vias:
        draw.via1(x, y, landing)


def gate_contact(draw, x, level, x0, x1):
    """li from a gate bar out to x, with mcon and via1 there."""
    draw.box("li", min(x - 0.165, x0), level - 0.085, max(x + 0.165, x1), level + 0.085)
    draw.mcon(x, level)
    draw.via1(x, level)


def strips_on(islands, net):
    return [x for letter, island, nets in islands for x, strip_net in zip(island.strips, nets) if strip_net == net]


def implant(draw, layer, islands):
    """One implant over a line of islands, since their gaps are narrower than its spacing."""
    first, last = islands[0][1], islands[-1][1]
    x0 = first.strips[0] - 0.145 - 0.125
    x1 = last.strips[-1] + 0.145 + 0.125
    draw.box(layer, x0, first.low - 0.125, x1, first.high + 0.125)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lifecap_ota")
    draw = Drawing(layout, top)

    taps = {net: [] for net in VERTICAL_X}
    pmos(draw, taps)
    nmos(draw, taps)

    # met3 verticals between the bands
    for net, levels in taps.items():
        x = VERTICAL_X[net]
        draw.vline("met3", x, min(levels), max(levels), 0.3 if net in FAST else 0.4)
        for level in levels:
            draw.via2(x, level)
    load(draw, taps)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


def pmos(draw, taps):
    tap_ring(draw, "n", 0.0, PMOS_Y, WIDTH, PMOS_TOP, RING)
    ring_bottom = PMOS_Y + RING / 2
    ring_top = PMOS_TOP - RING / 2
    ring_right = WIDTH - RING / 2

    # folding sources xm3 (A) and xm4 (B): gate bars outward, dummies and vdda strips on the rail
    upper = mos_row(draw, "pfet_01v8", ROW_X, UPPER_Y, 4.0, 1.0, FOLD_ORDER, bottom="D")
    lower = mos_row(draw, "pfet_01v8", ROW_X, LOWER_Y, 4.0, 1.0, FOLD_CROSSED, bottom="AB")
    rail_low, rail_high = lower.metal_high + 0.15, upper.metal_low - 0.15
    draw.box("met1", SPINE_X + 0.6, rail_low, ring_right, rail_high)
    tap_middle = (lower.high + upper.low) / 2
    tap_strip(draw, "n", upper.bar("A")[1], tap_middle - 0.22, lower.bar("A")[2], tap_middle + 0.22)
    for row, order in ((upper, FOLD_ORDER), (lower, FOLD_CROSSED)):
        edge = row.metal_low if row is upper else row.metal_high
        for index in range(1, len(row.strips), 2):
            riser(draw, row.strips[index], edge, (rail_low + rail_high) / 2)
        tie(draw, row, 0, 0)
        tie(draw, row, 1, len(row.strips) - 1)
        for letter, net, offset in (("A", "fold_left", 2.8), ("B", "fold_right", 1.2)):
            xs = [row.strips[index] for index in range(2, len(order) - 1, 2) if order[index - 1] == letter]
            track(draw, row.low + offset, xs[0], xs[-1], xs, width=SIGNAL)
            taps[net].append(row.low + offset)

    # bias row: xmpb0 (P) on ibias, xmpb1 (Q) on nbias, xmpb3 (C) on ncasc, all gated by ibias
    bias = mos_row(draw, "pfet_01v8", ROW_X, BIAS_Y, 4.0, 1.0, BIAS_ORDER, bottom="PQC")
    strips = bias.strips
    for index in (2, 4, 6, 8, 10, 12):
        riser(draw, strips[index], bias.metal_high, ring_top)
    tie(draw, bias, 0, 0)
    tie(draw, bias, 1, len(strips) - 1)
    ibias_level = BIAS_Y + 3.2
    nbias_level = BIAS_Y + 2.0
    ncasc_level = BIAS_Y + 0.8
    track(draw, ibias_level, 0.0, strips[11], [strips[index] for index in (0, 1, 7, 11)])
    track(draw, nbias_level, strips[5], VERTICAL_X["nbias"], [strips[index] for index in (5, 9, 13, 14)])
    track(draw, ncasc_level, strips[3], VERTICAL_X["ncasc"], [strips[3]])
    taps["nbias"].append(nbias_level)
    taps["ncasc"].append(ncasc_level)
    draw.label("met2", "ibias", 0.3, ibias_level, port=True)

    # ibias gate bars: the bias row's and the upper row's face each other on li, and a met1 spine
    # inside the ring takes them to the lower row's
    bias_bar = bias.bar("C")
    upper_bar = upper.bar("A")
    lower_bar = lower.bar("A")
    draw.box("li", max(bias_bar[1], upper_bar[1]), upper_bar[0] - 0.085,
             min(bias_bar[2], upper_bar[2]), bias_bar[0] + 0.085)
    for level, x0, x1 in (upper_bar, lower_bar):
        draw.box("li", SPINE_X - 0.165, level - 0.085, x0, level + 0.085)
        draw.mcon(SPINE_X, level)
    riser(draw, SPINE_X, lower_bar[0] - 0.16, ibias_level + 0.16)
    draw.via1(SPINE_X, ibias_level)

    # cascodes xm5 (A) and xm6 (B): xm5 with its sources outside, xm6 with its drains outside
    islands = []
    x = ROW_X
    for letter, nets in (("B", ["out", "out", "fold_right", "out", "out"]),
                         ("A", ["vdda", "fold_left", "mirror", "fold_left", "mirror", "fold_left", "vdda"]),
                         ("B", ["out", "out", "fold_right", "out", "out"])):
        order = "D" + letter * (len(nets) - 3) + "D"
        island = mos_row(draw, "pfet_01v8", x, CASCODE_Y, 10.0, 1.0, order, bottom="D")
        for which, end in ((0, 0), (1, len(nets) - 1)):
            tie(draw, island, which, end)
            if nets[end] == "vdda":
                riser(draw, island.strips[end], island.metal_low, ring_bottom)
        islands.append((letter, island, nets))
        x = island.strips[-1] + 0.145 + ISLAND_GAP
    implant(draw, "psdm", [(letter, island) for letter, island, nets in islands])
    lines = {"fold_left": CASCODE_Y + 8.6, "fold_right": CASCODE_Y + 7.4,
             "mirror": CASCODE_Y + 2.6, "out": CASCODE_Y + 1.4}
    for net, level in lines.items():
        xs = strips_on(islands, net)
        track(draw, level, min(xs[0], VERTICAL_X[net]), max(xs[-1], VERTICAL_X[net]), xs,
              width=0.3 if net == "out" else SIGNAL)
        taps[net].append(level)

    # pcasc: the islands' gate bars and xmpb4 beside them as a diode
    first_bar = islands[0][1].bar("B")
    pcasc_level = first_bar[0]
    diode = mos_row(draw, "pfet_01v8", DIODE_X, CASCODE_Y + 10.0 - 2.2, 2.2, 1.5, "A", bottom="")
    draw.box("li", first_bar[1], pcasc_level - 0.085, diode.strips[1] + 0.165, pcasc_level + 0.085)
    draw.mcon(diode.strips[1], pcasc_level)
    riser(draw, diode.strips[1], diode.metal_high, pcasc_level)
    riser(draw, diode.strips[0], diode.metal_low, ring_bottom)
    draw.via1(diode.strips[1], PCASC_LINE)
    track(draw, PCASC_LINE, VERTICAL_X["pcasc"], diode.strips[1], [])
    taps["pcasc"].append(PCASC_LINE)

    # power-down switches: xsp1 (A) ibias to vdda, xsp2 (B) pcasc to vdda
    switch = mos_row(draw, "pfet_01v8", SWITCH_X, SWITCH_Y, 1.0, 0.15, "AB", bottom="")
    ibias_x, vdda_x, pcasc_x = switch.strips
    riser(draw, vdda_x, switch.metal_low, ring_bottom)
    riser(draw, ibias_x, switch.metal_high, lower_bar[0])
    draw.mcon(ibias_x, lower_bar[0])
    riser(draw, pcasc_x, switch.metal_high, PCASC_LINE)
    draw.via1(pcasc_x, PCASC_LINE)
    track(draw, PCASC_LINE, diode.strips[1], pcasc_x, [])
    pd_b_level, x0, x1 = switch.bar("A")
    pd_b_x = ibias_x - 0.6
    draw.box("li", pd_b_x - 0.165, pd_b_level - 0.085, x1, pd_b_level + 0.085)
    draw.mcon(pd_b_x, pd_b_level)
    riser(draw, pd_b_x, pd_b_level, PD_B_LINE)
    draw.via1(pd_b_x, PD_B_LINE)
    track(draw, PD_B_LINE, 0.0, pd_b_x, [])
    draw.label("met2", "pd_b", 0.3, PD_B_LINE, port=True)

    draw.label("met1", "vdda", WIDTH / 2, ring_top, port=True)


def nmos(draw, taps):
    tap_ring(draw, "p", 0.0, 0.0, WIDTH, NMOS_TOP, RING)
    ring_bottom = RING / 2
    ring_top = NMOS_TOP - RING / 2
    ring_right = WIDTH - RING / 2

    # input pair: xm1 (A) on inp, xm2 (B) on inn, its inn bars between the rows
    tap_ring(draw, "p", *PAIR_RING, RING)
    high = mos_row(draw, "nfet_01v8_lvt", PAIR_X, PAIR_HIGH, 5.0, 0.35, "DAABBD", bottom="B")
    low = mos_row(draw, "nfet_01v8_lvt", PAIR_X, PAIR_LOW, 5.0, 0.35, "DBBAAD", bottom="AD")
    for row in (high, low):
        tie(draw, row, 0, 0)
        tie(draw, row, 1, 6)
    tail = mos_row(draw, "nfet_01v8", TAIL_X, TAIL_Y, 10.0, 2.0, "DTTTD", bottom="T")
    tail_strips = [tail.strips[index] for index in (2, 4, 5)]
    for row, (first, second), levels in ((high, ("fold_left", "fold_right"), {"fold_left": 4.4, "fold_right": 3.7, "tail": 3.0}),
                                         (low, ("fold_right", "fold_left"), {"fold_right": 0.6, "fold_left": 1.3, "tail": 2.0})):
        nets = ["tail", "tail", first, "tail", second, "tail", "tail"]
        for net, offset in levels.items():
            xs = [x for x, strip_net in zip(row.strips, nets) if strip_net == net]
            level = row.low + offset
            if net == "tail":
                track(draw, level, xs[0], tail_strips[-1], xs + tail_strips)
            else:
                track(draw, level, xs[0], VERTICAL_X[net], xs, width=SIGNAL)
                taps[net].append(level)

    inn_high, inn_low = high.bar("B"), low.bar("B")
    inn_x = (inn_high[1] + inn_low[2]) / 2
    inn_level = (inn_high[0] + inn_low[0]) / 2
    draw.box("li", inn_low[1], inn_low[0] - 0.085, inn_high[2], inn_high[0] + 0.085)
    draw.mcon(inn_x, inn_level)
    draw.via1(inn_x, inn_level)
    track(draw, inn_level, 0.0, inn_x, [])
    draw.label("met2", "inn", 0.3, inn_level, port=True)

    for bar in (high.bar("A"), low.bar("A")):
        inp_x = (bar[1] + bar[2]) / 2
        draw.mcon(inp_x, bar[0])
        draw.via1(inp_x, bar[0])
        track(draw, bar[0], 0.0 if bar[0] < inn_level else INP_X, inp_x, [])
        draw.via2(INP_X, bar[0])
    draw.vline("met3", INP_X, low.bar("A")[0], high.bar("A")[0], 0.4)
    draw.label("met2", "inp", 0.3, low.bar("A")[0], port=True)

    # tail xm0 (T): gate bar below, dummies above tied to vss and to tail
    tie(draw, tail, 0, 0)
    tie(draw, tail, 1, 5)
    for index in (0, 1, 3):
        riser(draw, tail.strips[index], tail.metal_low, ring_bottom)
    nbias_line, x0, x1 = tail.bar("T")
    gate_contact(draw, VERTICAL_X["nbias"] - 0.5, nbias_line, x0, x1)

    # sinks xm9 (A) and xm10 (B): ABBA on shared vss strips, gate bar below, end dummies off
    sink = mos_row(draw, "nfet_01v8", SINK_X, SINK_Y, 0.75, 3.0, "DABBAD", bottom="AB")
    tie(draw, sink, 0, 0)
    tie(draw, sink, 1, 6)
    for index in (0, 2, 4, 6):
        riser(draw, sink.strips[index], sink.metal_high, ring_top)
    left = [sink.strips[index] for index in (1, 5)]
    right = [sink.strips[3]]
    for x in left:
        riser(draw, x, sink.metal_low, SINK_LEFT_LINE)
    for x in right:
        riser(draw, x, sink.metal_low, SINK_RIGHT_LINE)
    mirror_level = sink.bar("A")[0]
    mirror_x = sink.strips[4]
    draw.mcon(mirror_x, mirror_level)
    draw.via1(mirror_x, mirror_level)
    track(draw, mirror_level, VERTICAL_X["mirror"], mirror_x, [], width=SIGNAL)
    taps["mirror"].append(mirror_level)

    # cascodes xm7 (A) and xm8 (B): xm7 on a shared drain, off dummies on a vss line to the ring
    islands = []
    x = NCASCODE_X
    for letter, nets in (("B", ["vss", "sink_right", "out", "out"]),
                         ("A", ["vss", "sink_left", "mirror", "sink_left", "vss"]),
                         ("B", ["vss", "sink_right", "out", "out"])):
        order = "D" + letter * (len(nets) - 3) + "D"
        island = mos_row(draw, "nfet_01v8", x, NCASCODE_Y, 5.0, 0.5, order, bottom=letter)
        tie(draw, island, 0, 0)
        tie(draw, island, 1, len(nets) - 1)
        islands.append((letter, island, nets))
        x = island.strips[-1] + 0.145 + ISLAND_GAP
    implant(draw, "nsdm", [(letter, island) for letter, island, nets in islands])

    for net, line, group in (("sink_left", SINK_LEFT_LINE, left), ("sink_right", SINK_RIGHT_LINE, right)):
        for strip in strips_on(islands, net):
            riser(draw, strip, islands[0][1].metal_high, line)
            group.append(strip)
        track(draw, line, min(group), max(group), group)
    ends = strips_on(islands, "vss")
    track(draw, NCASCODE_VSS_LINE, min(ends), ring_right, ends + [ring_right])
    for net, level in (("mirror", NCASCODE_Y + 0.85), ("out", NCASCODE_Y + 1.55)):
        xs = strips_on(islands, net)
        track(draw, level, min(xs[0], VERTICAL_X[net]), max(xs[-1], VERTICAL_X[net]), xs,
              width=0.3 if net == "out" else SIGNAL)
        taps[net].append(level)
    (first_letter, first_island, _), (last_letter, last_island, _) = islands[0], islands[-1]
    first, last = first_island.bar(first_letter), last_island.bar(last_letter)
    gate_contact(draw, VERTICAL_X["ncasc"] - 0.5, first[0], first[1], last[2])
    track(draw, first[0], VERTICAL_X["ncasc"] - 0.5, VERTICAL_X["ncasc"], [])
    taps["ncasc"].append(first[0])

    # bias: xmnb1 and xmnb4 on nbias, xmnb3 the ncasc diode, gate bars in one line above
    reference = mos_row(draw, "nfet_01v8", REFERENCE_X, BIAS_TOP - 4.0, 4.0, 2.0, "A", bottom="")
    split = mos_row(draw, "nfet_01v8", SPLIT_X, BIAS_TOP - 2.0, 2.0, 2.0, "A", bottom="")
    cascode = mos_row(draw, "nfet_01v8", CASCODE_DIODE_X, BIAS_TOP - 0.5, 0.5, 4.0, "A", bottom="")
    for row in (reference, split, cascode):
        riser(draw, row.strips[0], row.metal_low, ring_bottom)
    level = reference.bar("A")[0]
    draw.box("li", reference.bar("A")[1], level - 0.085, split.bar("A")[2], level + 0.085)
    for row in (reference, cascode):
        draw.box("li", row.bar("A")[1], level - 0.085, row.strips[1] + 0.165, level + 0.085)
        draw.mcon(row.strips[1], level)
        riser(draw, row.strips[1], row.metal_high, level)
    track(draw, nbias_line, VERTICAL_X["nbias"] - 0.5, reference.strips[1], [reference.strips[1]])
    taps["nbias"].append(nbias_line)
    track(draw, PCASC_LOW_LINE, VERTICAL_X["pcasc"], split.strips[1], [split.strips[1]])
    taps["pcasc"].append(PCASC_LOW_LINE)
    cascode_level = (cascode.metal_low + cascode.metal_high) / 2
    track(draw, cascode_level, VERTICAL_X["ncasc"], cascode.strips[1], [cascode.strips[1]])
    taps["ncasc"].append(cascode_level)

    # power-down switches: xsn1 (A) nbias and xsn2 (B) ncasc share vss, xsn3 (A) on mirror
    switches = mos_row(draw, "nfet_01v8", PD_X + 0.3, SWITCH_LOW_Y, 1.0, 0.15, "AB", bottom="AB")
    single = mos_row(draw, "nfet_01v8", PD_X + 2.3, SWITCH_LOW_Y, 1.0, 0.15, "A", bottom="A")
    riser(draw, switches.strips[1], switches.metal_low, ring_bottom)
    riser(draw, single.strips[0], single.metal_low, ring_bottom)
    for x, net, level in ((switches.strips[0], "nbias", SWITCH_LOW_Y + 3.0),
                          (switches.strips[2], "ncasc", SWITCH_LOW_Y + 2.4),
                          (single.strips[1], "mirror", SWITCH_LOW_Y + 3.6)):
        riser(draw, x, switches.metal_high, level)
        draw.via1(x, level)
        track(draw, level, min(x, VERTICAL_X[net]), max(x, VERTICAL_X[net]), [])
        taps[net].append(level)
    pd_level = switches.bar("A")[0]
    draw.box("li", PD_X - 0.165, pd_level - 0.085, single.bar("A")[2], pd_level + 0.085)
    draw.mcon(PD_X, pd_level)
    draw.via1(PD_X, pd_level)
    track(draw, pd_level, 0.0, PD_X, [])
    draw.label("met2", "pd", 0.3, pd_level, port=True)

    draw.label("met1", "vss", ring_bottom, NMOS_TOP / 2, port=True)


def load(draw, taps):
    cap = mim(draw, MIM_X, MIM_Y, MIM_SIZE, MIM_SIZE)

    # bottom plate to the nmos ring's corner
    draw.box("met3", MIM_X + 0.13, 0.0, MIM_X + 0.93, cap.plate[1])
    draw.via2(MIM_X + 0.53, 0.2)
    draw.via1(WIDTH - RING / 2, 0.2)
    draw.hline("met2", 0.2, WIDTH - RING / 2, MIM_X + 0.53, 0.3)

    # out reaches the top plate's tab on met4
    out_level = MIM_Y + MIM_SIZE + 0.5
    draw.vline("met3", VERTICAL_X["out"], max(taps["out"]), out_level, 0.4)
    draw.via3(VERTICAL_X["out"], out_level)
    draw.hline("met4", out_level, VERTICAL_X["out"], cap.top[0] + 1.0, 0.5)
    draw.label("met4", "out", cap.top[0] + 0.5, out_level, port=True)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lifecap_ota.gds")
