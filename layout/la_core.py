import os

import klayout.db as db

OUTPUT = "build/layout/la_core.gds"

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}

RING = 0.6
WIRE = 0.3
TRACK = 2.0
SOURCE = 1.0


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

    def hline(self, level, x1, x2, y, width=WIRE):
        self.box(METAL[level], x1, y - width / 2, x2, y + width / 2)

    def vline(self, level, x, y1, y2, width=WIRE):
        self.box(METAL[level], x - width / 2, y1, x + width / 2, y2)

    def via(self, lower, upper, x, y):
        for level in range(lower, upper):
            cut = 0.19 if level < 5 else 0.42
            self.box(CUT[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            for metal in (level, level + 1):
                self.box(METAL[metal], *pad(metal, level, metal in (lower, upper), x, y))

    def label(self, level, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def device(self, name, params, x, y):
        text = {key: value if isinstance(value, int) else f"{value:.4g}u" for key, value in params.items()}
        self.place(self.layout.create_cell(name, "SG13_dev", text), x, y)


# transistor rows

# a row of kit nmos instances, one an island, with its columns and gates named by net
class Row:
    def __init__(self, sheet, x, y, islands, width, length, gap=0.6):
        self.sheet, self.width, self.length = sheet, width, length
        self.pitch = 0.38 + length
        self.bottom, self.top = y, y + width
        self.columns, self.gates = [], []
        for columns, gates in islands:
            fingers = len(gates)
            sheet.device("nmos", {"w": width * fingers, "l": length, "ng": fingers}, x, y)
            for n, net in enumerate(columns):
                self.columns.append((x + 0.15 + n * self.pitch, net))
            runs = []
            for n, net in enumerate(gates):
                left = x + 0.34 + n * self.pitch
                if runs and runs[-1][2] == net and runs[-1][4] == n - 1:
                    runs[-1][1], runs[-1][4] = left + length, n
                else:
                    runs.append([left, left + length, net, n, n])
            self.gates += [(run, x, columns) for run in runs]
            x += fingers * self.pitch + 0.30 + gap
        self.right = x - gap

    def columns_of(self, origin, n):
        return origin + 0.15 + n * self.pitch

    def straps(self, sides, lines, over, stubs):
        # each gate net's poly bar lies below or above the row, on its metal2 line, so a gate needs no strap.
        # columns meet the lines in over where these cross the fingers; the rest reach the lines in stubs,
        # alternating where a net has two, which returns the extent of every line reached
        sheet = self.sheet
        ends = {}

        def reach(net, x):
            low, high = ends.get(net, [x, x])
            ends[net] = [min(low, x), max(high, x)]

        for run, origin, columns in self.gates:
            left, right, net, first, last = run
            contacts, side = [], sides.get(net, "below")
            if net == columns[0] and first == 0:
                left = self.columns_of(origin, 0) - 0.15
                contacts.append((left + 0.15, "column"))
                side = "below"
            elif net == columns[-1] and last == len(columns) - 2:
                right = self.columns_of(origin, last + 1) + 0.15
                contacts.append((right - 0.15, "column"))
                side = "below"
            else:
                contacts += [(self.columns_of(origin, n), "line") for n in range(first + 1, last + 1, 2)]
            y = lines[side]
            sheet.box(POLY, left, y - 0.15, right, y + 0.15)
            for n in range(first, last + 1):
                gate = origin + 0.34 + n * self.pitch
                sheet.box(POLY, gate, self.top if side == "above" else self.bottom, gate + self.length, y)
            for x, kind in contacts:
                sheet.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                if kind == "column":
                    sheet.box(METAL[1], x - 0.08, y - 0.13, x + 0.08, self.bottom + 0.1)
                else:
                    sheet.via(1, 2, x, y)
                    reach(net, x)
        for index, (x, net) in enumerate(self.columns):
            if net in over:
                sheet.via(1, 2, x, over[net])
                reach(net, x)
            elif net in stubs:
                heights = stubs[net]
                y = heights[index % len(heights)]
                edge = self.top - 0.1 if y > self.top else self.bottom + 0.1
                sheet.box(METAL[1], x - 0.145, min(edge, y - 0.145), x + 0.145, max(edge, y + 0.145))
                sheet.via(1, 2, x, y)
                reach((net, y), x)
        return ends


# islands of fingers for a pattern such as ABBA, two fingers a unit around its drain; a new island
# starts where neighbouring units share no source, and the end fingers are dummies tied to their source
def units(pattern, devices, dummies=True):
    islands, columns, gates = [], [], []
    for letter in pattern:
        drain, gate, source = devices[letter]
        if columns and columns[-1] != source:
            islands.append((columns, gates))
            columns, gates = [], []
        if not columns:
            columns = [source, source] if dummies and not islands else [source]
            gates = [source] if dummies and not islands else []
        gates += [gate, gate]
        columns += [drain, source]
    if dummies:
        gates.append(columns[-1])
        columns.append(columns[-1])
    islands.append((columns, gates))
    return islands


def plain(fingers, column, gate):
    return [([column] * (fingers + 1), [gate] * fingers)]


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

# heights shared by the tiles, so that the bias line, the rail, the rings and the signal lines meet at
# the tile edges; pair rows stand on one height, and the drain lines cross the shortest of them
class Frame:
    def __init__(self, specs):
        # gate bars lie 0.34 beyond their row, so that the 0.31 contact pads clear the column ends by 0.18
        self.nbias = RING + 0.75
        self.tail_bottom = self.nbias + 0.34
        self.tail_top = self.tail_bottom + max(spec["tail"][1] for spec in specs)
        self.middle = self.tail_top + 0.7
        self.pair_bottom = self.middle + RING + 0.6 + 0.25 + SOURCE + 0.34
        self.gates = self.pair_bottom - 0.34
        self.lines = (self.pair_bottom + 1.0, self.pair_bottom + 2.0)
        self.height = max(self.ring_top(spec) + 1.2 + spec["loads"][1] / spec["loads"][2] for spec in specs if spec.get("loads")) + 2.0

    def top(self, spec):
        return self.pair_bottom + max([spec["pair"][1]] + [side[3] for side in spec.get("sides", ())])

    def ring_top(self, spec):
        return self.top(spec) + 0.34 + SOURCE + 0.25 + 0.6 + RING


def over_lines(bottom, width, nets):
    return {net: bottom + width * (2 * n + 1) / (2 * len(nets)) for n, net in enumerate(nets)}


# a pair with its tail below it in a ptap ring, and its loads above. The A gates meet their line below
# the pair and the B gates theirs above it, and the drain lines run across the fingers between them.
# A shared source alternates between a line below and one above, so that both gate lines are crossed
# alike. The inputs arrive at the left edge on the heights of the drain lines and step to the gate lines.
def stage(layout, name, spec, frame):
    sheet = Sheet(layout, name)
    pattern, width, length, devices = spec["pair"]
    first, second = devices["A"], devices["B"]
    jogs = (RING + 0.65, RING + 0.65 + TRACK)
    start = RING + 1.4 + TRACK + spec.get("margin", 0)
    top = frame.top(spec)
    ring_top = frame.ring_top(spec)

    # pair and its side devices
    sides = spec.get("sides", [])
    x, rows = start, []
    for side in sides[:1] + [None] + sides[1:]:
        if side:
            drain, gate, fingers, side_width = side
            rows.append(Row(sheet, x, frame.pair_bottom, plain(fingers, drain, gate), side_width, length))
        else:
            rows.append(Row(sheet, x, frame.pair_bottom, units(pattern, devices), width, length))
            pair = rows[-1]
        x = rows[-1].right + 1.0
    tile = x - 1.0 + start
    centre = tile / 2

    gate_lines = {"below": frame.gates, "above": top + 0.34}
    gate_sides = {first[1]: "below", second[1]: "above"}
    drain_lines = {first[0]: frame.lines[0], second[0]: frame.lines[1]}
    low, high = gate_lines["below"] - SOURCE, gate_lines["above"] + SOURCE
    if first[2] == second[2]:
        source_lines = {first[2]: [high, low]}
    else:
        source_lines = {first[2]: [low], second[2]: [high]}
    ends = {}
    for row in rows:
        for net, (left, right) in row.straps(gate_sides, gate_lines, drain_lines, source_lines).items():
            old = ends.get(net, [left, right])
            ends[net] = [min(old[0], left), max(old[1], right)]

    # tail
    tail_pattern, tail_width, tail_length, tail_devices = spec["tail"]
    tail_islands = units(tail_pattern, tail_devices)
    tail_span = sum(len(gates) * (0.38 + tail_length) + 0.3 for _, gates in tail_islands) + 0.6 * (len(tail_islands) - 1)
    tail = Row(sheet, centre - tail_span / 2, frame.tail_bottom, tail_islands, tail_width, tail_length)
    drains = sorted({device[0] for device in tail_devices.values()})
    tail_over = over_lines(tail.bottom, tail_width, ["vss"] + drains)
    tail_ends = tail.straps({}, {"below": frame.nbias}, tail_over, {})

    # pair sources down to the tail drains
    nets = sorted(source_lines)
    for n, net in enumerate(nets):
        x = centre + (n - (len(nets) - 1) / 2) * 4.0
        heights = source_lines[net]
        sheet.vline(3, x, tail_over[net] - 0.145, max(heights) + 0.145)
        for y in heights + [tail_over[net]]:
            sheet.via(2, 3, x, y)
            if y in heights:
                key = (net, y)
                ends[key] = [min(ends[key][0], x), max(ends[key][1], x)]

    # sources out to the left, where asked
    for net, (tap, rise) in spec.get("taps", {}).items():
        y = source_lines[net][0]
        ends[(net, y)][0] = min(ends[(net, y)][0], tap)
        sheet.via(2, 3, tap, y)
        sheet.vline(3, tap, y - 0.145, ring_top + rise + 0.145)
        sheet.via(3, 4, tap, ring_top + rise)

    # degeneration resistor beside the pair, across its two sources
    if spec.get("degeneration"):
        resistor_width, resistor_length = spec["degeneration"]
        x = pair.right + 1.5 + resistor_width / 2
        bottom = (pair.bottom + pair.top - resistor_length) / 2
        sheet.device("rsil", {"w": resistor_width, "l": resistor_length}, x - resistor_width / 2, bottom)
        for net, end in ((first[2], bottom - 0.2), (second[2], bottom + resistor_length + 0.2)):
            y = source_lines[net][0]
            ends[(net, y)][1] = max(ends[(net, y)][1], x)
            sheet.via(1, 2, x, end)
            sheet.vline(2, x, min(end, y) - 0.145, max(end, y) + 0.145)

    # horizontal lines
    for key, (left, right) in ends.items():
        if isinstance(key, tuple):
            sheet.hline(2, left - 0.145, right + 0.145, key[1], 0.5)
    for net, y in tail_over.items():
        left, right = tail_ends[net]
        if net == "vss":
            left, right = RING / 2, tile - RING / 2
            sheet.via(1, 2, left, y)
            sheet.via(1, 2, right, y)
        sheet.hline(2, left - 0.145, right + 0.145, y, 1.0)
    for gate, jog, level in ((first[1], jogs[0], frame.lines[1]), (second[1], jogs[1], frame.lines[0])):
        y = gate_lines[gate_sides[gate]]
        sheet.hline(2, jog - 0.145, ends[gate][1] + 0.145, y)
        sheet.hline(2, 0, jog + 0.145, level)
        sheet.vline(3, jog, min(y, level) - 0.145, max(y, level) + 0.145)
        sheet.via(2, 3, jog, y)
        sheet.via(2, 3, jog, level)
    for net, y in drain_lines.items():
        sheet.hline(2, ends[net][0] - 0.145, tile, y)
    sheet.hline(2, 0, tile, frame.nbias, 0.4)

    ring(sheet, 0, 0, tile, ring_top, [frame.middle])
    vdd = frame.height - 1.0
    sheet.hline(2, 0, tile, vdd, 1.6)
    if spec.get("loads"):
        load_width, load_length, pieces = spec["loads"]
        loads(sheet, centre, ring_top + 1.2, load_width, load_length, pieces, drain_lines, [second[0], first[0]], vdd)

    sheet.label(2, first[1], 0.1, frame.lines[1])
    sheet.label(2, second[1], 0.1, frame.lines[0])
    sheet.label(2, first[0], tile - 0.1, frame.lines[0])
    sheet.label(2, second[0], tile - 0.1, frame.lines[1])
    sheet.label(2, "nbias", 0.1, frame.nbias)
    sheet.label(2, "vdd", 0.1, vdd)
    sheet.label(1, "vss", 0.3, 0.3)
    sheet.width, sheet.centre, sheet.ring_top = tile, centre, ring_top
    return sheet


# two loads between dummy resistors tied to vdd at both ends. A load of one piece runs from vdd at its head
# to its output at its foot; a longer one is made of an even number of equal pieces in series, interleaved
# ABBA, so that vdd and the output are both at its feet
def loads(sheet, centre, bottom, width, length, pieces, lines, order, vdd):
    pitch = width + 1.0
    pattern = ["A", "B"] if pieces == 1 else ["A", "B", "B", "A"] * (pieces // 2)
    pattern = ["dummy"] + pattern + ["dummy"]
    nets = dict(zip("AB", order))
    top = bottom + length / pieces
    foot, head = bottom - 0.2, top + 0.2
    spots = [centre + (n - (len(pattern) - 1) / 2) * pitch for n in range(len(pattern))]
    for x, letter in zip(spots, pattern):
        sheet.device("rsil", {"w": width, "l": length / pieces}, x - width / 2, bottom)
        if letter == "dummy":
            sheet.via(1, 2, x, foot)
            sheet.via(1, 2, x, head)
            sheet.vline(2, x, foot - 0.145, vdd, min(width * 0.6, 0.6))

    def drop(x, net):
        sheet.via(1, 3, x, foot)
        sheet.vline(3, x, min(lines.values()) - 0.145, foot + 0.145)
        sheet.via(2, 3, x, lines[net])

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


# sizes from the schematics

INPUT_STAGE = {
    "pair": ("ABBA" * 4, 6.0, 0.13, {"A": ("outn", "inp", "sourcep"), "B": ("outp", "inn", "sourcen")}),
    "tail": ("ABBA" * 2, 10.0, 1.0, {"A": ("sourcep", "nbias", "vss"), "B": ("sourcen", "nbias", "vss")}),
    "loads": (1.0, 77.5, 1),
    "degeneration": (1.0, 6.0),
    "margin": 3.0,
    "taps": {"sourcen": (RING + 2.0, 5.0), "sourcep": (RING + 4.0, 7.0)},
}

STAGE = {
    "pair": ("ABBA" * 4, 2.0, 0.13, {"A": ("outn", "inp", "tail"), "B": ("outp", "inn", "tail")}),
    "sides": [("outp", "inp", 8, 3.0), ("outn", "inn", 8, 3.0)],
    "tail": ("A" * 8, 10.0, 1.0, {"A": ("tail", "nbias", "vss")}),
    "loads": (1.0, 77.5, 1),
}

PREAMP = {
    "pair": ("ABBA" * 4, 8.0, 1.5, {"A": ("pp", "gn", "ptail"), "B": ("pn", "gp", "ptail")}),
    "tail": ("A", 10.0, 1.0, {"A": ("ptail", "nbias", "vss")}),
    "loads": (0.5, 295.0, 4),
}

OUTPUT_PAIR = {
    "pair": ("ABBA" * 5, 4.0, 0.26, {"A": ("in", "pn", "otail"), "B": ("ip", "pp", "otail")}),
    "tail": ("A" * 7, 10.0, 1.0, {"A": ("otail", "nbias", "vss")}),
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
    tiles = [stage(layout, "la_core_" + name, spec, frame) for name, spec in
             (("preamp", PREAMP), ("output_pair", OUTPUT_PAIR), ("input_stage", INPUT_STAGE), ("stage", STAGE))]
    preamp, output, first, gain = tiles
    top = Sheet(layout, "la_core")

    # the row: loop transconductor, then S1 to S6
    x, origins = 0.0, []
    for tile in [preamp, output, first] + [gain] * 5:
        top.place(tile.cell, x, 0)
        origins.append(x)
        x += tile.width
    width = x
    entry = origins[2]

    # termination, over the end of the output pair where inp and inn run
    low, high = frame.lines
    foot = output.ring_top + 16.0
    rise = first.ring_top + 3.0
    ends = []
    for n, line in enumerate((high, low)):
        left = entry - 11.0 + n * 5.0
        top.device("rsil", {"w": 4.0, "l": 27.5}, left, foot)
        top.via(1, 3, left + 2.0, foot - 0.2)
        top.vline(3, left + 2.0, low - 0.145, foot - 0.055)
        top.via(2, 3, left + 2.0, line)
        ends.append(left + 2.0)
    head = foot + 27.5 + 0.2
    top.box(METAL[1], ends[0], head - 0.13, ends[1], head + 0.13)

    # centre tap capacitor over the preamp. Its bottom plate is vss and shields the slow loop below it,
    # which leaves the space beside the loads free for the degeneration capacitor
    top.via(1, 5, 1.5, preamp.ring_top - 0.3)
    tap = (1.0 + 36.5 + 2.0, 30.0)
    mim(top, 36.5, 1.0, 1.0, tap, None)
    top.via(1, 3, ends[1], head)
    route = rise + 44.0
    top.vline(3, ends[1], head, route + 0.145)
    top.via(3, 4, ends[1], route)
    top.hline(4, tap[0] - 0.15, ends[1] + 0.145, route)
    top.vline(4, tap[0], tap[1] - 0.145, route + 0.15)

    # S1 degeneration capacitor, clear of any signal below it
    right = entry - 13.0
    corner = right - 2.0 - 40.0
    sources = {net: (entry + tap_x, first.ring_top + rise_y) for net, (tap_x, rise_y) in INPUT_STAGE["taps"].items()}
    plate = (right - 3.0, sources["sourcen"][1])
    mim(top, 40.0, corner, rise, (right, sources["sourcep"][1]), plate)
    top.hline(4, plate[0] - 0.145, sources["sourcen"][0] + 0.145, plate[1])
    top.hline(4, right - 0.145, sources["sourcep"][0] + 0.145, sources["sourcep"][1])

    # ports
    top.label(1, "vss", 0.3, 0.3)
    top.label(2, "vdd", 0.5, frame.height - 1.0)
    top.label(2, "nbias", 0.2, frame.nbias)
    top.label(2, "gn", 0.2, high)
    top.label(2, "gp", 0.2, low)
    top.label(2, "inp", entry - 0.3, high)
    top.label(2, "inn", entry - 0.3, low)
    top.label(2, "sp", width - 0.2, high)
    top.label(2, "sn", width - 0.2, low)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
