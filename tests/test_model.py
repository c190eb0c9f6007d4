import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import prbs  # noqa: E402

GAINS = (2.8, 2.5, 2.5, 2.5, 2.5, 2.5)
POLES = (6e9, 4e9, 4e9, 4e9, 4e9, 2.4e9)
BUFFER = {"buffer_gain": 1.3, "buffer_swing": 0.29, "buffer_pole": 20e9}
TERMINATION = 49.0
FILTER = {"filter_resistance": 6.85e6, "filter_capacitance": 20e-12}
LOOP = {"loop_gm": 0.015, "loop_range": 0.5e-3}


def values(**changes):
    result = {}
    for index, (gain, pole) in enumerate(zip(GAINS, POLES), start=1):
        result.update({f"gain{index}": gain, f"swing{index}": 0.58, f"pole{index}": pole})
    result.update(BUFFER)
    result.update(FILTER)
    result.update(LOOP)
    result.update({"output_common": 0.9, "termination": TERMINATION, "offset": 0.0})
    result.update(changes)
    return result


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    program = shutil.which("openvaf")
    if program is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the model cannot run")
    osdi = folder / "telmar_limit.osdi"
    done = subprocess.run([program, str(ROOT / "model" / "telmar_limit.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        pytest.fail(f"openvaf failed:\n{done.stdout}\n{done.stderr}")
    model.OSDI = osdi
    return {"folder": folder, "vdd": 1.2}


def test_gain_and_bandwidth(setup):
    result = model.model_response(setup, values())
    assert result["gain_db"] == pytest.approx(20 * np.log10(np.prod(GAINS) * BUFFER["buffer_gain"]), abs=0.02)

    freq = np.logspace(8, 10, 20001)
    cascade = np.prod([1 / np.abs(1 + 1j * freq / pole) for pole in POLES + (BUFFER["buffer_pole"],)], axis=0)
    expected = freq[np.flatnonzero(cascade >= cascade[0] / np.sqrt(2))[-1]]
    assert result["bw_hz"] == pytest.approx(expected, rel=0.01)


def test_share_follows_the_termination(setup):
    result = model.model_response(setup, values())
    assert result["share"] == pytest.approx(TERMINATION / (TERMINATION + 50), rel=0.002)


def test_lower_cutoff_of_the_loop(setup):
    result = model.model_response(setup, values())
    tau = 2 * FILTER["filter_resistance"] * FILTER["filter_capacitance"]
    # the correction current works into the termination and the source, in parallel
    differential = 1 / (1 / (2 * TERMINATION) + 1 / 100)
    loop_gain = LOOP["loop_gm"] * differential * np.prod(GAINS)
    expected = np.sqrt((1 + loop_gain) ** 2 - 2) / (2 * np.pi * tau)
    assert result["f_low_hz"] == pytest.approx(expected, rel=0.02)


def test_tenth_of_the_capacitor_raises_the_cutoff_tenfold(setup):
    full = model.model_response(setup, values())["f_low_hz"]
    tenth = model.model_response(setup, values(filter_capacitance=2e-12))["f_low_hz"]
    assert tenth / full == pytest.approx(10.0, rel=0.02)


def test_limited_swing(setup):
    result, _ = model.model_eye(setup, values(), 0.5, 0.6, prbs.prbs7(), settle_bits=64, name="swing")
    assert result.bit_errors == 0
    assert result.swing_mvppd == pytest.approx(2 * BUFFER["buffer_swing"] * 1e3, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_moves_the_duty_its_own_way(setup, sign):
    # loop off, so that the offset stays
    quiet = values(loop_gm=1e-9, offset=sign * 0.5e-3)
    result, _ = model.model_eye(setup, quiet, 0.5, 5e-3, prbs.prbs7(), settle_bits=64, name=f"offset{sign}")
    assert result.bit_errors == 0
    assert sign * (result.duty_pct - 50) > 2
