"""Fit the Verilog-A model to the transistors at one corner and rate, then
compare their settling in the gain-of-two network (command bench "model")."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meas import step, wave
from meas.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

PLACEHOLDER = re.compile(r"@[A-Z]+@")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# the broken-loop gain is fitted up to this fraction above its unity crossing
FIT_TOP = 1.5
# the gate admittance is read at this frequency, well below any pole of the input
CIN_FREQUENCY = 1e6
# slew is read while vod crosses this band, inside the 0.8 V of the step
SLEW_BAND = (0.1, 0.5)
# the slew drive steps at SLEW_START, back after a window and holds for two (four times longer at quarter-rate)
SLEW_START = 2e-9
SLEW_WINDOW = 12e-9


class FitError(MeasureError):
    """A response that the model cannot be fitted to."""


# ---- fits ----------------------------------------------------------------------

def two_pole(frequency, a0, p1, p2):
    s = 1j * frequency
    return a0 / ((1 + s / p1) * (1 + s / p2))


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


def fit_two_pole(frequency, gain):
    """DC gain, first and second pole (Hz) of a broken-loop gain.

    Log magnitude and phase are fitted together from the lowest frequency to
    FIT_TOP times the unity crossing, where the second pole sets the phase
    that the closed loop sees.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 10 or frequency.shape != gain.shape:
        raise FitError("too few or mismatched points for the two-pole fit")
    if not (np.all(np.isfinite(gain)) and np.all(np.abs(gain) > 0)):
        raise FitError("the gain is zero or not finite at some frequency")
    if gain[0].real <= 0 or abs(np.angle(gain[0])) > np.radians(20):
        raise FitError(
            f"the gain at {frequency[0]:.4g} Hz has phase {np.degrees(np.angle(gain[0])):.0f} deg, "
            "not that of a non-inverting amplifier")

    ugf = unity_crossing(frequency, gain)
    band = frequency <= FIT_TOP * ugf
    f, g = frequency[band], gain[band]
    phase = np.unwrap(np.angle(g))
    a0_start = abs(g[0])
    p1_start = ugf / a0_start
    p2_start = 3 * ugf

    def residual(x):
        a0, p1, p2 = np.exp(x)
        model = two_pole(f, a0, p1, p2)
        return np.concatenate([np.log(np.abs(model) / np.abs(g)),
                               np.unwrap(np.angle(model)) - phase])

    result = least_squares(residual, np.log([a0_start, p1_start, p2_start]), method="lm")
    if not result.success:
        raise FitError(f"two-pole fit did not converge: {result.message}")
    a0, p1, p2 = np.exp(result.x)
    if p2 < p1:
        p1, p2 = p2, p1
    misfit = np.sqrt(np.mean(result.fun ** 2))
    if misfit > 0.2:
        raise FitError(f"two-pole fit leaves an rms misfit of {misfit:.2f} (log units)")
    return float(a0), float(p1), float(p2)


def fit_one_pole(frequency, loop_gain):
    """DC gain and pole (Hz) of a loop gain, matched at DC and at its unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 10 or frequency.shape != loop_gain.shape:
        raise FitError("too few or mismatched points for the one-pole fit")
    if not (np.all(np.isfinite(loop_gain)) and np.all(np.abs(loop_gain) > 0)):
        raise FitError("the loop gain is zero or not finite at some frequency")
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0])) > np.radians(20):
        raise FitError(
            f"the loop gain at {frequency[0]:.4g} Hz has phase "
            f"{np.degrees(np.angle(loop_gain[0])):.0f} deg: positive feedback")
    a0 = abs(loop_gain[0])
    if a0 <= 1:
        raise FitError(f"the loop gain {a0:.3g} at {frequency[0]:.4g} Hz is below one")
    crossing = unity_crossing(frequency, loop_gain)
    return float(a0), float(crossing / np.sqrt(a0 ** 2 - 1))


def input_capacitance(frequency, current, voltage, at=CIN_FREQUENCY):
    """Capacitance (F) of a gate from its current and voltage, at one frequency."""
    admittance = np.asarray(current, dtype=complex) / np.asarray(voltage, dtype=complex)
    if not np.all(np.isfinite(admittance)):
        raise FitError("the gate admittance is not finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:.4g} Hz lies outside the sweep")
    susceptance = np.interp(np.log(at), np.log(frequency), admittance.imag)
    if susceptance <= 0:
        raise FitError(f"the gate is not capacitive at {at:.4g} Hz")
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


# ---- step comparison -------------------------------------------------------------

def settle_times(path):
    """Settling time (s) of the rising and of the falling 0.8 V step in path."""
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "rst")
    with wave.about(path):
        time = data.scale
        vod, vsd = step.differential(data)
        releases = [edge for edge in step.logic_edges(time, data["rst"]) if not edge.rising]
        if not releases:
            raise MeasureError("missing event: no reset release")
        reference = float(np.interp(releases[0].time, time, vsd))
        steps = [edge for edge in step.level_steps(time, vsd)
                 if edge.time > releases[0].time and abs(edge.delta) >= step.LARGE_STEP]
        rising = [edge for edge in steps if edge.rising]
        falling = [edge for edge in steps if not edge.rising]
        if len(rising) != 1 or len(falling) != 1:
            raise MeasureError(
                f"expected one large step each way, found {len(rising)} up and {len(falling)} down")
        times = {}
        for edge, end in zip(steps, [steps[1].start if len(steps) > 1 else time[-1], time[-1]]):
            settle, _ = step.large_step(time, vod, edge, end, reference)
            times["rise" if edge.rising else "fall"] = settle
        return times["rise"], times["fall"]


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


def fit_transistors(directory, values, quarter):
    window = SLEW_WINDOW * (4 if quarter else 1)
    slew_times = {"SLEW_START": f"{SLEW_START:.4g}", "SLEW_WINDOW": f"{window:.4g}",
                  "SLEW_STOP": f"{SLEW_START + 3 * window:.4g}", "SLEW_STEP": f"{window / 200:.4g}"}
    run_ngspice(directory, "fit", fill("fit.spice", values | slew_times))

    operating = read_columns(directory / "fit_op.txt", "index", "idd", "ocm")
    dm = read_columns(directory / "fit_dm.txt", "frequency",
                      *(f"{part}_{name}" for name in ("vod", "vid", "ig", "vg") for part in ("re", "im")))
    cm = read_columns(directory / "fit_cm.txt", "frequency",
                      "re_sense", "im_sense", "re_sensg", "im_sensg")
    slew = read_columns(directory / "fit_slew.txt", "time", "vod", "vid")

    frequency = dm.scale
    with wave.about(directory / "fit_dm.txt"):
        a0, p1, p2 = fit_two_pole(frequency, complex_pair(dm, "vod") / complex_pair(dm, "vid"))
        cin = input_capacitance(frequency, complex_pair(dm, "ig"), complex_pair(dm, "vg"))
    with wave.about(directory / "fit_cm.txt"):
        cm_gain, cm_pole = fit_one_pole(cm.scale, -complex_pair(cm, "sense") / complex_pair(cm, "sensg"))
    with wave.about(directory / "fit_slew.txt"):
        slew_value = slew_rate(slew.scale, slew["vod"])
    idd = float(operating["idd"][0])
    if not 0 < idd < 0.1:
        raise FitError(f"supply current {idd:.4g} A is out of range")
    return {"a0": a0, "p1": p1, "p2": p2, "cin": cin, "cm_gain": cm_gain,
            "cm_pole": cm_pole, "slew": slew_value, "idd": idd}


def instance_parameters(fit, quarter):
    rate = "quarter" if quarter else "full"
    values = {
        f"gain_db_{rate}": 20 * np.log10(fit["a0"]),
        f"p1_{rate}": fit["p1"],
        f"p2_{rate}": fit["p2"],
        f"slew_{rate}": fit["slew"],
        f"cm_gain_db_{rate}": 20 * np.log10(fit["cm_gain"]),
        f"cm_pole_{rate}": fit["cm_pole"],
        f"idd_{rate}": fit["idd"],
        f"cin_{rate}": fit["cin"],
    }
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def compare_steps(directory, values, fit, quarter):
    transistor = dict(values, OUTPUT="step_transistor.txt", PRE="",
                      CELLS=f".include {values['NETLIST']}\n.include {ROOT}/spice/ilmota.spice",
                      DUT="xdut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst 0 0 0 0 ilmota")
    run_ngspice(directory, "step_transistor", fill("step.spice", transistor))

    osdi = directory / "ilmota.osdi"
    subprocess.run(["openvaf", str(MODEL / "ilmota.va"), "-o", str(osdi)], check=True,
                   stdout=subprocess.DEVNULL)
    model = dict(values, OUTPUT="step_model.txt", PRE=f"pre_osdi {osdi}",
                 CELLS=".model ilmota_va ilmota",
                 DUT="ndut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst 0 0 0 0 ilmota_va "
                     + instance_parameters(fit, quarter))
    run_ngspice(directory, "step_model", fill("step.spice", model))

    return (settle_times(directory / "step_transistor.txt"),
            settle_times(directory / "step_model.txt"))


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
        fit = fit_transistors(directory, values, quarter)
        transistor, model = compare_steps(directory, values, fit, quarter)
        error = settle_error(model, transistor)
    except (MeasureError, RuntimeError, subprocess.CalledProcessError) as failure:
        print(f"model.fit: {failure}", file=sys.stderr)
        return 1

    wave.print_figures({
        "a0_db": 20 * np.log10(fit["a0"]),
        "p1_khz": fit["p1"] / 1e3,
        "p2_mhz": fit["p2"] / 1e6,
        "gbw_mhz": fit["a0"] * fit["p1"] / 1e6,
        "slew_v_per_us": fit["slew"] / 1e6,
        "cm_gain_db": 20 * np.log10(fit["cm_gain"]),
        "cm_pole_khz": fit["cm_pole"] / 1e3,
        "cin_ff": fit["cin"] * 1e15,
        "idd_ma": fit["idd"] * 1e3,
        "settle_rise_ns": transistor[0] * 1e9,
        "settle_fall_ns": transistor[1] * 1e9,
        "model_settle_rise_ns": model[0] * 1e9,
        "model_settle_fall_ns": model[1] * 1e9,
        "err_pct": error,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
