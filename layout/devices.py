import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

# mos rows
STRIP = 0.29
GATE_GAP = 0.34
BAR = 0.33
DEVICES = {
    "nfet_01v8": ("nsdm", False), "nfet_01v8_lvt": ("nsdm", True),
    "pfet_01v8": ("psdm", False), "pfet_01v8_lvt": ("psdm", True),
}

# poly resistor heads
HEAD = 2.08
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: layout.layer(number, 5) for name, number in LABELS.items()}
        self.pin_index = {name: layout.layer(number, 16) for name, number in LABELS.items()}
        self.dx = 0.0
        self.dy = 0.0

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        shape = db.DBox(snap(x0 + self.dx), snap(y0 + self.dy), snap(x1 + self.dx), snap(y1 + self.dy))
        self.cell.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, port=False):
        point = db.DTrans(snap(x + self.dx), snap(y + self.dy))
        self.cell.shapes(self.text_index[layer]).insert(db.DText(text, point))
        if port:
            self.cell.shapes(self.pin_index[layer]).insert(db.DText(text, point))
            self.box_pin(layer, x, y)

    def box_pin(self, layer, x, y):
        shape = db.DBox(snap(x + self.dx - 0.05), snap(y + self.dy - 0.05), snap(x + self.dx + 0.05), snap(y + self.dy + 0.05))
        self.cell.shapes(self.pin_index[layer]).insert(shape)

    def place(self, master, x, y):
        trans = db.DCplxTrans(1.0, 0.0, False, snap(x + self.dx), snap(y + self.dy))
        self.cell.insert(db.DCellInstArray(master.cell_index(), trans))

    # contacts and vias
    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)

    def via1(self, x, y, landing=True):
        self.square("via1", x, y, 0.15)
        if landing:
            self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.37)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.38)
        self.square("met4", x, y, 0.38)

    def vline(self, layer, x, y0, y1, width=0.14):
        y0, y1 = sorted((y0, y1))
        self.box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def hline(self, layer, y, x0, x1, width=0.14):
        x0, x1 = sorted((x0, x1))
        self.box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def contact_column(pitch, count, low, high, size=0.17):
    span = pitch * (count - 1) + size
    start = low + (high - low - span) / 2 + size / 2
    return [start + pitch * index for index in range(count)]


def fit(pitch, low, high, size=0.17):
    """Centres of as many cuts as fit between low and high, on the grid."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = snap(contact_column(pitch, count, low, high, size)[0])
    return [snap(start + pitch * index) for index in range(count)]


class Row:
    """Where a mos row put its strips, fingers and gate bars."""

    def __init__(self, order, strips, fingers, low, high, metal_low, metal_high, box, bars):
        self.order = order
        self.strips = strips
        self.fingers = fingers
        self.low = low
        self.high = high
        self.metal_low = metal_low
        self.metal_high = metal_high
        self.box = box
        self.bars = bars

    def fingers_of(self, letter):
        return [x for x, name in zip(self.fingers, self.order) if name == letter]

    def bar(self, letter, which=0):
        """The li of the gate bar that joins letter's fingers: (y, x0, x1); dummies have one a run."""
        found = [(y, x0, x1) for letters, y, x0, x1 in self.bars if letter in letters]
        return found[which]


def mos_row(draw, device, x, y, width, length, order, bottom="D"):
    """Fingers of width and length side by side, left to right as order names them.

    The row's diffusion starts at (x, y). A strip of li and met1 with contacts stands at each end
    and between every two fingers. The fingers of the letters in bottom are joined on poly below
    the diffusion and those of the other letters above it, each side by one contacted bar from
    its first finger to its last. Every run of D fingers gets a bar of its own on its side, which
    must lie outside the other bar of that side.
    """
    implant, low_vt = DEVICES[device]
    pitch = length + STRIP
    count = len(order)
    top = y + width
    right = x + count * pitch + STRIP
    draw.box("diff", x, y, right, top)
    draw.box(implant, x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if low_vt:
        draw.box("lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)
    if implant == "psdm":
        draw.box("nwell", x - 0.18, y - 0.18, right + 0.18, top + 0.18)

    # source and drain strips
    strips = [snap(x + STRIP / 2 + pitch * index) for index in range(count + 1)]
    licons = fit(0.34, y + 0.06, top - 0.06)
    li_low, li_high = licons[0] - 0.085 - 0.09, licons[-1] + 0.085 + 0.09
    mcons = fit(0.36, li_low, li_high)
    for strip in strips:
        for level in licons:
            draw.square("licon", strip, level, 0.17)
        draw.box("li", strip - 0.085, li_low, strip + 0.085, li_high)
        for level in mcons:
            draw.square("mcon", strip, level, 0.17)
        draw.box("met1", strip - 0.145, mcons[0] - 0.145, strip + 0.145, mcons[-1] + 0.145)

    # bars: the active letters' span on each side, then each run of dummies
    side_of = ["bottom" if name in bottom else "top" for name in order]
    runs = []
    for side in ("bottom", "top"):
        chosen = [index for index in range(count) if order[index] != "D" and side_of[index] == side]
        if chosen:
            runs.append((side, chosen[0], chosen[-1]))
    index = 0
    while index < count:
        if order[index] != "D":
            index += 1
            continue
        end = index
        while end + 1 < count and order[end + 1] == "D":
            end += 1
        for side, first, last in runs:
            assert side != side_of[index] or order[first] == "D" or end < first or index > last, \
                f"dummy gates {index} to {end} cross a bar in {order}"
        runs.append((side_of[index], index, end))
        index = end + 1

    fingers = [snap(x + STRIP + length / 2 + pitch * index) for index in range(count)]
    bar_low = {"top": top + GATE_GAP, "bottom": y - GATE_GAP - BAR}
    for index, finger in enumerate(fingers):
        if side_of[index] == "top":
            draw.box("poly", finger - length / 2, y - 0.13, finger + length / 2, bar_low["top"] + BAR)
        else:
            draw.box("poly", finger - length / 2, bar_low["bottom"], finger + length / 2, top + 0.13)

    bars = []
    spans = {}
    for side, first, last in runs:
        x0 = fingers[first] - length / 2
        x1 = fingers[last] + length / 2
        if x1 - x0 < 0.27:
            middle = (x0 + x1) / 2
            x0, x1 = middle - 0.135, middle + 0.135
        level = snap(bar_low[side] + BAR / 2)
        draw.box("poly", x0, bar_low[side], x1, bar_low[side] + BAR)
        cuts = fit(0.34, x0 + 0.05, x1 - 0.05)
        for cut in cuts:
            draw.square("licon", cut, level, 0.17)
        li_x0, li_x1 = cuts[0] - 0.165, cuts[-1] + 0.165
        draw.box("li", li_x0, level - 0.085, li_x1, level + 0.085)
        low, high, _ = spans.get(side, (cuts[0], cuts[-1], level))
        spans[side] = (min(low, cuts[0]), max(high, cuts[-1]), level)
        letters = "D" if order[first] == "D" else "".join(sorted({order[index] for index in range(first, last + 1)
                                                                  if order[index] != "D" and side_of[index] == side}))
        bars.append((letters, level, li_x0, li_x1))

    # one npc a side, since bars closer than its spacing would need it merged anyway
    for low, high, level in spans.values():
        draw.box("npc", low - 0.185, level - 0.185, high + 0.185, level + 0.185)

    edge = 0.18 if implant == "psdm" or low_vt else 0.125
    box = (x - edge, y - GATE_GAP - BAR, right + edge, top + GATE_GAP + BAR)
    return Row(order, strips, fingers, y, top, mcons[0] - 0.145, mcons[-1] + 0.145, box, bars)


def tap_ring(draw, kind, x0, y0, x1, y1, width=0.34):
    """Tap ring whose outer edge is the box given, on li and met1; kind "p" in the substrate or
    "n" in an nwell that covers the ring and all inside it."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for side in sides:
        draw.box("tap", *side)
        draw.box("li", *side)
        draw.box("met1", *side)
    draw.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    draw.box(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    draw.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    draw.box(implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        draw.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # cuts along each side, the corners left to the horizontal sides
    half = width / 2
    for level in (y0 + half, y1 - half):
        for cut in fit(0.34, x0 + 0.12, x1 - 0.12):
            draw.square("licon", cut, level, 0.17)
        for cut in fit(0.36, x0 + 0.12, x1 - 0.12):
            draw.square("mcon", cut, level, 0.17)
    for column in (x0 + half, x1 - half):
        for cut in fit(0.34, y0 + width + 0.17, y1 - width - 0.17):
            draw.square("licon", column, cut, 0.17)
        for cut in fit(0.36, y0 + width + 0.19, y1 - width - 0.19):
            draw.square("mcon", column, cut, 0.17)


class Resistor:
    def __init__(self, ends, dummy_ends, box):
        self.ends = ends
        self.dummy_ends = dummy_ends
        self.box = box


def poly_resistor(draw, x, y, width, length, horizontal=False, dummies=0, space=0.35):
    """sky130_fd_pr__res_high_po of the kit's width and a body of length, with as many dummy strips
    each side, from (x, y) at the lower left of the first strip's poly. ends holds the centres of
    the met1 heads, bottom or left first, and dummy_ends those of the dummies."""
    assert width in RESISTOR_WIDTHS, f"no res_high_po of width {width}"
    total = length + 2 * HEAD
    strips = 2 * dummies + 1
    across = strips * width + (strips - 1) * space

    def rect(layer, a0, b0, a1, b1):
        # a across the body, b along it
        if horizontal:
            draw.box(layer, x + b0, y + a0, x + b1, y + a1)
        else:
            draw.box(layer, x + a0, y + b0, x + a1, y + b1)

    def point(a, b):
        return (x + b, y + a) if horizontal else (x + a, y + b)

    marker = max(0.2, (1.27 - across) / 2)
    rect("rpm", -marker, -0.2, across + marker, total + 0.2)
    rect("psdm", -0.11, -0.11, across + 0.11, total + 0.11)
    rect("npc", -0.095, -0.095, across + 0.095, total + 0.095)

    slots = int((width - 0.35) / 0.71 + 1e-6) + 1
    all_ends = []
    for strip in range(strips):
        left = strip * (width + space)
        rect("poly", left, 0, left + width, total)
        rect("polyres", left, HEAD, left + width, HEAD + length)
        slot_centres = [snap(left + width / 2 + 0.71 * (index - (slots - 1) / 2)) for index in range(slots)]
        ends = []
        for head_low, slot_low in ((0.0, 0.08), (HEAD + length - 0.08, HEAD + length)):
            for centre in slot_centres:
                rect("licon", centre - 0.095, slot_low, centre + 0.095, slot_low + 2.0)
            rect("li", left, head_low, left + width, head_low + HEAD + 0.08)
            rows = fit(0.36, head_low + 0.1, head_low + HEAD - 0.02)
            columns = fit(0.36, left + 0.085, left + width - 0.085)
            for row in rows:
                for column in columns:
                    rect("mcon", column - 0.085, row - 0.085, column + 0.085, row + 0.085)
            rect("met1", columns[0] - 0.145, rows[0] - 0.145, columns[-1] + 0.145, rows[-1] + 0.145)
            ends.append(point(left + width / 2, head_low + (HEAD + 0.08) / 2))
        all_ends.append(ends)

    low, high = point(-marker, -0.2), point(across + marker, total + 0.2)
    box = (min(low[0], high[0]), min(low[1], high[1]), max(low[0], high[0]), max(low[1], high[1]))
    return Resistor(all_ends[dummies], all_ends[:dummies] + all_ends[dummies + 1:], box)


class Mim:
    def __init__(self, plate, top):
        self.plate = plate
        self.top = top


def mim(draw, x, y, width, length, reach=1.0):
    """sky130_fd_pr__cap_mim_m3_1 of capm width by length from (x, y); the top plate is reached
    on a met4 tab that runs along its upper edge and reach beyond it."""
    draw.box("capm", x, y, x + width, y + length)
    plate = (x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    draw.box("met3", *plate)
    level = y + length - 0.34
    for cut in fit(0.4, x + 0.24, x + width - 0.24, 0.2):
        draw.square("via3", cut, level, 0.2)
    top = (x + 0.175, level - 0.165, x + width - 0.175, y + length + reach)
    draw.box("met4", *top)
    return Mim(plate, top)


def tap_strip(draw, kind, x0, y0, x1, y1):
    """Straight tap over the box given, contacted along its length on li and met1; kind "p" in the
    substrate or "n" in an nwell that covers it."""
    implant = "psdm" if kind == "p" else "nsdm"
    draw.box("tap", x0, y0, x1, y1)
    draw.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        draw.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    draw.box("li", x0, y0, x1, y1)
    draw.box("met1", x0, y0, x1, y1)
    vertical = y1 - y0 > x1 - x0
    low, high = (y0, y1) if vertical else (x0, x1)
    middle = (x0 + x1) / 2 if vertical else (y0 + y1) / 2
    for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
        for cut in fit(pitch, low + 0.12, high - 0.12):
            draw.square(layer, middle if vertical else cut, cut if vertical else middle, 0.17)
