import numpy as np

from measure import prbs


def from_crossings(first_high, crossing_times, edge_time, amplitude, stop, step):
    """Differential waveform (s, V) of +/-amplitude/2 with linear edges centred on each crossing."""
    level = amplitude / 2 if first_high else -amplitude / 2
    times, values = [0.0], [level]
    for crossing in crossing_times:
        times += [crossing - edge_time / 2, crossing + edge_time / 2]
        values += [level, -level]
        level = -level
    times.append(stop)
    values.append(level)
    if np.any(np.diff(times) < 0):
        raise ValueError("crossings closer than the edge time")
    time = np.arange(0.0, stop + step / 2, step)
    return time, np.interp(time, times, values)


def square(duty, unit_interval, periods, amplitude=0.4, edge_fraction=0.2, samples_per_ui=40):
    """Clock of period 2 UI whose high time is duty of the period, rising at 1 UI."""
    period = 2 * unit_interval
    rises = unit_interval + period * np.arange(periods)
    falls = rises + duty * period
    crossings = np.sort(np.concatenate([rises, falls]))
    stop = unit_interval + period * (periods + 1)
    return from_crossings(
        False,
        crossings,
        edge_fraction * unit_interval,
        amplitude,
        stop,
        unit_interval / samples_per_ui,
    )


def nrz(
    bits,
    unit_interval,
    delay=0.0,
    amplitude=0.4,
    edge_fraction=0.3,
    samples_per_ui=40,
    shifts=None,
    tail_bits=4,
):
    """NRZ waveform of bits, bit 0 starting at 0 s, each crossing delay (s) after its boundary.

    shifts adds a further time (s) to each crossing in turn.
    """
    bits = np.asarray(bits)
    boundaries = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    crossings = boundaries * unit_interval + delay
    if shifts is not None:
        crossings = crossings + np.resize(np.asarray(shifts, dtype=float), len(crossings))
    stop = (len(bits) + tail_bits) * unit_interval + delay
    return from_crossings(
        bool(bits[0]),
        crossings,
        edge_fraction * unit_interval,
        amplitude,
        stop,
        unit_interval / samples_per_ui,
    )


def prbs7_nrz(periods, unit_interval, **options):
    """A periodic PRBS7 waveform and its one-period pattern."""
    pattern = prbs.prbs7()
    time, voltage = nrz(np.tile(pattern, periods), unit_interval, **options)
    return time, voltage, pattern


def limiter(input_voltage, gain, limit):
    """Output (V) of a tanh limiter of small-signal gain and output limit of +/-limit."""
    return limit * np.tanh(gain * input_voltage / limit)


def limiter_onset_mvpp(gain, limit):
    """Analytic onset (mVpp) of limiter, at 0.9 of the swing at 600 mVpp."""
    return 2e3 * limit / gain * np.arctanh(0.9 * np.tanh(gain * 0.3 / limit))


def stepped_prbs7(amplitudes_mvpp, bits_per_step, settle_bits, unit_interval, delay):
    """Periodic PRBS7 input (s, V) whose amplitude steps, with a measuring window per step."""
    count = len(amplitudes_mvpp) * bits_per_step
    pattern = prbs.prbs7()
    bits = np.resize(pattern, count)
    time, unit = nrz(bits, unit_interval, delay=delay, amplitude=2.0)
    # amplitude changes on bit boundaries, as the crossings do
    segment = np.floor((time - delay) / (bits_per_step * unit_interval)).astype(int)
    segment = np.clip(segment, 0, len(amplitudes_mvpp) - 1)
    voltage = unit * np.asarray(amplitudes_mvpp)[segment] * 1e-3 / 2
    steps = [
        (
            amplitude,
            delay + (index * bits_per_step + settle_bits) * unit_interval,
            delay + (index + 1) * bits_per_step * unit_interval,
        )
        for index, amplitude in enumerate(amplitudes_mvpp)
    ]
    return time, voltage, steps, pattern


def one_pole_loop(freq, dc_gain, tau):
    return dc_gain / (1 + 2j * np.pi * freq * tau)


def closed_loop(freq, dc_gain, tau, forward_gain, high_pole_hz):
    """Forward gain over 1 + T for a one-pole loop, with a far pole in the forward path."""
    s = 2j * np.pi * freq
    return forward_gain / (1 + one_pole_loop(freq, dc_gain, tau)) / (1 + s / (2 * np.pi * high_pole_hz))


def closed_loop_f_low(dc_gain, tau):
    """Half-power frequency (Hz) of (1 + s tau) / (1 + L0 + s tau)."""
    return np.sqrt((1 + dc_gain) ** 2 - 2) / (2 * np.pi * tau)


def swept_prbs7(unit_interval, low, high, ramp_periods, hold_periods, samples_per_ui=8):
    """Periodic PRBS7 (s, V) whose peak amplitude ramps linearly from low to high, holds, and ramps back.

    Returns time, voltage, the times at which the amplitude passes a level on the way up and on
    the way down, as a function of the level, and the (start, stop) of the hold.
    """
    period = 127 * unit_interval
    periods = 2 * ramp_periods + hold_periods
    time, unit = nrz(np.tile(prbs.prbs7(), periods), unit_interval, amplitude=2.0,
                     samples_per_ui=samples_per_ui, tail_bits=0)
    corners = np.array([0.0, ramp_periods, ramp_periods + hold_periods, periods]) * period
    levels = [low, high, high, low]

    def passing(level):
        return (
            float(np.interp(level, levels[:2], corners[:2])),
            float(np.interp(-level, [-high, -low], corners[2:])),
        )

    return time, unit * np.interp(time, corners, levels), passing, (corners[1], corners[2])


def logic(time, crossings, first_high, high=1.2, edge_time=1e-9):
    """Logic waveform (V) between 0 and high, switching with linear edges centred on each crossing."""
    times, values = [time[0]], [high if first_high else 0.0]
    level = values[0]
    for crossing in crossings:
        times += [crossing - edge_time / 2, crossing + edge_time / 2]
        values += [level, high - level]
        level = high - level
    times.append(time[-1])
    values.append(level)
    return np.interp(time, times, values)

