#!/usr/bin/env python3
"""PRBS7 eye of the whole amplifier, started from the filter's limiting-mode equilibrium."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye, prbs, pwl, rawfile  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from batch import BenchError, FallbackError, printed, run  # noqa: E402
from batch import environment as batch_environment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTLE_BITS = 64
MEASURED_BITS = 127
EDGE_UI = 0.3
TOLERANCE_V = 0.1e-3
# the nominal eye at ss_cold and 5 mVpp creeps up on its root and settles at the tenth trial
MOST_TRIALS = 12
# the transient operating point under the filter's .ic can lose its pivot in the filter legs,
# at 0.1 at one crossing and at 0.3 at another, so a trial whose operating point fails runs
# once more at the next threshold; a run that converges gives the same figures at either
PIVOTS = (0.1, 0.3)
DRIVEN = ("vdd", "cm", "dp", "dn")
FILTER = ("xdut.gp", "xdut.gn")

TEMPLATE = """* {title}
.include {header}
.include {netlist}
.include {root}/circuits/telmar_limit.spice

vdd vdd 0 {vdd}
vcm cm 0 {common}
vdp dp cm {positive}
vdn dn cm {negative}
rsp dp inp 50
rsn dn inn 50
xdut vdd 0 inp inn outp outn los telmar_limit

rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f
{initial}
.options method=gear reltol=1e-4 pivrel={pivot}
.save v(inp) v(inn) v(outp) v(outn) v(xdut.xblocks.sp) v(xdut.xblocks.sn) v(xdut.gp) v(xdut.gn) i(vdd)

.control
{analysis}
.endc
.end
"""


def environment():
    return batch_environment(
        rate=lambda variables: float(variables.get("SIGNOFF_RATE_GBPS", "1.25")) * 1e9,
        vin=lambda variables: float(variables["SIGNOFF_VIN_MVPP"]) * 1e-3,
        # a deliberate input offset, for the test that the equilibrium search sees offset
        offset=lambda variables: float(variables.get("EYE_OFFSET_MV", "0")) * 1e-3,
    )


def simulate(setup, name, positive, negative, analysis, initial="", pivot=PIVOTS[0]):
    return run(setup["folder"], name, TEMPLATE.format(
        title=name, header=setup["header"], netlist=setup["netlist"], root=ROOT, vdd=setup["vdd"],
        common=setup["vdd"] - 0.2, positive=positive, negative=negative, initial=initial,
        analysis=analysis, pivot=pivot))


def operating_point(setup):
    """Closed-loop bias with no data: each filter leg's DC drop, the pins' share of the EMF, and
    every node's voltage there."""
    measures = [
        "let drop_p = v(xdut.xblocks.sp) - v(xdut.gp)",
        "let drop_n = v(xdut.xblocks.sn) - v(xdut.gn)",
        "let common_g = (v(xdut.gp) + v(xdut.gn)) / 2",
        "let vg = v(xdut.gp) - v(xdut.gn)",
        "print drop_p drop_n common_g vg",
        "ac lin 1 100e6 100e6",
        "let share = mag(v(inp) - v(inn)) / 2",
        "print share",
    ]
    # the pattern starts at zero, so the operating point sees only the test offset
    offset = setup["offset"] / 2
    positive, negative = f"dc {offset:.9g} ac 1", f"dc {-offset:.9g} ac -1"
    try:
        text = simulate(setup, "eye_op", positive, negative, "\n".join([written("op", "eye_op.raw")] + measures))
        quiet = voltages(setup["folder"] / "eye_op.raw")
    except FallbackError as error:
        # where newton, gmin and source stepping all miss a mismatch draw's closed-loop point,
        # the pseudo-transient fallback stops long before the offset filter settles; the draw's
        # point lies beside that of the same corner with no mismatch, and converges from there
        header = Path(setup["header"]).read_text()
        plain = without_mismatch(header)
        if plain == header:
            raise BenchError(f"{error}; the run has no mismatch to leave out") from None
        corner = dict(setup, header=setup["folder"] / "corner_header.spice")
        corner["header"].write_text(plain)
        simulate(corner, "eye_corner_op", positive, negative, written("op", "eye_corner_op.raw"))
        start = voltages(setup["folder"] / "eye_corner_op.raw")
        text = simulate(setup, "eye_op_nodeset", positive, negative,
                        "\n".join([written("op", "eye_op_nodeset.raw")] + measures), nodeset(start))
        quiet = voltages(setup["folder"] / "eye_op_nodeset.raw")
    figures = {name: printed(text, name) for name in ("drop_p", "drop_n", "common_g", "vg", "share")}
    return figures, quiet


def without_mismatch(header):
    """signoff's header with each model library's mismatch section swapped for the corner's own."""
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch[ \t]*$", r"\1", header, flags=re.M | re.I)


def written(analysis, raw):
    return "\n".join(["save all", analysis, "set filetype=binary", f"write {raw} all"])


def voltages(raw):
    """Every node's voltage in an operating point's raw file."""
    plot = rawfile.read(raw)[0]
    nodes = {}
    for name, kind in zip(plot.variables, plot.types):
        node = name[2:-1] if name.lower().startswith("v(") else name
        # device-internal nodes are left to the models, and the driven nodes to their sources
        if kind == "voltage" and "#" not in node and node not in DRIVEN:
            nodes[node] = plot.vector(name)[0].real
    return nodes


def nodeset(nodes, leave=()):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items() if node not in leave)


def driver(setup, bits, unit_interval, emf):
    """PWL EMF of each side: twice the pin amplitude less the termination's share, plus any test offset."""
    high, low = emf / 4, -emf / 4
    times, levels = pwl.points(bits, unit_interval, EDGE_UI * unit_interval, high, low)
    offset = setup["offset"] / 2
    return pwl.spice(times, levels + offset), pwl.spice(times, -levels - offset)


def trial(setup, index, bits, unit_interval, emf, vg, common, quiet):
    positive, negative = driver(setup, bits, unit_interval, emf)
    stop = (len(bits) + 1) * unit_interval
    raw = setup["folder"] / f"eye_trial{index}.raw"
    clamp = f".ic v(xdut.gp)={common + vg / 2:.9g} v(xdut.gn)={common - vg / 2:.9g}"
    analysis = "\n".join([
        f"tran {unit_interval / 50:.4g} {stop:.6g}",
        "set filetype=binary",
        f"write {raw.name} v(inp) v(inn) v(outp) v(outn) v(xdut.xblocks.sp) v(xdut.xblocks.sn) v(xdut.gp) v(xdut.gn) i(vdd)",
    ])
    # under the filter's .ic the operating point can fall back on a transient as
    # well, so such a trial runs again from the node sets of the draw's quiet point
    pivots, initial = list(PIVOTS), clamp
    while True:
        try:
            simulate(setup, f"eye_trial{index}", positive, negative, analysis, initial, pivots[0])
            return rawfile.read(raw)[-1]
        except FallbackError:
            if initial != clamp:
                raise
            initial = "\n".join([clamp, nodeset(quiet, leave=FILTER)])
            print(f"trial {index}: the operating point fell back on a transient, run again from "
                  "the quiet point's node sets", flush=True)
        except BenchError as error:
            if "operating point" not in str(error) or len(pivots) == 1:
                raise
            print(f"trial {index}: the operating point failed at pivrel {pivots[0]}, run again at "
                  f"{pivots[1]}", flush=True)
            pivots.pop(0)


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise BenchError("too few points in the measured window")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    setup = environment()
    unit_interval = 1 / setup["rate"]
    bits = prbs.prbs7(SETTLE_BITS + MEASURED_BITS)
    start, stop = SETTLE_BITS * unit_interval, (SETTLE_BITS + MEASURED_BITS) * unit_interval

    op, quiet = operating_point(setup)
    emf = setup["vin"] / op["share"]

    # search for the filter voltage whose chain-output average, less each leg's gate-current drop, is itself
    vg, common = op["vg"], op["common_g"]
    history = []
    below = above = None
    last = None
    limit = None
    beyond_range = False
    for index in range(MOST_TRIALS):
        plot = trial(setup, index, bits, unit_interval, emf, vg, common, quiet)
        time = plot.scale
        chain = plot.vector("v(xdut.xblocks.sp)") - plot.vector("v(xdut.xblocks.sn)")
        if limit is None:
            # the filter can never hold more than the chain's limited output
            limit = np.abs(chain[time >= start]).max()
        sense_p = window_mean(time, plot.vector("v(xdut.xblocks.sp)"), start, stop) - op["drop_p"]
        sense_n = window_mean(time, plot.vector("v(xdut.xblocks.sn)"), start, stop) - op["drop_n"]
        error = sense_p - sense_n - vg
        common = (sense_p + sense_n) / 2
        history.append((vg, error))
        print(f"trial {index}: vg {vg * 1e3:.4f} mV, error {error * 1e3:.4f} mV", file=sys.stderr)
        if abs(error) < TOLERANCE_V:
            break
        if abs(vg) >= limit and error * vg > 0:
            # the input offset needs more than the whole correction range
            beyond_range = True
            break
        # illinois step: when one end of the bracket moves twice running, the other end's error
        # is halved, so the secant cannot creep up on the root from one side
        side = "below" if error > 0 else "above"
        if side == last and below and above:
            if side == "below":
                above = (above[0], above[1] / 2)
            else:
                below = (below[0], below[1] / 2)
        last = side
        if error > 0:
            below = (vg, error)
        else:
            above = (vg, error)
        if below and above:
            # secant inside the bracket; bisection where the secant would leave it
            (v0, e0), (v1, e1) = below, above
            vg = v1 - e1 * (v1 - v0) / (e1 - e0)
            if not min(v0, v1) < vg < max(v0, v1):
                vg = (v0 + v1) / 2
        else:
            # a fixed-point step, at most half the range and never past its end
            vg = np.clip(vg + np.clip(error, -limit / 2, limit / 2), -limit, limit)
    else:
        raise BenchError(f"the filter search did not settle in {MOST_TRIALS} trials: {history}")

    time = plot.scale
    differential = plot.vector("v(outp)") - plot.vector("v(outn)")
    try:
        figures = eye.measure(time, differential, bits[:127], unit_interval, start).figures()
    except MeasurementError:
        # a chain output stuck at one level through the window is an equilibrium of the filter
        # only where the whole correction range cannot flip it: the offset is beyond the range
        settled = chain[time >= start]
        if not (beyond_range or np.all(settled > 0) or np.all(settled < 0)):
            raise
        figures = {
            "bit_errors": eye.stuck_bit_errors(time, differential, bits[:127], unit_interval, start),
            "power_mw": -window_mean(time, plot.vector("i(vdd)"), start, stop) * setup["vdd"] * 1e3,
            "vg_mv": vg * 1e3,
            "search_trials": len(history),
        }
        print("eye: the input offset is beyond the correction range, and the output has no eye", file=sys.stderr)
        for name, figure in figures.items():
            print(f"{name} = {figure:.6g}")
        return

    # the loop's correction shifts the pins, so their amplitude is taken about their mean
    pins = plot.vector("v(inp)") - plot.vector("v(inn)")
    pins = pins - window_mean(time, pins, start, stop)
    figures["pin_mvpp"] = eye.measure(time, pins, bits[:127], unit_interval, start).swing_mvppd
    figures["pin_error_pct"] = 100 * (figures["pin_mvpp"] / (setup["vin"] * 1e3) - 1)
    common = (plot.vector("v(inp)") + plot.vector("v(inn)")) / 2
    figures["cm_below_vdd_mv"] = (setup["vdd"] - window_mean(time, common, start, stop)) * 1e3
    figures["power_mw"] = -window_mean(time, plot.vector("i(vdd)"), start, stop) * setup["vdd"] * 1e3
    figures["vg_mv"] = vg * 1e3
    figures["search_trials"] = len(history)

    for name in ("bit_errors", "duty_pct", "swing_mvppd", "power_mw", "eye_height_mv", "eye_width_ps",
                 "ddj_ps", "pin_mvpp", "pin_error_pct", "cm_below_vdd_mv", "vg_mv", "search_trials"):
        print(f"{name} = {figures[name]:.6g}")

    folder = os.environ.get("EYE_PLOT_DIR")
    if folder:
        seed = os.environ.get("SIGNOFF_SEED") or ""
        name = f"eye_{os.environ.get('SIGNOFF_CORNER', 'run')}_{setup['rate'] / 1e9:g}g_{setup['vin'] * 1e3:g}mv"
        Path(folder).mkdir(parents=True, exist_ok=True)
        draw(time, differential, unit_interval, start, stop, Path(folder) / f"{name}{'_' + seed if seed else ''}.png")


def draw(time, differential, unit_interval, start, stop, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    inside = (time >= start) & (time <= stop)
    phase = ((time[inside] - start) / unit_interval) % 2
    figure, axes = pyplot.subplots(figsize=(4, 3), dpi=100)
    folds = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_time, piece_volt in zip(np.split(phase, folds), np.split(differential[inside], folds)):
        axes.plot(piece_time * unit_interval * 1e12, piece_volt * 1e3, color="tab:blue", linewidth=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("outp - outn (mV)")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:  # MeasurementError is a ValueError
        print(f"eye: {error}", file=sys.stderr)
        sys.exit(1)
