#!/usr/bin/env python3
"""Writes doc/corners_table.rst from what `make corners` and `make mismatch` printed."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FAILED = "failed"
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[\d.]+)*)(?: sample (\d+))?: (.*)$")

CROSSINGS = [
    ("ss_fast_supply", "ss, wcs, 1.32 V, -20 C"),
    ("ff_slow_supply", "ff, bcs, 1.08 V, 85 C"),
    ("ss_bcs_cold", "ss, bcs, 1.08 V, -20 C"),
    ("ss_bcs_hot", "ss, bcs, 1.08 V, 85 C"),
    ("ff_wcs_low_cold", "ff, wcs, 1.08 V, -20 C"),
    ("ff_wcs_low_hot", "ff, wcs, 1.08 V, 85 C"),
    ("ff_wcs_high_cold", "ff, wcs, 1.32 V, -20 C"),
    ("ff_wcs_high_hot", "ff, wcs, 1.32 V, 85 C"),
]
ONSET = [
    (f"{process}_{supply}_{end}", f"{label}, {volts} V, {celsius} C")
    for process, label in (("tt", "tt"), ("ss_wcs", "ss, wcs"), ("ss_bcs", "ss, bcs"), ("ff_bcs", "ff, bcs"),
                           ("ff_wcs", "ff, wcs"))
    for supply, volts in (("low", "1.08"), ("high", "1.32"))
    for end, celsius in (("cold", "-20"), ("hot", "85"))
]
LOCKED = [
    ("tt", "tt, 1.2 V, 27 C"),
    ("ss_hot", "ss, wcs, 1.08 V, 85 C"),
    ("ss_cold", "ss, wcs, 1.08 V, -20 C"),
    ("ff_cold", "ff, bcs, 1.32 V, -20 C"),
    ("ff_hot", "ff, bcs, 1.32 V, 85 C"),
]


def read(paths):
    """Figures of every run: {(bench, corner, parameters, sample): {name: value}}."""
    runs = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = LINE.match(line)
            if not match or match.group(1) == "row":
                continue
            bench, corner, parameters, sample, body = match.groups()
            parameters = " ".join(f"{name}={float(value):g}" for name, value in
                                  (item.split("=") for item in parameters.split()))
            if body.startswith("the command of bench"):
                # a run that failed is listed as such in the table
                runs[(bench, corner, parameters, sample)] = {FAILED: body}
                continue
            figures = {}
            for item in body.split(", "):
                name, _, value = item.partition("=")
                if not value:
                    raise ValueError(f"unreadable figure {item!r} in: {line}")
                # a figure swept inside one run prints as lowest..highest
                figures[name.strip()] = tuple(float(part) for part in value.split(".."))
            runs[(bench, corner, parameters, sample)] = figures
    return runs


def figure(runs, bench, corner, name, parameters="", pick=max):
    try:
        values = runs[(bench, corner, parameters, None)][name]
    except KeyError:
        raise KeyError(f"no {bench}.{name} at {corner} {parameters}".strip()) from None
    return pick(values)


def figures(runs, bench, corner, name, form, parameters):
    """name at each of parameters, formatted, with 'failed' for a run that failed."""
    cells = []
    for each in parameters:
        if FAILED in runs.get((bench, corner, each, None), {}):
            cells.append("failed")
        else:
            cells.append(form.format(figure(runs, bench, corner, name, each)))
    return " / ".join(cells)


def failures(runs):
    return [f"{bench} at {corner} {parameters}: {run[FAILED]}".replace("  ", " ")
            for (bench, corner, parameters, _), run in runs.items() if FAILED in run]


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule, ""])


def crossing_rows(runs):
    rows = []
    for corner, label in CROSSINGS:
        amplitudes = [f"vin_mvpp={vin}" for vin in (5, 600)]
        rows.append([
            label,
            f"{figure(runs, 'ac', corner, 'gain_db'):.1f}",
            f"{figure(runs, 'ac', corner, 'bw_mhz'):.0f}",
            f"{figure(runs, 'loop', corner, 'f_low_khz'):.0f}",
            f"{figure(runs, 'loop', corner, 'pm_deg'):.1f}",
            f"{figure(runs, 'startup', corner, 'start_us'):.2f}",
            f"{figure(runs, 'bias', corner, 'gm_rd_supply_pct'):.2f}",
            figures(runs, "eye", corner, "bit_errors", "{:.0f}", amplitudes),
            figures(runs, "eye", corner, "duty_pct", "{:.1f}", amplitudes),
            figures(runs, "eye", corner, "swing_mvppd", "{:.0f}", amplitudes),
        ])
    return rows


def onset_rows(runs):
    ends = [f"cm_below={below}" for below in (0.1, 0.2)]
    return [[label,
             figures(runs, "onset", corner, "onset_mvpp", "{:.2f}", ends),
             figures(runs, "onset", corner, "reference_swing_mvppd", "{:.0f}", ends)]
            for corner, label in ONSET]


def tail_rows(runs, corners):
    rows = []
    for corner, label in corners:
        tails = [figure(runs, "tails", corner, f"tail{stage}_v") for stage in range(1, 7)]
        rows.append([
            label,
            *(f"{value:.3f}" for value in tails),
            f"{figure(runs, 'tails', corner, 'predriver_v'):.3f}",
            f"{figure(runs, 'tails', corner, 'buffer_v'):.3f}",
            f"{figure(runs, 'tails', corner, 'least_margin_mv'):.0f}",
            f"{figure(runs, 'tails', corner, 'mirror_error_pct'):.1f}",
        ])
    return rows


def sample_figures(folder):
    """The eye bench's own figures of each mismatch sample: {corner: [{name: value}]}.

    A sample whose bench failed has its last line of output in place of figures.
    """
    samples = {}
    for log in sorted(Path(folder).glob("spec/eye/*_sample_*/command.log")):
        corner = log.parent.name.split("_vin_mvpp")[0].split("_rate_gbps")[0]
        figures = {}
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and re.fullmatch(r"\w+", name):
                figures[name] = float(value)
        if "duty_pct" not in figures or "swing_mvppd" not in figures:
            lines = log.read_text().strip().splitlines()
            if not lines or not lines[-1].startswith("eye: "):
                raise ValueError(f"{log} holds no duty or swing, and no failure of the eye bench")
            figures = {FAILED: f"{log.parent.name}: {lines[-1][5:].split(': [')[0]}"}
        samples.setdefault(corner, []).append(figures)
    return samples


def mismatch_rows(folder):
    rows = []
    for corner, every in sample_figures(folder).items():
        samples = [run for run in every if FAILED not in run]
        duty = np.array([run["duty_pct"] for run in samples])
        swing = np.array([run["swing_mvppd"] for run in samples])
        errors = max(run["bit_errors"] for run in samples)
        rows.append([
            corner, f"{len(samples)} of {len(every)}", f"{errors:.0f}",
            f"{duty.min():.2f}", f"{duty.max():.2f}",
            f"{swing.min():.0f}", f"{swing.max():.0f}",
            f"{swing.mean():.0f}", f"{swing.std(ddof=1):.1f}", f"{swing.mean() - 3 * swing.std(ddof=1):.0f}",
        ])
    return rows


def main(paths):
    folders = [path for path in paths if Path(path).is_dir()]
    runs = read([path for path in paths if not Path(path).is_dir()])
    parts = [
        ".. generated by corners/table.py from the output of `make corners` and `make mismatch`;",
        "   edit the generator, not this file",
        "",
        "Rows at the crossings",
        "---------------------",
        "",
        table(["Crossing", "Gain (dB)", "BW (MHz)", "f_low (kHz)", "PM (deg)", "Start (us)",
               "Bias supply (%)", "Errors 5/600", "Duty 5/600 (%)", "Swing 5/600 (mVppd)"],
              [["Limit", ">= 46", ">= 900", "<= 300", ">= 60", "<= 10", "<= 1", "0", "45 to 55", ">= 400"],
               *crossing_rows(runs)]),
        "Limiting onset at the crossings",
        "-------------------------------",
        "",
        table(["Crossing", "Onset 0.1/0.2 V below vdd (mVpp)", "Limited swing 0.1/0.2 (mVppd)"],
              [["Limit", "<= 4", ""], *onset_rows(runs)]),
        "Tail nodes",
        "----------",
        "",
        table(["Corner", "S1 (V)", "S2 (V)", "S3 (V)", "S4 (V)", "S5 (V)", "S6 (V)", "Pre-driver (V)",
               "Buffer (V)", "Least margin (mV)", "Mirror error (%)"],
              tail_rows(runs, LOCKED + CROSSINGS)),
    ]
    mismatch = [row for folder in folders for row in mismatch_rows(folder)]
    failed = failures(runs) + [run[FAILED] for folder in folders for every in sample_figures(folder).values()
                               for run in every if FAILED in run]
    if mismatch:
        parts += [
            "Mismatch at the slow corners, 5 mVpp",
            "------------------------------------",
            "",
            table(["Corner", "Samples", "Most errors", "Duty low (%)", "Duty high (%)", "Swing low",
                   "Swing high", "Swing mean", "Swing sigma", "Mean - 3 sigma"], mismatch),
        ]
    if failed:
        parts += ["Runs that failed", "----------------", ""] + [f"- {line}" for line in failed] + [""]
    (ROOT / "doc" / "corners_table.rst").write_text("\n".join(parts))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: corners/table.py OUTPUT... [MISMATCH_FOLDER]")
    main(sys.argv[1:])
