import math
import os
import subprocess
import sys

import numpy as np
import pytest

from cases import rawwriter, waveforms
from conftest import ROOT, UNIT_INTERVAL
from measure import los, rawfile
from measure.errors import MeasurementError
from measure.rawfile import RawFileError

UI = UNIT_INTERVAL
SUPPLY = 1.2
THRESHOLD = SUPPLY / 2

# peak amplitudes (V) of the synthetic sweep and its trip points
LOW = 0.1
HIGH = 0.3
DEASSERT = 0.25
ASSERT = 0.18


@pytest.fixture(scope="module")
def swept():
    return waveforms.swept_prbs7(UI, LOW, HIGH, ramp_periods=60, hold_periods=4)


def detector(swept, deassert=DEASSERT, assert_level=ASSERT, extra=(), first_high=True):
    """los for the sweep: falls where the amplitude rises past deassert, rises where it falls past assert."""
    time, _, passing, _ = swept
    crossings = sorted([passing(deassert)[0], passing(assert_level)[1], *extra])
    return waveforms.logic(time, crossings, first_high)


def measured(swept, los_voltage):
    time, output, _, hold = swept
    return los.sweep(time, output, los_voltage, UI, THRESHOLD, hold)


# edges


def test_edges_of_a_clean_waveform():
    time = np.linspace(0, 100e-9, 10001)
    voltage = waveforms.logic(time, [20e-9, 45e-9, 70e-9], first_high=False)
    found = los.edges(time, voltage, THRESHOLD)
    assert [direction for _, direction in found] == [los.RISE, los.FALL, los.RISE]
    assert [moment for moment, _ in found] == pytest.approx([20e-9, 45e-9, 70e-9], abs=1e-13)


def test_directions_are_signed():
    assert los.RISE == 1 and los.FALL == -1


def test_short_glitch_is_counted():
    time = np.linspace(0, 100e-9, 10001)
    voltage = waveforms.logic(time, [30e-9, 30.4e-9], first_high=True, edge_time=0.2e-9)
    assert [direction for _, direction in los.edges(time, voltage, THRESHOLD)] == [los.FALL, los.RISE]


def test_ripple_inside_the_hysteresis_is_not_an_edge():
    time = np.linspace(0, 100e-9, 10001)
    voltage = THRESHOLD + 0.2 + 0.23 * np.sin(2 * np.pi * time / 10e-9)
    assert los.edges(time, voltage, THRESHOLD) == []
    found = los.edges(time, voltage, THRESHOLD, hysteresis=0.01)
    assert len(found) == 20
    assert [direction for _, direction in found] == [los.FALL, los.RISE] * 10


def test_edge_time_is_the_threshold_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.5, 0.7, 1.2])
    assert los.edges(time, voltage, THRESHOLD) == [(pytest.approx(1.5), los.RISE)]


def test_level_at_the_ends():
    time = np.linspace(0, 100e-9, 1001)
    voltage = waveforms.logic(time, [50e-9], first_high=True)
    assert los.level(time, voltage, THRESHOLD) == los.HIGH
    assert los.level(time, voltage, THRESHOLD, at="end") == los.LOW
    assert los.level(time, np.full_like(time, THRESHOLD), THRESHOLD) is None


def test_unequal_vectors_fail():
    with pytest.raises(MeasurementError, match="one length"):
        los.edges(np.arange(3.0), np.arange(4.0), THRESHOLD)


# envelope


def test_envelope_of_a_steady_prbs7():
    time, voltage, _ = waveforms.prbs7_nrz(4, UI, amplitude=0.5)
    centres, amplitudes = los.envelope(time, voltage, UI)
    assert amplitudes == pytest.approx(0.5, rel=1e-9)
    assert centres[0] == pytest.approx(time[0] + 63.5 * UI)
    assert np.diff(centres) == pytest.approx(UI)


def test_envelope_is_peak_to_peak_not_peak():
    time, voltage, _ = waveforms.prbs7_nrz(2, UI, amplitude=0.5)
    _, amplitudes = los.envelope(time, voltage + 0.3, UI)
    assert np.median(amplitudes) == pytest.approx(0.5, rel=1e-9)


def test_envelope_window_longer_than_the_waveform_fails():
    time, voltage, _ = waveforms.prbs7_nrz(1, UI)
    with pytest.raises(MeasurementError, match="whole bits"):
        los.envelope(time, voltage, UI, bits=200)


# sweep


def test_known_trip_points(swept):
    result = measured(swept, detector(swept))
    assert result.limited_swing == pytest.approx(2 * HIGH, rel=1e-3)
    assert result.deassert_amplitude == pytest.approx(2 * DEASSERT, rel=0.01)
    assert result.assert_amplitude == pytest.approx(2 * ASSERT, rel=0.01)
    assert result.deassert_fraction == pytest.approx(DEASSERT / HIGH, rel=0.01)
    assert result.assert_fraction == pytest.approx(ASSERT / HIGH, rel=0.01)
    assert result.hysteresis_db == pytest.approx(20 * math.log10(DEASSERT / ASSERT), abs=0.1)


def test_edge_times_are_kept(swept):
    up, _ = swept[2](DEASSERT)
    _, down = swept[2](ASSERT)
    result = measured(swept, detector(swept))
    assert result.deassert_time == pytest.approx(up, abs=1e-12)
    assert result.assert_time == pytest.approx(down, abs=1e-12)


def test_figures_name_every_row(swept):
    figures = measured(swept, detector(swept)).figures()
    assert {"assert_fraction", "deassert_fraction", "hysteresis_db"} <= set(figures)
    assert figures["deassert_mvppd"] == pytest.approx(2e3 * DEASSERT, rel=0.01)


def test_trip_points_the_wrong_way_round_give_negative_hysteresis(swept):
    result = measured(swept, detector(swept, deassert=ASSERT, assert_level=DEASSERT))
    assert result.hysteresis_db == pytest.approx(-20 * math.log10(DEASSERT / ASSERT), abs=0.1)
    assert result.deassert_fraction < result.assert_fraction


def test_no_hysteresis_reads_zero(swept):
    result = measured(swept, detector(swept, deassert=0.2, assert_level=0.2))
    assert result.hysteresis_db == pytest.approx(0, abs=0.1)


def test_inverted_los_fails(swept):
    time = swept[0]
    inverted = SUPPLY - detector(swept)
    with pytest.raises(MeasurementError, match="los is low at the start"):
        measured(swept, inverted)
    # inverted and started high, it rises on the way up and falls on the way down
    time_up, _ = swept[2](DEASSERT)
    _, time_down = swept[2](ASSERT)
    swapped = waveforms.logic(time, [time[0] + 50e-9, time_up, time_down, time[-1] - 50e-9], first_high=True)
    with pytest.raises(MeasurementError, match="does not end low as the amplitude rises: fall .*, rise"):
        measured(swept, swapped)


def test_extra_edges_on_the_way_up_are_counted(swept):
    up, _ = swept[2](0.15)
    los_voltage = detector(swept, extra=[up, up + 20e-9])
    found = los.edges(swept[0], los_voltage, THRESHOLD)
    assert len(found) == 4
    result = measured(swept, los_voltage)
    assert result.extra_edges == 2
    # the deassert is the last fall, where los stays low
    assert result.deassert_amplitude == pytest.approx(2 * DEASSERT, rel=0.01)


def test_extra_edges_on_the_way_down_are_counted(swept):
    _, down = swept[2](0.12)
    result = measured(swept, detector(swept, extra=[down, down + 20e-9]))
    assert result.extra_edges == 2
    assert result.assert_amplitude == pytest.approx(2 * 0.12, rel=0.01)


def test_a_chattering_detector_without_hysteresis_reads_near_zero(swept):
    time, _, passing, _ = swept
    up, down = passing(0.2)
    chatter = [up - 30e-9, up - 20e-9, up, down - 20e-9, down - 10e-9, down]
    result = measured(swept, waveforms.logic(time, sorted(chatter), first_high=True))
    assert result.extra_edges == 4
    assert result.hysteresis_db == pytest.approx(0, abs=0.3)


def test_clean_sweep_has_no_extra_edges(swept):
    assert measured(swept, detector(swept)).extra_edges == 0


def test_missing_assert_fails(swept):
    time, _, passing, _ = swept
    los_voltage = waveforms.logic(time, [passing(DEASSERT)[0]], first_high=True)
    with pytest.raises(MeasurementError, match="low at the end"):
        measured(swept, los_voltage)


def test_edge_at_full_drive_fails(swept):
    time, output, passing, hold = swept
    middle = (hold[0] + hold[1]) / 2
    los_voltage = waveforms.logic(time, [passing(DEASSERT)[0], middle, middle + 10e-9, passing(ASSERT)[1]],
                                  first_high=True)
    with pytest.raises(MeasurementError, match="full drive"):
        measured(swept, los_voltage)


def test_hold_shorter_than_the_window_fails(swept):
    time, output, _, hold = swept
    with pytest.raises(MeasurementError, match="shorter than one envelope window"):
        los.sweep(time, output, detector(swept), UI, THRESHOLD, (hold[0], hold[0] + 100 * UI))


# current


def test_mean_current_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    current = np.array([1e-4, 1e-4, 3e-4, 3e-4])
    assert los.mean_current(time, current) == pytest.approx((1e-4 + 0.1 * 2e-4 + 2.9 * 3e-4) / 4)


# raw file and command line


def write_raw(path, swept, los_voltage):
    time, output, _, _ = swept
    table = np.column_stack([time, output, los_voltage])
    variables = [("time", "time"), ("diff", "voltage"), ("v(los)", "voltage")]
    path.write_bytes(rawwriter.plot_bytes("Transient Analysis", variables, table, True))


def command(swept, raw):
    start, stop = swept[3]
    return [str(raw), "--plus", "diff", "--los", "v(los)", "--ui", "800p",
            "--full", f"{start * 1e9:.6f}n:{stop * 1e9:.6f}n", "--threshold", "0.6"]


def test_command_line(swept, tmp_path, capsys):
    raw = tmp_path / "los.raw"
    write_raw(raw, swept, detector(swept))
    assert los.main(command(swept, raw)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["deassert_fraction"]) == pytest.approx(DEASSERT / HIGH, rel=0.01)
    assert float(printed["assert_fraction"]) == pytest.approx(ASSERT / HIGH, rel=0.01)


def test_truncated_raw_fails(swept, tmp_path, capsys):
    raw = tmp_path / "los.raw"
    write_raw(raw, swept, detector(swept))
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(raw)
    assert los.main(command(swept, raw)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "truncated" in captured.err


def test_bench_script_fails_on_a_truncated_raw(swept, tmp_path):
    raw = tmp_path / "los.raw"
    write_raw(raw, swept, detector(swept))
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    done = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "los_post.py")],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"},
    )
    assert done.returncode != 0
    assert done.stdout == ""
    assert "truncated" in done.stderr
