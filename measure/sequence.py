import numpy as np

from measure import los
from measure.errors import MeasurementError

# los's levels are read where it has long settled: over the last stretch of each window
LEVEL_WINDOW_S = 100e-9


def _mean(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(np.trapezoid(voltage[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def judge(time, voltage, vdd, data_start, data_stop, allowed):
    """Edges of los over no data, data from data_start to data_stop, and no data again.

    Exactly one fall is expected while the data lasts, within allowed of its start, and exactly
    one rise after it, within allowed of its end. edge_errors counts every other edge and every
    expected edge that is missing, and a los that starts low.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not time[0] < data_start < data_stop < time[-1]:
        raise MeasurementError("the run does not cover the quiet, data and quiet windows")
    threshold = vdd / 2
    found = los.edges(time, voltage, threshold)

    falls = [moment for moment, direction in found
             if direction == los.FALL and data_start < moment <= min(data_stop, data_start + allowed)]
    rises = [moment for moment, direction in found
             if direction == los.RISE and data_stop < moment <= data_stop + allowed and falls]
    matched = min(len(falls), 1) + min(len(rises), 1)
    errors = len(found) - matched + (2 - matched)
    if los.level(time, voltage, threshold, at="start") != los.RISE:
        errors += 1

    high = min(_mean(time, voltage, data_start - LEVEL_WINDOW_S, data_start),
               _mean(time, voltage, time[-1] - LEVEL_WINDOW_S, time[-1]))
    low = _mean(time, voltage, data_stop - LEVEL_WINDOW_S, data_stop)
    figures = {
        "edge_errors": errors,
        "los_edges": len(found),
        "high_v": high,
        "low_v": low,
        "output_error_pct": 100 * max(vdd - high, low) / vdd,
    }
    if falls:
        figures["fall_ns"] = (falls[0] - data_start) * 1e9
    if rises:
        figures["rise_ns"] = (rises[0] - data_stop) * 1e9
    return figures
