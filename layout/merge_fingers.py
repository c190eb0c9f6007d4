#!/usr/bin/env python3
"""Merges the parallel fingers of each device in a Magic extraction into one device.

Magic writes one device for every finger. Fingers that share their gate, bulk, length and
pair of diffusion nets are one device of the schematic, so they become one instance with
the summed width, the finger count as ng, and each net's summed junction area and
perimeter. Wiring capacitors, resistors and MIM capacitors pass through unchanged.
"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    parameters = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return words[0], names[:-1], names[-1], parameters


def merge(text, pre_layout):
    out, groups, order = [], {}, []
    inside = False
    for line in logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
        if inside and lowered.startswith(".ends"):
            out.extend(write_groups(groups, order, pre_layout))
            groups, order = {}, []
            inside = False
        if inside and lowered.startswith("x"):
            name, nets, model, parameters = parse_device(line)
            if model.lower() in MOS:
                if len(nets) != 4:
                    raise MergeError(f"{name}: expected four terminals, got {nets}")
                add_finger(groups, order, name, nets, model, parameters)
                continue
        out.append(line)
    if inside:
        raise MergeError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def add_finger(groups, order, name, nets, model, parameters):
    drain, gate, source, bulk = nets
    for required in ("w", "l"):
        if required not in parameters:
            raise MergeError(f"{name} has no {required}")
    key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), number(parameters["l"]))
    if key not in groups:
        groups[key] = {"name": name, "model": model, "drain": drain, "source": source, "gate": gate,
                       "bulk": bulk, "l": parameters["l"], "w": 0.0, "ng": 0,
                       "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
        order.append(key)
    group = groups[key]
    group["w"] += number(parameters["w"])
    group["ng"] += int(round(number(parameters.get("ng", "1"))))
    for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        if area not in parameters or perimeter not in parameters:
            raise MergeError(f"{name} has no {area} or {perimeter}")
        group["area"][net] += number(parameters[area])
        group["perimeter"][net] += number(parameters[perimeter])


def write_groups(groups, order, pre_layout):
    lines = []
    for key in order:
        group = groups[key]
        drain, source = group["drain"], group["source"]
        if drain == source:
            # both diffusions on one net: split its junction evenly between the terminals
            area, perimeter = group["area"][drain] / 2, group["perimeter"][drain] / 2
            areas, perimeters = (area, area), (perimeter, perimeter)
        else:
            areas = (group["area"][drain], group["area"][source])
            perimeters = (group["perimeter"][drain], group["perimeter"][source])
        lines.append(
            f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
            f"w={group['w']:.6g} l={group['l']} ng={group['ng']} "
            f"ad={areas[0]:.6g} pd={perimeters[0]:.6g} as={areas[1]:.6g} ps={perimeters[1]:.6g} "
            f"pre_layout={pre_layout}"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/merge_fingers.py")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--pre-layout", type=int, choices=(0, 1), default=1)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.extracted.read_text()
        merged = merge(text, arguments.pre_layout)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
