import math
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

# la_core's branch currents in mA at ff_cold (layout/currents.toml), rounded up: the largest
# branch of each supply and the whole, which reaches the rails from both ends of the cell
VDD = (0.77, 8.73)
VSS = (1.41, 10.03)


# lifetime limits for 11 years at 105 C, SG13G2 Process Specification section 2.15: 0.4 mA a cut
# of Via1 to Via4, and a width of Metal1 or of Metal2 to Metal5 rounded up to 0.05 um
def cuts_for(current):
    return max(1, math.ceil(current / 0.4))


def width_for(current, level):
    if level == 1:
        width = current if current > 0.36 else 0.16
    else:
        width = current / 2 if current > 0.6 else 0.2
    return math.ceil(round(width / 0.05, 6)) * 0.05


VDD_RAIL = width_for(VDD[1] / 2, 2)
VSS_RAIL = width_for(VSS[1] / 2, 2)

# height of the vss rail in a tail row, which sets the via1 column on every source strip
TAIL_RAIL = 5.4


# length of a row of count cuts with its enclosure, and the count that fits a length
def span(count, space=0.22):
    return count * 0.19 + (count - 1) * space + 0.1


def fit(length, space=0.22):
    return int((length - 0.1 + space) / (0.19 + space) + 1e-6)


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

    # a stack of single vias; bare names the metals where the stack lands on a line, which needs no pad
    def via(self, lower, upper, x, y, bare=()):
        for level in range(lower, upper):
            cut = 0.19 if level < 5 else 0.42
            self.box(CUT[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            for metal in (level, level + 1):
                if metal not in bare:
                    self.box(METAL[metal], *pad(metal, level, metal in (lower, upper), x, y))

    # an array of Via1 to Via4 cuts centred on x, y with its metal on both sides. Arrays larger
    # than three by three need 0.29 um between their rows (V1.b1).
    def cuts(self, level, x, y, columns, rows, margin=(0.05, 0.05), least=0.0):
        rise = 0.29 if columns > 3 and rows > 3 else 0.22
        width, height = span(columns) - 0.1, span(rows, rise) - 0.1
        left, bottom = x - width / 2, y - height / 2
        for i in range(columns):
            for j in range(rows):
                cx, cy = left + i * 0.41, bottom + j * (0.19 + rise)
                self.box(CUT[level], cx, cy, cx + 0.19, cy + 0.19)
        # a lone cut's pad grows to 0.4 um square for the least metal area
        mx, my = margin
        if (width + 2 * mx) * (height + 2 * my) < 0.144:
            least = max(least, 0.4)
        mx, my = max(mx, (least - width) / 2), max(my, (least - height) / 2)
        for metal in (level, level + 1):
            self.box(METAL[metal], left - mx, bottom - my, left + width + mx, bottom + height + my)

    # topvia1 cuts over the whole of a box that lies inside both metal5 and topmetal1
    def tops(self, x1, y1, x2, y2):
        inset, pitch = 0.42, 0.84
        columns, rows = int((x2 - x1 - inset) / pitch), int((y2 - y1 - inset) / pitch)
        left = (x1 + x2 - columns * pitch + inset) / 2
        bottom = (y1 + y2 - rows * pitch + inset) / 2
        for i in range(columns):
            for j in range(rows):
                cx, cy = left + i * pitch, bottom + j * pitch
                self.box(CUT[5], cx, cy, cx + 0.42, cy + 0.42)

    # the largest array that a box holds, with the box drawn on both metals
    def fill(self, level, x1, y1, x2, y2):
        columns, rows = fit(x2 - x1), fit(y2 - y1)
        if columns > 3 and rows > 3:
            rows = fit(y2 - y1, 0.29)
        for metal in (level, level + 1):
            self.box(METAL[metal], x1, y1, x2, y2)
        self.cuts(level, (x1 + x2) / 2, (y1 + y2) / 2, columns, rows)

    # the metal1 over an rsil head, widened into a pad beyond it: returns the pad
    def head(self, x, end, out, pad_width, pad_height):
        near, far = end + out * 0.07, end + out * (0.07 + pad_height)
        self.box(METAL[1], x - pad_width / 2, near, x + pad_width / 2, far)
        return x - pad_width / 2, min(near, far), x + pad_width / 2, max(near, far)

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
        self.right = right + pitch + 0.3
        self.centre = (self.left + self.right) / 2

    # a poly bar over the two gates of each unit, below or above the row as sides gives for its net,
    # with a contact in line with the drain; a dummy's bar lies below the row, contacted over its
    # outer strip
    def gates(self, sides, connect, tie):
        sheet = self.sheet
        for left, right, x, net, dummy in self.bars:
            side = "below" if dummy else sides[net]
            if side == "below":
                low, high, y = self.bottom - 0.52, self.bottom - 0.18, self.bottom - 0.35
            else:
                low, high, y = self.top + 0.18, self.top + 0.52, self.top + 0.35
            sheet.box(POLY, left, low, right, high)
            sheet.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            sheet.box(METAL[1], x - 0.155, y - 0.155, x + 0.155, y + 0.155)
            (tie if dummy else connect)(net, x, y)

    # drains reach their lines above or below the row. The metal1 of each drain strip runs on past
    # the row's end, no wider than the gap between the source strips allows while it is still inside
    # the device's outline, then as a pad of the current's width with its via1 cuts, and metal2 leads
    # to the line.
    def drain_stubs(self, lines, current):
        sheet = self.sheet
        count, wide = cuts_for(current), max(width_for(current, 1), 0.29)
        wire = width_for(current, 2)
        reach = {}
        for x, net in self.drains:
            end, out = (self.top, 1) if lines[net] > self.top else (self.bottom, -1)
            neck = end + out * 0.18
            middle = neck + out * max(span(count), wide) / 2
            sheet.box(METAL[1], x - min(wide, 0.5) / 2, end, x + min(wide, 0.5) / 2, neck)
            sheet.cuts(1, x, middle, 1, count, least=wide)
            sheet.vline(2, x, min(middle, lines[net]), max(middle, lines[net]), wire)
            sheet.cuts(2, x, lines[net], count, 1, least=wire)
            reach.setdefault(net, []).append(x)
        return reach

    # via1 columns where metal2 lines cross the strips of their nets
    def across(self, lines, counts, columns="strips"):
        columns = self.strips.items() if columns == "strips" else self.drains
        for x, net in columns:
            if net in lines:
                self.sheet.cuts(1, x, lines[net], 1, counts[net], (0.01, 0.05))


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
# meet the lines of both sides step by the same amount. The vss rail of each tail row lies at the
# same height in every tile, and so does the vdd rail over the loads. A ptap bar between the tail
# rows keeps every part of their 20 um fingers within 20 um of a tie (LU.b); it stands 0.195 um
# clear of the gate contacts' metal1 on both sides.
class Frame:
    def __init__(self, specs):
        self.tail_rows = (RING + 0.9, RING + 0.9 + TAIL_FINGER + 2.0)
        self.nbias = self.tail_rows[0] + TAIL_FINGER + 1.0
        self.tie = self.nbias - RING / 2
        finger = max(spec["finger"] for spec in specs)
        self.centre = snap(self.tail_rows[1] + TAIL_FINGER + 0.6 + 2 * RING + 2.1 + finger / 2)
        self.top = max(self.foot(spec) + spec["loads"][1] / spec["loads"][2] for spec in specs if spec.get("loads"))
        self.vdd = self.top + 0.3 + VDD_RAIL / 2
        self.height = self.vdd + VDD_RAIL / 2 + 0.3

    def lines(self, finger):
        top, bottom = self.centre + finger / 2, self.centre - finger / 2
        return {"above": (top + 0.9, top + 2.1), "below": (bottom - 0.9, bottom - 2.1)}

    def tail_lines(self, bottom, nets):
        lines = {net: bottom + 6.5 + 12.0 * (n + 1) / (len(nets) + 1) for n, net in enumerate(nets)}
        return {"vss": bottom + 3.0, **lines}

    # the ring's bars above and below the pair lie as far from its outer lines
    def ring_top(self, spec):
        return self.lines(spec["finger"])["above"][1] + 1.4

    def middle(self, spec):
        return self.lines(spec["finger"])["below"][1] - 1.4

    # the loads' feet stand clear of the ring by their pads
    def foot(self, spec):
        return self.ring_top(spec) + 2.6


# one tile: a common-centroid pair in a ptap ring with its tail below and its loads above. Unit A has
# its gate line below the row and its drain line above, unit B the reverse, each gate line inside
# the drain line on its side. A tile's drain lines run on as the next tile's inputs and step in to
# its gate lines, so that every line runs beside the line of the same sign on the other side of a
# stage, as the neutralizing capacitors do, and the p and n sides mirror each other.
def stage(layout, name, spec, frame, inputs=LINE, after=None):
    sheet = Sheet(layout, name)
    finger, length, pattern, devices = spec["finger"], spec["length"], spec["pattern"], spec["devices"]
    first, second = devices["A"], devices["B"]
    drain_current, source_current = spec["current"]
    drain_width = max(width_for(drain_current, 3), LINE)
    source_cuts, source_width = cuts_for(source_current), width_for(source_current, 2)
    source_height = max(span(source_cuts), source_width, spec.get("source_line", 0.0))
    heights = frame.lines(finger)
    exits = frame.lines(after or finger)
    gate_lines = {first[1]: heights["below"][0], second[1]: heights["above"][0]}
    drain_lines = {first[0]: heights["above"][1], second[0]: heights["below"][1]}
    jog = RING + 1.0
    sources = sorted({device[2] for device in devices.values()})
    start = jog + (1.0 if len(sources) > 1 else 2.1) + spec.get("margin", 0.0)
    row = Row(sheet, start, frame.centre - finger / 2, pattern, devices, finger, length)
    ring_top = frame.ring_top(spec)

    # gates, drains and sources of the pair
    gate_ends = {}
    source_lines = {net: row.bottom + finger * (n + 1) / (len(sources) + 1) for n, net in enumerate(sources)}

    def gate(net, x, y):
        sheet.via(1, 2, x, y)
        sheet.vline(2, x, min(y, gate_lines[net] - 0.145), max(y, gate_lines[net] + 0.145))
        sheet.via(2, 3, x, gate_lines[net], bare={3})
        gate_ends[net] = max(gate_ends.get(net, x), x)

    # a dummy's gate joins its source line through a via1 and a metal2 strap of the line's width
    def tie(net, x, y):
        sheet.via(1, 2, x, y)
        sheet.vline(2, x, y - 0.2, source_lines[net], max(source_width, 0.29))

    row.gates({first[1]: "below", second[1]: "above"}, gate, tie)
    drain_starts = {net: min(xs) for net, xs in row.drain_stubs(drain_lines, drain_current).items()}
    row.across(source_lines, {net: fit(source_height) for net in sources})
    # a lone source net drops to its tail at the left end of the row, across both gate lines;
    # split sources drop at the right end, beside their degeneration resistor
    if len(sources) > 1:
        risers = {net: row.right + 0.6 + n * 1.0 for n, net in enumerate(sources)}
        right_edge = max(risers.values()) + source_width / 2
    else:
        risers = {sources[0]: jog + 1.2}
        right_edge = row.right
    if spec.get("degeneration"):
        resistor_width, resistor_length, resistor_pad = spec["degeneration"]
        resistor_x = right_edge + 0.6 + resistor_pad / 2
        right_edge = resistor_x + resistor_pad / 2
    tile = right_edge + 1.2 + RING + spec.get("right", 0.0)
    if spec.get("loads"):
        spots = load_spots(spec["loads"], right_edge + 0.6 if spec.get("loads_at") != "centre" else None, row.centre)
        tile = max(tile, spots["ends"][1] + 0.5 + RING)

    # input steps and lines, and a step at the right edge onto the next tile's heights
    turn = tile - RING - 0.6
    for side, gate_net, drain_net in (("above", second[1], first[0]), ("below", first[1], second[0])):
        entry, line = heights[side][1], gate_lines[gate_net]
        sheet.hline(3, 0, jog + inputs / 2, entry, inputs)
        sheet.vline(3, jog, min(entry, line) - inputs / 2, max(entry, line) + inputs / 2, inputs)
        sheet.hline(3, jog - inputs / 2, gate_ends[gate_net] + 0.145, line, inputs)
        line, exit = drain_lines[drain_net], exits[side][1]
        sheet.hline(3, drain_starts[drain_net] - 0.35, turn + drain_width / 2, line, drain_width)
        sheet.vline(3, turn, min(line, exit) - drain_width / 2, max(line, exit) + drain_width / 2, drain_width)
        sheet.hline(3, turn - drain_width / 2, tile, exit, drain_width)

    # tail rows, gates facing the nbias line on metal4, each with the vss rail through the tile. The
    # dummies' gates join the rail on metal2 from below their rows.
    tail_pattern, tail_devices = spec["tail"]
    tail_nets = sorted({device[0] for device in tail_devices.values()})
    counts = {"vss": fit(TAIL_RAIL), **{net: fit(source_height) for net in tail_nets}}
    rows = []
    for n, part in enumerate(tail_pattern):
        y = frame.tail_rows[n + 2 - len(tail_pattern)]
        width = len(part) * 2 * 1.38 + 0.30 + 2 * 1.38
        tail = Row(sheet, row.centre - width / 2, y, part, tail_devices, TAIL_FINGER, 1.0)
        side = "above" if y == frame.tail_rows[0] else "below"
        lines = frame.tail_lines(y, tail_nets)

        def rail(net, x, y, height=lines["vss"]):
            sheet.via(1, 2, x, y)
            sheet.vline(2, x, y - 0.2, height, width_for(VSS[0], 2))

        tail.gates({"nbias": side}, lambda net, x, y: sheet.via(1, 4, x, y), rail)
        tail.across(lines, counts)
        tail.across(lines, counts, "drains")
        sheet.hline(2, 0, tile, lines["vss"], TAIL_RAIL)
        for net in tail_nets:
            reach = source_width / 2 + 0.3
            sheet.hline(2, min(tail.left, risers[net] - reach), max(tail.right, risers[net] + reach), lines[net], source_height)
        rows.append(lines)

        # via stacks from the rail up to the vss on metal5, clear of the tile edges and of the
        # risers that cross the upper rail on their way to the lower row
        crossing = list(risers.values()) if n == 1 else []
        for step in range(int((tile - 6.0) / 5.0) + 1):
            x = 3.0 + step * 5.0
            if all(abs(x - riser) > VSS_RAIL / 2 + source_width / 2 + 0.3 for riser in crossing):
                for level in (2, 3, 4):
                    sheet.fill(level, x - VSS_RAIL / 2, lines["vss"] - TAIL_RAIL / 2, x + VSS_RAIL / 2, lines["vss"] + TAIL_RAIL / 2)
    sheet.hline(4, 0, tile, frame.nbias, 1.1)

    # pair sources down to the tail drains, on metal4 past the lower drain line. The metal4 runs on
    # as far past the upper drain line, so that both drain lines cross the tail alike.
    grid = (2, math.ceil(source_cuts / 2)) if source_cuts > 2 else (1, source_cuts)
    half = span(source_cuts) / 2
    below, above = heights["below"][1] - 0.8 - half, heights["above"][1] + 0.8 + half
    for net, y in source_lines.items():
        x = risers[net]
        sheet.hline(2, min(row.left, x - source_width / 2), max(row.right, x + source_width / 2), y, source_height)
        sheet.cuts(2, x, y, *grid, least=source_width)
        sheet.cuts(3, x, y, *grid, least=source_width)
        sheet.vline(4, x, below - half, above + half, source_width)
        sheet.cuts(3, x, below, *grid, least=source_width)
        lowest = min(lines[net] for lines in rows)
        sheet.vline(3, x, lowest - half, below + half, source_width)
        for height in [lines[net] for lines in rows]:
            sheet.cuts(2, x, height, *grid, least=source_width)

    # degeneration resistor beside the pair, across its two sources. Its heads widen into pads of
    # via1 arrays that land on metal2 joined to the source lines.
    if spec.get("degeneration"):
        low = (row.bottom + row.top - resistor_length) / 2
        high = low + resistor_length
        sheet.device("rsil", {"w": resistor_width, "l": resistor_length}, resistor_x - resistor_width / 2, low)
        reach = low - frame.middle(spec) - RING - 0.3 - 0.07
        for net, (end, out) in zip(sources, ((low, -1), (high, 1))):
            line = source_lines[net]
            left, bottom, right, top = sheet.head(resistor_x, end, out, resistor_pad, reach)
            sheet.hline(2, risers[net], right, line, source_height)
            sheet.fill(1, left, bottom, right, top)
            sheet.box(METAL[2], left, end + out * 0.07, right, line)

    # taps of the sources to the left, up past the ring on metal4
    for net, (x, rise) in spec.get("taps", {}).items():
        sheet.hline(2, x - source_width / 2, row.left, source_lines[net], source_height)
        sheet.cuts(2, x, source_lines[net], *grid, least=source_width)
        sheet.cuts(3, x, source_lines[net], *grid, least=source_width)
        sheet.vline(4, x, source_lines[net] - half, ring_top + rise + half, source_width)

    # the two capacitors stand at opposite ends of the row, so that their top-plate bridges do not face
    if spec.get("neutralizers"):
        neutralizer(sheet, row.left + spec["neutralizers"], heights["above"], 1)
        neutralizer(sheet, row.right - spec["neutralizers"] - 0.3, heights["below"], -1)

    ring(sheet, 0, 0, tile, ring_top, [frame.tie, frame.middle(spec)])
    sheet.hline(2, 0, tile, frame.vdd, VDD_RAIL)
    if spec.get("loads"):
        loads(sheet, spots, frame.foot(spec), spec["loads"], drain_lines, [first[0], second[0]], frame.vdd)

    sheet.width, sheet.ring_top, sheet.drains, sheet.line = tile, ring_top, drain_lines, drain_width
    sheet.marks = {net: (2, risers[net], y) for net, y in source_lines.items()}
    sheet.marks.update({net: (3, drain_starts[net], y) for net, y in drain_lines.items()})
    return sheet


# a neutralizing capacitor beside the row on one side of it, its top plate stepping straight down
# onto the gate line there and its bottom plate onto the drain line
def neutralizer(sheet, x, lines, sign):
    side = 3.5
    gate, drain = lines
    edge = gate + sign * 0.55
    corner = edge + 0.6 if sign > 0 else edge - 0.6 - side
    sheet.device("cmim", {"w": side, "l": side}, x - side / 2, corner)
    for level in (3, 4):
        sheet.cuts(level, x + side / 2 + 0.3, drain, 2, 1, least=0.4)
        sheet.cuts(level, x, gate, 2, 1, least=0.4)
    sheet.via(5, 6, x, gate)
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
# ABBA, so that vdd and the output are both at its feet. Every head and foot carries a pad of cut arrays
# four columns wide on a 1 um resistor and two on a narrower one, and the feet step to the drain lines
# on metal4 as wide as the pads.
def loads(sheet, spots, bottom, spec, lines, order, vdd):
    width, length, pieces = spec
    pattern, spots = spots["pattern"], spots["xs"]
    nets = dict(zip("AB", order))
    top = bottom + length / pieces
    columns = 4 if width >= 1.0 else 2
    wide, tall = max(span(columns), width_for(VDD[0], 1)), span(4, 0.29 if columns > 3 else 0.22)
    foot, head = bottom - 0.07 - tall / 2, top + 0.07 + tall / 2
    # the preamp's loads take vdd at their feet, up the strap over the dummy beside them
    strap = 0.6 if pieces == 1 else 1.0
    for x, letter in zip(spots, pattern):
        sheet.device("rsil", {"w": width, "l": length / pieces}, x - width / 2, bottom)
        sheet.head(x, bottom, -1, wide, tall)
        sheet.head(x, top, 1, wide, tall)
        if letter == "dummy":
            sheet.cuts(1, x, foot, columns, 4, least=wide)
            sheet.cuts(1, x, head, columns, 4, least=wide)
            sheet.vline(2, x, foot, vdd, strap)

    def stack(x, y, levels):
        for level in levels:
            sheet.cuts(level, x, y, columns, 4, least=wide)

    # the load on the upper line carries on up over its own resistor by the difference, so that
    # both outputs carry the same metal
    def drop(x, net):
        stack(x, foot, (1, 2, 3))
        sheet.vline(4, x, lines[net], foot + lines[net] - min(lines.values()), wide)
        sheet.cuts(3, x, lines[net], columns, 3, least=wide)

    def join(a, b, y, level):
        if level == 2:
            stack(spots[a], y, (1,))
            stack(spots[b], y, (1,))
        sheet.box(METAL[level], spots[a] - wide / 2, y - tall / 2, spots[b] + wide / 2, y + tall / 2)

    if pieces == 1:
        for x, letter in zip(spots, pattern):
            if letter != "dummy":
                stack(x, head, (1,))
                sheet.vline(2, x, head, vdd, wide)
                drop(x, nets[letter])
        return
    join(0, 2, foot, 1)
    for letter in "AB":
        chain = [n for n, one in enumerate(pattern) if one == letter]
        for step, (a, b) in enumerate(zip(chain, chain[1:])):
            join(a, b, head if step % 2 == 0 else foot, 1 if b == a + 1 else 2)
        drop(spots[chain[-1]], nets[letter])


# sizes from the schematics; A drives the near drain line, and the far input line of each tile is
# the near one of the tile before it turned round, so A of the next tile is gated by B's drain.
# current gives each side's drain and each source net's tail in mA at ff_cold, rounded up.

PREAMP = {
    "finger": 8.0, "length": 1.5, "pattern": "ABBA" * 4,
    "devices": {"A": ("pn", "gp", "ptail"), "B": ("pp", "gn", "ptail")},
    "tail": (["A"], {"A": ("ptail", "nbias", "vss")}),
    "loads": (0.5, 295.0, 4),
    "loads_at": "centre",
    "current": (0.10, 0.20),
}

OUTPUT_PAIR = {
    "finger": 4.0, "length": 0.26, "pattern": "ABBA" * 5,
    "devices": {"A": ("ip", "pp", "otail"), "B": ("in", "pn", "otail")},
    "tail": (["AAAAAAA"], {"A": ("otail", "nbias", "vss")}),
    "right": 5.8,
    "current": (0.66, 1.31),
}

INPUT_STAGE = {
    "finger": 8.0, "length": 0.26, "pattern": "ABBA" * 4,
    "devices": {"A": ("outp", "inn", "sourcen"), "B": ("outn", "inp", "sourcep")},
    "tail": (["ABBA", "BAAB"], {"A": ("sourcen", "nbias", "vss"), "B": ("sourcep", "nbias", "vss")}),
    "loads": (1.0, 77.5, 1),
    "degeneration": (1.0, 6.0, 6.0),
    "source_line": 2.0,
    "margin": 3.0,
    "taps": {"sourcen": (RING + 2.8, 5.0), "sourcep": (RING + 3.8, 7.0)},
    "current": (0.77, 0.77),
}

STAGE = {
    "finger": 2.0, "length": 0.13, "pattern": "ABBA" * 4,
    "devices": {"A": ("outp", "inn", "tail"), "B": ("outn", "inp", "tail")},
    "tail": (["AAAA", "AAAA"], {"A": ("tail", "nbias", "vss")}),
    "loads": (1.0, 77.5, 1),
    "neutralizers": 3.0,
    "current": (0.71, 1.41),
}


# a cap_cmim whose top plate is led out to the right on topmetal1 and steps down to metal4 at the point top
def mim(sheet, side, x, y, top, bottom):
    sheet.device("cmim", {"w": side, "l": side}, x, y)
    if bottom:
        sheet.cuts(4, *bottom, 1, 2, least=0.4)
    tx, ty = top
    sheet.box(METAL[6], x + side - 2.0, ty - 1.0, tx + 0.8, ty + 1.0)
    sheet.cuts(4, tx, ty, 2, 1, least=0.4)
    sheet.via(5, 6, tx, ty)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    frame = Frame([PREAMP, OUTPUT_PAIR, INPUT_STAGE, STAGE])
    preamp = stage(layout, "la_core_preamp", PREAMP, frame, LINE, OUTPUT_PAIR["finger"])
    output = stage(layout, "la_core_output_pair", OUTPUT_PAIR, frame, preamp.line, INPUT_STAGE["finger"])
    first = stage(layout, "la_core_input_stage", INPUT_STAGE, frame, output.line, STAGE["finger"])
    gain = stage(layout, "la_core_stage", STAGE, frame, first.line)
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
    # beyond the pair. Each foot is a pad of via1 and via2 arrays of about a hundred cuts each, and
    # the heads meet on a metal1 plate with metal2 over it, which keeps the wiring under 1 % of the
    # legs' 48 ohm body. inp steps down to its line above the row on metal3. inn runs down beside
    # the row on metal2 and metal4 together onto a metal3 plate that spreads from its line below the
    # row up to just short of the inp line, with cuts all over it.
    side, pitch = 5.4, 6.0
    foot = output.ring_top + 5.5
    edge = origins[1] + output.width - RING - 0.6
    ends = []
    for n, line in enumerate(output.drains.values()):
        middle = edge - side / 2 - (1 - n) * pitch
        top.device("rsil", {"w": 4.0, "l": 27.5}, middle - 2.0, foot)
        left, low, right, high = top.head(middle, foot, -1, side, 4.36)
        top.fill(1, left, low, right, high)
        top.fill(2, left, low, right, high)
        if n == 0:
            top.box(METAL[3], left, line, right, low)
        else:
            ceiling = output.drains["ip"] - output.line / 2 - 0.3
            top.fill(3, left, low, right, high)
            for level in (2, 4):
                top.box(METAL[level], left, line - output.line / 2, right, low)
            for level in (2, 3):
                top.fill(level, left, line - output.line / 2, right, ceiling)
        ends.append(middle)
    head = foot + 27.5
    join = (ends[0] - side / 2, head + 0.07, ends[1] + side / 2, head + 6.0)
    for level in (1, 2):
        top.box(METAL[level], *join)
    for middle in ends:
        top.fill(1, middle - side / 2, head + 0.07, middle + side / 2, head + 3.0)

    # centre tap capacitor over the preamp, clear of its loads. Its bottom plate is vss and shields
    # the slow loop below it.
    corner = 8.5
    tap = (corner + 36.5 + 2.0, 30.0)
    mim(top, 36.5, corner, 1.0, tap, None)
    rise = output.ring_top + 3.0
    route = rise + 40.0 + 1.6
    centre_tap = ((ends[0] + ends[1]) / 2, head + 4.5)
    top.cuts(2, *centre_tap, 2, 2)
    top.vline(3, centre_tap[0], centre_tap[1], route + 0.35, 0.4)
    top.cuts(3, centre_tap[0], route, 2, 2)
    top.hline(4, tap[0] - 0.2, centre_tap[0] + 0.35, route, 0.4)
    top.vline(4, tap[0], tap[1] - 0.35, route + 0.2, 0.4)

    # vss on metal5 over the tail rows, in two bands through the centre tap capacitor's bottom plate
    # and either side of its top plate's tap. Via stacks join it to the metal2 rails of the tail
    # rows along their length and at the inner tile edges, and metal3 straps join the two rails
    # from S1 on.
    rails = [frame.tail_lines(y, [])["vss"] for y in frame.tail_rows]
    for low, high in ((RING + 0.4, tap[1] - 0.8), (tap[1] + 0.9, frame.middle(INPUT_STAGE) - 2.4)):
        top.box(METAL[5], 0, low, width, high)
    for x in origins[1:]:
        heights = rails if x >= entry else rails[1:]
        if len(heights) > 1:
            top.vline(3, x, rails[0] - TAIL_RAIL / 2, rails[1] + TAIL_RAIL / 2, VSS_RAIL)
        for y in heights:
            for level in (2, 3, 4):
                top.fill(level, x - VSS_RAIL / 2, y - TAIL_RAIL / 2, x + VSS_RAIL / 2, y + TAIL_RAIL / 2)

    # metal4 doubles the metal5 over the tail rows, either side of nbias and around the centre tap's
    # riser, 0.6 um off both for the wide-metal space (M4.f)
    low, high = frame.nbias - 1.15, frame.nbias + 1.15
    upper = frame.middle(INPUT_STAGE) - 2.4
    for box in ((0, RING + 0.4, width, low), (0, high, tap[0] - 0.85, upper), (tap[0] + 0.85, high, width, upper)):
        top.box(METAL[4], *box)

    # topmetal1 over the metal5 bands, 1.7 um clear of the centre tap capacitor's top plate and
    # its lead for TM1.b. The bands stay apart over the gap between the metal5 bands, because
    # topmetal1 wider than 30 um needs slits (Slt.c). Beside the capacitor the topmetal1 covers
    # the left end and joins the bands over its top. Topvia1 arrays three cuts wide stand every
    # 5 um along both bands.
    bands = ((RING + 0.4, tap[1] - 0.8), (tap[1] + 0.9, upper))
    left, clear, bridge = corner - 1.7, tap[0] + 0.8 + 1.7, 36.5 + 1.0 + 1.7
    top.box(METAL[6], 0, RING + 0.4, left, upper)
    top.box(METAL[6], 0, bridge, clear + 3.0, bridge + 10.8)
    for low, high in bands:
        top.box(METAL[6], clear, low, width, high)
        top.tops(0, low, left, high)
        for step in range(int((width - clear - 3.0) / 5.0) + 1):
            x = clear + step * 5.0
            top.tops(x, low, x + 3.0, high)

    # vdd's metal2 rail is doubled on metals 3 to 5 with cuts along its whole length, under a
    # topmetal1 band
    for level in (2, 3, 4):
        top.fill(level, 0, frame.vdd - VDD_RAIL / 2, width, frame.vdd + VDD_RAIL / 2)
    roof = frame.vdd + VDD_RAIL / 2
    top.box(METAL[6], 0, roof - 20.0, width, roof)
    top.tops(0, frame.vdd - VDD_RAIL / 2, width, frame.vdd + VDD_RAIL / 2)

    # the ptap rings join the rails once, at the left end, so that no rail current runs in their metal1
    top.cuts(1, RING / 2, rails[1], 1, fit(VSS_RAIL), (0.01, 0.05))

    # S1 degeneration capacitor above the output pair, clear of any signal below it
    right = entry - 13.0
    corner = right - 2.0 - 40.0
    sources = {net: (entry + tap_x, first.ring_top + tap_rise) for net, (tap_x, tap_rise) in INPUT_STAGE["taps"].items()}
    plate = (right - 3.0, sources["sourcen"][1])
    mim(top, 40.0, corner, rise, (right, sources["sourcep"][1]), plate)
    top.hline(4, plate[0] - 0.2, sources["sourcen"][0] + 0.2, plate[1], 0.4)
    top.hline(4, right - 0.35, sources["sourcep"][0] + 0.2, sources["sourcep"][1], 0.4)

    # ports, the supplies at both ends, vss on its metal5 and vdd on its topmetal1
    for x in (0.3, width - 0.3):
        top.label(5, "vss", x, rails[1])
        top.label(6, "vdd", x, roof - 10.0)
    top.label(4, "nbias", 0.2, frame.nbias)
    top.label(3, "gn", 0.05, ports["above"][1])
    top.label(3, "gp", 0.05, ports["below"][1])
    top.label(3, "inp", entry - 0.05, inputs["above"][1])
    top.label(3, "inn", entry - 0.05, inputs["below"][1])
    top.label(3, "sp", width - 0.05, outputs["above"][1])
    top.label(3, "sn", width - 0.05, outputs["below"][1])

    # inner nets, named as the extraction names them
    names = [{"pp": "xgm_pp", "pn": "xgm_pn", "ptail": "xgm_ptail"}, {"otail": "xgm_otail"},
             {"outp": "a1p", "outn": "a1n", "sourcep": "xs1_sourcep", "sourcen": "xs1_sourcen"}]
    names += [{"tail": f"xs{n}_tail", "outp": f"a{n}p", "outn": f"a{n}n"} for n in range(2, 6)]
    names += [{"tail": "xs6_tail"}]
    for origin, tile, nets in zip(origins, [preamp, output, first] + [gain] * 5, names):
        for net, text in nets.items():
            level, x, y = tile.marks[net]
            top.label(level, text, origin + x, y)
    top.label(1, "ct", ends[0] + side / 2 + 0.3, head + 3.0)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
