import os
import re
from pathlib import Path

import pytest

from conftest import run_ngspice

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

DECK = """{kind} noise against 4kTR
.lib {models}/cornerRES.lib res_typ
.temp 27

* input-referred noise of the resistor in series with a silent load
vin in 0 dc 0 ac 1
xr in out 0 {kind} w={width} l={length}
rload out 0 1meg noisy=0

* same resistor at 10 mV for its resistance
vop top 0 dc 0.01
xrop top 0 0 {kind} w={width} l={length}

.control
op
let resistance = -0.01 / i(vop)
print resistance

* white between 90 and 110 khz, since no current flows for flicker noise
noise v(out) vin lin 11 90e3 110e3
let density = inoise_total^2 / 20e3
print density
.endc
.end
"""

# the termination and a filter piece
RESISTORS = {
    "rsil": ("4u", "27.5u"),
    "rhigh": ("0.5u", "88u"),
}


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerRES.lib").is_file() or not (root / "osdi" / "r3_cmc.osdi").is_file():
        pytest.fail(f"the IHP SG13G2 kit's ngspice models are not under {root}")
    return root


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    if match is None:
        pytest.fail(f"ngspice printed no {name}:\n{log[-2000:]}")
    return float(match.group(1))


@pytest.mark.parametrize("kind", RESISTORS)
def test_kit_resistor_makes_thermal_noise(kind, tmp_path):
    kit = kit_folder()
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {path}\n" for path in sorted((kit / "osdi").glob("*.osdi")))
    )
    width, length = RESISTORS[kind]
    deck = tmp_path / f"{kind}.sp"
    deck.write_text(DECK.format(kind=kind, models=kit / "models", width=width, length=length))

    run_ngspice(deck, tmp_path)
    log = (tmp_path / f"{kind}.log").read_text()

    resistance = printed(log, "resistance")
    density = printed(log, "density")
    assert resistance > 0
    assert density == pytest.approx(4 * BOLTZMANN * KELVIN * resistance, rel=0.1)
