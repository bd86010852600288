"""Fit the Verilog-A model to the transistors at one corner and rate, then
compare their settling in the gain-of-two network (command bench "model")."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from meas import step, wave
from meas.wave import MeasureError
from model import small_signal

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

PLACEHOLDER = re.compile(r"@[A-Z_]+@")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The small-signal fits run up to FIT_TOP: above both loops' crossings, and below
# where the extracted parasitics add poles that no lumped stage follows. The first
# stage's fit stops at FIRST_STAGE_TOP: above it one fold pole no longer follows
# the phase of vo1/vid, and the misfit there would pull the mid-band gm1.
FIT_TOP = 300e6
FIRST_STAGE_TOP = 200e6
# The CM fits run up to CM_FIT_TOP times the CM loop's crossing. Above it the
# broken loop's injection source and the sense node's parasitics shape the response.
CM_FIT_TOP = 3
# largest rms misfit of a fit, in natural-log units of the complex ratio
MISFIT = 0.05
# ideal capacitance added to each output in the second DM sweep, and the least change
# (log units) that it must make somewhere in the second stage's gain
EXTRA_LOAD = 1e-12
LOAD_CHANGE = 0.02
# gate, sense and error-amplifier capacitances are read at this frequency
CAPACITANCE_FREQUENCY = 1e6
# slew is read while vod crosses this band, inside the 0.8 V of the step
SLEW_BAND = (0.1, 0.5)
# the slew drive steps at SLEW_START, back after a window and holds for two (four times longer at quarter-rate)
SLEW_START = 2e-9
SLEW_WINDOW = 12e-9
# tail_swing is looked for from 0 to TAIL_SWING_TOP, to within TAIL_SWING_TOLERANCE
TAIL_SWING_TOP = 3.0
TAIL_SWING_TOLERANCE = 0.01

STAGE = ("gm1", "fold_pole", "g1", "c1", "cc", "rz", "gm2", "gate_pole", "g2", "c2")
TAIL = ("tail_g", "tail_c", "tail_follow", "tail_swing")
CM = ("cm_gm", "cm_pole", "cm_g1", "cgate")
SENSE = ("rsense", "csense", "rswitch", "csense_node")
LIMITS = ("tail", "i2", "sink_exponent", "o1_low", "o1_high")
PER_RANGE = STAGE + TAIL + CM + LIMITS + ("cin", "idd")


class FitError(MeasureError):
    """A response that the model cannot be fitted to."""


# ---- fits ----------------------------------------------------------------------

def unity_crossing(frequency, gain):
    """First frequency where |gain| falls through 1, interpolated in log-log."""
    level = np.log(np.abs(gain))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not falls.size:
        raise FitError(
            f"no unity crossing between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    index = falls[0]
    fraction = level[index] / (level[index] - level[index + 1])
    low, high = np.log(frequency[index:index + 2])
    return float(np.exp(low + fraction * (high - low)))


def check_response(frequency, *responses, top=FIT_TOP):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 10 or any(np.shape(r) != frequency.shape for r in responses):
        raise FitError("too few or mismatched points for the fit")
    for response in responses:
        if not (np.all(np.isfinite(response)) and np.all(np.abs(response) > 0)):
            raise FitError("a response is zero or not finite at some frequency")
    band = frequency <= top
    if band.sum() < 10:
        raise FitError(f"fewer than 10 points below {top:.3g} Hz")
    return frequency, band


def log_misfit(model, measured):
    """Real and imaginary parts of log(model / measured), the phase wrapped to +-pi."""
    ratio = np.log(np.asarray(model) / np.asarray(measured))
    return np.concatenate([ratio.real, ratio.imag])


def best_fit(residual, starts, what):
    """Least squares in log parameters from several starts; the fit and its rms misfit."""
    best = None
    for start in starts:
        try:
            with np.errstate(all="ignore"):
                result = least_squares(residual, np.log(start), method="lm")
        except (ValueError, np.linalg.LinAlgError):
            continue
        if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError(f"{what} fit did not converge from any start")
    misfit = float(np.sqrt(np.mean(best.fun ** 2)))
    if misfit > MISFIT:
        raise FitError(f"{what} fit leaves an rms misfit of {misfit:.3f} (log units)")
    return np.exp(best.x), misfit


def fit_output_stage(frequency, stage_gain, load, loaded_gain, extra_load, sense):
    """Second stage (Cc, Rz, gm2 behind its gate pole, g2, c2) from vod/vo1 at two loads.

    stage_gain is vod/vo1 with the network's admittance `load` on each output,
    loaded_gain the same with extra_load (F) added. The known added load sets
    the scale, which one load alone leaves free. sense holds the sense
    network's parameters, whose DC conductance and bypass capacitance are taken
    out of g2 and c2.
    """
    frequency, band = check_response(frequency, stage_gain, load, loaded_gain)
    if abs(stage_gain[0]) <= 1 or abs(np.angle(-stage_gain[0])) > np.radians(20):
        raise FitError(
            f"the second stage's gain at {frequency[0]:.4g} Hz is "
            f"{abs(stage_gain[0]):.3g} at {np.degrees(np.angle(stage_gain[0])):.0f} deg, "
            "not an inverting gain above one")
    s = 2j * np.pi * frequency[band]
    loads = (load[band], load[band] + s * extra_load)
    measured = (stage_gain[band], loaded_gain[band])
    change = np.max(np.abs(np.log(measured[1] / measured[0])))
    if change < LOAD_CHANGE:
        raise FitError(
            f"the added load changes the second stage's gain by at most {change:.3g} "
            "(log units), too little to set the stage's scale")
    gs = 1 / (sense["rsense"] + sense["rswitch"])

    def parameters(x):
        gm2, gate_pole, go, co, cc, rz = x
        return dict(sense, gm2=gm2, gate_pole=gate_pole, g2=go - gs, c2=co - sense["csense"],
                    cc=cc, rz=rz)

    def residual(x):
        p = parameters(np.exp(x))
        return np.concatenate([log_misfit(small_signal.second_stage(s, p, y), h)
                               for y, h in zip(loads, measured)])

    dc_gain = abs(stage_gain[0])
    starts = [(gm2, 3e8, gm2 / dc_gain, 1e-12, cc, 1e3)
              for gm2 in (0.5e-3, 2e-3, 8e-3) for cc in (0.5e-12, 1e-12, 2e-12)]
    x, misfit = best_fit(residual, starts, "output-stage")
    p = parameters(x)
    if p["g2"] <= 0 or p["c2"] <= 0:
        raise FitError(
            f"the output stage's own conductance ({p['g2']:.3g} S) or capacitance "
            f"({p['c2']:.3g} F) comes out below the sense network's share")
    return {name: float(p[name]) for name in ("gm2", "gate_pole", "g2", "c2", "cc", "rz")}, misfit


def fit_first_stage(frequency, gain, load, stage):
    """First stage (gm1 behind the fold's pole, g1, c1) from vo1/vid, the second stage known."""
    frequency, band = check_response(frequency, gain, load, top=FIRST_STAGE_TOP)
    if gain[0].real >= 0 or abs(np.angle(-gain[0])) > np.radians(20):
        raise FitError(
            f"the first stage's gain at {frequency[0]:.4g} Hz has phase "
            f"{np.degrees(np.angle(gain[0])):.0f} deg, not that of an inverting stage")
    s = 2j * np.pi * frequency[band]
    measured = gain[band]
    y = load[band]

    def parameters(x):
        gm1, fold_pole, g1, c1 = x
        return dict(stage, gm1=gm1, fold_pole=fold_pole, g1=g1, c1=c1)

    def residual(x):
        return log_misfit(small_signal.first_stage(s, parameters(np.exp(x)), y), measured)

    # mid-band, where Cc dominates the first stage's load: gm1 ~ |vo1/vid| |Ycc (1 - A2)|
    middle = np.argmin(np.abs(np.log(np.abs(measured))))
    miller = small_signal.miller(s, stage) * (1 - small_signal.second_stage(s, stage, y))
    gm1 = abs(measured[middle] * miller[middle])
    starts = [(gm1, fold_pole, gm1 / abs(gain[0]), c1)
              for fold_pole in (1e8, 3e8, 1e9) for c1 in (0.1e-12, 0.5e-12)]
    x, misfit = best_fit(residual, starts, "first-stage")
    p = parameters(x)
    return {name: float(p[name]) for name in ("gm1", "fold_pole", "g1", "c1")}, misfit


def fit_cm_loop(frequency, loop_gain, load, stage):
    """CM correction (transconductance, pole) and the o1 CM conductance from the CM loop gain."""
    frequency, band = check_response(frequency, loop_gain, load)
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0])) > np.radians(20):
        raise FitError(
            f"the CM loop gain at {frequency[0]:.4g} Hz has phase "
            f"{np.degrees(np.angle(loop_gain[0])):.0f} deg: positive feedback")
    if abs(loop_gain[0]) <= 1:
        raise FitError(f"the CM loop gain {abs(loop_gain[0]):.3g} at {frequency[0]:.4g} Hz is below one")
    crossing = unity_crossing(frequency, loop_gain)
    band = frequency <= CM_FIT_TOP * crossing
    s = 2j * np.pi * frequency[band]
    measured = loop_gain[band]
    y = load[band]

    def parameters(x):
        cm_gm, cm_pole, cm_g1 = x
        return dict(stage, cm_gm=cm_gm, cm_pole=cm_pole, cm_g1=cm_g1)

    def residual(x):
        return log_misfit(small_signal.cm_loop_gain(s, parameters(np.exp(x)), y), measured)

    cm_gm = 2 * np.pi * crossing * stage["cc"]
    starts = [(cm_gm, cm_pole, cm_gm / abs(loop_gain[0]) * abs(stage["gm2"] / stage["g2"]))
              for cm_pole in (3e7, 1e8, 3e8, 1e9)]
    x, misfit = best_fit(residual, starts, "CM loop")
    p = parameters(x)
    return {name: float(p[name]) for name in ("cm_gm", "cm_pole", "cm_g1")}, misfit


def fit_tail(frequency, response, load, stage, top):
    """The pair tail's node from the output CM per volt of input CM.

    The pair follows the input CM into the tail node with the conductance
    tail_follow, and the node draws tail_g and tail_c's charging current from
    the fold. The fit runs up to top (Hz), where the CM loop still holds the
    output CM.
    """
    frequency, band = check_response(frequency, response, load, top=top)
    s = 2j * np.pi * frequency[band]
    measured = response[band]
    y = load[band]

    def parameters(x):
        tail_g, tail_c, tail_follow = x
        return dict(stage, tail_g=tail_g, tail_c=tail_c, tail_follow=tail_follow)

    def residual(x):
        return log_misfit(small_signal.input_cm(s, parameters(np.exp(x)), y), measured)

    # A rising input CM takes current from o1 and raises the output CM.
    if response[0].real <= 0:
        raise FitError(
            f"the output CM moves against the input CM at {frequency[0]:.4g} Hz "
            f"(phase {np.degrees(np.angle(response[0])):.0f} deg)")
    unit = small_signal.input_cm(s[:1], dict(stage, tail_g=1.0, tail_c=0.0, tail_follow=1e9), y[:1])
    tail_g = abs(measured[0] / unit[0])
    starts = [(tail_g, tail_c, tail_follow)
              for tail_c in (1e-14, 1e-13, 1e-12) for tail_follow in (1e-5, 1e-4, 1e-3, 1e-2)]
    x, misfit = best_fit(residual, starts, "input CM")
    p = parameters(x)
    return {name: float(p[name]) for name in ("tail_g", "tail_c", "tail_follow")}, misfit


def capacitance(frequency, current, voltage, at=CAPACITANCE_FREQUENCY):
    """Capacitance (F) of a node from its current and voltage, at one frequency."""
    admittance = np.asarray(current, dtype=complex) / np.asarray(voltage, dtype=complex)
    if not np.all(np.isfinite(admittance)):
        raise FitError("the admittance is not finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:.4g} Hz lies outside the sweep")
    susceptance = np.interp(np.log(at), np.log(frequency), admittance.imag)
    if susceptance <= 0:
        raise FitError(f"the node is not capacitive at {at:.4g} Hz")
    return float(susceptance / (2 * np.pi * at))


def crossing(time, value, level, after, rising):
    """First time after `after` where value passes level in the given direction."""
    index = np.flatnonzero(time >= after)
    if not index.size:
        raise FitError(f"no samples after {after * 1e9:.3f} ns")
    side = value[index] >= level if rising else value[index] <= level
    passed = np.flatnonzero(side[1:] & ~side[:-1])
    if not passed.size:
        raise FitError(f"vod never {'rises' if rising else 'falls'} through {level:.3f} V")
    i = index[passed[0]]
    return step.crossing_time(time, value, i, level)


def slew_rate(time, vod, band=SLEW_BAND):
    """Mean of the rising and falling slew (V/s) of vod through band.

    The drive steps up first and back down later, so the fall is looked for
    after the rise has passed the band's top.
    """
    low, high = band
    if vod.size < 5:
        raise FitError("too few samples for the slew")
    rise_start = crossing(time, vod, low, time[0], True)
    rise_end = crossing(time, vod, high, rise_start, True)
    fall_start = crossing(time, vod, high, rise_end, False)
    fall_end = crossing(time, vod, low, fall_start, False)
    rise = (high - low) / (rise_end - rise_start)
    fall = (high - low) / (fall_end - fall_start)
    return float((rise + fall) / 2)


def output_limits(isource, isink, o1_low, o1_high, o1_balanced):
    """Class-A source current and the first stage's output range, from the held-output bench.

    isink is what the output NMOS sinks with its gate at o1_high.
    """
    if not 0 < isource < isink:
        raise FitError(
            f"held outputs source {isource:.4g} A and sink {isink:.4g} A: "
            "not a class-A stage that sinks more than it sources")
    if not o1_low < o1_balanced < o1_high:
        raise FitError(
            f"o1 limits {o1_low:.3f} and {o1_high:.3f} V do not enclose "
            f"its balanced level {o1_balanced:.3f} V")
    return {"i2": isource, "i2_sink": isink,
            "o1_low": o1_low - o1_balanced, "o1_high": o1_high - o1_balanced}


def sink_exponent(i2, i2_sink, gm2, o1_high):
    """Exponent m of the output NMOS's law i2 (1 + gm2 u / (m i2))^m through i2_sink at u = o1_high.

    The law has slope gm2 at balance for any m. m = 1 is linear, m = 2 square-law,
    and a large m tends to the exponential.
    """
    drive = gm2 * o1_high / i2
    target = np.log(i2_sink / i2)

    def excess(m):
        return m * np.log1p(drive / m) - target

    low, high = 0.05, 50.0
    if drive <= 0 or not excess(low) < 0 < excess(high):
        raise FitError(
            f"no power law with slope {gm2:.4g} S at {i2:.4g} A reaches {i2_sink:.4g} A "
            f"{o1_high:.3f} V above balance")
    return float(brentq(excess, low, high))


def sense_resistance(admittance):
    """One sense branch's resistance (Ohm) from the sense node's admittance at the lowest frequency."""
    if not admittance.real > 0:
        raise FitError(f"the sense node's conductance is {admittance.real:.4g} S")
    return 2 / admittance.real


def fit_sense_network(frequency, admittance, resistance, top=FIT_TOP):
    """Bypass capacitance, mode switch and node capacitance of the sense network.

    admittance is what the sense node takes with both outputs held, resistance
    one branch's DC resistance (sense resistor and switch in series).
    """
    frequency, band = check_response(frequency, admittance, top=top)
    s = 2j * np.pi * frequency[band]
    measured = admittance[band]

    def parameters(x):
        rswitch, csense, csense_node = x
        return {"rsense": resistance - rswitch, "csense": csense,
                "rswitch": rswitch, "csense_node": csense_node}

    def residual(x):
        p = parameters(np.exp(x))
        if p["rsense"] <= 0:
            return np.full(2 * s.size, 1e3)
        return log_misfit(small_signal.sense_node(s, p, small_signal.sense_branch(s, p)), measured)

    starts = [(rswitch, csense, 20e-15)
              for rswitch in (300.0, 3e3, 30e3) if rswitch < resistance
              for csense in (0.3e-12, 1e-12, 3e-12)]
    x, misfit = best_fit(residual, starts, "sense network")
    return parameters(x), misfit


# ---- step comparison -------------------------------------------------------------

def step_events(data):
    """Reset release and the two large source steps, each as a step.Edge."""
    time = data.scale
    _, vsd = step.differential(data)
    releases = [edge for edge in step.logic_edges(time, data["rst"]) if not edge.rising]
    if not releases:
        raise MeasureError("missing event: no reset release")
    steps = [edge for edge in step.level_steps(time, vsd)
             if edge.time > releases[0].time and abs(edge.delta) >= step.LARGE_STEP]
    rising = [edge for edge in steps if edge.rising]
    falling = [edge for edge in steps if not edge.rising]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(
            f"expected one large step each way, found {len(rising)} up and {len(falling)} down")
    return releases[0], steps


def settle_times(path):
    """Settling time (s) of the rising and of the falling 0.8 V step in path."""
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "rst")
    with wave.about(path):
        time = data.scale
        vod, vsd = step.differential(data)
        release, steps = step_events(data)
        reference = float(np.interp(release.time, time, vsd))
        times = {}
        for edge, end in zip(steps, [steps[1].start, time[-1]]):
            settle, _ = step.large_step(time, vod, edge, end, reference)
            times["rise" if edge.rising else "fall"] = settle
        return times["rise"], times["fall"]


def cm_excursion(path):
    """Lowest and highest output CM (V) against its level before each step.

    The level is the output CM at the step's start; the excursion is looked
    for until the next step starts (the rising step) or the file ends.
    """
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "rst")
    with wave.about(path):
        time = data.scale
        ocm = (data["outp"] + data["outn"]) / 2
        _, steps = step_events(data)
        low, high = [], []
        for edge, end in zip(steps, [steps[1].start, time[-1]]):
            inside = (time >= edge.start) & (time <= end)
            offset = ocm[inside] - float(np.interp(edge.start, time, ocm))
            low.append(float(offset.min()))
            high.append(float(offset.max()))
        return min(low), max(high)


def settle_error(model, transistor):
    """Worst relative settling-time error (%) over the directions."""
    errors = [abs(m - t) / t * 100 for m, t in zip(model, transistor) if t > 0]
    if len(errors) != len(transistor):
        raise MeasureError("a transistor settling time is zero")
    return max(errors)


# ---- simulation ------------------------------------------------------------------

def fill(template, values):
    text = (MODEL / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = PLACEHOLDER.search(text)
    if left:
        raise RuntimeError(f"{template}: {left.group(0)} is not filled in")
    return text


def run_ngspice(directory, name, deck):
    path = directory / f"{name}.spice"
    path.write_text(deck)
    log = directory / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(directory))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, env=environment,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice {name}: {detail} (see {log})")


def read_columns(path, scale, *names):
    data = wave.read(path, scale=scale, min_rows=1 if scale == "index" else 5)
    data.require(*names)
    return data


def complex_pair(data, name):
    return data[f"re_{name}"] + 1j * data[f"im_{name}"]


def complex_columns(*names):
    return [f"{part}_{name}" for name in names for part in ("re", "im")]


def fit_transistors(directory, values, quarter):
    window = SLEW_WINDOW * (4 if quarter else 1)
    filled = values | {"SLEW_START": f"{SLEW_START:.4g}", "SLEW_WINDOW": f"{window:.4g}",
                       "SLEW_STOP": f"{SLEW_START + 3 * window:.4g}",
                       "SLEW_STEP": f"{window / 200:.4g}", "EXTRA_LOAD": f"{EXTRA_LOAD:.4g}"}
    run_ngspice(directory, "hold", fill("hold.spice", values))
    run_ngspice(directory, "fit", fill("fit.spice", filled))

    held = read_columns(directory / "hold_op.txt", "index",
                        "isource", "isink", "o1low", "o1high")
    sense_sweep = read_columns(directory / "hold_sense.txt", "frequency", *complex_columns("ysense"))
    operating = read_columns(directory / "fit_op.txt", "index", "idd", "ocm", "o1")
    dm = read_columns(directory / "fit_dm.txt", "frequency",
                      *complex_columns("vod", "vid", "vo1", "inet", "vnet", "ig", "vg"))
    loaded = read_columns(directory / "fit_dm_load.txt", "frequency",
                          *complex_columns("vod", "vid", "vo1"))
    cm = read_columns(directory / "fit_cm.txt", "frequency",
                      *complex_columns("sense", "sensg", "icm"))
    icm = read_columns(directory / "fit_icm.txt", "frequency", *complex_columns("ocm", "vic"))
    slew = read_columns(directory / "fit_slew.txt", "time", "vod", "vid")

    fit = {}
    misfits = {}
    with wave.about(directory / "hold_op.txt"):
        fit.update(output_limits(float(held["isource"][0]), float(held["isink"][0]),
                                 float(held["o1low"][0]), float(held["o1high"][0]),
                                 float(operating["o1"][0])))
    with wave.about(directory / "hold_sense.txt"):
        admittance = complex_pair(sense_sweep, "ysense")
        sense, misfits["sense"] = fit_sense_network(
            sense_sweep.scale, admittance, sense_resistance(admittance[0]))
        fit.update(sense)
    with wave.about(directory / "fit_cm.txt"):
        fit["cgate"] = capacitance(cm.scale, -complex_pair(cm, "icm"), complex_pair(cm, "sensg"))

    frequency = dm.scale
    with wave.about(directory / "fit_dm_load.txt"):
        if loaded.scale.shape != frequency.shape or not np.allclose(loaded.scale, frequency):
            raise FitError("the two DM sweeps have different frequencies")
    with wave.about(directory / "fit_dm.txt"):
        vid = complex_pair(dm, "vid")
        first = complex_pair(dm, "vo1") / vid
        load = complex_pair(dm, "inet") / complex_pair(dm, "vnet")
        second = complex_pair(dm, "vod") / complex_pair(dm, "vo1")
        second_loaded = complex_pair(loaded, "vod") / complex_pair(loaded, "vo1")
        stage, misfits["output"] = fit_output_stage(
            frequency, second, load, second_loaded, EXTRA_LOAD,
            {name: fit[name] for name in SENSE})
        fit.update(stage)
        stage, misfits["first"] = fit_first_stage(frequency, first, load, fit)
        fit.update(stage)
        fit["cin"] = capacitance(frequency, complex_pair(dm, "ig"), complex_pair(dm, "vg"))
    with wave.about(directory / "fit_cm.txt"):
        if cm.scale.shape != frequency.shape or not np.allclose(cm.scale, frequency):
            raise FitError("the CM and DM sweeps have different frequencies")
        loop_gain = -complex_pair(cm, "sense") / complex_pair(cm, "sensg")
        stage, misfits["cm"] = fit_cm_loop(frequency, loop_gain, load, fit)
        fit.update(stage)
    with wave.about(directory / "fit_icm.txt"):
        if icm.scale.shape != frequency.shape or not np.allclose(icm.scale, frequency):
            raise FitError("the input CM and DM sweeps have different frequencies")
        response = complex_pair(icm, "ocm") / complex_pair(icm, "vic")
        top = CM_FIT_TOP * unity_crossing(frequency, loop_gain)
        stage, misfits["tail"] = fit_tail(frequency, response, load, fit, top)
        fit.update(stage)
    with wave.about(directory / "fit_slew.txt"):
        fit["slew"] = slew_rate(slew.scale, slew["vod"])
        fit["tail"] = fit["slew"] * fit["cc"]
    fit["sink_exponent"] = sink_exponent(fit["i2"], fit["i2_sink"], fit["gm2"], fit["o1_high"])
    idd = float(operating["idd"][0])
    if not 0 < idd < 0.1:
        raise FitError(f"supply current {idd:.4g} A is out of range")
    fit["idd"] = idd
    fit["gbw"] = fit["gm1"] / (2 * np.pi * fit["cc"])
    return fit, misfits


def instance_parameters(fit, quarter):
    rate = "quarter" if quarter else "full"
    values = {f"{name}_{rate}": fit[name] for name in PER_RANGE}
    values.update({name: fit[name] for name in SENSE})
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def fit_tail_swing(excursion_at, target, top=TAIL_SWING_TOP):
    """tail_swing whose model step gives the transistors' CM excursion.

    excursion_at(tail_swing) returns the model's (lowest, highest) output CM
    against its level before each step, target the transistors'. The lowest
    and highest are matched together in the least-squares sense.
    """
    def misfit(tail_swing):
        low, high = excursion_at(tail_swing)
        return (low - target[0]) ** 2 + (high - target[1]) ** 2

    result = minimize_scalar(misfit, bounds=(0, top), method="bounded",
                             options={"xatol": TAIL_SWING_TOLERANCE})
    if not result.success:
        raise FitError(f"tail_swing fit did not converge: {result.message}")
    if result.x > top - 2 * TAIL_SWING_TOLERANCE:
        raise FitError(f"tail_swing runs to its bound {top}: the model's CM excursion "
                       "does not reach the transistors'")
    return float(result.x)


def step_transistors(directory, values):
    transistor = dict(values, OUTPUT="step_transistor.txt", PRE="",
                      CELLS=f".include {values['NETLIST']}\n.include {ROOT}/spice/ilmota.spice",
                      DUT="xdut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst 0 0 0 0 ilmota")
    run_ngspice(directory, "step_transistor", fill("step.spice", transistor))
    return directory / "step_transistor.txt"


def step_model(directory, values, fit, quarter):
    osdi = directory / "ilmota.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", str(MODEL / "ilmota.va"), "-o", str(osdi)], check=True,
                       capture_output=True)
    model = dict(values, OUTPUT="step_model.txt", PRE=f"pre_osdi {osdi}",
                 CELLS=".model ilmota_va ilmota",
                 DUT="ndut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst 0 0 0 0 ilmota_va "
                     + instance_parameters(fit, quarter))
    run_ngspice(directory, "step_model", fill("step.spice", model))
    return directory / "step_model.txt"


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        values = {"HEADER": os.environ["SIGNOFF_HEADER"],
                  "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": str(ROOT)}
        quarter = float(os.environ["SIGNOFF_QUARTER"]) > 0.5
    except (KeyError, ValueError) as error:
        print(f"model.fit: environment: {error}", file=sys.stderr)
        return 2
    (directory / ".spiceinit").write_text(SPICEINIT)

    try:
        fit, misfits = fit_transistors(directory, values, quarter)
        transistor_steps = step_transistors(directory, values)
        excursion = cm_excursion(transistor_steps)

        # The model's DM tail rise is matched to the transistors' CM excursion,
        # then the model steps once more with the fitted value.
        (directory / "ilmota.osdi").unlink(missing_ok=True)
        fit["tail_swing"] = fit_tail_swing(
            lambda tail_swing: cm_excursion(
                step_model(directory, values, dict(fit, tail_swing=tail_swing), quarter)),
            excursion)
        model_steps = step_model(directory, values, fit, quarter)
        model_excursion = cm_excursion(model_steps)

        transistor = settle_times(transistor_steps)
        model = settle_times(model_steps)
        error = settle_error(model, transistor)
    except (MeasureError, RuntimeError, subprocess.CalledProcessError) as failure:
        print(f"model.fit: {failure}", file=sys.stderr)
        return 1

    wave.print_figures({
        "gbw_mhz": fit["gbw"] / 1e6,
        "gm1_us": fit["gm1"] * 1e6,
        "fold_pole_mhz": fit["fold_pole"] / 1e6,
        "g1_ns": fit["g1"] * 1e9,
        "c1_ff": fit["c1"] * 1e15,
        "cc_ff": fit["cc"] * 1e15,
        "rz_kohm": fit["rz"] / 1e3,
        "gm2_us": fit["gm2"] * 1e6,
        "gate_pole_mhz": fit["gate_pole"] / 1e6,
        "g2_us": fit["g2"] * 1e6,
        "c2_ff": fit["c2"] * 1e15,
        "slew_v_per_us": fit["slew"] / 1e6,
        "tail_ua": fit["tail"] * 1e6,
        "i2_ua": fit["i2"] * 1e6,
        "i2_sink_ua": fit["i2_sink"] * 1e6,
        "sink_exponent": fit["sink_exponent"],
        "o1_low_v": fit["o1_low"],
        "o1_high_v": fit["o1_high"],
        "rsense_kohm": fit["rsense"] / 1e3,
        "csense_ff": fit["csense"] * 1e15,
        "rswitch_kohm": fit["rswitch"] / 1e3,
        "csense_node_ff": fit["csense_node"] * 1e15,
        "cgate_ff": fit["cgate"] * 1e15,
        "cm_gm_us": fit["cm_gm"] * 1e6,
        "cm_pole_mhz": fit["cm_pole"] / 1e6,
        "cm_g1_ns": fit["cm_g1"] * 1e9,
        "tail_g_us": fit["tail_g"] * 1e6,
        "tail_c_ff": fit["tail_c"] * 1e15,
        "tail_follow_us": fit["tail_follow"] * 1e6,
        "cin_ff": fit["cin"] * 1e15,
        "idd_ma": fit["idd"] * 1e3,
        "misfit_sense": misfits["sense"],
        "misfit_output": misfits["output"],
        "misfit_first": misfits["first"],
        "misfit_cm": misfits["cm"],
        "misfit_tail": misfits["tail"],
        "tail_swing": fit["tail_swing"],
        "cm_low_mv": excursion[0] * 1e3,
        "cm_high_mv": excursion[1] * 1e3,
        "model_cm_low_mv": model_excursion[0] * 1e3,
        "model_cm_high_mv": model_excursion[1] * 1e3,
        "cm_peak_mv": max(-excursion[0], excursion[1]) * 1e3,
        "model_cm_peak_mv": max(-model_excursion[0], model_excursion[1]) * 1e3,
        "settle_rise_ns": transistor[0] * 1e9,
        "settle_fall_ns": transistor[1] * 1e9,
        "model_settle_rise_ns": model[0] * 1e9,
        "model_settle_fall_ns": model[1] * 1e9,
        "err_pct": error,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
