import numpy as np
import pytest

from measure import response
from measure.errors import MeasurementError

FREQ = np.logspace(6, 11, 5 * 100 + 1)
POLE = 2e9


def poles(*frequencies, gain=3.0):
    result = np.full(len(FREQ), gain, dtype=complex)
    for pole in frequencies:
        result = result / (1 + 1j * FREQ / pole)
    return result


# level and upper edge


def test_level_at_mid_band():
    expected = 20 * np.log10(10 / abs(1 + 1j * 100e6 / POLE))
    assert response.level_db(FREQ, poles(POLE, gain=10), 100e6) == pytest.approx(expected, abs=0.001)


def test_one_pole_edge():
    assert response.upper_edge_hz(FREQ, poles(POLE)) == pytest.approx(POLE, rel=0.005)


def test_two_equal_poles_edge():
    expected = POLE * np.sqrt(np.sqrt(2) - 1)
    assert response.upper_edge_hz(FREQ, poles(POLE, POLE)) == pytest.approx(expected, rel=0.005)


def test_edge_scales_with_the_pole():
    assert response.upper_edge_hz(FREQ, poles(2 * POLE)) / response.upper_edge_hz(FREQ, poles(POLE)) == \
        pytest.approx(2.0, rel=0.01)


def test_edge_is_the_last_fall():
    # a notch below the edge, then a recovery: the edge is where the response leaves for good
    notch = 1 - 0.9 * np.exp(-((np.log10(FREQ) - np.log10(5e8)) / 0.02) ** 2)
    assert response.upper_edge_hz(FREQ, poles(POLE) * notch) == pytest.approx(POLE, rel=0.005)


def test_flat_response_has_no_edge():
    with pytest.raises(MeasurementError):
        response.upper_edge_hz(FREQ, np.full(len(FREQ), 2.0 + 0j))


# one-pole fit


def test_fit_finds_a_single_pole():
    assert response.single_pole_hz(FREQ, poles(POLE), 100e6, 1.25e9) == pytest.approx(POLE, rel=0.01)


def test_fit_of_two_poles_lies_below_both():
    fitted = response.single_pole_hz(FREQ, poles(POLE, 3 * POLE), 100e6, 1.25e9)
    assert fitted < POLE
    assert fitted == pytest.approx(1 / np.sqrt(1 / POLE**2 + 1 / (3 * POLE) ** 2), rel=0.02)


def test_fit_of_a_flat_stage_is_the_highest_allowed():
    flat = np.full(len(FREQ), 2.0 + 0j)
    assert response.single_pole_hz(FREQ, flat, 100e6, 1.25e9) == pytest.approx(125e9, rel=0.01)


# bad input


@pytest.mark.parametrize("damage", ["nan", "falling", "short", "zero"])
def test_garbled_sweep_fails(damage):
    freq, values = FREQ.copy(), poles(POLE)
    if damage == "nan":
        values[10] = np.nan
    elif damage == "falling":
        freq = freq[::-1]
    elif damage == "short":
        freq, values = freq[:1], values[:1]
    else:
        values[10] = 0
    with pytest.raises(MeasurementError):
        response.upper_edge_hz(freq, values)


def test_mid_band_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        response.level_db(FREQ[210:], poles(POLE)[210:], 100e6)


def test_fit_band_with_too_few_points_fails():
    with pytest.raises(MeasurementError):
        response.single_pole_hz(FREQ, poles(POLE), 1.0e9, 1.01e9)
