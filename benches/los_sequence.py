#!/usr/bin/env python3
"""Loss of signal of the whole amplifier: no data, then 5 mVpp of PRBS7, then no data again."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import prbs, pwl, rawfile, sequence  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from batch import BenchError, printed, run  # noqa: E402
from batch import environment as batch_environment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RATE = 1.25e9
VIN = 5e-3
EDGE_UI = 0.3

# quiet, data and quiet again; the detector's time constant is 100 to 200 ns, so an edge that
# comes later than these windows is counted as missing, which is stricter than the 2 us allowed
QUIET_S, DATA_S, AFTER_S = 200e-9, 500e-9, 400e-9
ALLOWED_S = 2e-6

# white gaussian samples, linearly joined, have a flat density of sigma^2 / (1 / (2 step)) well
# below 1 / step, so the amplifier's noise bandwidth sets how much of it reaches the output
NOISE_STEP = 100e-12
NOISE_SEED = 1250

TEMPLATE = """* {title}
.include {header}
.include {netlist}
.include {root}/circuits/telmar_limit.spice

vdd vdd 0 {vdd}
vcm cm 0 {common}
{driver}
rsp dp inp 50{quiet}
rsn dn inn 50{quiet}
xdut vdd 0 inp inn outp outn los telmar_limit

rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

* los edges need nanoseconds, not the eye bench's picoseconds, so the tolerance is relaxed
.options method=gear reltol={reltol} pivrel=0.1

.control
{analysis}
.endc
.end
"""


def environment():
    return batch_environment(offset=lambda variables: float(variables.get("SIGNOFF_OFFSET_MV", "11.4")) * 1e-3)


def simulate(setup, name, driver, analysis, quiet="", reltol=1e-4):
    return run(setup["folder"], name, TEMPLATE.format(
        title=name, header=setup["header"], netlist=setup["netlist"], root=ROOT, vdd=setup["vdd"],
        common=setup["vdd"] - 0.2, driver=driver, analysis=analysis, quiet=quiet, reltol=reltol))


def small_signal(setup):
    """The pins' share of the EMF, the midband gain, the noise bandwidth and the input-referred noise.

    The noise is the noise bench's own: the amplifier alone with the source resistors silent.
    """
    analysis = "\n".join([
        "op",
        "ac lin 1 100e6 100e6",
        "let share = mag(v(inp) - v(inn)) / 2",
        "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "print share gain",
        "ac dec 20 1e5 2e10",
        "set filetype=binary",
        "write sequence_ac.raw v(inp) v(inn) v(outp) v(outn)",
        "noise v(outp,outn) vdp dec 20 1e3 2e10",
        "let output_noise_v = onoise_total",
        "print output_noise_v",
    ])
    driver = "vdp dp cm dc 0 ac 1\nedn dn cm dp cm -1"
    text = simulate(setup, "sequence_ac", driver, analysis, quiet=" noisy=0")
    share, gain, output = (printed(text, name) for name in ("share", "gain", "output_noise_v"))
    if not (0 < share < 1 and gain > 1 and output > 0):
        raise BenchError(f"no small-signal figures: share {share}, gain {gain}, output noise {output} V")

    plot = rawfile.read(setup["folder"] / "sequence_ac.raw")[-1]
    frequency = plot.scale.real
    response = np.abs((plot.vector("v(outp)") - plot.vector("v(outn)")) / (plot.vector("v(inp)") - plot.vector("v(inn)")))
    bandwidth = np.trapezoid((response / gain) ** 2, frequency)
    return {"share": share, "gain": gain, "noise_bandwidth_hz": bandwidth, "input_noise_v": output / gain}


def emf(setup, small):
    """Differential EMF (time, V): the input offset, the data window's PRBS7 and the amplifier's noise."""
    unit_interval = 1 / RATE
    stop = QUIET_S + DATA_S + AFTER_S
    count = int(round(DATA_S / unit_interval))
    bits = prbs.prbs7(count)
    edge = EDGE_UI * unit_interval
    times, levels = pwl.points(bits, unit_interval, edge, VIN / 2, -VIN / 2, QUIET_S)
    times = np.concatenate([[0.0, QUIET_S - edge], times, [QUIET_S + DATA_S + edge, stop]])
    levels = np.concatenate([[0.0, 0.0], levels, [0.0, 0.0]])

    grid = np.union1d(times, np.arange(0.0, stop + NOISE_STEP / 2, NOISE_STEP))
    sigma = small["input_noise_v"] * np.sqrt(1 / (2 * NOISE_STEP) / small["noise_bandwidth_hz"])
    noise = np.random.default_rng(NOISE_SEED).normal(0.0, sigma, int(round(stop / NOISE_STEP)) + 1)
    total = setup["offset"] + np.interp(grid, times, levels) + np.interp(grid, np.arange(noise.size) * NOISE_STEP, noise)
    return grid, total / small["share"], sigma


def transient(setup, small):
    time, drive, sigma = emf(setup, small)
    path = setup["folder"] / "sequence_drive.txt"
    path.write_text("".join(f"{at:.9e} {value / 2:.6g} {-value / 2:.6g}\n" for at, value in zip(time, drive)))
    driver = "\n".join([
        "adrive [%vd(dp cm) %vd(dn cm)] drive",
        f".model drive filesource (file=\"{path.name}\" amploffset=[0 0] amplscale=[1 1]",
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
    ])
    stop = time[-1]
    analysis = "\n".join([
        f"tran {NOISE_STEP / 2:.4g} {stop:.6g} 0 {NOISE_STEP / 2:.4g}",
        "set filetype=binary",
        "write sequence.raw v(los) v(outp) v(outn) v(inp) v(inn)",
    ])
    simulate(setup, "sequence", driver, analysis, reltol=1e-3)
    return rawfile.read(setup["folder"] / "sequence.raw")[-1], sigma


def main():
    setup = environment()
    small = small_signal(setup)
    plot, sigma = transient(setup, small)
    time = plot.scale.real
    result = sequence.judge(time, plot.vector("v(los)").real, setup["vdd"], QUIET_S, QUIET_S + DATA_S, ALLOWED_S)

    figures = dict(result)
    figures["input_noise_uv"] = small["input_noise_v"] * 1e6
    figures["noise_bandwidth_mhz"] = small["noise_bandwidth_hz"] / 1e6
    figures["source_noise_uv"] = sigma * 1e6
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"los_sequence: {error}", file=sys.stderr)
        sys.exit(1)
