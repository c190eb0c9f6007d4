import os

import klayout.db as db

OUTPUT = "build/layout/la_core.gds"

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}

RING = 0.6
LINE = 0.2
TAIL_FINGER = 20.0


def snap(value):
    return round(value / 0.005) * 0.005


def pad(metal, level, end, x, y):
    # metal1 pads are 0.31 square for the least area of a lone contact pad, and a pad in the
    # middle of a stack is 0.4 square for the least area of metals 2 to 5
    if level == 5:
        half = 0.31 if metal == 5 else 0.63
    elif metal == 1:
        half = 0.155
    else:
        half = 0.145 if end else 0.2
    return x - half, y - half, x + half, y + half


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def hline(self, level, x1, x2, y, width=LINE):
        self.box(METAL[level], x1, y - width / 2, x2, y + width / 2)

    def vline(self, level, x, y1, y2, width=LINE):
        self.box(METAL[level], x - width / 2, y1, x + width / 2, y2)

    # a stack of vias; bare names the metals where the stack lands on a line, which needs no pad
    def via(self, lower, upper, x, y, bare=()):
        for level in range(lower, upper):
            cut = 0.19 if level < 5 else 0.42
            self.box(CUT[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            for metal in (level, level + 1):
                if metal not in bare:
                    self.box(METAL[metal], *pad(metal, level, metal in (lower, upper), x, y))

    def label(self, level, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def device(self, name, params, x, y):
        text = {key: value if isinstance(value, int) else f"{value:.4g}u" for key, value in params.items()}
        self.place(self.layout.create_cell(name, "SG13_dev", text), x, y)


# transistor rows

# a row of two-finger kit nmos units, each with its drain between its gates and its sources outside,
# and a one-finger dummy at each end. Neighbours on one source net overlap on that source strip.
class Row:
    def __init__(self, sheet, x, y, pattern, devices, width, length, gap=0.3):
        self.sheet, self.width, self.length = sheet, width, length
        self.pitch = pitch = 0.38 + length
        self.bottom, self.top, self.left = y, y + width, x
        origins, previous = [], None
        for letter in pattern:
            source = devices[letter][2]
            if previous is None:
                origin = x + pitch
            else:
                origin += 2 * pitch + (0 if source == previous else 0.30 + gap)
            origins.append(origin)
            previous = source

        self.strips, self.drains, self.bars = {}, [], []
        first, last = devices[pattern[0]][2], devices[pattern[-1]][2]
        right = origins[-1] + 2 * pitch
        for origin, letter in zip(origins, pattern):
            drain, gate, source = devices[letter]
            sheet.device("nmos", {"w": 2 * width, "l": length, "ng": 2}, origin, y)
            self.strips[origin + 0.15] = self.strips[origin + 0.15 + 2 * pitch] = source
            self.drains.append((origin + 0.15 + pitch, drain))
            self.bars.append((origin + 0.34, origin + 0.34 + pitch + length, origin + 0.15 + pitch, gate, False))
        for origin, outer, net in ((x, x + 0.15, first), (right, right + 0.15 + pitch, last)):
            sheet.device("nmos", {"w": width, "l": length, "ng": 1}, origin, y)
            self.strips[outer] = net
            gate = origin + 0.34
            self.bars.append((min(outer - 0.15, gate), max(outer + 0.15, gate + length), outer, net, True))
        self.right = right + pitch + 0.30
        self.centre = (self.left + self.right) / 2

    # a poly bar over the two gates of each unit, below or above the row as sides gives for its net,
    # with a contact in line with the drain; a dummy's bar is contacted over its outer strip
    def gates(self, sides, connect):
        sheet = self.sheet
        for left, right, x, net, dummy in self.bars:
            side = sides[net] if net in sides else ("below" if x < self.centre else "above")
            if side == "below":
                low, high, y, edge = self.bottom - 0.52, self.bottom - 0.18, self.bottom - 0.35, self.bottom
            else:
                low, high, y, edge = self.top + 0.18, self.top + 0.52, self.top + 0.35, self.top
            sheet.box(POLY, left, low, right, high)
            sheet.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            sheet.box(METAL[1], x - 0.155, y - 0.155, x + 0.155, y + 0.155)
            if dummy:
                sheet.box(METAL[1], x - 0.08, min(y, edge), x + 0.08, max(y, edge))
            else:
                connect(net, x, y)

    # drains reach their lines above or below the row: a via at that end of each drain strip, then metal2
    def drain_stubs(self, lines):
        sheet = self.sheet
        reach = {}
        for x, net in self.drains:
            end, sign = (self.top, -1) if lines[net] > self.top else (self.bottom, 1)
            sheet.box(METAL[1], x - 0.105, end, x + 0.105, end + sign * 0.29)
            sheet.box(CUT[1], x - 0.095, end + sign * 0.05, x + 0.095, end + sign * 0.24)
            sheet.vline(2, x, min(end + sign * 0.29, lines[net] - 0.145), max(end + sign * 0.29, lines[net] + 0.145))
            sheet.box(CUT[2], x - 0.095, lines[net] - 0.095, x + 0.095, lines[net] + 0.095)
            reach.setdefault(net, []).append(x)
        return reach

    # metal2 lines across the fingers, met by the strips of their nets
    def across(self, lines, columns="strips"):
        sheet = self.sheet
        columns = self.strips.items() if columns == "strips" else self.drains
        for x, net in columns:
            if net in lines:
                sheet.via(1, 2, x, lines[net])


def over_lines(bottom, width, nets):
    return {net: bottom + width * (2 * n + 1) / (2 * len(nets)) for n, net in enumerate(nets)}


def ring(sheet, x1, y1, x2, y2, middle=()):
    bars = [(x1, y1, x2, y1 + RING, x1, x2), (x1, y2 - RING, x2, y2, x1, x2),
            (x1, y1, x1 + RING, y2, y1 + RING, y2 - RING), (x2 - RING, y1, x2, y2, y1 + RING, y2 - RING)]
    bars += [(x1, y, x2, y + RING, x1 + RING + 0.1, x2 - RING - 0.1) for y in middle]
    for *box, start, end in bars:
        sheet.box(ACTIV, *box)
        sheet.box(PSD, box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        sheet.box(METAL[1], *box)
        along_x = box[2] - box[0] > box[3] - box[1]
        count = int((end - start - 0.3) / 0.5)
        offset = (end - start - (count - 1) * 0.5) / 2
        for n in range(count):
            at = start + offset + n * 0.5
            x, y = (at, (box[1] + box[3]) / 2) if along_x else ((box[0] + box[2]) / 2, at)
            sheet.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# stage tiles

# heights shared by the tiles: the tails sit in two rows, their gates facing the nbias line between
# them, and every pair row is centred on one height above them, so that where fingers of two widths
# meet the lines of both sides step by the same amount
class Frame:
    def __init__(self, specs):
        self.tail_rows = (RING + 0.9, RING + 0.9 + TAIL_FINGER + 1.5)
        self.nbias = self.tail_rows[0] + TAIL_FINGER + 0.75
        finger = max(spec["finger"] for spec in specs)
        self.centre = snap(self.tail_rows[1] + TAIL_FINGER + 0.6 + 2 * RING + 2.1 + finger / 2)
        self.height = max(self.foot(spec) + spec["loads"][1] / spec["loads"][2] for spec in specs if spec.get("loads")) + 2.0
        self.vdd = self.height - 1.0

    def lines(self, finger):
        top, bottom = self.centre + finger / 2, self.centre - finger / 2
        return {"above": (top + 0.9, top + 2.1), "below": (bottom - 0.9, bottom - 2.1)}

    # the ring's bars above and below the pair lie as far from its outer lines
    def ring_top(self, spec):
        return self.lines(spec["finger"])["above"][1] + 1.4

    def middle(self, spec):
        return self.lines(spec["finger"])["below"][1] - 1.4

    def foot(self, spec):
        return self.ring_top(spec) + 1.5


# one tile: a common-centroid pair in a ptap ring with its tail below and its loads above. Unit A has
# its gate line below the row and its drain line above, unit B the reverse, each gate line inside
# the drain line on its side. A tile's drain lines run on as the next tile's inputs and step in to
# its gate lines, so that every line runs beside the line of the same sign on the other side of a
# stage, as the neutralizing capacitors do, and the p and n sides mirror each other.
def stage(layout, name, spec, frame, after=None):
    sheet = Sheet(layout, name)
    finger, length, pattern, devices = spec["finger"], spec["length"], spec["pattern"], spec["devices"]
    first, second = devices["A"], devices["B"]
    heights = frame.lines(finger)
    exits = frame.lines(after or finger)
    gate_lines = {first[1]: heights["below"][0], second[1]: heights["above"][0]}
    drain_lines = {first[0]: heights["above"][1], second[0]: heights["below"][1]}
    jog = RING + 1.0
    sources = sorted({device[2] for device in devices.values()})
    start = jog + (1.0 if len(sources) > 1 else 1.6) + spec.get("margin", 0.0)
    row = Row(sheet, start, frame.centre - finger / 2, pattern, devices, finger, length)
    ring_top = frame.ring_top(spec)

    # gates, drains and sources of the pair
    gate_ends = {}

    def gate(net, x, y):
        sheet.via(1, 2, x, y)
        sheet.vline(2, x, min(y, gate_lines[net] - 0.145), max(y, gate_lines[net] + 0.145))
        sheet.via(2, 3, x, gate_lines[net], bare={3})
        gate_ends[net] = max(gate_ends.get(net, x), x)

    row.gates({first[1]: "below", second[1]: "above"}, gate)
    drain_starts = {net: min(xs) for net, xs in row.drain_stubs(drain_lines).items()}
    source_lines = {net: row.bottom + finger * (n + 1) / (len(sources) + 1) for n, net in enumerate(sources)}
    row.across(source_lines)
    # a lone source net drops to its tail at the left end of the row, across both gate lines;
    # split sources drop at the right end, beside their degeneration resistor
    if len(sources) > 1:
        risers = {net: row.right + 0.6 + n * 1.0 for n, net in enumerate(sources)}
        right_edge = max(risers.values())
    else:
        risers = {sources[0]: row.left - 0.8}
        right_edge = row.right
    if spec.get("degeneration"):
        resistor_width, resistor_length = spec["degeneration"]
        resistor_x = right_edge + 1.2 + resistor_width / 2
        right_edge = resistor_x + resistor_width / 2
    tile = right_edge + 1.2 + RING + spec.get("right", 0.0)
    if spec.get("loads"):
        spots = load_spots(spec["loads"], right_edge + 0.6 if spec.get("loads_at") != "centre" else None, row.centre)
        tile = max(tile, spots["ends"][1] + 0.5 + RING)

    # input steps and lines, and a step at the right edge onto the next tile's heights
    turn = tile - RING - 0.6
    for side, gate_net, drain_net in (("above", second[1], first[0]), ("below", first[1], second[0])):
        entry, line = heights[side][1], gate_lines[gate_net]
        sheet.hline(3, 0, jog + 0.1, entry)
        sheet.vline(3, jog, min(entry, line) - 0.1, max(entry, line) + 0.1)
        sheet.hline(3, jog - 0.1, gate_ends[gate_net] + 0.145, line)
        line, exit = drain_lines[drain_net], exits[side][1]
        sheet.hline(3, drain_starts[drain_net] - 0.145, turn + 0.1, line)
        sheet.vline(3, turn, min(line, exit) - 0.1, max(line, exit) + 0.1)
        sheet.hline(3, turn - 0.1, tile, exit)

    # tail rows, gates facing the nbias line
    tail_pattern, tail_devices = spec["tail"]
    tail_nets = sorted({device[0] for device in tail_devices.values()})
    rows = []
    for n, part in enumerate(tail_pattern):
        y = frame.tail_rows[n + 2 - len(tail_pattern)]
        span = len(part) * 2 * 1.38 + 0.30 + 2 * 1.38
        tail = Row(sheet, row.centre - span / 2, y, part, tail_devices, TAIL_FINGER, 1.0)
        side = "above" if y == frame.tail_rows[0] else "below"
        tail.gates({"nbias": side, "vss": side}, lambda net, x, y: sheet.via(1, 2, x, y))
        lines = over_lines(y, TAIL_FINGER, ["vss"] + tail_nets)
        tail.across(lines)
        tail.across(lines, "drains")
        sheet.hline(2, RING / 2, tile - RING / 2, lines["vss"], 1.0)
        sheet.via(1, 2, RING / 2, lines["vss"])
        sheet.via(1, 2, tile - RING / 2, lines["vss"])
        for net in tail_nets:
            sheet.hline(2, min(tail.left, risers[net] - 0.5), max(tail.right, risers[net] + 0.5), lines[net], 1.0)
        rows.append(lines)
    sheet.hline(2, 0, tile, frame.nbias, 1.1)

    # pair sources down to the tail drains, on metal4 past the lower drain line. The metal4 runs on
    # as far past the upper drain line, so that both drain lines cross the tail alike.
    below, above = heights["below"][1] - 0.8, heights["above"][1] + 0.8
    for net, y in source_lines.items():
        x = risers[net]
        sheet.hline(2, min(row.left, x - 0.145), max(row.right, x + 0.145), y, 0.3)
        sheet.via(2, 4, x, y)
        sheet.vline(4, x, below - 0.145, above)
        sheet.via(3, 4, x, below)
        lowest = min(lines[net] for lines in rows)
        sheet.vline(3, x, lowest - 0.3, below + 0.145, 0.6)
        for height in [lines[net] for lines in rows]:
            sheet.via(2, 3, x, height)

    # degeneration resistor beside the pair, across its two sources
    if spec.get("degeneration"):
        low = (row.bottom + row.top - resistor_length) / 2
        sheet.device("rsil", {"w": resistor_width, "l": resistor_length}, resistor_x - resistor_width / 2, low)
        for net, end in zip(sources, (low - 0.2, low + resistor_length + 0.2)):
            sheet.hline(2, risers[net], resistor_x + 0.145, source_lines[net], 0.3)
            sheet.via(1, 2, resistor_x, end)
            sheet.vline(2, resistor_x, min(end, source_lines[net]) - 0.145, max(end, source_lines[net]) + 0.145)

    # taps of the sources to the left, up past the ring on metal4
    for net, (x, rise) in spec.get("taps", {}).items():
        sheet.hline(2, x - 0.145, row.left, source_lines[net], 0.3)
        sheet.via(2, 4, x, source_lines[net])
        sheet.vline(4, x, source_lines[net] - 0.145, ring_top + rise + 0.145)

    # the two capacitors stand at opposite ends of the row, so that their top-plate bridges do not face
    if spec.get("neutralizers"):
        neutralizer(sheet, row.left + spec["neutralizers"], heights["above"], 1)
        neutralizer(sheet, row.right - spec["neutralizers"] - 0.3, heights["below"], -1)

    ring(sheet, 0, 0, tile, ring_top, [frame.middle(spec)])
    sheet.hline(2, 0, tile, frame.vdd, 1.6)
    if spec.get("loads"):
        loads(sheet, spots, frame.foot(spec), spec["loads"], drain_lines, [first[0], second[0]], frame.vdd)

    sheet.width, sheet.ring_top, sheet.risers = tile, ring_top, risers
    sheet.drains = drain_lines
    return sheet


# a neutralizing capacitor beside the row on one side of it, its top plate stepping straight down
# onto the gate line there and its bottom plate onto the drain line
def neutralizer(sheet, x, lines, sign):
    side = 3.5
    gate, drain = lines
    edge = gate + sign * 0.55
    corner = edge + 0.6 if sign > 0 else edge - 0.6 - side
    sheet.device("cmim", {"w": side, "l": side}, x - side / 2, corner)
    sheet.via(3, 5, x + side / 2 + 0.3, drain, bare={3})
    sheet.via(3, 6, x, gate, bare={3})
    reach = corner + 2.0 if sign > 0 else corner + 1.5
    sheet.box(METAL[6], x - 0.82, gate - sign * 0.82, x + 0.82, reach)


# places of the load resistors: the B load's foot at b, so that its step to the drain line below the
# row passes beside the row, or centred over the row when b is None
def load_spots(spec, b, centre):
    width, length, pieces = spec
    pitch = max(width + 1.0, 2.0) if pieces == 1 else width + 1.0
    pattern = ["A", "B"] if pieces == 1 else ["A", "B", "B", "A"] * (pieces // 2)
    pattern = ["dummy"] + pattern + ["dummy"]
    b_index = max(n for n, letter in enumerate(pattern) if letter == "B")
    if b is None:
        b = centre + (b_index - (len(pattern) - 1) / 2) * pitch
    xs = [b + (n - b_index) * pitch for n in range(len(pattern))]
    return {"pattern": pattern, "xs": xs, "ends": (xs[0] - width / 2, xs[-1] + width / 2)}


# two loads between dummy resistors tied to vdd at both ends. A load of one piece runs from vdd at its head
# to its output at its foot; a longer one is made of an even number of equal pieces in series, interleaved
# ABBA, so that vdd and the output are both at its feet. The feet step to the drain lines on metal4.
def loads(sheet, spots, bottom, spec, lines, order, vdd):
    width, length, pieces = spec
    pattern, spots = spots["pattern"], spots["xs"]
    nets = dict(zip("AB", order))
    top = bottom + length / pieces
    foot, head = bottom - 0.2, top + 0.2
    for x, letter in zip(spots, pattern):
        sheet.device("rsil", {"w": width, "l": length / pieces}, x - width / 2, bottom)
        if letter == "dummy":
            sheet.via(1, 2, x, foot)
            sheet.via(1, 2, x, head)
            sheet.vline(2, x, foot - 0.145, vdd, min(width * 0.6, 0.6))

    # the load on the upper line carries on up over its own resistor by the difference, so that
    # both outputs carry the same metal
    def drop(x, net):
        sheet.via(1, 4, x, foot)
        sheet.vline(4, x, lines[net] - 0.145, foot + 0.145 + lines[net] - min(lines.values()))
        sheet.via(3, 4, x, lines[net], bare={3})

    def join(a, b, y, level):
        if level == 1:
            sheet.box(METAL[1], spots[a], y - 0.13, spots[b], y + 0.13)
        else:
            sheet.via(1, 2, spots[a], y)
            sheet.via(1, 2, spots[b], y)
            sheet.hline(2, spots[a] - 0.145, spots[b] + 0.145, y, 0.29)

    if pieces == 1:
        for x, letter in zip(spots, pattern):
            if letter != "dummy":
                sheet.via(1, 2, x, head)
                sheet.vline(2, x, head - 0.145, vdd, 0.6)
                drop(x, nets[letter])
        return
    join(0, 2, foot, 1)
    for letter in "AB":
        chain = [n for n, one in enumerate(pattern) if one == letter]
        for step, (a, b) in enumerate(zip(chain, chain[1:])):
            join(a, b, head if step % 2 == 0 else foot, 1 if b == a + 1 else 2)
        drop(spots[chain[-1]], nets[letter])


# sizes from the schematics; A drives the near drain line, and the far input line of each tile is
# the near one of the tile before it turned round, so A of the next tile is gated by B's drain

PREAMP = {
    "finger": 8.0, "length": 1.5, "pattern": "ABBA" * 4,
    "devices": {"A": ("pn", "gp", "ptail"), "B": ("pp", "gn", "ptail")},
    "tail": (["A"], {"A": ("ptail", "nbias", "vss")}),
    "loads": (0.5, 295.0, 4),
    "loads_at": "centre",
}

OUTPUT_PAIR = {
    "finger": 4.0, "length": 0.26, "pattern": "ABBA" * 5,
    "devices": {"A": ("ip", "pp", "otail"), "B": ("in", "pn", "otail")},
    "tail": (["AAAAAAA"], {"A": ("otail", "nbias", "vss")}),
    "right": 2.5,
}

INPUT_STAGE = {
    "finger": 8.0, "length": 0.26, "pattern": "ABBA" * 4,
    "devices": {"A": ("outp", "inn", "sourcen"), "B": ("outn", "inp", "sourcep")},
    "tail": (["ABBA", "BAAB"], {"A": ("sourcen", "nbias", "vss"), "B": ("sourcep", "nbias", "vss")}),
    "loads": (1.0, 77.5, 1),
    "degeneration": (1.0, 6.0),
    "margin": 3.0,
    "taps": {"sourcen": (RING + 2.8, 5.0), "sourcep": (RING + 3.8, 7.0)},
}

STAGE = {
    "finger": 2.0, "length": 0.13, "pattern": "ABBA" * 4,
    "devices": {"A": ("outp", "inn", "tail"), "B": ("outn", "inp", "tail")},
    "tail": (["AAAA", "AAAA"], {"A": ("tail", "nbias", "vss")}),
    "loads": (1.0, 77.5, 1),
    "neutralizers": 3.0,
}


# a cap_cmim whose top plate is led out to the right on topmetal1 and steps down to metal4 at the point top
def mim(sheet, side, x, y, top, bottom):
    sheet.device("cmim", {"w": side, "l": side}, x, y)
    if bottom:
        sheet.via(4, 5, *bottom)
    tx, ty = top
    sheet.box(METAL[6], x + side - 2.0, ty - 1.0, tx + 0.8, ty + 1.0)
    sheet.via(4, 6, tx, ty)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    frame = Frame([PREAMP, OUTPUT_PAIR, INPUT_STAGE, STAGE])
    preamp = stage(layout, "la_core_preamp", PREAMP, frame, OUTPUT_PAIR["finger"])
    output = stage(layout, "la_core_output_pair", OUTPUT_PAIR, frame, INPUT_STAGE["finger"])
    first = stage(layout, "la_core_input_stage", INPUT_STAGE, frame, STAGE["finger"])
    gain = stage(layout, "la_core_stage", STAGE, frame)
    top = Sheet(layout, "la_core")

    # the row: loop transconductor, then S1 to S6
    x, origins = 0.0, []
    for tile in [preamp, output, first] + [gain] * 5:
        top.place(tile.cell, x, 0)
        origins.append(x)
        x += tile.width
    width = x
    entry = origins[2]
    inputs = frame.lines(INPUT_STAGE["finger"])
    outputs = frame.lines(STAGE["finger"])
    ports = frame.lines(PREAMP["finger"])

    # termination, above the end of the output pair where inp and inn run; inn's resistor stands
    # beyond the pair, so that its step down to the line below the row passes beside it
    foot = output.ring_top + 1.5
    ends = []
    for n, line in enumerate(output.drains.values()):
        middle = origins[1] + output.width - RING - 2.6 - (1 - n) * 5.0
        top.device("rsil", {"w": 4.0, "l": 27.5}, middle - 2.0, foot)
        top.via(1, 4, middle, foot - 0.2)
        top.vline(4, middle, line - 0.145, foot - 0.055)
        top.via(3, 4, middle, line, bare={3})
        ends.append(middle)
    head = foot + 27.5 + 0.2
    top.box(METAL[1], ends[0], head - 0.13, ends[1], head + 0.13)

    # centre tap capacitor over the preamp, clear of its loads. Its bottom plate is vss and shields
    # the slow loop below it.
    corner = 8.5
    top.via(1, 5, corner + 0.5, 0.3)
    tap = (corner + 36.5 + 2.0, 30.0)
    mim(top, 36.5, corner, 1.0, tap, None)
    rise = output.ring_top + 3.0
    route = rise + 40.0 + 1.6
    top.via(1, 3, ends[0], head)
    top.vline(3, ends[0], head, route + 0.145)
    top.via(3, 4, ends[0], route)
    top.hline(4, tap[0] - 0.15, ends[0] + 0.145, route)
    top.vline(4, tap[0], tap[1] - 0.145, route + 0.15)

    # S1 degeneration capacitor above the output pair, clear of any signal below it
    right = entry - 13.0
    corner = right - 2.0 - 40.0
    sources = {net: (entry + tap_x, first.ring_top + tap_rise) for net, (tap_x, tap_rise) in INPUT_STAGE["taps"].items()}
    plate = (right - 3.0, sources["sourcen"][1])
    mim(top, 40.0, corner, rise, (right, sources["sourcep"][1]), plate)
    top.hline(4, plate[0] - 0.145, sources["sourcen"][0] + 0.145, plate[1])
    top.hline(4, right - 0.145, sources["sourcep"][0] + 0.145, sources["sourcep"][1])

    # ports
    top.label(1, "vss", 0.3, 0.3)
    top.label(2, "vdd", 0.5, frame.vdd)
    top.label(2, "nbias", 0.2, frame.nbias)
    top.label(3, "gn", 0.05, ports["above"][1])
    top.label(3, "gp", 0.05, ports["below"][1])
    top.label(3, "inp", entry - 0.05, inputs["above"][1])
    top.label(3, "inn", entry - 0.05, inputs["below"][1])
    top.label(3, "sp", width - 0.05, outputs["above"][1])
    top.label(3, "sn", width - 0.05, outputs["below"][1])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
