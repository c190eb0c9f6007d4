"""Offset terms of one pair device at tt from the kit's mismatch parameters, for the pair sizes tried."""

import os
import re
import subprocess
import tempfile
from math import sqrt
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")

# sg13g2_moslv_mismatch.lib
DELVTO = 3.9  # mV um
FACTUO = 0.5  # % um
DL = 0.002  # um, one draw an instance

# (name, w, l, ng, drain current, source, drain), currents and node voltages from the offset bench's .op
CASES = [
    ("s1", 96, 0.13, 16, 537.8e-6, 0.452, 0.909),
    ("s1", 192, 0.13, 32, 537.8e-6, 0.452, 0.909),
    ("s1", 96, 0.26, 16, 537.8e-6, 0.452, 0.909),
    ("s1", 192, 0.26, 32, 537.8e-6, 0.452, 0.909),
    ("s1", 96, 0.39, 16, 537.8e-6, 0.452, 0.909),
    ("s1", 96, 0.50, 16, 537.8e-6, 0.452, 0.909),
    ("s2", 32, 0.13, 16, 502.6e-6, 0.305, 0.928),
    ("s2", 32, 0.26, 16, 502.6e-6, 0.305, 0.928),
]

DECK = """length sensitivity
.lib {kit}/models/cornerMOSlv.lib mos_tt
vg g 0 0.9
vs s 0 {source}
vd d 0 {drain}
vdl dl 0 {drain}
xa d g s 0 sg13_lv_nmos w={w}u l={l}u ng={ng}
xb dl g s 0 sg13_lv_nmos w={w}u l={longer}u ng={ng}
.control
dc vg 0.6 1.4 1m
let ia = -i(vd)
meas dc gate find v(g) when ia={current}
alter vg dc = $&gate
op
let shift = @n.xb.nsg13_lv_nmos[ids] / @n.xa.nsg13_lv_nmos[ids] - 1
let gmid = @n.xa.nsg13_lv_nmos[gm] / @n.xa.nsg13_lv_nmos[ids]
print shift gmid
.endc
.end
"""


def run(folder, **case):
    deck = Path(folder, "length.sp")
    deck.write_text(DECK.format(kit=KIT, longer=case["l"] + DL, **case))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True).stdout
    values = dict(re.findall(r"^(\w+) = (\S+)", out, re.M))
    return float(values["shift"]), float(values["gmid"])


with tempfile.TemporaryDirectory() as folder:
    models = [f"osdi {KIT}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs")]
    Path(folder, ".spiceinit").write_text("\n".join(["set ng_nomodcheck", *models]) + "\n")
    print("| Stage | W x L (um) | dI/I for 2 nm of L | gm/Id (1/V) | V_T term | L term | Pair, differential |")
    print("|---|---|---|---|---|---|---|")
    for name, w, l, ng, current, source, drain in CASES:
        shift, gmid = run(folder, w=w, l=l, ng=ng, current=current, source=source, drain=drain)
        area = w * l
        threshold = DELVTO / sqrt(area)
        length = 1e3 * shift / gmid
        mobility = 10 * FACTUO / sqrt(area) / gmid
        pair = sqrt(2) * sqrt(threshold ** 2 + length ** 2 + mobility ** 2)
        print(f"| {name} | {w} x {l} | {100 * shift:.2f} % | {gmid:.1f} | {threshold:.2f} mV "
              f"| {length:.2f} mV | {pair:.2f} mV |")
