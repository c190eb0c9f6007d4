import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from measure import cli, rawfile
from measure.errors import MeasurementError

RISE = 1
FALL = -1
HIGH = 1
LOW = -1
NAMES = {RISE: "rise", FALL: "fall"}


def _bands(voltage, threshold, hysteresis):
    """Indices of the samples clear of the band around threshold, and their sides (+1 above, -1 below)."""
    side = np.where(voltage > threshold + hysteresis, 1, np.where(voltage < threshold - hysteresis, -1, 0))
    clear = np.flatnonzero(side)
    return clear, side[clear]


def _checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasurementError("time and voltage must be vectors of one length")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, voltage


def _hysteresis(threshold, hysteresis):
    if hysteresis is None:
        hysteresis = 0.1 * abs(threshold)
    if not hysteresis >= 0:
        raise MeasurementError(f"hysteresis must not be negative, got {hysteresis}")
    return hysteresis


def edges(time, voltage, threshold, hysteresis=None):
    """Every crossing of threshold as (time, direction), direction RISE or FALL.

    A crossing counts once the waveform has gone hysteresis (default a tenth of threshold) past
    the threshold, and its time is that of the last crossing of the threshold itself before
    then. Every such swing counts, however short, so a glitch gives two edges.
    """
    time, voltage = _checked(time, voltage)
    hysteresis = _hysteresis(threshold, hysteresis)
    clear, sides = _bands(voltage, threshold, hysteresis)
    found = []
    for change in np.flatnonzero(sides[1:] != sides[:-1]):
        left, right = clear[change], clear[change + 1]
        direction = int(sides[change + 1])
        above = voltage[left : right + 1] >= threshold
        crossings = np.flatnonzero(above[1:] != above[:-1])
        index = left + crossings[-1]
        span = voltage[index + 1] - voltage[index]
        share = (threshold - voltage[index]) / span if span else 0.0
        found.append((float(time[index] + share * (time[index + 1] - time[index])), direction))
    return found


def level(time, voltage, threshold, hysteresis=None, at="start"):
    """HIGH or LOW at the start (or end) of the waveform, judged as edges() does; None if never clear."""
    if at not in ("start", "end"):
        raise ValueError(f"at must be 'start' or 'end', got '{at}'")
    time, voltage = _checked(time, voltage)
    _, sides = _bands(voltage, threshold, _hysteresis(threshold, hysteresis))
    if len(sides) == 0:
        return None
    return int(sides[0] if at == "start" else sides[-1])


def envelope(time, voltage, unit_interval, bits=127):
    """Peak-to-peak of voltage over windows of whole bits, slid one bit at a time.

    Returns the centre time of each window and its peak-to-peak. Bits are counted from the
    first sample; every bit must hold at least one sample.
    """
    time, voltage = _checked(time, voltage)
    if not unit_interval > 0:
        raise MeasurementError(f"unit interval must be positive, got {unit_interval}")
    if bits < 1:
        raise MeasurementError(f"window must hold at least one bit, got {bits}")
    count = int(math.floor((time[-1] - time[0]) / unit_interval + 1e-9))
    if count < bits:
        raise MeasurementError(f"waveform spans {count} whole bits, fewer than the {bits} of one window")

    # edges of each bit, interpolated, so that a peak on a boundary belongs to both bits
    boundaries = time[0] + unit_interval * np.arange(count + 1)
    on_boundary = np.interp(boundaries, time, voltage)
    inside = time < boundaries[-1]
    index = np.floor((time[inside] - time[0]) / unit_interval).astype(int)
    index = np.minimum(index, count - 1)
    highest = np.maximum(on_boundary[:-1], on_boundary[1:])
    lowest = np.minimum(on_boundary[:-1], on_boundary[1:])
    np.maximum.at(highest, index, voltage[inside])
    np.minimum.at(lowest, index, voltage[inside])

    peaks = sliding_window_view(highest, bits).max(axis=1)
    troughs = sliding_window_view(lowest, bits).min(axis=1)
    centres = time[0] + unit_interval * (np.arange(len(peaks)) + bits / 2)
    return centres, peaks - troughs


@dataclass(frozen=True)
class Sweep:
    limited_swing: float
    assert_amplitude: float
    deassert_amplitude: float
    assert_time: float
    deassert_time: float
    extra_edges: int

    @property
    def assert_fraction(self):
        return self.assert_amplitude / self.limited_swing

    @property
    def deassert_fraction(self):
        return self.deassert_amplitude / self.limited_swing

    @property
    def hysteresis_db(self):
        return 20 * math.log10(self.deassert_amplitude / self.assert_amplitude)

    def figures(self):
        return {
            "assert_fraction": self.assert_fraction,
            "deassert_fraction": self.deassert_fraction,
            "hysteresis_db": self.hysteresis_db,
            "limited_swing_mvppd": 1e3 * self.limited_swing,
            "assert_mvppd": 1e3 * self.assert_amplitude,
            "deassert_mvppd": 1e3 * self.deassert_amplitude,
            "extra_edges": self.extra_edges,
        }


def _describe(found):
    return ", ".join(f"{NAMES[direction]} at {moment * 1e6:.4g} us" for moment, direction in found) or "none"


def sweep(time, output, los, unit_interval, threshold, full, bits=127, hysteresis=None):
    """Assert and deassert amplitudes of los over an amplitude sweep that rises to full drive and falls back.

    output is the differential output (V) and los the detector's logic output, high while the
    signal is lost. full is the (start, stop) time of the hold at full drive, whose amplitude is
    the limited swing. los must be high at both ends, low through the hold, and never switch
    during it. The deassert is its last fall on the way up and the assert its last rise on the
    way down; any edge before those is counted in extra_edges.
    """
    time, output = _checked(time, output)
    _, los = _checked(time, los)
    start, stop = full
    if not stop > start:
        raise MeasurementError("full-drive hold has an empty window")

    centres, amplitudes = envelope(time, output, unit_interval, bits)
    half = bits * unit_interval / 2
    inside = (centres >= start + half) & (centres <= stop - half)
    if not np.any(inside):
        raise MeasurementError("full-drive hold is shorter than one envelope window")
    limited = float(np.median(amplitudes[inside]))
    if not limited > 0:
        raise MeasurementError("output has no swing at full drive")

    for end in ("start", "end"):
        side = level(time, los, threshold, hysteresis, at=end)
        if side != HIGH:
            state = "never clear of the threshold" if side is None else "low"
            raise MeasurementError(f"los is {state} at the {end} of the sweep, where the signal is lost")

    found = edges(time, los, threshold, hysteresis)
    up = [edge for edge in found if edge[0] < start]
    held = [edge for edge in found if start <= edge[0] <= stop]
    down = [edge for edge in found if edge[0] > stop]
    if held:
        raise MeasurementError(f"los switches at full drive: {_describe(held)}")
    if not up or up[-1][1] != FALL:
        raise MeasurementError(f"los does not end low as the amplitude rises: {_describe(up)}")
    if not down or down[-1][1] != RISE:
        raise MeasurementError(f"los does not end high as the amplitude falls: {_describe(down)}")

    # a detector that chatters near its threshold settles at its last edge, and every edge
    # before that one is counted against it
    deassert_time, assert_time = up[-1][0], down[-1][0]
    for moment in (deassert_time, assert_time):
        if not centres[0] <= moment <= centres[-1]:
            raise MeasurementError(f"los edge at {moment * 1e6:.4g} us lies outside the measured envelope")
    return Sweep(
        limited_swing=limited,
        assert_amplitude=float(np.interp(assert_time, centres, amplitudes)),
        deassert_amplitude=float(np.interp(deassert_time, centres, amplitudes)),
        assert_time=assert_time,
        deassert_time=deassert_time,
        extra_edges=len(up) + len(down) - 2,
    )


def mean_current(time, current):
    """Time-weighted mean of a current sampled at uneven steps."""
    time, current = _checked(time, current)
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def window_argument(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"window must be START:STOP, got '{text}'")
    return tuple(cli.number(part) for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.los")
    cli.add_waveform_arguments(parser)
    parser.add_argument("--los", required=True, help="vector of the detector's output")
    parser.add_argument("--ui", type=cli.positive, required=True, help="unit interval (s)")
    parser.add_argument("--full", type=window_argument, required=True, help="START:STOP of the full-drive hold")
    parser.add_argument("--threshold", type=cli.positive, required=True, help="logic threshold (V), half the supply")
    parser.add_argument("--bits", type=int, default=127, help="envelope window in bits")
    arguments = parser.parse_args(argv)

    def run():
        names = [arguments.plus, arguments.los] + ([arguments.minus] if arguments.minus else [])
        plot = cli.select_plot(rawfile.read(arguments.raw), names, arguments.plot)
        output = plot.vector(arguments.plus)
        if arguments.minus:
            output = output - plot.vector(arguments.minus)
        result = sweep(plot.scale, output, plot.vector(arguments.los), arguments.ui, arguments.threshold,
                       arguments.full, arguments.bits)
        return result.figures()

    return cli.report(run)


if __name__ == "__main__":
    sys.exit(main())
