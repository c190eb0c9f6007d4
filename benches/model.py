#!/usr/bin/env python3
"""Parameters of the Verilog-A model from the transistors at one corner, and the model beside them."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye, loop, onset, prbs, rawfile, response  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import onset_pattern  # noqa: E402
from batch import BenchError, environment, printed  # noqa: E402
from batch import run as simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "telmar_limit.osdi"
MID_HZ = 100e6
FIT_LOW_HZ, FIT_HIGH_HZ = 100e6, 1.25e9
SATURATED_V = 0.4
LOOP_DRIVE_V = 0.2
RATE = 1.25e9
EDGE_UI = 0.3
SETTLE_BITS = 300
DDJ_VIN = 5e-3

CORE = "xdut.xblocks.xcore"
STAGE_NODES = [("inp", "inn")] + [(f"{CORE}.a{index}p", f"{CORE}.a{index}n") for index in range(1, 6)] + [
    ("xdut.xblocks.sp", "xdut.xblocks.sn"), ("outp", "outn")]

DRIVER = """vcm cm 0 {common}
vdp dp cm dc 0 ac 1
edn dn cm dp cm -1
rsp dp inp 50
rsn dn inn 50
"""

LOAD = """rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
"""

CHAIN = """* chain: stage gains, poles and swings in place
.include {header}
.include {netlist}
.include {root}/circuits/telmar_limit.spice

vdd vdd 0 {vdd}
{driver}
xdut vdd 0 inp inn outp outn los telmar_limit
{load}
clos los 0 50f
* at ff_cold the filter legs' inner nodes lose their pivot at some frequencies, and the ac
* solution jumps by 20 db at those points; a larger relative pivot keeps them
.options method=gear reltol=1e-4 pivrel=0.1
.save {nodes}

.control
op
let output_common = (v(outp) + v(outn)) / 2
print output_common
ac dec 100 1e7 2e10
set filetype=binary
write chain_ac.raw {nodes}
dc vdp -{saturated} {saturated} {saturated}
write chain_dc.raw {nodes}
.endc
.end
"""

TRANSCONDUCTOR = """* loop transconductor: differential current into held pins against gp - gn
.include {header}
.include {netlist}
.include {root}/circuits/telmar_limit.spice

vdd vdd 0 {vdd}

* closed loop, for the filter's common mode
vref ref 0 {common}
rrp ref rinp 50
rrn ref rinn 50
xref vdd 0 rinp rinn routp routn rlos telmar_limit
rrload routp routn 100
crlos rlos 0 50f

* pins held, loop open
vpins pins 0 {common}
vip inp pins dc 0
vin inn pins dc 0
xdut vdd 0 inp inn outp outn los fp fn gp gn telmar_limit_blocks
{load}
clos los 0 50f
vgate gate 0 dc {common}
vgp gp gate dc 0
egn gn gate gp gate -1

.control
op
let gate_common = (v(xref.gp) + v(xref.gn)) / 2
print gate_common
alter vgate dc = $&gate_common
dc vgp -{drive} {drive} 0.005
set filetype=binary
write transconductor.raw v(gp) v(gn) i(vip) i(vin)
.endc
.end
"""

FILTER = """* filter: leg resistance and differential time constant
.include {header}
.include {netlist}

vcm cm 0 {common}
vsp sp cm dc 0 ac 0.5
esn sn cm sp cm -1
xlpf sp sn gp gn 0 la_lpf

* a copy with its outputs held, for the legs' resistance
vhp hp cm dc 5m
vhn hn cm dc -5m
xheld hp hn cm cm 0 la_lpf

.control
op
let leg_ohm = 5e-3 / abs(i(vhp))
print leg_ohm
ac dec 50 1 1e7
set filetype=binary
write filter.raw v(sp) v(sn) v(gp) v(gn)
.endc
.end
"""

MODEL = """* {title}
.model limiter telmar_limit
+ {parameters}

{driver}
nlimiter inp inn outp outn limiter
{load}
.options {options}

.control
pre_osdi {osdi}
{analysis}
.endc
.end
"""


def differential(plot, nodes):
    return plot.vector(f"v({nodes[0]})") - plot.vector(f"v({nodes[1]})")


def measure_chain(setup):
    """Each stage's gain at mid-band, one-pole fit and limited swing; the pins' share; the output common mode.

    The pole is fitted to the stage's magnitude from 100 MHz to the bit rate, the band that carries
    the data. Neutralized and degenerated stages are not one-pole, and a wider band lets their
    zeros and second poles pull the fit either way.
    """
    nodes = " ".join(f"v({node})" for pair in STAGE_NODES for node in pair) + " v(dp) v(dn)"
    text = simulate(setup["folder"], "chain", CHAIN.format(
        header=setup["header"], netlist=setup["netlist"], root=ROOT, vdd=setup["vdd"],
        driver=DRIVER.format(common=setup["vdd"] - 0.2), load=LOAD, nodes=nodes, saturated=SATURATED_V))

    ac = rawfile.read(setup["folder"] / "chain_ac.raw")[-1]
    freq = ac.scale.real
    signals = [differential(ac, pair) for pair in STAGE_NODES]
    emf = differential(ac, ("dp", "dn"))
    stages = []
    for before, after in zip(signals[:-1], signals[1:]):
        transfer = after / before
        stages.append({
            "gain": 10 ** (response.level_db(freq, transfer, MID_HZ) / 20),
            "pole": response.single_pole_hz(freq, transfer, FIT_LOW_HZ, FIT_HIGH_HZ, MID_HZ),
        })
    whole = signals[-1] / signals[0]

    dc = rawfile.read(setup["folder"] / "chain_dc.raw")[-1]
    sweep = dc.scale.real
    if not (np.isclose(sweep[0], -SATURATED_V) and np.isclose(sweep[-1], SATURATED_V)):
        raise BenchError(f"dc sweep runs from {sweep[0]:.4g} to {sweep[-1]:.4g} V")
    for stage, pair in zip(stages, STAGE_NODES[1:]):
        levels = differential(dc, pair).real
        stage["swing"] = (levels[-1] - levels[0]) / 2
        if not stage["swing"] > 0:
            raise BenchError(f"stage output {pair[0]} does not rise with the input")

    share = abs(np.interp(MID_HZ, freq, np.abs(signals[0] / emf)))
    return {
        "stages": stages,
        "share": share,
        "output_common": printed(text, "output_common"),
        "gain_db": response.level_db(freq, whole, MID_HZ),
        "bw_hz": response.upper_edge_hz(freq, whole, MID_HZ),
    }


def measure_transconductor(setup):
    """Small-signal gm and range of the loop's differential correction current."""
    simulate(setup["folder"], "transconductor", TRANSCONDUCTOR.format(
        header=setup["header"], netlist=setup["netlist"], root=ROOT, vdd=setup["vdd"],
        common=setup["vdd"] - 0.2, load=LOAD, drive=LOOP_DRIVE_V))
    plot = rawfile.read(setup["folder"] / "transconductor.raw")[-1]
    gate = (plot.vector("v(gp)") - plot.vector("v(gn)")).real
    # each source supplies the current sunk at its pin, so the sink is minus the branch current
    current = -(plot.vector("i(vip)") - plot.vector("i(vin)")).real / 2
    if len(gate) < 5 or np.any(np.diff(gate) <= 0):
        raise BenchError("transconductor sweep is not a rising sweep of gp - gn")
    middle = np.argmin(np.abs(gate))
    gm = (current[middle + 1] - current[middle - 1]) / (gate[middle + 1] - gate[middle - 1])
    span = (current[-1] - current[0]) / 2
    if not (gm > 0 and span > 0):
        raise BenchError(f"correction current does not rise with gp - gn (gm {gm:.4g} A/V, range {span:.4g} A)")
    return {"gm": gm, "range": span}


def measure_filter(setup):
    """Leg resistance and differential capacitance of the loop filter."""
    text = simulate(setup["folder"], "filter", FILTER.format(
        header=setup["header"], netlist=setup["netlist"], common=setup["vdd"] - 0.26))
    resistance = printed(text, "leg_ohm")
    plot = rawfile.read(setup["folder"] / "filter.raw")[-1]
    transfer = differential(plot, ("gp", "gn")) / differential(plot, ("sp", "sn"))
    freq = plot.scale.real
    corner = response.upper_edge_hz(freq, transfer, freq[0])
    tau = 1 / (2 * np.pi * corner)
    return {"resistance": resistance, "capacitance": tau / (2 * resistance)}


def parameters(chain, transconductor, lowpass, offset=0.0):
    """The model card's parameters, by name."""
    values = {}
    for index, stage in enumerate(chain["stages"][:6], start=1):
        values[f"gain{index}"] = stage["gain"]
        values[f"swing{index}"] = stage["swing"]
        values[f"pole{index}"] = stage["pole"]
    last = chain["stages"][6]
    values.update({
        "buffer_gain": last["gain"], "buffer_swing": last["swing"], "buffer_pole": last["pole"],
        "output_common": chain["output_common"],
        # the pins' share of the emf gives the differential input resistance against 100 ohm
        "termination": 50 * chain["share"] / (1 - chain["share"]),
        "filter_resistance": lowpass["resistance"], "filter_capacitance": lowpass["capacitance"],
        "loop_gm": transconductor["gm"], "loop_range": transconductor["range"],
        "offset": offset,
    })
    return values


def card(values):
    return "\n+ ".join(f"{name}={value:.6g}" for name, value in values.items())


def extract(setup, offset=0.0):
    """Runs the block benches and writes the model's parameters for this corner, with the chain's figures."""
    chain = measure_chain(setup)
    values = parameters(chain, measure_transconductor(setup), measure_filter(setup), offset)
    (setup["folder"] / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return values, chain


def run_model(setup, values, name, analysis, driver=None, options="method=gear reltol=1e-4"):
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing; make model builds it")
    return simulate(setup["folder"], name, MODEL.format(
        title=name, parameters=card(values), driver=driver or DRIVER.format(common=setup["vdd"] - 0.2),
        load=LOAD, options=options, osdi=OSDI, analysis=analysis))


def model_response(setup, values):
    """Gain, upper and lower -3 dB edges and the pins' share of the model, from one ac run."""
    run_model(setup, values, "model_ac", "\n".join([
        "ac dec 100 1 2e10",
        "set filetype=binary",
        "write model_ac.raw v(inp) v(inn) v(outp) v(outn) v(dp) v(dn)",
    ]))
    plot = rawfile.read(setup["folder"] / "model_ac.raw")[-1]
    freq = plot.scale.real
    pins = differential(plot, ("inp", "inn"))
    emf = differential(plot, ("dp", "dn"))
    output = differential(plot, ("outp", "outn"))
    return {
        "gain_db": response.level_db(freq, output / pins, MID_HZ),
        "bw_hz": response.upper_edge_hz(freq, output / pins, MID_HZ),
        # the loop's correction moves the pins, so the lower edge is taken against the emf
        "f_low_hz": loop.f_low_hz(freq, output / emf, MID_HZ),
        "share": abs(np.interp(MID_HZ, freq, np.abs(pins / emf))),
    }


def nrz_driver(folder, name, levels, unit_interval, common, lead):
    """Both sides of a differential NRZ EMF of the given level (V) in each bit, after a lead at zero.

    ngspice searches a PWL source's points from the first at every time step, which makes a
    PRBS15 run several times slower, so the points go to an XSPICE filesource instead.
    """
    levels = np.asarray(levels, dtype=float)
    edge = EDGE_UI * unit_interval
    times, values = [0.0, lead, lead + edge], [0.0, 0.0, levels[0]]
    for index in np.flatnonzero(levels[1:] != levels[:-1]) + 1:
        boundary = lead + index * unit_interval
        times += [boundary, boundary + edge]
        values += [levels[index - 1], levels[index]]
    times.append(lead + len(levels) * unit_interval)
    values.append(levels[-1])
    path = folder / f"{name}_drive.txt"
    path.write_text("".join(f"{time:.9e} {value / 2:.6g} {-value / 2:.6g}\n" for time, value in zip(times, values)))
    return "\n".join([
        f"vcm cm 0 {common:.6g}",
        "adrive [%vd(dp cm) %vd(dn cm)] drive",
        f".model drive filesource (file=\"{path.name}\" amploffset=[0 0] amplscale=[1 1]",
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "rsp dp inp 50",
        "rsn dn inn 50",
    ])


def model_transient(setup, values, levels, unit_interval, name, at_rest=False):
    """The model's differential output (time, V) under an NRZ EMF, levels in V a bit.

    at_rest starts every inner node at zero in place of the operating point, so that the
    filter holds no correction.
    """
    lead = EDGE_UI * unit_interval
    driver = nrz_driver(setup["folder"], name, levels, unit_interval, setup["vdd"] - 0.2, lead)
    stop = lead + (len(levels) + 1) * unit_interval
    step = unit_interval / 10
    run_model(setup, values, name, "\n".join([
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}{' uic' if at_rest else ''}",
        "set filetype=binary",
        f"write {name}.raw v(outp) v(outn)",
    ]), driver=driver, options="reltol=1e-4")
    plot = rawfile.read(setup["folder"] / f"{name}.raw")[-1]
    return plot.scale.real, differential(plot, ("outp", "outn")).real, lead


def model_eye(setup, values, share, vin, period, rate=RATE, settle_bits=SETTLE_BITS, measured_bits=None,
              name="model_eye"):
    """Eye of the model at vin (V peak to peak at the pins) under a repeated pattern, after settle_bits.

    Returns the eye and the waveform (time, V) with the window's start.
    """
    unit_interval = 1 / rate
    measured_bits = measured_bits or len(period)
    bits = period[np.arange(settle_bits + measured_bits) % len(period)]
    emf = vin / share
    time, output, lead = model_transient(setup, values, np.where(bits != 0, emf / 2, -emf / 2), unit_interval, name)
    start = lead + settle_bits * unit_interval
    result = eye.measure(time, output, np.roll(period, -(settle_bits % len(period))), unit_interval, start,
                         bit_count=measured_bits, bit_start=start)
    return result, (time, output, start)


def model_onset(setup, values, share):
    """Onset (mVpp) of the model under the onset bench's stepped PRBS7."""
    include = (ROOT / "benches" / "onset_pattern.inc").read_text()
    scale = 0.5 / share
    driver = "\n".join([
        include,
        f"vcm cm 0 {setup['vdd'] - 0.2:.6g}",
        f"edp dp cm pattern 0 {scale:.6g}",
        f"edn dn cm pattern 0 {-scale:.6g}",
        "rsp dp inp 50",
        "rsn dn inn 50",
    ])
    step = onset_pattern.UNIT_INTERVAL / 50
    stop = (onset_pattern.total_bits() + 1) * onset_pattern.UNIT_INTERVAL
    run_model(setup, values, "model_onset", "\n".join([
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set filetype=binary",
        "write model_onset.raw v(outp) v(outn)",
    ]), driver=driver)
    plot = rawfile.read(setup["folder"] / "model_onset.raw")[-1]
    result = onset.measure(plot.scale.real, differential(plot, ("outp", "outn")).real, onset_pattern.steps(),
                           prbs.prbs7(127), onset_pattern.UNIT_INTERVAL)
    return result.onset_mvpp


def main():
    setup = environment()
    values, chain = extract(setup)
    model = model_response(setup, values)
    figures = {
        "bw_error_pct": 100 * abs(model["bw_hz"] / chain["bw_hz"] - 1),
        "model_bw_mhz": model["bw_hz"] / 1e6,
        "transistor_bw_mhz": chain["bw_hz"] / 1e6,
        "model_gain_db": model["gain_db"],
        "transistor_gain_db": chain["gain_db"],
        "model_f_low_khz": model["f_low_hz"] / 1e3,
        "model_onset_mvpp": model_onset(setup, values, model["share"]),
    }
    prbs15, _ = model_eye(setup, values, model["share"], DDJ_VIN, prbs.prbs15())
    figures.update({
        "ddj_ps": prbs15.ddj_ps,
        "model_bit_errors": prbs15.bit_errors,
        "model_duty_pct": prbs15.duty_pct,
        "model_swing_mvppd": prbs15.swing_mvppd,
    })
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:  # MeasurementError is a ValueError
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
