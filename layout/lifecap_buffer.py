import os
import sys

import klayout.db as db

from devices import Drawing, fit, mim, mos_row, poly_resistor, tap_ring, tap_strip

# Matching: the input pair xm1 (A) and xm2 (B) share one row of eight 10 um fingers each in the
# order AABBBBAAAABBBBAA, which puts both centroids on the row's centre, with a dummy at each end
# tied to the tail. The mirror xm3 (A) and xm4 (B) repeat that order in the row right above,
# centred on the same axis. The tail and sink mirrors each have their two-finger reference in the
# middle of their own row, and in the pmos bias row the tail and sink copies flank the ibias
# diode. The Miller MIM and the zero resistor stand beside the output device xm6.
PAIR_ORDER = "DAABBBBAAAABBBBAAD"
TAIL_ORDER = "DTTTTTTRRTTTTTTD"
SINK_ORDER = "D" + "S" * 7 + "RR" + "S" * 8 + "D"
BIAS_ORDER = "DTSSRD"
OUTPUT_ORDER = "D" + "A" * 24 + "D"
HEAD_ORDER = "A" * 8

RING = 0.34
MARGIN = 1.3
HEIGHT = 42.3

# rows, lower left of the diffusion
SINK = (MARGIN, 2.2)
PAIR = (43.5, 6.5)
TAIL = (60.0, 6.5)
SWITCH_TAIL = (66.0, 11.5)
SWITCH_SINK = (71.0, 11.5)
MIRROR = (39.0, 19.8)
SWITCH_PMOS = (63.3, 19.8)
BIAS = (66.5, 19.8)
OUTPUT = (39.0, 27.6)
HEAD = (74.3, 27.6)

# nwell ring, capacitor and resistor
NWELL_RING = (37.6, 18.2, 83.0, 41.1)
CAP = (1.5, 7.5)
CAP_SIDE = 32.0
RESISTOR = (34.3, 30.4)

# met2 tracks across the rows
SINK_OUT_Y = 3.2
NSINK_Y = 5.35
PAIR_TAIL_Y = 7.0
TAIL_VSS_Y = 8.0
PAIR_N1_Y = 11.0
PAIR_MIRROR_Y = 12.0
SWITCH_VSS_Y = 12.0
SWITCH_TAIL_Y = 13.3
SWITCH_SINK_Y = 13.8
VDDA_Y = 20.3
IBIAS_Y = 21.3
MIRROR_Y = 21.8
NTAIL_Y = 22.3
N1_Y = 23.3
NSINK_BIAS_Y = 23.3
OUT_Y = 29.1
SOURCE6_Y = 33.6
HEAD_VDDA_Y = 36.6

# substrate taps beside the input pair, as Magic's LU.2 asks
PAIR_TAPS = (42.2, 58.8)
TAP_SPAN = (6.2, 16.8)

# met3 risers between the bands, the mirror's over its strip 10 so that the vias stack
OUT_X = 36.6
N1_X = 49.0
MIRROR_X = 52.045
PD_X = 81.6


def riser(draw, x, y0, y1):
    draw.box("met1", x - 0.145, min(y0, y1), x + 0.145, max(y0, y1))


def contact(draw, x, y, landing=True):
    """Strip or riser at (x, y) up to a met2 track."""
    draw.via1(x, y, landing)


def lift(draw, x, y):
    """met2 at (x, y) up to a met3 riser."""
    draw.via2(x, y)


def track(draw, row, indices, level, landing=True, reach=()):
    """Strips of row joined on met2 at level, the line running on to each x in reach."""
    xs = [row.strips[index] for index in indices]
    for x in xs:
        contact(draw, x, level, landing)
    draw.hline("met2", level, min(xs + list(reach)), max(xs + list(reach)), 0.3)


def strap(draw, row, letter, to=None):
    """Gate bar of letter strapped on met1 over its whole length, and on to strip x if given."""
    level, x0, x1 = row.bar(letter)
    if to is not None:
        x0, x1 = min(x0, to - 0.165), max(x1, to + 0.165)
    draw.box("li", x0, level - 0.085, x1, level + 0.085)
    for x in fit(0.36, x0 + 0.03, x1 - 0.03):
        draw.square("mcon", x, level, 0.17)
    draw.box("met1", x0, level - 0.145, x1, level + 0.145)
    return level


def tie(draw, row, which, index):
    """A dummy's gate bar to strip index, whose met1 reaches down or up to the bar."""
    level, x0, x1 = row.bar("D", which)
    strip = row.strips[index]
    draw.box("li", min(x0, strip - 0.165), level - 0.085, max(x1, strip + 0.165), level + 0.085)
    draw.mcon(strip, level)
    edge = row.metal_low if level < row.low else row.metal_high
    riser(draw, strip, edge, level)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lifecap_buffer")
    draw = Drawing(layout, top)

    sink = mos_row(draw, "nfet_01v8", *SINK, 2.0, 4.0, SINK_ORDER)
    width = sink.box[2] - 0.125 + MARGIN
    right = width - RING / 2
    tap_ring(draw, "p", 0.0, 0.0, width, HEIGHT, RING)
    ring_bottom = RING / 2

    # sink row: xmnrefs (R) in the middle of xmnsink (S)
    out_strips = [0, 1, 3, 5, 7, 11, 13, 15, 17]
    track(draw, sink, out_strips, SINK_OUT_Y, reach=(width,))
    for index in (2, 4, 6, 8, 10, 12, 14, 16, 18, 19):
        riser(draw, sink.strips[index], ring_bottom, sink.metal_low)
    tie(draw, sink, 0, 0)
    tie(draw, sink, 1, 19)
    strap(draw, sink, "S")
    nsink_x = sink.strips[9]
    riser(draw, nsink_x, sink.metal_high, NSINK_Y)
    contact(draw, nsink_x, NSINK_Y)

    # input pair: xm1 (A) gate on inp below, xm2 (B) gate on inn above
    pair = mos_row(draw, "nfet_01v8_lvt", *PAIR, 10.0, 0.5, PAIR_ORDER, bottom="A")
    tail_strips = [0, 1, 3, 5, 7, 9, 11, 13, 15, 17, 18]
    track(draw, pair, tail_strips, PAIR_TAIL_Y)
    track(draw, pair, [2, 8, 10, 16], PAIR_N1_Y, reach=(N1_X,))
    track(draw, pair, [4, 6, 12, 14], PAIR_MIRROR_Y, reach=(MIRROR_X,))
    tie(draw, pair, 0, 0)
    tie(draw, pair, 1, 18)
    in_level = strap(draw, pair, "A")
    in_x = pair.strips[9]
    contact(draw, in_x, in_level)
    draw.hline("met2", in_level, in_x, width, 0.3)
    # the follower's feedback is wired at the level above, so that a testbench can break the loop
    inn_level = strap(draw, pair, "B")
    inn_x = pair.strips[4]
    contact(draw, inn_x, inn_level)
    draw.hline("met2", inn_level, inn_x, width, 0.3)

    # tail mirror: xmnreft (R) in the middle of xmntail (T)
    tail = mos_row(draw, "nfet_01v8", *TAIL, 2.0, 1.0, TAIL_ORDER)
    track(draw, tail, [2, 4, 6, 10, 12, 14], PAIR_TAIL_Y, reach=(pair.strips[0],))
    track(draw, tail, [0, 1, 3, 5, 7, 9, 11, 13, 15, 16], TAIL_VSS_Y, reach=(PAIR_TAPS[0], right))
    contact(draw, right, TAIL_VSS_Y)
    for x in PAIR_TAPS:
        tap_strip(draw, "p", x, TAP_SPAN[0], x + RING, TAP_SPAN[1])
        contact(draw, x + RING / 2, TAIL_VSS_Y)
    tie(draw, tail, 0, 0)
    tie(draw, tail, 1, 16)
    ntail_level = strap(draw, tail, "T")
    riser(draw, tail.strips[8], tail.metal_high, ntail_level)

    # power-down pulls on ntail and nsink
    switches = []
    for origin, level in ((SWITCH_TAIL, SWITCH_TAIL_Y), (SWITCH_SINK, SWITCH_SINK_Y)):
        switch = mos_row(draw, "nfet_01v8", *origin, 1.0, 0.15, "A", bottom="A")
        drain, ground = switch.strips
        riser(draw, drain, switch.metal_high, level)
        contact(draw, drain, level)
        contact(draw, ground, SWITCH_VSS_Y, landing=False)
        switches.append(switch)
    pd_level, _, _ = switches[0].bar("A")
    for switch in switches:
        level, x0, x1 = switch.bar("A")
        draw.mcon((x0 + x1) / 2, level)
        contact(draw, (x0 + x1) / 2, level)
    draw.hline("met2", pd_level, switches[0].fingers[0], width, 0.3)
    draw.hline("met2", SWITCH_VSS_Y, switches[0].strips[1], right, 0.3)
    contact(draw, right, SWITCH_VSS_Y)

    # pmos area
    tap_ring(draw, "n", *NWELL_RING, RING)
    ring_left = NWELL_RING[0] + RING / 2
    ring_right = NWELL_RING[2] - RING / 2

    # mirror: xm3 (A) diode on mirror, xm4 (B) drains on n1
    mirror = mos_row(draw, "pfet_01v8_lvt", *MIRROR, 6.0, 1.0, PAIR_ORDER, bottom="AB")
    track(draw, mirror, [0, 1, 3, 5, 7, 9, 11, 13, 15, 17, 18], VDDA_Y, reach=(ring_left, ring_right))
    contact(draw, ring_left, VDDA_Y)
    contact(draw, ring_right, VDDA_Y)
    track(draw, mirror, [2, 8, 10, 16], MIRROR_Y, reach=(MIRROR_X,))
    track(draw, mirror, [4, 6, 12, 14], N1_Y, reach=(N1_X,))
    tie(draw, mirror, 0, 0)
    tie(draw, mirror, 1, 18)
    strap(draw, mirror, "A")
    for index in (8, 10):
        riser(draw, mirror.strips[index], mirror.metal_low, mirror.bar("A")[0])

    # power-down pulls on n1 (A) and ibias (B)
    pull = mos_row(draw, "pfet_01v8", *SWITCH_PMOS, 1.0, 0.15, "AB", bottom="AB")
    n1_strip, vdda_strip, ibias_strip = pull.strips
    riser(draw, n1_strip, pull.metal_high, N1_Y)
    contact(draw, n1_strip, N1_Y)
    draw.hline("met2", N1_Y, mirror.strips[14], n1_strip, 0.3)
    contact(draw, vdda_strip, VDDA_Y, landing=False)
    riser(draw, ibias_strip, pull.metal_high, IBIAS_Y)
    contact(draw, ibias_strip, IBIAS_Y)
    pd_b_level, x0, x1 = pull.bar("A")
    draw.mcon((x0 + x1) / 2, pd_b_level)
    contact(draw, (x0 + x1) / 2, pd_b_level)
    draw.hline("met2", pd_b_level, (x0 + x1) / 2, width, 0.3)

    # pmos bias: xmptail (T) and xmpsink (S) beside the ibias diode xmpref (R)
    bias = mos_row(draw, "pfet_01v8_lvt", *BIAS, 4.0, 2.0, BIAS_ORDER)
    track(draw, bias, [2, 4], VDDA_Y)
    track(draw, bias, [5, 6], IBIAS_Y, reach=(ibias_strip,))
    track(draw, bias, [0, 1], NTAIL_Y)
    track(draw, bias, [3], NSINK_BIAS_Y)
    tie(draw, bias, 0, 0)
    tie(draw, bias, 1, 6)
    ibias_x = bias.strips[5]
    ibias_level = strap(draw, bias, "R", to=ibias_x)
    riser(draw, ibias_x, bias.metal_high, ibias_level)
    contact(draw, ibias_x, ibias_level)
    draw.hline("met2", ibias_level, ibias_x, width, 0.3)

    # ntail and nsink down to their mirrors and pulls
    ntail_x = bias.strips[1]
    lift(draw, ntail_x, NTAIL_Y)
    draw.vline("met3", ntail_x, ntail_level, NTAIL_Y, 0.4)
    contact(draw, ntail_x, ntail_level)
    lift(draw, ntail_x, ntail_level)
    draw.hline("met2", SWITCH_TAIL_Y, switches[0].strips[0], ntail_x, 0.3)
    lift(draw, ntail_x, SWITCH_TAIL_Y)
    nsink_riser = bias.strips[3]
    lift(draw, nsink_riser, NSINK_BIAS_Y)
    draw.vline("met3", nsink_riser, NSINK_Y, NSINK_BIAS_Y, 0.4)
    draw.hline("met2", NSINK_Y, nsink_x, nsink_riser, 0.3)
    lift(draw, nsink_riser, NSINK_Y)
    draw.hline("met2", SWITCH_SINK_Y, switches[1].strips[0], nsink_riser, 0.3)
    lift(draw, nsink_riser, SWITCH_SINK_Y)

    # output device xm6 and its header xmhead
    output = mos_row(draw, "pfet_01v8_lvt", *OUTPUT, 12.0, 1.0, OUTPUT_ORDER, bottom="A")
    head = mos_row(draw, "pfet_01v8", *HEAD, 10.0, 0.15, HEAD_ORDER, bottom="A")
    track(draw, output, list(range(2, 25, 2)), OUT_Y, reach=(OUT_X,))
    lift(draw, OUT_X, OUT_Y)
    source_strips = [0] + list(range(1, 26, 2)) + [26]
    track(draw, output, source_strips, SOURCE6_Y, reach=(head.strips[7],))
    for index in range(1, 8, 2):
        contact(draw, head.strips[index], SOURCE6_Y, landing=False)
    for index in range(0, 9, 2):
        contact(draw, head.strips[index], HEAD_VDDA_Y, landing=False)
    draw.hline("met2", HEAD_VDDA_Y, head.strips[0], ring_right, 0.3)
    contact(draw, ring_right, HEAD_VDDA_Y)
    tie(draw, output, 0, 0)
    tie(draw, output, 1, 26)

    # n1: xm6 gate bar, both drain tracks and the zero resistor
    gate_level = strap(draw, output, "A")
    level, x0, x1 = output.bar("A")
    for x in fit(2.0, x0 + 0.3, x1 - 0.3, 0.32):
        contact(draw, x, gate_level, landing=False)
    resistor = poly_resistor(draw, *RESISTOR, 1.41, 6.0)
    (n1_x, n1_head), (zero_x, zero_head) = resistor.ends
    contact(draw, n1_x, n1_head)
    draw.vline("met2", n1_x, gate_level, n1_head, 0.3)
    draw.hline("met2", gate_level, n1_x, x1 - 0.3, 0.3)
    draw.vline("met3", N1_X, PAIR_N1_Y, gate_level, 0.4)
    for y in (PAIR_N1_Y, N1_Y, gate_level):
        lift(draw, N1_X, y)
    draw.label("met2", "n1", N1_X + 1.0, gate_level)
    draw.vline("met3", MIRROR_X, PAIR_MIRROR_Y, MIRROR_Y, 0.4)
    for y in (PAIR_MIRROR_Y, MIRROR_Y):
        lift(draw, MIRROR_X, y)
    draw.label("met2", "mirror", MIRROR_X + 1.0, MIRROR_Y)

    # header gate on pd, down to the pulls and the pin
    head_level = strap(draw, head, "A")
    level, x0, x1 = head.bar("A")
    contact(draw, x1 - 0.2, head_level, landing=False)
    draw.hline("met2", head_level, x1 - 0.2, PD_X, 0.3)
    lift(draw, PD_X, head_level)
    lift(draw, PD_X, pd_level)
    draw.vline("met3", PD_X, pd_level, head_level, 0.4)

    # miller capacitor: bottom plate on out, top plate through a met4 tab to the resistor
    cap = mim(draw, *CAP, CAP_SIDE, CAP_SIDE)
    draw.box("met3", cap.plate[2] - 0.5, OUT_Y - 0.3, OUT_X + 0.3, OUT_Y + 0.3)
    draw.vline("met3", OUT_X, SINK_OUT_Y, OUT_Y, 0.6)
    lift(draw, OUT_X, SINK_OUT_Y)
    zero_y = cap.top[3] - 0.15
    stack_x = cap.plate[2] + 2.0
    contact(draw, zero_x, zero_head)
    draw.vline("met2", zero_x, zero_head, zero_y, 0.3)
    draw.hline("met2", zero_y, zero_x, stack_x, 0.3)
    lift(draw, stack_x, zero_y)
    draw.via3(stack_x, zero_y)
    draw.square("met3", stack_x, zero_y, 0.5)
    draw.box("met4", cap.top[2] - 0.3, zero_y - 0.35, stack_x + 0.3, zero_y + 0.3)
    draw.label("met2", "zero", zero_x, zero_head)

    # inner nets
    draw.label("met2", "tail", pair.strips[0], PAIR_TAIL_Y)
    draw.label("met2", "source6", output.strips[0], SOURCE6_Y)
    draw.label("met2", "ntail", switches[0].strips[0], SWITCH_TAIL_Y)
    draw.label("met2", "nsink", nsink_x, NSINK_Y)

    # pins on the right edge, rails on the rings
    for name, level in (("out", SINK_OUT_Y), ("inp", in_level), ("inn", inn_level), ("pd", pd_level), ("pd_b", pd_b_level),
                        ("ibias", ibias_level)):
        draw.label("met2", name, width - 0.5, level, port=True)
    draw.label("met1", "vss", width / 2, ring_bottom, port=True)
    draw.label("met1", "vdda", (NWELL_RING[0] + NWELL_RING[2]) / 2, NWELL_RING[3] - RING / 2, port=True)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {width:.2f} x {HEIGHT:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lifecap_buffer.gds")
