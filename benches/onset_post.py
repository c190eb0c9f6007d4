#!/usr/bin/env python3
"""Onset figure of the onset bench's run, read from the raw file it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import onset, prbs, rawfile  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import onset_pattern  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read(folder / "onset.raw")[-1]
    time = plot.scale
    output = plot.vector("v(outp)") - plot.vector("v(outn)")
    result = onset.measure(time, output, onset_pattern.steps(), prbs.prbs7(127), onset_pattern.UNIT_INTERVAL)
    # the swing at each step, for the input-referred levels of the loss-of-signal detector
    for amplitude, swing in zip(result.amplitudes_mvpp, result.swings_mvppd):
        name = f"swing_{amplitude:g}".replace(".", "p")
        print(f"{name}mvpp_mvppd = {swing:.4g}")
    print(f"onset_mvpp = {result.onset_mvpp:.4g}")
    print(f"reference_swing_mvppd = {result.reference_swing_mvppd:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"onset: {error}", file=sys.stderr)
        sys.exit(1)
