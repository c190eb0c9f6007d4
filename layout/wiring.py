#!/usr/bin/env python3
"""Cuts and strap widths of a drawn cell against the kit's current-density rule and its resistors.

The sign-off extracts capacitance only, so this check stands in for the wiring resistance and
current density that its simulations cannot see.
"""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# SG13G2 Process Specification, section 2.15 (11 years at 105 C), and section 2.14 for the
# typical resistance of a cut. Contacts take the active figure, the higher of the two.
CUTS = {
    "Cont": {"layer": (6, 0), "below": ("diff", "poly"), "above": "Metal1", "ma": 0.3, "ohm": 17.0, "space": 0.18},
    "Via1": {"layer": (19, 0), "below": ("Metal1",), "above": "Metal2", "ma": 0.4, "ohm": 9.0, "space": 0.22},
    "Via2": {"layer": (29, 0), "below": ("Metal2",), "above": "Metal3", "ma": 0.4, "ohm": 9.0, "space": 0.22},
    "Via3": {"layer": (49, 0), "below": ("Metal3",), "above": "Metal4", "ma": 0.4, "ohm": 9.0, "space": 0.22},
    "Via4": {"layer": (66, 0), "below": ("Metal4",), "above": "Metal5", "ma": 0.4, "ohm": 9.0, "space": 0.22},
    "TopVia1": {"layer": (125, 0), "below": ("Metal5",), "above": "TopMetal1", "ma": 1.4, "ohm": 2.2, "space": 0.42},
}

# narrow: the current of a line up to that width; density: mA/um above it. Sheet resistance
# in ohm/sq from the kit's parasitic tables.
METALS = {
    "Metal1": {"layer": (8, 0), "narrow": (0.36, 0.36), "density": 1.0, "sheet": 0.110},
    "Metal2": {"layer": (10, 0), "narrow": (0.3, 0.6), "density": 2.0, "sheet": 0.088},
    "Metal3": {"layer": (30, 0), "narrow": (0.3, 0.6), "density": 2.0, "sheet": 0.088},
    "Metal4": {"layer": (50, 0), "narrow": (0.3, 0.6), "density": 2.0, "sheet": 0.088},
    "Metal5": {"layer": (67, 0), "narrow": (0.3, 0.6), "density": 2.0, "sheet": 0.088},
    "TopMetal1": {"layer": (126, 0), "narrow": (0.0, 0.0), "density": 15.0, "sheet": 0.018},
}
STRAPS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

ACTIV, GATPOLY, PSD, NSD, NWELL = (1, 0), (5, 0), (14, 0), (7, 0), (31, 0)
POLYRES, RES = (128, 0), (24, 0)

# sheet resistance of each poly resistor, from the kit's models (rshspec)
SHEETS = {"rsil": 7.0, "rppd": 260.0, "rhigh": 1360.0}

CLUSTER_SLACK_UM = 0.08
RESISTOR_SHARE = 0.01
SECTION_STEP_UM = 0.25
SECTION_REACH_UM = 1.0
RAIL_MARGIN_UM = 1.0


class WiringError(Exception):
    """The check could not be made."""


def read_currents(path):
    """Figures of the currents bench: {net: mA} and {rail: whole mA}, from its printed line at ff_cold."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read the currents: {error}") from None
    lines = [line for line in text.splitlines() if line.startswith("currents ")]
    if len(lines) != 1:
        raise WiringError(f"{path}: expected one line of the currents bench, found {len(lines)}")
    corner, _, body = lines[0][len("currents "):].partition(":")
    if corner.strip() != "ff_cold":
        raise WiringError(f"{path}: the currents are from {corner.strip()!r}, not ff_cold")
    figures = {}
    for item in body.split(","):
        match = re.fullmatch(r"\s*(\w+)=([-+0-9.eE]+)\s*", item)
        if not match:
            raise WiringError(f"{path}: cannot read {item.strip()!r}")
        figures[match.group(1)] = float(match.group(2))
    branch = {name[:-3]: abs(value) for name, value in figures.items() if name.endswith("_ma") and not name.endswith("_total_ma")}
    whole = {name[:-9]: abs(value) for name, value in figures.items() if name.endswith("_total_ma")}
    if not branch:
        raise WiringError(f"{path}: no currents")
    return branch, whole


def read_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read the schematic: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise WiringError(f"{path} has no subcircuit {cell}")


def capacity(metal, width):
    narrow, current = METALS[metal]["narrow"], METALS[metal]["density"]
    return narrow[1] if width <= narrow[0] else current * width


def needed_width(metal, current):
    narrow, density = METALS[metal]["narrow"], METALS[metal]["density"]
    return 0.0 if current <= narrow[1] else current / density


def cut_count(box, space):
    """Cuts of minimum size that a drawn cut stands for: one, or as many as fit along a bar."""
    long, short = max(box.width(), box.height()), min(box.width(), box.height())
    return 1 + int((long - short) / (short + space) + 1e-6)


def clusters(cuts, level, dbu):
    """Arrays of cuts: (cuts, count) for each group whose cuts lie within the level's spacing of each other."""
    space = CUTS[level]["space"]
    grow = int(round((space + CLUSTER_SLACK_UM) / 2 / dbu))
    found = []
    for outline in cuts.sized(grow).merged().each():
        members = cuts.interacting(db.Region(outline))
        found.append((members, sum(cut_count(polygon.bbox(), int(round(space / dbu))) for polygon in members.each())))
    return found


class Cell:
    """The flattened cell's conductors and cuts, with the nets that KLayout's LayoutToNetlist gives them."""

    def __init__(self, gds):
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except (RuntimeError, OSError) as error:
            raise WiringError(f"cannot read {gds}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WiringError(f"{gds} has {len(tops)} top cells")
        self.layout, self.top = layout, tops[0]
        self.dbu = layout.dbu

        # contacts that the kit's own device cells draw
        self.kit_contacts = db.Region()
        index = layout.find_layer(*CUTS["Cont"]["layer"])
        shapes = self.top.begin_shapes_rec(index) if index is not None else None
        while shapes is not None and not shapes.at_end():
            if shapes.cell().is_proxy() and not shapes.shape().is_text():
                self.kit_contacts.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()

        self.top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        l2n = self.l2n

        def layer(spec, name):
            index = layout.find_layer(*spec)
            return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

        activ, gatpoly = layer(ACTIV, "activ"), layer(GATPOLY, "gatpoly")
        self.body = layer(POLYRES, "polyres")
        self.res, self.nsd = layer(RES, "res"), layer(NSD, "nsd")
        psd, nwell = layer(PSD, "psd"), layer(NWELL, "nwell")
        self.conductors = {"diff": activ - gatpoly, "poly": gatpoly - self.body}
        self.taps = (activ & psd) - nwell + ((activ & nwell) - psd)
        for name, spec in METALS.items():
            self.conductors[name] = layer(spec["layer"], name)
        self.cuts = {name: layer(spec["layer"], name) for name, spec in CUTS.items()}
        for name, region in list(self.conductors.items()) + list(self.cuts.items()):
            if name in ("diff", "poly"):
                l2n.register(region, name)
            l2n.connect(region)
        for name, spec in CUTS.items():
            for below in spec["below"]:
                l2n.connect(self.cuts[name], self.conductors[below])
            l2n.connect(self.cuts[name], self.conductors[spec["above"]])

        # labels on each metal's text and pin purposes
        self.text_indexes = []
        for name, spec in METALS.items():
            for purpose in (25, 2):
                index = layout.find_layer(spec["layer"][0], purpose)
                if index is None:
                    continue
                texts = l2n.make_text_layer(index, f"{name}.{purpose}")
                self.text_indexes.append((name, l2n.layer_index(f"{name}.{purpose}")))
                l2n.connect(self.conductors[name], texts)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        if circuit is None:
            raise WiringError(f"no netlist was extracted from {gds}")
        self.nets = list(circuit.each_net())
        if not self.nets:
            raise WiringError(f"{gds} has no nets")

    def um(self, value):
        return value * self.dbu

    def shapes(self, net, region):
        return self.l2n.shapes_of_net(net, region, True)


class Graph:
    """One net's pieces of conductor and clusters of cuts, and which of them carry current."""

    def __init__(self, cell, net, ports):
        self.cell, self.net = cell, net
        self.pieces, self.clusters = {}, {}
        self.links = defaultdict(set)

        layers = {}
        for name, region in cell.conductors.items():
            merged = cell.shapes(net, region).merged()
            lookup = {}
            for index, polygon in enumerate(merged.each()):
                self.pieces[(name, index)] = db.Region(polygon)
                lookup[polygon] = (name, index)
            layers[name] = (merged, lookup)

        for name, region in cell.cuts.items():
            cuts = cell.shapes(net, region)
            if cuts.is_empty():
                continue
            own = cuts - cell.kit_contacts if name == "Cont" else cuts
            for index, (members, count) in enumerate(clusters(cuts, name, cell.dbu)):
                key = (name, index)
                self.clusters[key] = {"cuts": members, "count": count,
                                      "kit": not members.interacting(own).count(), "head": False}
                for layer in CUTS[name]["below"] + (CUTS[name]["above"],):
                    merged, lookup = layers[layer]
                    for polygon in merged.interacting(members).each():
                        self.links[key].add(lookup[polygon])
                        self.links[lookup[polygon]].add(key)

        # gates and substrate taps carry no DC current; source-drain strips, resistor heads and ports do
        self.heads = {piece for piece, shape in self.pieces.items()
                      if piece[0] == "poly" and shape.interacting(cell.body).count()}
        for head in self.heads:
            for key in self.links[head]:
                self.clusters[key]["head"] = True
        passive = {piece for piece, shape in self.pieces.items()
                   if (piece[0] == "poly" and piece not in self.heads)
                   or (piece[0] == "diff" and shape.inside(cell.taps).count() == shape.count())}
        self.ports = set()
        for metal, texts in cell.text_indexes:
            for text in cell.l2n.texts_of_net(net, texts, True).each():
                if text.string in ports:
                    point = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
                    self.ports |= {piece for piece, shape in self.pieces.items()
                                   if piece[0] == metal and shape.interacting(point).count()}
        terminals = self.heads | self.ports | {piece for piece in self.pieces if piece[0] == "diff" and piece not in passive}

        # strip dead ends: what hangs off the net and leads to no terminal carries no current
        alive = (set(self.pieces) | set(self.clusters)) - passive
        degree = {node: len(self.links[node] & alive) for node in alive}
        leaves = [node for node in alive if node not in terminals and degree[node] <= 1]
        while leaves:
            node = leaves.pop()
            if node not in alive:
                continue
            alive.discard(node)
            for other in self.links[node]:
                if other in alive:
                    degree[other] -= 1
                    if other not in terminals and degree[other] <= 1:
                        leaves.append(other)
        self.alive = alive
        self.terminals = terminals

    def live_clusters(self):
        return [key for key in self.clusters if key in self.alive]

    def live_straps(self):
        return [key for key in self.pieces if key in self.alive and key[0] in STRAPS]


def location(cell, region):
    box = region.bbox()
    return f"({cell.um(box.center().x):.2f}, {cell.um(box.center().y):.2f})"


def check_currents(cell, graph, current, failures):
    """Every cluster and strap on a current path against the net's current."""
    name = graph.net.name
    fewest = {}
    for key in graph.live_clusters():
        cluster = graph.clusters[key]
        if cluster["kit"] and not cluster["head"] or cluster["head"] and key[0] == "Cont":
            # a kit device's own contacts along a finger carry that finger's share, and a
            # resistor's head contacts its resistor's current, judged with the resistors
            continue
        level = key[0]
        needed = max(1, math.ceil(current / CUTS[level]["ma"] - 1e-9))
        fewest[level] = min(fewest.get(level, 10**6), cluster["count"])
        if cluster["count"] < needed:
            failures.append(f"{name}: {cluster['count']} {level} cut(s) at {location(cell, cluster['cuts'])}, "
                            f"{needed} needed for {current:.3g} mA")
    narrowest = {}
    for key in graph.live_straps():
        width = needed_width(key[0], current)
        shape = graph.pieces[key]
        if width <= 0:
            continue
        narrow = shape.width_check(int(round(width / cell.dbu)) - 1)
        if narrow.count():
            pair = next(narrow.each())
            measured = cell.um(pair.distance())
            narrowest[key[0]] = min(narrowest.get(key[0], 1e9), measured)
            failures.append(f"{name}: {key[0]} {measured:.3f} um wide at {location(cell, db.Region(pair.bbox()))}, "
                            f"{width:.3f} um needed for {current:.3g} mA")
    return fewest


def check_rail(cell, graph, whole, failures):
    """A rail fed from both ends: it spans the cell, and every cross-section carries half the whole."""
    name = graph.net.name
    straps = db.Region()
    for key in graph.live_straps():
        straps += graph.pieces[key]
    if straps.is_empty():
        failures.append(f"{name}: no strap of Metal2 or above to carry {whole:.3g} mA")
        return None
    frame, span = cell.top.bbox(), straps.bbox()
    along_x = frame.width() >= frame.height()
    reach = int(round(SECTION_REACH_UM / cell.dbu))
    step = int(round(SECTION_STEP_UM / cell.dbu))
    start, stop = (span.left, span.right) if along_x else (span.bottom, span.top)
    ends = (frame.left, frame.right) if along_x else (frame.bottom, frame.top)
    margin = int(round(RAIL_MARGIN_UM / cell.dbu))
    if start > ends[0] + margin or stop < ends[1] - margin:
        failures.append(f"{name}: the rail runs from {cell.um(start):.2f} to {cell.um(stop):.2f} um, "
                        f"short of the cell's ends at {cell.um(ends[0]):.2f} and {cell.um(ends[1]):.2f} um")
    weakest = None
    for at in range(start + reach, stop - reach + 1, step):
        carried = 0.0
        for key in graph.live_straps():
            piece = graph.pieces[key]
            if along_x:
                window = db.Box(at - reach, frame.bottom, at + reach, frame.top)
                line = db.Box(at, frame.bottom, at + 1, frame.top)
            else:
                window = db.Box(frame.left, at - reach, frame.right, at + reach)
                line = db.Box(frame.left, at, frame.right, at + 1)
            for polygon in (piece & db.Region(window)).merged().each():
                box = polygon.bbox()
                through = box.width() >= 2 * reach if along_x else box.height() >= 2 * reach
                if through:
                    width = cell.um((db.Region(polygon) & db.Region(line)).area())
                    carried += capacity(key[0], width)
        if weakest is None or carried < weakest[0]:
            weakest = (carried, at)
    if weakest is None or weakest[0] < whole / 2:
        carried, at = weakest or (0.0, start)
        failures.append(f"{name}: a cross-section at {cell.um(at):.2f} um carries {carried:.3g} mA, "
                        f"half of {whole:.3g} mA needed")
    return weakest[0] if weakest else None


def resistors(cell):
    """Each resistor body with its kind, value and its two head regions."""
    found = []
    for polygon in cell.body.merged().each():
        region = db.Region(polygon)
        box = polygon.bbox()
        if region.area() != box.area():
            raise WiringError(f"resistor body at {location(cell, region)} is not a rectangle")
        if region.interacting(cell.res).count():
            kind = "rsil"
        elif region.interacting(cell.nsd).count():
            kind = "rhigh"
        else:
            kind = "rppd"
        heads = cell.conductors["poly"].interacting(region)
        if heads.count() != 2:
            raise WiringError(f"{kind} at {location(cell, region)} has {heads.count()} heads")
        vertical = all(head.bbox().top <= box.bottom or head.bbox().bottom >= box.top for head in heads.each())
        length, width = (box.height(), box.width()) if vertical else (box.width(), box.height())
        found.append({"kind": kind, "ohm": SHEETS[kind] * length / width, "at": location(cell, region),
                      "heads": [db.Region(head) for head in heads.each()]})
    return found


def terminal_wiring(cell, graph, head):
    """Series resistance from a resistor's head up its stack to the first piece that branches."""
    start = [piece for piece in graph.heads if graph.pieces[piece].interacting(head).count()]
    contacts = [key for key in graph.links[start[0]] if key[0] == "Cont"]
    uppers = [other for key in contacts for other in graph.links[key] if other[0] == "Metal1"]
    if not uppers:
        return math.inf, ["no metal1 over the head"]

    # up through the resistor's own contacts, which its model holds
    came, piece = contacts[0], uppers[0]
    ohms, path, seen = 0.0, [], set()
    while True:
        seen.add(piece)
        onward = [key for key in graph.links[piece] if key in graph.alive and key != came
                  and not graph.clusters[key]["head"]]
        if len(onward) != 1 or piece in graph.ports:
            # a series join runs on to the next resistor's own contacts
            joins = [key for key in graph.links[piece] if key != came and graph.clusters[key]["head"]]
            if not onward and joins and piece[0] in METALS:
                ohms += metal_ohms(cell, graph.pieces[piece], graph.clusters[came]["cuts"],
                                   graph.clusters[joins[0]]["cuts"], piece[0])
                path.append(f"{piece[0]} join")
            return ohms, path
        cluster = onward[0]
        ohms += CUTS[cluster[0]]["ohm"] / graph.clusters[cluster]["count"]
        ohms += metal_ohms(cell, graph.pieces[piece], graph.clusters[came]["cuts"], graph.clusters[cluster]["cuts"], piece[0])
        path.append(f"{cluster[0]} x{graph.clusters[cluster]['count']}")
        following = [other for other in graph.links[cluster] if other != piece and other in graph.alive and other not in seen]
        if not following:
            return ohms, path
        came, piece = cluster, following[0]


def metal_ohms(cell, piece, entry, exit, metal):
    """Sheet resistance times squares between two clusters, with the piece's mean width."""
    a, b = entry.bbox().center(), exit.bbox().center()
    length = cell.um(abs(a.x - b.x) + abs(a.y - b.y))
    width = 2 * piece.area() * cell.dbu / piece.perimeter()
    return METALS[metal]["sheet"] * length / max(width, 1e-3)


def run(gds, currents, ports_file, cell_name=None):
    """Every failure of the cell's wiring, and a short summary of what was checked."""
    branch, whole = read_currents(currents)
    cell = Cell(gds)
    ports = read_ports(ports_file, cell_name or cell.top.name)
    failures, summary = [], []
    graphs = [Graph(cell, net, ports) for net in cell.nets]
    names = {graph.net.name: graph for graph in graphs if graph.net.name}

    for port in ports:
        if port not in names:
            failures.append(f"port {port} has no label on metal")
    for name in list(branch) + list(whole):
        if name not in names:
            failures.append(f"{name}: the currents bench gives it a current, but no label names it")

    # what carries current without a figure is a series join of resistors, or a fault
    junctions = {}
    for graph in graphs:
        if graph.net.name in branch or not graph.live_clusters():
            continue
        terminals = graph.terminals - graph.ports
        if terminals and terminals <= graph.heads:
            junctions[id(graph)] = graph
            continue
        failures.append(f"net {graph.net.name or graph.net.expanded_name()} carries current but has no figure "
                        f"(near {location(cell, next(iter(graph.pieces.values())))})")

    for name, graph in sorted(names.items()):
        if name not in branch:
            continue
        fewest = check_currents(cell, graph, branch[name], failures)
        row = f"{name}: {branch[name]:.3g} mA, fewest cuts " + ", ".join(f"{level} {count}" for level, count in sorted(fewest.items()))
        if name in whole:
            weakest = check_rail(cell, graph, whole[name], failures)
            if weakest is not None:
                row += f"; rail section {weakest:.3g} mA for half of {whole[name]:.3g}"
        summary.append(row)

    found = []
    for resistor in resistors(cell):
        ends = []
        for head in resistor["heads"]:
            owners = [graph for graph in graphs if any(graph.pieces[piece].interacting(head).count() for piece in graph.heads)]
            if len(owners) != 1:
                raise WiringError(f"{resistor['kind']} at {resistor['at']} has a head on {len(owners)} nets")
            ends.append((owners[0], head))
        # both ends on one net, as a dummy's are: it carries no current
        if ends[0][0] is not ends[1][0]:
            found.append((resistor, ends))

    # a resistor carries no more than the smaller figure of the nets at the ends of its chain
    neighbours = defaultdict(set)
    for _, ((first, _), (second, _)) in found:
        neighbours[id(first)].add(second)
        neighbours[id(second)].add(first)

    def chain_current(graph, seen):
        if graph.net.name in branch:
            return branch[graph.net.name]
        seen.add(id(graph))
        return min([chain_current(other, seen) for other in neighbours[id(graph)] if id(other) not in seen] or [math.inf])

    for resistor, ends in found:
        current = min(chain_current(graph, {id(other) for other, _ in ends if other is not graph}) for graph, _ in ends)
        total, paths = 0.0, []
        for graph, head in ends:
            ohms, path = terminal_wiring(cell, graph, head)
            total += ohms
            paths.append(" ".join(path) or "none")
            for key in graph.links[next(piece for piece in graph.heads if graph.pieces[piece].interacting(head).count())]:
                contacts = graph.clusters[key]["count"]
                if math.isfinite(current) and contacts * CUTS["Cont"]["ma"] < current - 1e-9:
                    failures.append(f"{resistor['kind']} at {resistor['at']}: {contacts} contact(s) at a head, "
                                    f"{math.ceil(current / CUTS['Cont']['ma'] - 1e-9)} needed for {current:.3g} mA")
        limit = RESISTOR_SHARE * resistor["ohm"]
        row = f"{resistor['kind']} {resistor['ohm']:.4g} ohm at {resistor['at']}: {total:.3g} ohm of wiring ({' | '.join(paths)})"
        summary.append(row)
        if not total < limit:
            failures.append(f"{row}, under {limit:.3g} needed")
    return failures, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("currents", help="what the currents bench printed at ff_cold")
    parser.add_argument("schematic", help="the cell's schematic, for its ports")
    parser.add_argument("--cell", help="the schematic's subcircuit, if not named as the top cell")
    parser.add_argument("-v", "--verbose", action="store_true", help="print what was checked")
    arguments = parser.parse_args()
    try:
        failures, summary = run(arguments.gds, arguments.currents, arguments.schematic, arguments.cell)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    if arguments.verbose:
        for line in summary:
            print(line)
    for line in failures:
        print(f"fail: {line}")
    print(f"wiring: {len(summary)} nets and resistors checked, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
