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
# In SC mode the CM fits start at SC_FIT_BOTTOM. Below a few Hz the control nodes'
# leakage (the off switches) takes the divider's ground; in operation the refresh,
# several thousand times stronger on average, stands over it.
SC_FIT_BOTTOM = 1e3
# largest rms misfit of a fit, in natural-log units of the complex ratio
MISFIT = 0.05
# ideal capacitance added to each output in the second DM sweep, and the least change
# (log units) that it must make somewhere in the second stage's gain
EXTRA_LOAD = 1e-12
LOAD_CHANGE = 0.02
# gate, sense and error-amplifier capacitances are read at this frequency
CAPACITANCE_FREQUENCY = 1e6
# The sense node's own capacitance is read higher, where its susceptance stands
# well above the difference of the node's and the branches' conductances.
SENSE_NODE_FREQUENCY = 30e6
# slew is read while vod crosses this band, inside the 0.8 V of the step
SLEW_BAND = (0.1, 0.5)
# the slew drive steps at SLEW_START, back after a window and holds for two (four times longer at quarter-rate)
SLEW_START = 2e-9
SLEW_WINDOW = 12e-9
# the held-output bench holds the outputs at HELD_LEVEL, then each of HELD_SWINGS above
# and below; the sense resistors that the swings give must agree to within SWITCH_TOLERANCE
HELD_LEVEL = 0.9
HELD_SWINGS = (0.2, 0.4)
SWITCH_TOLERANCE = 0.01
# Where the sense node's current with the outputs apart stays below SWITCH_RESOLUTION of
# one branch's current, the branches are split by their drops at the smallest swing.
SWITCH_RESOLUTION = 1e-3
# The refresh capacitors' switches are read from SWITCHED_FROM up to FIT_TOP, where
# their resistance in series with the capacitors shows.
SWITCHED_FROM = 20e6
# SC mode's refresh period, over which the output CM excursion is averaged
REFRESH_PERIOD = 80e-9
# tail_swing is looked for from 0 to TAIL_SWING_TOP, to within TAIL_SWING_TOLERANCE
TAIL_SWING_TOP = 3.0
TAIL_SWING_TOLERANCE = 0.01

STAGE = ("gm1", "fold_pole", "g1", "c1", "cc", "rz", "gm2", "gate_pole", "g2", "c2")
TAIL = ("tail_g", "tail_c", "tail_follow", "tail_swing")
CM = ("cm_gm", "cm_pole", "cm_g1", "cgate")
SENSE = ("rsense", "csense", "rswitch", "csense_node")
SC_SENSE = ("csense", "csense_node", "rpull")
CONTROL = ("csc", "ccontrol", "rphase")
LIMITS = ("tail", "i2", "sink_exponent", "o1_low", "o1_high")
PER_RANGE = STAGE + TAIL + CM + LIMITS + ("cin", "idd")
# SC mode has its own CM loop, and its error amplifiers' gates sit at vss on the sense node
SC_CM = ("cm_gm", "cm_pole", "cm_g1", "cgate")
# SC mode's refresh capacitance per side, per range
REFRESH = ("cr",)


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
    networks' parameters: the SC sense capacitance csc and the bypass
    capacitance, taken out of c2, and in CT mode the sense branch's DC
    conductance, taken out of g2. In SC mode (sense["sc"] true) the resistors
    are cut.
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
    gs = 0.0 if sense.get("sc") else 1 / (sense["rsense"] + sense["rswitch"])
    cs = sense["csense"] + sense["csc"]

    def parameters(x):
        gm2, gate_pole, go, co, cc, rz = x
        return dict(sense, gm2=gm2, gate_pole=gate_pole, g2=go - gs, c2=co - cs, cc=cc, rz=rz)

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


def fit_cm_loop(frequency, loop_gain, load, stage, bottom=0.0):
    """CM correction (transconductance, pole) and the o1 CM conductance from the CM loop gain,
    fitted from bottom (Hz) up."""
    frequency, band = check_response(frequency, loop_gain, load)
    # the SC loop's leakage high-pass turns the lowest point's phase by about 20 deg
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0])) > np.radians(45):
        raise FitError(
            f"the CM loop gain at {frequency[0]:.4g} Hz has phase "
            f"{np.degrees(np.angle(loop_gain[0])):.0f} deg: positive feedback")
    if abs(loop_gain[0]) <= 1:
        raise FitError(f"the CM loop gain {abs(loop_gain[0]):.3g} at {frequency[0]:.4g} Hz is below one")
    first = np.flatnonzero(frequency >= bottom)[0]
    crossing = unity_crossing(frequency, loop_gain)
    band = (frequency >= bottom) & (frequency <= CM_FIT_TOP * crossing)
    s = 2j * np.pi * frequency[band]
    measured = loop_gain[band]
    y = load[band]

    def parameters(x):
        cm_gm, cm_pole, cm_g1 = x
        return dict(stage, cm_gm=cm_gm, cm_pole=cm_pole, cm_g1=cm_g1)

    def residual(x):
        return log_misfit(small_signal.cm_loop_gain(s, parameters(np.exp(x)), y), measured)

    # in SC mode the sense capacitors and the control node's own load divide the output CM
    divider = 1.0
    if stage.get("sc"):
        divider = 2 * stage["csc"] / (2 * stage["csc"] + stage["ccontrol"])
    cm_gm = 2 * np.pi * crossing * stage["cc"] / divider
    starts = [(cm_gm * scale, cm_pole,
               cm_gm * scale * divider / abs(loop_gain[first]) * abs(stage["gm2"] / stage["g2"]))
              for scale in (1.0, 3.0) for cm_pole in (3e7, 1e8, 3e8, 1e9)]
    x, misfit = best_fit(residual, starts, "CM loop")
    p = parameters(x)
    return {name: float(p[name]) for name in ("cm_gm", "cm_pole", "cm_g1")}, misfit


def fit_tail(frequency, response, load, stage, top, bottom=0.0):
    """The pair tail's node from the output CM per volt of input CM.

    The pair follows the input CM into the tail node with the conductance
    tail_follow, and the node draws tail_g and tail_c's charging current from
    the fold. The fit runs from bottom up to top (Hz), where the CM loop still
    holds the output CM.
    """
    frequency, band = check_response(frequency, response, load, top=top)
    band &= frequency >= bottom
    s = 2j * np.pi * frequency[band]
    measured = response[band]
    y = load[band]

    def parameters(x):
        tail_g, tail_c, tail_follow = x
        return dict(stage, tail_g=tail_g, tail_c=tail_c, tail_follow=tail_follow)

    def residual(x):
        return log_misfit(small_signal.input_cm(s, parameters(np.exp(x)), y), measured)

    # A rising input CM takes current from o1 and raises the output CM.
    if measured[0].real <= 0:
        raise FitError(
            f"the output CM moves against the input CM at {frequency[band][0]:.4g} Hz "
            f"(phase {np.degrees(np.angle(measured[0])):.0f} deg)")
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


def fit_sense_network(frequency, branch, admittance, sc, gates=None, top=FIT_TOP):
    """Bypass capacitance, the branch's resistance and the sense node's own load.

    branch is what one held output gives the sense node when the node is
    driven, admittance what the node takes from both outputs held. In CT mode
    a branch is the bypass capacitor beside the sense resistor and its switch
    in series ("rtotal"); in SC mode the resistors are cut, the node is held at
    vss and what it takes beyond the branches is its pull ("rpull") and its
    capacitance. gates is what the error amplifiers' gates take in SC mode,
    where they sit on the sense node. The misfit is the branch model's against
    the branch.
    """
    frequency, band = check_response(frequency, branch, admittance, top=top)
    unit = np.ones_like(branch)
    network = {"csense": capacitance(frequency, branch, unit)}
    s = 2j * np.pi * frequency[band]
    model = s * network["csense"]
    own = admittance - 2 * branch
    if sc:
        if not own[0].real > 0:
            raise FitError(f"the sense node's pull in SC mode conducts {own[0].real:.4g} S")
        network["rpull"] = float(1 / own[0].real)
        network["cgate"] = capacitance(frequency, gates, unit)
    else:
        network["rtotal"] = sense_resistance(admittance[0])
        model = model + 1 / network["rtotal"]
    network["csense_node"] = capacitance(frequency, own, unit, at=SENSE_NODE_FREQUENCY)
    misfit = float(np.sqrt(np.mean(log_misfit(model, branch[band]) ** 2)))
    if misfit > MISFIT:
        raise FitError(f"sense branch fit leaves an rms misfit of {misfit:.3f} (log units)")
    return network, misfit


def sense_split(held, leakage, rtotal, swings=HELD_SWINGS, level=HELD_LEVEL):
    """Sense resistor and mode switch of a branch from the held-apart runs.

    held holds, for each swing, the sense node's current (less leakage, the
    current with the outputs together) and the levels between each switch and
    its resistor, with the outputs at level +- swing and the sense node at
    level. The resistors are linear, so the current that the two give together
    over what the two drop gives their resistance, and the rest of rtotal is
    the switch's. The switches are transmission gates, taken as linear.
    """
    swings = np.asarray(swings, dtype=float)
    currents = np.array([current for current, _, _ in held]) - leakage
    high_ends = np.array([high for _, high, _ in held])
    low_ends = np.array([low for _, _, low in held])
    if np.max(np.abs(currents)) < SWITCH_RESOLUTION * max(swings) / rtotal:
        # equal branches: the drops across switch and resistor, at the smallest swing
        ratio = np.mean([(level + swings[0] - high_ends[0]) / (high_ends[0] - level),
                         (low_ends[0] - level + swings[0]) / (level - low_ends[0])])
        if not 0 < ratio < 1:
            raise FitError(f"the switches drop {ratio:.3g} times what their resistors drop")
        return {"rsense": float(rtotal / (1 + ratio)), "rswitch": float(rtotal * ratio / (1 + ratio))}
    estimates = ((high_ends - level) + (low_ends - level)) / currents
    rsense = float(np.mean(estimates))
    if not 0 < rsense < rtotal or np.ptp(estimates) > SWITCH_TOLERANCE * rsense:
        raise FitError(
            f"the sense resistors come out at {', '.join(f'{r:.4g}' for r in estimates)} Ohm "
            f"against a branch of {rtotal:.4g} Ohm")
    return {"rsense": rsense, "rswitch": rtotal - rsense}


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


def period_mean(time, value, period, points=400):
    """value averaged over one period about each time, where the record holds it."""
    grid = np.linspace(time[0], time[-1], int(round((time[-1] - time[0]) / period * points)) + 1)
    step_size = grid[1] - grid[0]
    count = max(int(round(period / step_size)), 1)
    smooth = np.convolve(np.interp(grid, time, value), np.ones(count) / count, mode="valid")
    return grid[count // 2: count // 2 + smooth.size], smooth


def cm_excursion(path, period=None):
    """Lowest and highest output CM (V) against its level before each step.

    The level is the output CM at the step's start; the excursion is looked
    for until the next step starts (the rising step) or the file ends. With a
    period (SC mode's refresh) the output CM is averaged over one period
    first, and the level is its mean over the period before the step, so the
    refresh's ripple and kicks leave the excursion alone.
    """
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "rst")
    with wave.about(path):
        time = data.scale
        ocm = (data["outp"] + data["outn"]) / 2
        _, steps = step_events(data)
        before = 0.0
        if period:
            time, ocm = period_mean(time, ocm, period)
            before = period / 2
        low, high = [], []
        for edge, end in zip(steps, [steps[1].start, time[-1]]):
            inside = (time >= edge.start) & (time <= end)
            if not inside.any():
                raise MeasureError(f"no averaged samples after the step at {edge.time * 1e9:.3f} ns")
            offset = ocm[inside] - float(np.interp(edge.start - before, time, ocm))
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


def sc_capacitances(frequency, held, drive):
    """Sense capacitance per side and the control nodes' own capacitance (F).

    held is what one held output takes, drive what the drive gives, per volt
    on the control nodes in the amplify phase.
    """
    unit = np.ones_like(held)
    csc = capacitance(frequency, held, unit)
    ccontrol = capacitance(frequency, drive, unit) - 2 * csc
    if ccontrol < 0:
        raise FitError(f"the control nodes take less than their sense capacitors ({ccontrol:.4g} F)")
    return csc, ccontrol


def refresh_capacitance(frequency, amplify, refresh, top=FIT_TOP):
    """Refresh capacitance per side (F) and its switches' resistance (Ohm).

    amplify and refresh are what one held output takes per volt on the control
    nodes in the amplify phase (p1, the sense capacitor alone) and in the
    refresh phase (p2, the refresh capacitor beside it through its switches).
    The bench holds the outputs a full step apart and fits each side; the
    model takes their mean.
    """
    extra = np.asarray(refresh, dtype=complex) - np.asarray(amplify, dtype=complex)
    cr = capacitance(frequency, extra, np.ones_like(extra))
    band = (frequency >= SWITCHED_FROM) & (frequency <= top)
    if band.sum() < 3:
        raise FitError(f"fewer than 3 points between {SWITCHED_FROM:.3g} and {top:.3g} Hz")
    resistance = float(np.median((1 / extra[band]).real))
    if resistance <= 0:
        raise FitError(f"the refresh switches read {resistance:.4g} Ohm")
    return cr, resistance


def closure(level, sc):
    """DC closure of the slices' control nodes in SC mode, each through 1 TH from level.

    In CT mode the core holds them, and left in, the closure's floating nodes stalled
    the transient.
    """
    if not sc:
        return "* no closure in CT mode"
    lines = [f"bcms cmsdc 0 v = {level}"]
    for index in range(4):
        lines += [f"lcms{index} cmsdc cmsl{index} 1T", f"rcms{index} cmsl{index} xcore.cms{index} 1"]
    return "\n".join(lines)


def fit_transistors(directory, values, quarter, sc=False):
    window = SLEW_WINDOW * (4 if quarter else 1)
    values = values | {"SC": "1" if sc else "0"}
    filled = values | {"SLEW_START": f"{SLEW_START:.4g}", "SLEW_WINDOW": f"{window:.4g}",
                       "SLEW_STOP": f"{SLEW_START + 3 * window:.4g}",
                       "SLEW_STEP": f"{window / 200:.4g}", "EXTRA_LOAD": f"{EXTRA_LOAD:.4g}"}
    held_levels = {f"HELD_{edge}{index}": f"{HELD_LEVEL + side * swing:.4g}"
                   for index, swing in enumerate(HELD_SWINGS, 1)
                   for edge, side in (("HIGH", 1), ("LOW", -1))}
    run_ngspice(directory, "hold", fill("hold.spice", values | held_levels
                                        | {"CLOSURE": closure("v(vbe)", sc)}))
    run_ngspice(directory, "fit", fill("fit.spice", filled | {
        "CLOSURE": closure("v(vbe) + 0.5*(v(oqp) + v(oqn)) - v(vocm)", sc)}))

    held = read_columns(directory / "hold_op.txt", "index",
                        "isource", "isink", "o1low", "o1high", "isense")
    sc_sweep = read_columns(directory / "hold_sc.txt", "frequency",
                            *complex_columns("ysc", "ycontrol"))
    if sc:
        phases = [read_columns(directory / f"hold_{phase}.txt", "frequency", *complex_columns("yp", "yn"))
                  for phase in ("amplify", "refresh")]
    operating = read_columns(directory / "fit_op.txt", "index", "idd", "ocm", "o1")
    dm = read_columns(directory / "fit_dm.txt", "frequency",
                      *complex_columns("vod", "vid", "vo1", "inet", "vnet", "ig", "vg"))
    loaded = read_columns(directory / "fit_dm_load.txt", "frequency",
                          *complex_columns("vod", "vid", "vo1"))
    cm = read_columns(directory / "fit_cm.txt", "frequency",
                      *complex_columns("sense", "sensg", "icm"))
    icm = read_columns(directory / "fit_icm.txt", "frequency", *complex_columns("ocm", "vic"))
    slew = read_columns(directory / "fit_slew.txt", "time", "vod", "vid")

    fit = {"sc": sc}
    misfits = {}
    with wave.about(directory / "hold_op.txt"):
        fit.update(output_limits(float(held["isource"][0]), float(held["isink"][0]),
                                 float(held["o1low"][0]), float(held["o1high"][0]),
                                 float(operating["o1"][0])))
    with wave.about(directory / "hold_sc.txt"):
        fit["csc"], fit["ccontrol"] = sc_capacitances(
            sc_sweep.scale, complex_pair(sc_sweep, "ysc"), complex_pair(sc_sweep, "ycontrol"))
    if sc:
        with wave.about(directory / "hold_refresh.txt"):
            amplify, refresh = phases
            if not np.allclose(amplify.scale, refresh.scale):
                raise FitError("the two phases' sweeps have different frequencies")
            sides = [refresh_capacitance(amplify.scale, complex_pair(amplify, side),
                                         complex_pair(refresh, side)) for side in ("yp", "yn")]
            fit["cr"], fit["rphase"] = (float(np.mean(values)) for values in zip(*sides))
    sense_sweep = read_columns(directory / "hold_sense.txt", "frequency",
                               *complex_columns("ysense", "ybranch", "ygates"))
    with wave.about(directory / "hold_sense.txt"):
        sense, misfits["sense"] = fit_sense_network(
            sense_sweep.scale, complex_pair(sense_sweep, "ybranch"),
            complex_pair(sense_sweep, "ysense"), sc, complex_pair(sense_sweep, "ygates"))
        fit.update(sense)
    if not sc:
        held_apart = [read_columns(directory / f"hold_dm{index}.txt", "index",
                                   "isense_dm", "senp", "senn")
                      for index in range(1, len(HELD_SWINGS) + 1)]
        with wave.about(directory / "hold_dm1.txt"):
            fit.update(sense_split(
                [(float(apart["isense_dm"][0]), float(apart["senp"][0]), float(apart["senn"][0]))
                 for apart in held_apart], float(held["isense"][0]), fit["rtotal"]))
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
        network = {name: fit[name] for name in ("sc", "csc") + (SC_SENSE if sc else SENSE)}
        stage, misfits["output"] = fit_output_stage(
            frequency, second, load, second_loaded, EXTRA_LOAD, network)
        fit.update(stage)
        stage, misfits["first"] = fit_first_stage(frequency, first, load, fit)
        fit.update(stage)
        fit["cin"] = capacitance(frequency, complex_pair(dm, "ig"), complex_pair(dm, "vg"))
    with wave.about(directory / "fit_cm.txt"):
        if cm.scale.shape != frequency.shape or not np.allclose(cm.scale, frequency):
            raise FitError("the CM and DM sweeps have different frequencies")
        loop_gain = -complex_pair(cm, "sense") / complex_pair(cm, "sensg")
        bottom = SC_FIT_BOTTOM if sc else 0.0
        stage, misfits["cm"] = fit_cm_loop(frequency, loop_gain, load, fit, bottom)
        fit.update(stage)
    with wave.about(directory / "fit_icm.txt"):
        if icm.scale.shape != frequency.shape or not np.allclose(icm.scale, frequency):
            raise FitError("the input CM and DM sweeps have different frequencies")
        response = complex_pair(icm, "ocm") / complex_pair(icm, "vic")
        top = CM_FIT_TOP * unity_crossing(frequency, loop_gain)
        stage, misfits["tail"] = fit_tail(frequency, response, load, fit, top, bottom)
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
    """The model's instance parameters for the fit's mode and range."""
    rate = "quarter" if quarter else "full"
    if fit["sc"]:
        values = {(f"{name}_sc_{rate}" if name in SC_CM else f"{name}_{rate}"): fit[name]
                  for name in PER_RANGE + REFRESH}
        values.update({name: fit[name] for name in CONTROL + SC_SENSE})
    else:
        values = {f"{name}_{rate}": fit[name] for name in PER_RANGE}
        values.update({name: fit[name] for name in SENSE + ("csc",)})
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def fit_tail_swing(excursion_at, target, top=TAIL_SWING_TOP, rise_only=False):
    """tail_swing whose model step gives the transistors' CM excursion.

    excursion_at(tail_swing) returns the model's (lowest, highest) output CM
    against its level before each step, target the transistors'. The lowest
    and highest are matched together in the least-squares sense, or with
    rise_only the highest alone.
    """
    def misfit(tail_swing):
        low, high = excursion_at(tail_swing)
        return (0.0 if rise_only else (low - target[0]) ** 2) + (high - target[1]) ** 2

    result = minimize_scalar(misfit, bounds=(0, top), method="bounded",
                             options={"xatol": TAIL_SWING_TOLERANCE})
    if not result.success:
        raise FitError(f"tail_swing fit did not converge: {result.message}")
    if result.x > top - 2 * TAIL_SWING_TOLERANCE:
        raise FitError(f"tail_swing runs to its bound {top}: the model's CM excursion "
                       "does not reach the transistors'")
    return float(result.x)


def mode_line(sc):
    """The step deck's mode: the header sets sc when the run is at an sc parameter."""
    return "" if "SIGNOFF_SC" in os.environ else f".param sc={1 if sc else 0}"


def step_transistors(directory, values, sc=False):
    # In SC mode the slices' control nodes need the DC closure for the operating point.
    cells = [f".include {values['NETLIST']}", f".include {ROOT}/spice/ilmota.spice"]
    if sc:
        cells.append(f".include {ROOT}/bench/closure.spice")
    transistor = dict(values, OUTPUT="step_transistor.txt", PRE="", MODE=mode_line(sc),
                      CELLS="\n".join(cells),
                      DUT="xdut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst sc p1 p2 pre ilmota")
    run_ngspice(directory, "step_transistor", fill("step.spice", transistor))
    return directory / "step_transistor.txt"


def step_model(directory, values, fit, quarter):
    sc = fit["sc"]
    osdi = directory / "ilmota.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", str(MODEL / "ilmota.va"), "-o", str(osdi)], check=True,
                       capture_output=True)
    model = dict(values, OUTPUT="step_model.txt", PRE=f"pre_osdi {osdi}", MODE=mode_line(sc),
                 CELLS=".model ilmota_va ilmota",
                 DUT="ndut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst sc p1 p2 pre ilmota_va "
                     + instance_parameters(fit, quarter))
    run_ngspice(directory, "step_model", fill("step.spice", model))
    return directory / "step_model.txt"


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        values = {"HEADER": os.environ["SIGNOFF_HEADER"],
                  "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": str(ROOT)}
        quarter = float(os.environ["SIGNOFF_QUARTER"]) > 0.5
        sc = float(os.environ.get("SIGNOFF_SC", "0")) > 0.5
    except (KeyError, ValueError) as error:
        print(f"model.fit: environment: {error}", file=sys.stderr)
        return 2
    (directory / ".spiceinit").write_text(SPICEINIT)

    try:
        fit, misfits = fit_transistors(directory, values, quarter, sc)
        transistor_steps = step_transistors(directory, values, sc)
        period = REFRESH_PERIOD if sc else None
        excursion = cm_excursion(transistor_steps, period)

        # The model's DM tail rise is matched to the transistors' CM excursion,
        # then the model steps once more with the fitted value. In SC mode the
        # output CM can still come down from the preset during the steps, which
        # the tail's rise cannot follow, so the rise alone is matched there.
        (directory / "ilmota.osdi").unlink(missing_ok=True)
        fit["tail_swing"] = fit_tail_swing(
            lambda tail_swing: cm_excursion(
                step_model(directory, values, dict(fit, tail_swing=tail_swing), quarter), period),
            excursion, rise_only=sc)
        model_steps = step_model(directory, values, fit, quarter)
        model_excursion = cm_excursion(model_steps, period)

        transistor = settle_times(transistor_steps)
        model = settle_times(model_steps)
        error = settle_error(model, transistor)
    except (MeasureError, RuntimeError, subprocess.CalledProcessError) as failure:
        print(f"model.fit: {failure}", file=sys.stderr)
        return 1

    # the fitted instance line, from which the model's defaults are taken
    (directory / "parameters.txt").write_text(instance_parameters(fit, quarter) + "\n")

    # the sense network's figures of the run's mode
    network = {"csense_ff": fit["csense"] * 1e15, "csense_node_ff": fit["csense_node"] * 1e15,
               "cgate_ff": fit["cgate"] * 1e15, "misfit_sense": misfits["sense"]}
    if sc:
        network |= {"rpull_kohm": fit["rpull"] / 1e3, "ccontrol_ff": fit["ccontrol"] * 1e15,
                    "cr_ff": fit["cr"] * 1e15, "rphase_kohm": fit["rphase"] / 1e3}
    else:
        network |= {"rsense_kohm": fit["rsense"] / 1e3, "rswitch_kohm": fit["rswitch"] / 1e3}

    wave.print_figures(network | {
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
        "csc_ff": fit["csc"] * 1e15,
        "cm_gm_us": fit["cm_gm"] * 1e6,
        "cm_pole_mhz": fit["cm_pole"] / 1e6,
        "cm_g1_ns": fit["cm_g1"] * 1e9,
        "tail_g_us": fit["tail_g"] * 1e6,
        "tail_c_ff": fit["tail_c"] * 1e15,
        "tail_follow_us": fit["tail_follow"] * 1e6,
        "cin_ff": fit["cin"] * 1e15,
        "idd_ma": fit["idd"] * 1e3,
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
