import argparse
import sys
from dataclasses import asdict, dataclass

import numpy as np
from measure import cli, prbs
from measure.errors import MeasurementError

MIN_BITS = 16
MIN_CROSSINGS = 8

# below this the crossing phases cover the unit interval and there is no eye centre
MIN_PHASE_COHERENCE = 0.25


@dataclass(frozen=True)
class Eye:
    duty_pct: float
    swing_mvppd: float
    bit_errors: int
    ddj_ps: float
    eye_height_mv: float
    eye_width_ps: float
    latency_ui: float
    bits_compared: int
    crossing_count: int

    def figures(self):
        return asdict(self)


def check_waveform(time, voltage):
    """Both arrays as float, after checking that they are a usable transient waveform."""
    time = np.asarray(time)
    voltage = np.asarray(voltage)
    if np.iscomplexobj(time) or np.iscomplexobj(voltage):
        raise MeasurementError("waveform is complex, expected a transient")
    time = time.astype(float)
    voltage = voltage.astype(float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasurementError(
            f"time and voltage must be 1-D arrays of one length, got {time.shape} and {voltage.shape}"
        )
    if len(time) < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(voltage)):
        raise MeasurementError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, voltage


def check_bits(bits, unit_interval):
    """The sent bits as integers, after checking them and the unit interval."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("sent bits must be a non-empty sequence of 0 and 1")
    if not unit_interval > 0:
        raise MeasurementError(f"unit interval must be positive, got {unit_interval}")
    return bits.astype(int)


def window_stop(time, start, length):
    """End (s) of a window of length (s) from start, which must lie inside the waveform."""
    stop = start + length
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.4g} s to {stop:.4g} s is not inside the waveform "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)"
        )
    return stop


def crossings(time, voltage):
    """Times (s) of the zero crossings by linear interpolation, and whether each one rises."""
    time, voltage = check_waveform(time, voltage)
    high = voltage > 0
    index = np.flatnonzero(high[1:] != high[:-1])
    before, after = voltage[index], voltage[index + 1]
    fraction = -before / (after - before)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, high[index + 1]


def measure(time, voltage, bits, unit_interval, start, bit_count=127, bit_start=0.0, periodic=True):
    """Eye figures of a differential waveform (s, V) over bit_count unit intervals from start (s).

    bits are the sent bits, bit 0 starting at bit_start (s) at the source, repeated when periodic.
    """
    time, voltage = check_waveform(time, voltage)
    bits = check_bits(bits, unit_interval)
    if bit_count < MIN_BITS:
        raise MeasurementError(f"window of {bit_count} bits is shorter than {MIN_BITS}")
    if not periodic and len(bits) < bit_count:
        raise MeasurementError(f"{len(bits)} sent bits cannot cover a window of {bit_count}")
    stop = window_stop(time, start, bit_count * unit_interval)

    # crossings in the window, in unit intervals from its start
    all_times, all_rising = crossings(time, voltage)
    inside = (all_times >= start) & (all_times <= stop)
    edges = (all_times[inside] - start) / unit_interval
    rising = all_rising[inside]
    if len(edges) == 0:
        raise MeasurementError("no zero crossing in the window")
    if len(edges) < MIN_CROSSINGS:
        raise MeasurementError(f"window holds {len(edges)} crossings, fewer than {MIN_CROSSINGS}")

    # eye centre from the mean crossing phase
    phasor = np.mean(np.exp(2j * np.pi * edges))
    if abs(phasor) < MIN_PHASE_COHERENCE:
        raise MeasurementError("crossings spread over the whole unit interval, no eye centre")
    phase = (np.angle(phasor) / (2 * np.pi)) % 1.0
    centres = (phase + 0.5) % 1.0 + np.arange(bit_count)
    samples = np.interp(start + centres * unit_interval, time, voltage)
    received = (samples > 0).astype(int)

    # latency by cross-correlation, largest magnitude, polarity kept
    sent_signs = 2 * bits - 1
    if periodic:
        sent_signs = sent_signs[np.arange(len(bits) + bit_count - 1) % len(bits)]
    correlation = _correlate(sent_signs, 2 * received - 1)
    magnitude = np.abs(correlation)
    candidates = np.flatnonzero(magnitude == magnitude.max())
    positive = candidates[correlation[candidates] > 0]
    # a tie of opposite signs is a clock-like pattern, where inversion and delay look alike
    lag = int(positive[0] if len(positive) else candidates[0])
    sent = bits[(lag + np.arange(bit_count)) % len(bits)]
    latency = (start - bit_start) / unit_interval + centres[0] - lag - 0.5
    if periodic:
        latency %= len(bits)

    bit_errors = int(np.count_nonzero(received != sent))
    ones, zeros = samples[sent == 1], samples[sent == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("window holds only ones or only zeros")
    swing = (ones.mean() - zeros.mean()) * 1e3
    height = (ones.min() - zeros.max()) * 1e3

    # crossing spread about the grid
    deviation = (edges - phase + 0.5) % 1.0 - 0.5
    ddj = (deviation.max() - deviation.min()) * unit_interval * 1e12

    duty = _duty(edges, rising, centres)
    return Eye(
        duty_pct=duty,
        swing_mvppd=float(swing),
        bit_errors=bit_errors,
        ddj_ps=float(ddj),
        eye_height_mv=float(height),
        eye_width_ps=float(unit_interval * 1e12 - ddj),
        latency_ui=float(latency),
        bits_compared=int(bit_count),
        crossing_count=int(len(edges)),
    )


def stuck_bit_errors(time, voltage, bits, unit_interval, start, bit_count=127):
    """Bit errors of an output with too few crossings for an eye, at its best latency.

    Each bit is sampled at the middle of its unit interval from start (s); the sent bits
    repeat, and every cyclic lag is tried, so a constant output scores the count of the
    other level.
    """
    time, voltage = check_waveform(time, voltage)
    bits = check_bits(bits, unit_interval)
    window_stop(time, start, bit_count * unit_interval)
    samples = np.interp(start + (np.arange(bit_count) + 0.5) * unit_interval, time, voltage)
    received = (samples > 0).astype(int)
    lags = (np.arange(len(bits))[:, None] + np.arange(bit_count)[None, :]) % len(bits)
    return int(np.count_nonzero(bits[lags] != received[None, :], axis=1).min())


def _correlate(long, short):
    """sum(long[lag + k] * short[k]) for every lag that keeps short inside long."""
    size = len(long)
    spectrum = np.fft.rfft(long, size) * np.conj(np.fft.rfft(short, size))
    return np.rint(np.fft.irfft(spectrum, size)[: size - len(short) + 1])


def _duty(edges, rising, centres):
    # a run's nominal length is the number of sampling instants between its crossings
    widths = np.diff(edges)
    nominal = np.searchsorted(centres, edges[1:]) - np.searchsorted(centres, edges[:-1])
    if np.any(nominal == 0):
        where = edges[np.flatnonzero(nominal == 0)[0]]
        raise MeasurementError(
            f"run starting {where:.3f} UI into the window holds no sampling instant"
        )
    error = widths - nominal
    ones = error[rising[:-1]]
    zeros = error[~rising[:-1]]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("window holds no complete run of ones and of zeros")
    return float(50.0 + 100.0 * (ones.mean() - zeros.mean()) / 4.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.eye")
    cli.add_waveform_arguments(parser)
    cli.add_pattern_arguments(parser)
    parser.add_argument("--start", type=cli.number, required=True, help="window start (s)")
    parser.add_argument("--bits", type=int, default=127, help="bits in the window")
    arguments = parser.parse_args(argv)

    def run():
        time, voltage = cli.waveform(arguments)
        eye = measure(
            time,
            voltage,
            prbs.pattern(arguments.pattern, arguments.seed),
            arguments.ui,
            arguments.start,
            bit_count=arguments.bits,
            bit_start=arguments.bit_start,
        )
        return eye.figures()

    return cli.report(run)


if __name__ == "__main__":
    sys.exit(main())
