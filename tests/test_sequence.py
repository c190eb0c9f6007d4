import numpy as np
import pytest

from measure import sequence
from measure.errors import MeasurementError

VDD = 1.2
START, STOP, ALLOWED = 300e-9, 900e-9, 2e-6


def los_waveform(edges, start_high=True, end=1.5e-6, ramp=2e-9):
    """los at 1 ps steps: high or low from the start, flipping with a linear ramp at each edge time."""
    time = np.arange(0.0, end, 1e-12)
    level = np.full(time.size, VDD if start_high else 0.0)
    for moment in edges:
        after = time >= moment
        rising = level[np.searchsorted(time, moment) - 1] < VDD / 2
        target = VDD if rising else 0.0
        ramped = np.clip((time - moment) / ramp, 0, 1)
        level = np.where(after, (1 - ramped) * level + ramped * target, level)
    return time, level


def test_one_fall_in_the_data_and_one_rise_after_it():
    time, level = los_waveform([500e-9, 1100e-9])
    figures = sequence.judge(time, level, VDD, START, STOP, ALLOWED)
    assert figures["edge_errors"] == 0
    assert figures["los_edges"] == 2
    assert figures["fall_ns"] == pytest.approx(200, abs=2)
    assert figures["rise_ns"] == pytest.approx(200, abs=2)
    assert figures["output_error_pct"] < 1


def test_an_extra_pulse_is_counted():
    time, level = los_waveform([500e-9, 600e-9, 650e-9, 1100e-9])
    figures = sequence.judge(time, level, VDD, START, STOP, ALLOWED)
    assert figures["los_edges"] == 4
    assert figures["edge_errors"] == 2


def test_a_fall_after_the_data_is_an_error():
    time, level = los_waveform([950e-9, 1200e-9])
    figures = sequence.judge(time, level, VDD, START, STOP, ALLOWED)
    # the late fall and the rise that follows it match nothing, and both expected edges are missing
    assert figures["edge_errors"] == 4
    assert "fall_ns" not in figures


def test_swapped_polarity_is_an_error():
    time, level = los_waveform([500e-9, 1100e-9], start_high=False)
    figures = sequence.judge(time, level, VDD, START, STOP, ALLOWED)
    # a rise in the data and a fall after it match nothing, both expected edges are missing, and los starts low
    assert figures["edge_errors"] == 5
    assert figures["output_error_pct"] > 90


def test_no_edges_at_all():
    time, level = los_waveform([])
    figures = sequence.judge(time, level, VDD, START, STOP, ALLOWED)
    assert figures["edge_errors"] == 2
    assert figures["output_error_pct"] == pytest.approx(100)


def test_a_run_cut_short_fails():
    time, level = los_waveform([500e-9], end=800e-9)
    with pytest.raises(MeasurementError):
        sequence.judge(time, level, VDD, START, STOP, ALLOWED)
