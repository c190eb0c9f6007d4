import subprocess
import sys

import numpy as np
import pytest

from cases import waveforms
from conftest import PRBS_DELAY, ROOT, UNIT_INTERVAL
from measure import eye, prbs, rawfile
from measure.errors import MeasurementError

UI = UNIT_INTERVAL
CLOCK = [1, 0]


def clock_eye(duty, scale=1.0):
    time, voltage = waveforms.square(duty, UI, periods=40)
    return eye.measure(time, scale * voltage, CLOCK, UI, 4 * UI, bit_count=64)


def prbs_eye(voltage_scale=1.0, delay=3.3 * UI, **options):
    time, voltage, pattern = waveforms.prbs7_nrz(3, UI, delay=delay, **options)
    return eye.measure(time, voltage_scale * voltage, pattern, UI, 130 * UI)


def differential(path, plus="v(outp)", minus="v(outn)"):
    plot = rawfile.read(path)[0]
    return plot.scale, plot.vector(plus) - plot.vector(minus)


# duty cycle


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_square_wave_duty(duty):
    assert clock_eye(duty).duty_pct == pytest.approx(100 * duty, abs=0.2)


def test_forty_percent_does_not_read_as_sixty():
    assert clock_eye(0.4).duty_pct < 45
    assert clock_eye(0.6).duty_pct > 55


def test_inverted_square_wave_swaps_duty():
    assert clock_eye(0.4, scale=-1.0).duty_pct == pytest.approx(60.0, abs=0.2)


def test_late_rising_edges_shorten_ones():
    # every rising edge of PRBS7 40 ps late: ones 40 ps short and zeros 40 ps long
    measured = prbs_eye(shifts=[40e-12, 0.0], delay=0.5 * UI)
    assert measured.duty_pct == pytest.approx(50 - 100 * 80e-12 / (4 * UI), abs=0.05)


def test_simulated_square_wave_duty(square_raws):
    time, voltage = differential(square_raws["binary"])
    measured = eye.measure(time, voltage, CLOCK, UI, 10 * UI, bit_count=32)
    assert measured.duty_pct == pytest.approx(40.0, abs=0.2)


# bits and latency


def test_prbs7_correct_polarity_has_no_errors_at_a_latency():
    measured = prbs_eye()
    assert measured.bit_errors == 0
    assert measured.bits_compared == 127
    assert measured.latency_ui == pytest.approx(3.3, abs=0.01)


def test_prbs7_swapped_polarity_has_every_bit_wrong():
    measured = prbs_eye(voltage_scale=-1.0)
    assert measured.bit_errors == 127
    assert measured.swing_mvppd < 0


@pytest.mark.parametrize("flipped", [[160], [150, 200]])
def test_flipped_bits_are_counted(flipped):
    pattern = prbs.prbs7()
    bits = np.tile(pattern, 3)
    bits[flipped] ^= 1
    time, voltage = waveforms.nrz(bits, UI, delay=0.5 * UI)
    assert eye.measure(time, voltage, pattern, UI, 130 * UI).bit_errors == len(flipped)


def test_simulated_prbs7(prbs_raw):
    time, voltage = differential(prbs_raw)
    pattern = prbs.prbs7()
    start = PRBS_DELAY + 64 * UI
    measured = eye.measure(time, voltage, pattern, UI, start)
    assert measured.bit_errors == 0
    assert 2.4 < measured.latency_ui < 3.0
    assert measured.duty_pct == pytest.approx(50.0, abs=0.5)
    assert measured.swing_mvppd == pytest.approx(400.0, rel=0.01)

    swapped = eye.measure(time, -voltage, pattern, UI, start)
    assert swapped.bit_errors == 127


# levels


def test_double_amplitude_doubles_swing_and_height():
    single, double = prbs_eye(), prbs_eye(voltage_scale=2.0)
    assert single.swing_mvppd == pytest.approx(400.0, rel=1e-6)
    assert double.swing_mvppd == pytest.approx(2 * single.swing_mvppd, rel=1e-9)
    assert double.eye_height_mv == pytest.approx(2 * single.eye_height_mv, rel=1e-9)


def test_eye_height_takes_the_lowest_one_and_highest_zero():
    time, voltage, pattern = waveforms.prbs7_nrz(3, UI, delay=0.5 * UI)
    sent = np.tile(pattern, 3)
    slot = np.floor(time / UI - 0.5).astype(int)
    one = 140 + np.flatnonzero(sent[140:] == 1)[0]
    zero = 171 + np.flatnonzero(sent[171:] == 0)[0]
    # one bit of ones sags 30 mV and one bit of zeros rises 10 mV
    voltage = voltage - np.where(slot == one, 0.03, 0) + np.where(slot == zero, 0.01, 0)
    measured = eye.measure(time, voltage, pattern, UI, 130 * UI)
    assert measured.eye_height_mv == pytest.approx(400 - 30 - 10, abs=1e-6)


# jitter


@pytest.mark.parametrize("early, late", [(-25e-12, 10e-12), (10e-12, -25e-12)])
def test_ddj_in_both_orders(early, late):
    shifts = np.zeros(200)
    shifts[70], shifts[101] = early, late
    measured = prbs_eye(shifts=shifts, delay=0.5 * UI)
    assert measured.ddj_ps == pytest.approx(35.0, abs=0.01)
    assert measured.eye_width_ps == pytest.approx(800 - 35.0, abs=0.01)


def test_clean_prbs_has_no_ddj():
    assert prbs_eye().ddj_ps == pytest.approx(0.0, abs=1e-6)


# failures


def test_nan_fails():
    time, voltage, pattern = waveforms.prbs7_nrz(3, UI)
    voltage[len(voltage) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        eye.measure(time, voltage, pattern, UI, 130 * UI)


def test_flat_output_fails():
    time = np.linspace(0, 300 * UI, 3000)
    with pytest.raises(MeasurementError, match="no zero crossing"):
        eye.measure(time, np.full_like(time, 0.2), prbs.prbs7(), UI, 100 * UI)


def test_too_few_crossings_fail():
    bits = np.repeat([0, 1, 0, 1, 0], 40)
    time, voltage = waveforms.nrz(bits, UI)
    with pytest.raises(MeasurementError, match="fewer than"):
        eye.measure(time, voltage, bits, UI, 10 * UI, bit_count=150, periodic=False)


def test_too_few_bits_fail():
    time, voltage, pattern = waveforms.prbs7_nrz(3, UI)
    with pytest.raises(MeasurementError, match="shorter than"):
        eye.measure(time, voltage, pattern, UI, 130 * UI, bit_count=8)


def test_window_past_the_end_fails():
    time, voltage, pattern = waveforms.prbs7_nrz(2, UI)
    with pytest.raises(MeasurementError, match="not inside the waveform"):
        eye.measure(time, voltage, pattern, UI, 200 * UI)


def test_complex_or_mismatched_input_fails():
    time, voltage, pattern = waveforms.prbs7_nrz(3, UI)
    with pytest.raises(MeasurementError):
        eye.measure(time, voltage.astype(complex), pattern, UI, 130 * UI)
    with pytest.raises(MeasurementError):
        eye.measure(time, voltage[:-1], pattern, UI, 130 * UI)
    with pytest.raises(MeasurementError):
        eye.measure(time, voltage, [0, 2, 1], UI, 130 * UI)


def test_glitch_inside_a_bit_fails():
    time, voltage, pattern = waveforms.prbs7_nrz(3, UI, delay=0.5 * UI)
    sent = np.tile(pattern, 3)
    run_start = next(index for index in range(140, 200) if sent[index : index + 4].all())
    # a short dip to zero and back inside a run of four ones, away from the sampling instants
    edge = (run_start + 1.5) * UI
    voltage = np.where(np.abs(time - edge) < 0.1 * UI, -voltage, voltage)
    with pytest.raises(MeasurementError, match="no sampling instant"):
        eye.measure(time, voltage, pattern, UI, 130 * UI)


# stuck output


@pytest.mark.parametrize("level, errors", [(0.3, 63), (-0.3, 64)])
def test_constant_output_misses_every_bit_of_the_other_level(level, errors):
    time = np.linspace(0, 300 * UI, 3001)
    stuck = np.full_like(time, level)
    assert eye.stuck_bit_errors(time, stuck, prbs.prbs7(), UI, 100 * UI) == errors


def test_stuck_count_finds_the_latency_of_a_working_output():
    pattern = prbs.prbs7()
    bits = np.tile(pattern, 3)
    time, voltage = waveforms.nrz(bits, UI, delay=0.2 * UI)
    assert eye.stuck_bit_errors(time, voltage, pattern, UI, 130 * UI) == 0
    bits[[150, 171]] ^= 1
    time, voltage = waveforms.nrz(bits, UI, delay=0.2 * UI)
    assert eye.stuck_bit_errors(time, voltage, pattern, UI, 130 * UI) == 2


def test_stuck_count_fails_outside_the_waveform():
    time = np.linspace(0, 100 * UI, 1001)
    with pytest.raises(MeasurementError, match="not inside the waveform"):
        eye.stuck_bit_errors(time, np.ones_like(time), prbs.prbs7(), UI, 50 * UI)


# command line


def run_eye(raw, *options):
    return subprocess.run(
        [sys.executable, "-m", "measure.eye", str(raw), "--ui", "800p", *options],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_line_prints_figures(prbs_raw):
    start = f"{(PRBS_DELAY + 64 * UI) * 1e9:.6f}n"
    result = run_eye(prbs_raw, "--plus", "v(outp)", "--minus", "v(outn)", "--start", start)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["bit_errors"] == "0"
    assert float(figures["duty_pct"]) == pytest.approx(50.0, abs=0.5)


def test_command_line_fails_on_truncated_file(prbs_raw, tmp_path):
    data = prbs_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * 0.8)])
    result = run_eye(cut, "--plus", "v(outp)", "--minus", "v(outn)", "--start", "104n")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "truncated" in result.stderr


def test_command_line_fails_on_missing_vector(prbs_raw, capsys):
    status = eye.main([str(prbs_raw), "--ui", "800p", "--plus", "v(nowhere)", "--start", "104n"])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert "v(nowhere)" in captured.err
