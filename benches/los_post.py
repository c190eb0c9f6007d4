#!/usr/bin/env python3
"""Trip points, hysteresis and supply current of the loss-of-signal bench's sweep."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import los, rawfile  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import los_sweep  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read(folder / "los.raw")[-1]
    time = plot.scale
    output = plot.vector("diff")
    parts = los_sweep.segments()

    result = los.sweep(time, output, plot.vector("v(los)"), los_sweep.UNIT_INTERVAL, supply / 2, parts["full"])

    # an edge outside the slow windows lags the amplitude by the faster ramp
    for name, moment, window in (("deassert", result.deassert_time, "up"), ("assert", result.assert_time, "down")):
        start, stop = parts[window]
        if not start <= moment <= stop:
            raise MeasurementError(
                f"{name} at {moment * 1e6:.4g} us lies outside the slow ramp from {start * 1e6:.4g} "
                f"to {stop * 1e6:.4g} us, so the static trip points misplaced the ramp"
            )

    # no data, after the filter has settled; the margin is the detector's distance below
    # its reference, at the followers' sources
    start, stop = parts["quiet"]
    quiet = (time > start + 0.1e-6) & (time < stop)
    offset = np.mean(output[quiet])
    margin = np.min(plot.vector("v(xlos.ref)")[quiet] - plot.vector("v(xlos.det)")[quiet])
    start, stop = parts["full"]
    held = (time > start) & (time < stop)
    logic = plot.vector("v(los)")

    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"current_ma = {1e3 * los.mean_current(time, plot.vector('i(supply)')):.6g}")
    print(f"quiet_offset_mv = {1e3 * abs(offset):.4g}")
    print(f"quiet_noise_mv = {1e3 * np.std(output[quiet]):.4g}")
    print(f"quiet_margin_mv = {1e3 * margin:.4g}")
    print(f"los_high_pct = {100 * np.min(logic[quiet]) / supply:.2f}")
    print(f"los_low_pct = {100 * np.max(logic[held]) / supply:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"los: {error}", file=sys.stderr)
        sys.exit(1)
