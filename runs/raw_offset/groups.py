"""Copy the project with the kit's mismatch switched off in every device but one group's."""

import shutil
import sys
from pathlib import Path

KIT = ("sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rhigh", "rppd", "cap_cmim")

# (subcircuit, instance) pairs that keep their mismatch
GROUPS = {
    "s1pair": {("la_input_stage", "xm1"), ("la_input_stage", "xm2")},
    "s1load": {("la_input_stage", "xrp"), ("la_input_stage", "xrn")},
    "s1tail": {("la_input_stage", name) for name in ("xrd", "xcd", "xtp", "xtn")},
    "gmpre": {("la_loop_gm", name) for name in ("xm1", "xm2", "xmt1", "xrp", "xrn")},
    "gmout": {("la_loop_gm", name) for name in ("xm3", "xm4", "xmt2")},
    "term": {("la_core", name) for name in ("xrtp", "xrtn", "xct")},
}

# la_stage is shared, so its devices take a switch from each instance of it
STAGES = {"s2": {"xs2"}, "s3to6": {"xs3", "xs4", "xs5", "xs6"}}

CORE = ("la_core", "la_input_stage", "la_loop_gm", "la_stage")
OTHERS = ("la_bias", "la_lpf", "la_buffer")


def switch(line, value):
    body, mark, comment = line.rstrip("\n").partition(";")
    return body.rstrip() + f" mm_ok={value}" + (f" {mark}{comment}" if mark else "") + "\n"


def edit(path, keep):
    lines = []
    subckt = None
    for line in path.read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
            if subckt == "la_stage":
                line = line.rstrip() + " mm=0\n"
        elif words and words[0].lower().startswith("x") and any(word in KIT for word in words):
            if subckt == "la_stage":
                line = switch(line, "{mm}")
            elif (subckt, words[0]) not in keep:
                line = switch(line, 0)
        lines.append(line)
    path.write_text("".join(lines))


def stage_switches(path, instances):
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0] in instances:
            line = line.rstrip() + " mm=1\n"
        lines.append(line)
    path.write_text("".join(lines))


# "rest" keeps the mismatch of la_bias, la_lpf and la_buffer alone
def main(group, target, source="."):
    known = set(GROUPS) | set(STAGES) | {"rest", "none"}
    if group not in known:
        sys.exit(f"unknown group {group}; one of {', '.join(sorted(known))}")
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("build", ".git"))

    circuits = target / "circuits"
    for name in CORE:
        edit(circuits / f"{name}.spice", GROUPS.get(group, set()))
    if group in STAGES:
        stage_switches(circuits / "la_core.spice", STAGES[group])
    if group != "rest":
        for name in OTHERS:
            edit(circuits / f"{name}.spice", set())


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: groups.py GROUP TARGET [SOURCE]")
    main(*sys.argv[1:])
