import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"
CONFIG = "signoff/telmar_limit.toml"
DRIVEN = ["ac.sp", "onset.sp", "loop.sp", "noise.sp"]


# driver common mode


@pytest.mark.parametrize("deck", DRIVEN)
def test_deck_drives_the_low_end_of_the_input_common_mode(deck):
    text = (BENCHES / deck).read_text()
    fixed = re.search(r"^vcm\s+cm\s+0\s+\{vdd-0\.2\}\s*$", text, re.M)
    # the onset bench takes the common mode as a parameter, 0.2 V below vdd unless a row moves it
    parameter = (re.search(r"^vcm\s+cm\s+0\s+\{vdd-cm_below\}\s*$", text, re.M)
                 and re.search(r"^\.param\s+cm_below=0\.2\s*$", text, re.M))
    assert fixed or parameter, f"{deck} has no driver at vdd - 0.20 V"
    sources = re.findall(r"^r\w*\s+\S+\s+(inp|inn)\s+50(?:\s+noisy=0)?\s*$", text, re.M)
    assert sorted(sources) == ["inn", "inp"], f"{deck} does not drive both pins through 50 ohm"


def test_eye_drives_the_low_end_of_the_input_common_mode():
    text = (BENCHES / "eye.py").read_text()
    assert 'common=setup["vdd"] - 0.2' in text
    assert re.search(r"^rsp dp inp 50$", text, re.M) and re.search(r"^rsn dn inn 50$", text, re.M)


def test_model_drives_the_low_end_of_the_input_common_mode():
    text = (BENCHES / "model.py").read_text()
    assert 'DRIVER.format(common=setup["vdd"] - 0.2)' in text
    assert 'setup["vdd"] - 0.2, lead)' in text
    assert "vcm cm 0 {setup['vdd'] - 0.2:.6g}" in text
    # the small-signal, data and onset drivers
    for side in ("rsp dp inp 50", "rsn dn inn 50"):
        assert text.count(side) == 3, f"model.py drives a pin other than through 50 ohm: {side}"


# generated pattern


def test_onset_pattern_is_up_to_date(tmp_path):
    sys.path.insert(0, str(BENCHES))
    import onset_pattern

    times, levels = onset_pattern.emf()
    committed = (BENCHES / "onset_pattern.inc").read_text()
    original = onset_pattern.OUTPUT
    try:
        onset_pattern.OUTPUT = tmp_path / "onset_pattern.inc"
        onset_pattern.main()
        assert onset_pattern.OUTPUT.read_text() == committed
    finally:
        onset_pattern.OUTPUT = original
    windows = onset_pattern.steps()
    assert windows[-1][2] <= times[-1]
    assert max(abs(levels)) == pytest.approx(0.6 / 2)


def test_los_sweep_is_up_to_date(tmp_path):
    sys.path.insert(0, str(BENCHES))
    import los_sweep

    committed = (BENCHES / "los_sweep.inc").read_text()
    original = los_sweep.OUTPUT
    try:
        los_sweep.OUTPUT = tmp_path / "los_sweep.inc"
        los_sweep.main()
        assert los_sweep.OUTPUT.read_text() == committed
    finally:
        los_sweep.OUTPUT = original


def test_los_sweep_holds_full_drive_for_the_envelope():
    sys.path.insert(0, str(BENCHES))
    import los_sweep

    start, stop = los_sweep.segments()["full"]
    assert stop - start > 2 * los_sweep.PERIOD_BITS * los_sweep.UNIT_INTERVAL
    times, values = los_sweep.pattern()
    assert times[-1] == pytest.approx(los_sweep.PERIOD_BITS * los_sweep.UNIT_INTERVAL)
    assert values[0] == values[-1]


# the runner shared by the scripted benches


def test_runner_refuses_a_pseudo_transient_operating_point(tmp_path):
    sys.path.insert(0, str(BENCHES))
    import batch

    deck = (ROOT / "tests" / "cases" / "transient_op.cir").read_text()
    with pytest.raises(batch.FallbackError, match="fell back on a transient"):
        batch.run(tmp_path, "fallback", deck)
    assert "Transient op started" in (tmp_path / "fallback.log").read_text()
    # the same deck with newton, gmin and source stepping on converges, and runs
    converged = batch.run(tmp_path, "newton", deck.replace("optran 0 0 0 100n 10u 0\n", ""))
    assert batch.printed(converged, "v(b)") == pytest.approx(0.7559, abs=1e-3)


def test_eye_bench_takes_node_sets_from_the_corner_without_mismatch():
    sys.path.insert(0, str(BENCHES))
    import eye

    header = (ROOT / "tests" / "cases" / "mismatch_header.spice").read_text()
    plain = eye.without_mismatch(header)
    libraries = [line.split()[-1] for line in plain.splitlines() if line.startswith(".lib")]
    assert libraries == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    # only the library sections change
    assert [line for line in plain.splitlines() if not line.startswith(".lib")] == \
        [line for line in header.splitlines() if not line.startswith(".lib")]
    assert eye.without_mismatch(plain) == plain


# offset seen by the eye bench

# corner, amplitude (mVpp) and input offset (mV) of each eye run; all start at once
EYE_RUNS = {
    "balanced": ("tt", 50, 0),
    "offset": ("tt", 50, 12),
    "offset_small_input": ("ss_hot", 5, 10),
    "beyond_range": ("tt", 5, 60),
}


@pytest.fixture(scope="module")
def eye_runs():
    started = {}
    for name, (corner, vin, offset) in EYE_RUNS.items():
        command = ["signoff", "sim", CONFIG, "eye", "--corner", corner, "--at", f"vin_mvpp={vin}",
                   "--at", "rate_gbps=1.25", "--samples", "0", "--out", f"build/test_eye_{name}"]
        started[name] = subprocess.Popen(
            command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            env={**os.environ, "EYE_OFFSET_MV": str(offset)},
        )
    results = {}
    for name, process in started.items():
        stdout, stderr = process.communicate(timeout=3600)
        results[name] = (process.returncode, stdout, stderr)
    return results


def eye_figures(eye_runs, name):
    # signoff sim exits non-zero where a row is missed, so the run is judged by its figure line
    _, stdout, stderr = eye_runs[name]
    corner, vin, _ = EYE_RUNS[name]
    match = re.search(rf"^eye {corner} (?:rate_gbps=1\.25 )?vin_mvpp={vin}\.0: (.*)$", stdout, re.M)
    if not match or "exited" in match.group(1):
        pytest.fail(f"eye bench gave no figures for {name}:\n{stdout[-3000:]}\n{stderr[-2000:]}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", match.group(1))}


@pytest.mark.eyes
def test_input_offset_moves_duty_after_the_filter_search(eye_runs):
    balanced = eye_figures(eye_runs, "balanced")["duty_pct"]
    offset = eye_figures(eye_runs, "offset")["duty_pct"]
    assert offset - balanced > 0.5


@pytest.mark.eyes
def test_offset_within_range_settles_at_a_small_input(eye_runs):
    figures = eye_figures(eye_runs, "offset_small_input")
    assert figures["bit_errors"] == 0
    assert 45 < figures["duty_pct"] < 55


@pytest.mark.eyes
def test_offset_beyond_range_reads_as_bit_errors(eye_runs):
    figures = eye_figures(eye_runs, "beyond_range")
    assert figures["bit_errors"] > 30
    assert "duty_pct" not in figures
