#!/usr/bin/env python3
"""Records of the Verilog-A model too long for CI: duty against amplitude, recovery from a loud input, PRBS15 eyes."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye, prbs  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from batch import BenchError  # noqa: E402

DUTY_MVPP = (2, 3, 5, 10, 20, 50, 100, 200, 600, 1200)

# three sigma of the raw input offset, 3.80 mV sigma from the offset bench's 12 samples at tt
OFFSET_MV = 11.4

# the offset loop settles in a few microseconds, and its filter then drifts to its
# limiting-mode level at about the chain's swing over the filter's time constant
DUTY_SETTLE_BITS = 25000
DUTY_MEASURED_BITS = 8 * 127

# the run starts with the filter empty. a long loud input leaves it there only if the loud
# output's average ignores offset entirely, so this is the worst case of the step.
LOUD_MVPP, QUIET_MVPP = 600, 5
LOUD_BITS, QUIET_BITS = 2000, 80000

# the same loud start, then no data at all: the output sits on the rail that the offset picks
# until the filter has slewed, and only then can the loss-of-signal detector see silence
SILENT_BITS = 80000
WINDOW_BITS = 127
WINDOW_STEP_BITS = 32

EYE_RATES = (1.25e9, 2.5e9)
EYE_MVPP = (5, 600)


def offset_values(values, offset_mv):
    changed = dict(values)
    changed["offset"] = offset_mv * 1e-3
    return changed


def duty(setup, values, share):
    """Duty (%) at each amplitude, with no offset and with OFFSET_MV at the input."""
    figures = {}
    for amplitude in DUTY_MVPP:
        result, _ = model.model_eye(setup, values, share, amplitude * 1e-3, prbs.prbs7(), settle_bits=254,
                                    measured_bits=DUTY_MEASURED_BITS, name=f"duty_{amplitude}")
        figures[f"duty_{amplitude}mvpp_pct"] = result.duty_pct
        try:
            result, _ = model.model_eye(setup, offset_values(values, OFFSET_MV), share, amplitude * 1e-3,
                                        prbs.prbs7(), settle_bits=DUTY_SETTLE_BITS,
                                        measured_bits=DUTY_MEASURED_BITS, name=f"duty_offset_{amplitude}")
            figures[f"duty_offset_{amplitude}mvpp_pct"] = result.duty_pct
        except MeasurementError as error:
            print(f"duty at {amplitude} mVpp with {OFFSET_MV} mV of offset: {error}", file=sys.stderr)
    return figures


def windows(time, output, bits, unit_interval, start, stop):
    """(end time, duty or None) of each WINDOW_BITS window from start to stop, stepped by WINDOW_STEP_BITS.

    bits is the repeated pattern; a window with no eye has no duty.
    """
    result = []
    begin = start
    while begin + WINDOW_BITS * unit_interval <= stop:
        end = begin + WINDOW_BITS * unit_interval
        try:
            figure = eye.measure(time, output, bits, unit_interval, begin, bit_count=WINDOW_BITS,
                                 bit_start=begin).duty_pct
        except MeasurementError:
            figure = None
        result.append((end, figure))
        begin += WINDOW_STEP_BITS * unit_interval
    return result


def recovery(setup, values, share):
    """Bits in error after a step from LOUD_MVPP to QUIET_MVPP, and the time until the duty holds 45 to 55 %."""
    unit_interval = 1 / model.RATE
    period = prbs.prbs7()
    count = LOUD_BITS + QUIET_BITS
    bits = period[np.arange(count) % len(period)]
    amplitude = np.where(np.arange(count) < LOUD_BITS, LOUD_MVPP, QUIET_MVPP) * 1e-3 / share
    levels = np.where(bits != 0, amplitude / 2, -amplitude / 2)
    time, output, lead = model.model_transient(setup, offset_values(values, OFFSET_MV), levels, unit_interval,
                                               "recovery", at_rest=True)
    step = lead + LOUD_BITS * unit_interval
    stop = lead + count * unit_interval

    # latency and sampling phase from the loud part's last period
    loud = eye.measure(time, output, np.roll(period, -((LOUD_BITS - 127) % 127)), unit_interval,
                       step - 127 * unit_interval, bit_count=127, bit_start=step - 127 * unit_interval)
    delay = loud.latency_ui * unit_interval
    centres = lead + (np.arange(LOUD_BITS, count) + 0.5) * unit_interval + delay
    inside = centres < time[-1]
    received = np.interp(centres[inside], time, output) > 0
    errors = int(np.count_nonzero(received != (bits[LOUD_BITS:][inside] != 0)))

    held = None
    for end, figure in windows(time, output, period, unit_interval, step + delay, stop):
        within = figure is not None and 45 <= figure <= 55
        if within and held is None:
            held = end
        elif not within:
            held = None
    if held is None:
        raise MeasurementError(f"the duty never holds 45 to 55 % in the {QUIET_BITS} bits after the step")
    figures = {"recovery_bit_errors": errors, "recovery_us": (held - step) * 1e6, "recovery_duty_pct": figure}
    figures.update(silence(setup, values, share))
    return figures


def silence(setup, values, share):
    """Time from the end of a loud input until the output leaves its rail, with no data after it."""
    unit_interval = 1 / model.RATE
    period = prbs.prbs7()
    count = LOUD_BITS + SILENT_BITS
    bits = period[np.arange(count) % len(period)]
    amplitude = np.where(np.arange(count) < LOUD_BITS, LOUD_MVPP * 1e-3 / share, 0.0)
    levels = np.where(bits != 0, amplitude / 2, -amplitude / 2)
    time, output, lead = model.model_transient(setup, offset_values(values, OFFSET_MV), levels, unit_interval,
                                               "silence", at_rest=True)
    step = lead + LOUD_BITS * unit_interval

    # the rail is the loud part's limited level; the output has left it once it stays under half of it
    loud = (time > step - 127 * unit_interval) & (time < step)
    rail = np.median(np.abs(output[loud]))
    after = time > step
    away = np.abs(output[after]) < rail / 2
    if not away[-1]:
        raise MeasurementError(f"the output is still on its rail {SILENT_BITS} bits after the input stops")
    last_on_rail = np.flatnonzero(~away)
    leave = time[after][last_on_rail[-1] + 1] if last_on_rail.size else time[after][0]
    return {"silence_rail_mv": rail * 1e3, "silence_us": (leave - step) * 1e6}


def eyes(setup, values, share):
    """PRBS15 eyes at each rate and amplitude."""
    figures = {}
    folder = os.environ.get("RECORD_DIR")
    for rate in EYE_RATES:
        for amplitude in EYE_MVPP:
            name = f"prbs15_{rate / 1e9:g}g_{amplitude}mv"
            result, (time, output, start) = model.model_eye(setup, values, share, amplitude * 1e-3,
                                                            prbs.prbs15(), rate=rate, name=name.replace(".", "p"))
            for key in ("bit_errors", "ddj_ps", "duty_pct", "eye_height_mv", "eye_width_ps"):
                figures[f"{name.replace('.', 'p')}_{key}"] = getattr(result, key)
            if folder:
                corner = os.environ.get("SIGNOFF_CORNER", "run")
                keep = time >= start
                path = Path(folder) / f"{corner}_{name.replace('.', 'p')}.npz"
                path.parent.mkdir(parents=True, exist_ok=True)
                np.savez_compressed(path, time=time[keep] - start, output=output[keep], unit_interval=1 / rate)
    return figures


RECORDS = {"duty": duty, "recovery": recovery, "eyes": eyes}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        raise BenchError(f"usage: model_records.py {'|'.join(RECORDS)}")
    setup = model.environment()
    values, _ = model.extract(setup)
    share = model.model_response(setup, values)["share"]
    for name, figure in RECORDS[sys.argv[1]](setup, values, share).items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
