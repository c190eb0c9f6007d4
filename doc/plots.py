#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run of signoff/telmar_limit.toml and the model's records."""
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import los_sweep  # noqa: E402
import model_records  # noqa: E402
from measure import los, rawfile  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
DOC = ROOT / "doc"
SIZE = (5, 3.2)
DPI = 90


def run_folder(spec, bench, corner, **at):
    """The one run folder of bench at corner, with exactly the given parameters, in a sign-off run."""
    found = []
    for folder in sorted((spec / bench).iterdir()):
        if folder.name != corner and not folder.name.startswith(corner + "_") or "_sample_" in folder.name:
            continue
        parameters = dict(re.findall(r"(rate_gbps|vin_mvpp)_([\d.]+)", folder.name[len(corner):]))
        if parameters == {name: f"{value:g}" for name, value in at.items()}:
            found.append(folder)
    if len(found) != 1:
        raise SystemExit(f"expected one {bench} run at {corner} {at} under {spec}, found {len(found)}")
    return found[0]


def gain(spec):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = run_folder(spec, "model", corner)
        plot = rawfile.read(folder / "chain_ac.raw")[-1]
        freq = plot.scale.real
        whole = model.differential(plot, ("outp", "outn")) / model.differential(plot, ("inp", "inn"))
        axes.semilogx(freq, 20 * np.log10(np.abs(whole)), label=corner, linewidth=1)
    axes.set_xlim(1e7, 2e10)
    axes.set_ylim(20, 56)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, pins to pins (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "gain.png")


def folded(axes, time, output, unit_interval, start, stop, title):
    inside = (time >= start) & (time <= stop)
    phase = ((time[inside] - start) / unit_interval) % 2
    folds = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_time, piece_volt in zip(np.split(phase, folds), np.split(output[inside], folds)):
        axes.plot(piece_time * unit_interval * 1e12, piece_volt * 1e3, color="tab:blue", linewidth=0.4)
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("time (ps)", fontsize=8)
    axes.tick_params(labelsize=7)


def eyes(spec):
    cases = [(1.25, 5), (1.25, 600), (2.5, 5)]
    figure, axes = pyplot.subplots(1, len(cases), figsize=(9, 2.8), dpi=DPI, sharey=True)
    for place, (rate, amplitude) in zip(axes, cases):
        at = {"vin_mvpp": amplitude}
        if rate != 1.25:
            at["rate_gbps"] = rate
        folder = run_folder(spec, "eye", "tt", **at)
        trials = sorted(folder.glob("eye_trial*.raw"), key=lambda path: int(re.sub(r"\D", "", path.stem)))
        plot = rawfile.read(trials[-1])[-1]
        unit_interval = 1 / (rate * 1e9)
        start = 64 * unit_interval
        output = model.differential(plot, ("outp", "outn")).real
        folded(place, plot.scale.real, output, unit_interval, start, start + 127 * unit_interval,
               f"{rate:g} Gb/s, {amplitude} mVpp, tt")
    axes[0].set_ylabel("outp - outn (mV)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "eyes.png")


def transistor_duty(spec):
    """{corner: [(mVpp, duty)]} from the sign-off run's duty row."""
    points = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "duty":
                continue
            corner = row["where"].split()[0].rstrip(",")
            amplitude = re.search(r"vin_mvpp=([\d.]+)", row["where"])
            if amplitude is None:
                raise SystemExit(f"no amplitude in the duty row's place '{row['where']}'")
            points.setdefault(corner, []).append((float(amplitude.group(1)), float(row["value"])))
    if not points:
        raise SystemExit(f"{spec / 'values.csv'} holds no duty row")
    return points


def duty(spec, records):
    runs = table.read(records)
    measured = transistor_duty(spec)
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        figures = runs.get(("model_duty", corner), {})
        for key, style, label in (("duty_{}mvpp_pct", "-", corner),
                                  ("duty_offset_{}mvpp_pct", "--", None)):
            points = [(amplitude, figures[key.format(amplitude)]) for amplitude in model_records.DUTY_MVPP
                      if key.format(amplitude) in figures]
            if points:
                axes.semilogx(*zip(*points), style, color=color, linewidth=1, label=label)
        if corner in measured:
            axes.semilogx(*zip(*sorted(measured[corner])), "o", color=color, markersize=4)
    axes.axhspan(45, 55, color="0.9", zorder=0)
    axes.set_xlabel("input (mVpp)")
    axes.set_ylabel("duty cycle (%)")
    axes.set_ylim(40, 60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "duty.png")


def loss_of_signal(spec):
    """los against the output amplitude over the los bench's slow sweep at tt."""
    folder = spec / "los" / "tt"
    plot = rawfile.read(folder / "los.raw")[-1]
    time = plot.scale.real
    centres, amplitude = los.envelope(time, plot.vector("diff").real, los_sweep.UNIT_INTERVAL)
    logic = np.interp(centres, time, plot.vector("v(los)").real)
    top = int(np.argmax(amplitude))
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(amplitude[:top] * 1e3, logic[:top], color="tab:blue", label="amplitude rising")
    axes.plot(amplitude[top:] * 1e3, logic[top:], color="tab:orange", linestyle="--", label="amplitude falling")
    axes.set_xlabel("output amplitude (mVppd, 127-bit peak to peak)")
    axes.set_ylabel("los (V)")
    axes.legend(loc="center left")
    figure.tight_layout()
    figure.savefig(DOC / "los.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/plots.py SIGNOFF_RUN_FOLDER RECORDS.txt")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not a sign-off run's spec folder")
    gain(spec)
    eyes(spec)
    duty(spec, sys.argv[2])
    loss_of_signal(spec)
    print("wrote doc/gain.png, doc/eyes.png, doc/duty.png and doc/los.png")


if __name__ == "__main__":
    main()
