import numpy as np
from scipy.optimize import least_squares

from measure.errors import MeasurementError
from measure.loop import HALF_POWER_DB, _check_sweep


def level_db(freq, response, at_hz):
    """Magnitude (dB) of a response at at_hz, interpolated in log frequency."""
    freq, response = _check_sweep(freq, response, "response")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:.4g} Hz lies outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    return float(np.interp(np.log10(at_hz), np.log10(freq), 20 * np.log10(np.abs(response))))


def upper_edge_hz(freq, response, mid_hz=100e6):
    """Highest frequency (Hz) at which the response falls 3 dB below its value at mid_hz."""
    freq, response = _check_sweep(freq, response, "response")
    target = level_db(freq, response, mid_hz) - HALF_POWER_DB
    log_freq = np.log10(freq)
    level = 20 * np.log10(np.abs(response))
    above = np.flatnonzero((level >= target) & (freq >= mid_hz))
    last = above[-1]
    if last == len(freq) - 1:
        raise MeasurementError(f"response stays within 3 dB of its mid-band value up to {freq[-1]:.4g} Hz")
    fraction = (target - level[last]) / (level[last + 1] - level[last])
    return float(10 ** (log_freq[last] + fraction * (log_freq[last + 1] - log_freq[last])))


def single_pole_hz(freq, response, low_hz, high_hz, mid_hz=100e6):
    """Pole (Hz) of the one-pole magnitude that fits the response best, in dB, from low_hz to high_hz.

    The response is taken relative to its value at mid_hz. A response that is flat or peaking
    over the band fits no pole inside it and gets the highest allowed, a hundred times high_hz.
    """
    freq, response = _check_sweep(freq, response, "response")
    inside = (freq >= low_hz) & (freq <= high_hz)
    if inside.sum() < 5:
        raise MeasurementError(f"fewer than five points between {low_hz:.4g} and {high_hz:.4g} Hz")
    relative = 20 * np.log10(np.abs(response[inside])) - level_db(freq, response, mid_hz)
    band = freq[inside]

    def misfit(log_pole):
        return relative + 10 * np.log10(1 + (band / 10 ** log_pole[0]) ** 2)

    highest = np.log10(100 * high_hz)
    fit = least_squares(misfit, [np.log10(high_hz)], bounds=([np.log10(low_hz)], [highest]))
    if not fit.success:
        raise MeasurementError(f"one-pole fit did not converge: {fit.message}")
    return float(10 ** fit.x[0])
