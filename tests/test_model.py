import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import synthetic
from meas import wave
from meas.wave import MeasureError
from model import fit, small_signal
from model.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
FREQUENCY = np.logspace(1, 9.5, 171)
S = 2j * np.pi * FREQUENCY

# a quarter-rate stage near the tt fit, and the network's load of about 1.9 pF per output
STAGE = {"gm1": 165e-6, "fold_pole": 260e6, "g1": 0.18e-6, "c1": 0.28e-12,
         "cc": 1.07e-12, "rz": 1.7e3, "gm2": 1.44e-3, "gate_pole": 2e9,
         "g2": 79e-6, "c2": 0.4e-12, "rsense": 60e3, "csense": 1.04e-12, "rswitch": 3e3,
         "csense_node": 30e-15, "cgate": 89e-15, "csc": 180e-15,
         "cm_gm": 37e-6, "cm_pole": 50e6, "cm_g1": 0.14e-6,
         "tail_g": 7.8e-6, "tail_c": 0.44e-12, "tail_follow": 46e-6}
LOAD = 1e-6 + S * 1.87e-12
SENSE = {name: STAGE[name] for name in fit.SENSE}


def picked(values, names):
    return {name: values[name] for name in names}


NETWORK = dict(SENSE, csc=STAGE["csc"])

# SC mode: the sense resistors cut, the sense node pulled to vss, the control node's own
# load, and a loop through the sense capacitors' divider (about 0.86) with a correction
# about four times stronger
SC_STAGE = dict(STAGE, sc=True, ccontrol=60e-15, cm_gm=150e-6, cm_pole=80e6, rpull=5e3,
                cgate=50e-15)
SC_NETWORK = dict(picked(SC_STAGE, fit.SC_SENSE), sc=True, csc=STAGE["csc"])


def second_stage_sweeps(stage=STAGE, extra=fit.EXTRA_LOAD):
    return (small_signal.second_stage(S, stage, LOAD),
            small_signal.second_stage(S, stage, LOAD + S * extra))


# ---- small-signal equations -----------------------------------------------

def test_second_stage_limits():
    # DC: -gm2 over the output's conductance, the sense resistor included
    dc = small_signal.second_stage(S[:1], STAGE, LOAD[:1])[0]
    sense = 1 / (STAGE["rsense"] + STAGE["rswitch"])
    assert dc.real == pytest.approx(-STAGE["gm2"] / (STAGE["g2"] + sense + 1e-6), rel=1e-3)


def test_open_loop_below_the_output_pole_is_miller():
    # at 100 kHz: gm1 A2 / (g1 + s (c1 + cc (1 + A2))), A2 the second stage's DC gain
    at = np.argmin(np.abs(FREQUENCY - 1e5))
    s = S[at]
    gain = small_signal.open_loop(s, STAGE, LOAD[at])
    a2 = STAGE["gm2"] / (STAGE["g2"] + 1 / (STAGE["rsense"] + STAGE["rswitch"]) + 1e-6)
    miller = STAGE["gm1"] * a2 / (STAGE["g1"] + s * (STAGE["c1"] + STAGE["cc"] * (1 + a2)))
    assert abs(gain) == pytest.approx(abs(miller), rel=0.02)
    assert np.degrees(np.angle(gain)) == pytest.approx(np.degrees(np.angle(miller)), abs=1)


def test_cm_loop_gain_at_dc():
    # the correction into o1, through the o1 CM conductance and the output stage's gain
    dc = small_signal.cm_loop_gain(S[:1], STAGE, LOAD[:1])[0]
    stage_gain = STAGE["gm2"] / (STAGE["g2"] + 1e-6)
    assert dc.real == pytest.approx(STAGE["cm_gm"] / STAGE["cm_g1"] * stage_gain, rel=0.01)


def test_input_cm_at_dc_is_tail_current_over_correction():
    # The loop holds the output CM, so the tail's current is met by the correction alone.
    dc = small_signal.input_cm(S[:1], STAGE, LOAD[:1])[0]
    tail = STAGE["tail_g"] * STAGE["tail_follow"] / (STAGE["tail_g"] + STAGE["tail_follow"])
    assert dc.real == pytest.approx(tail / 2 / STAGE["cm_gm"], rel=0.02)


# ---- output stage -----------------------------------------------------------

@pytest.mark.parametrize("scale", [1.0, 4.0])
def test_output_stage_comes_back(scale):
    stage = dict(STAGE, gm2=STAGE["gm2"] * scale, g2=STAGE["g2"] * scale, c2=STAGE["c2"] * 1.5,
                 gate_pole=350e6)
    plain, loaded = second_stage_sweeps(stage)
    values, misfit = fit.fit_output_stage(FREQUENCY, plain, LOAD, loaded, fit.EXTRA_LOAD, NETWORK)
    names = ("gm2", "gate_pole", "g2", "c2", "cc", "rz")
    assert values == pytest.approx(picked(stage, names), rel=0.01)
    assert misfit < 1e-3


def test_output_stage_comes_back_in_sc_mode():
    # with the CT network cut, only the SC sense capacitors come out of c2
    stage = dict(SC_STAGE, c2=STAGE["c2"] * 1.5)
    plain, loaded = second_stage_sweeps(stage)
    values, misfit = fit.fit_output_stage(FREQUENCY, plain, LOAD, loaded, fit.EXTRA_LOAD,
                                          SC_NETWORK)
    names = ("gm2", "gate_pole", "g2", "c2", "cc", "rz")
    assert values == pytest.approx(picked(stage, names), rel=0.01)
    assert misfit < 1e-3


def test_output_stage_needs_the_extra_load():
    # one load leaves the scale free: the same sweep twice cannot fit a known added load
    plain, _ = second_stage_sweeps()
    with pytest.raises(FitError, match="too little to set the stage's scale"):
        fit.fit_output_stage(FREQUENCY, plain, LOAD, plain, fit.EXTRA_LOAD, NETWORK)


def test_output_stage_non_inverting_fails():
    plain, loaded = second_stage_sweeps()
    with pytest.raises(FitError, match="not an inverting gain"):
        fit.fit_output_stage(FREQUENCY, -plain, LOAD, -loaded, fit.EXTRA_LOAD, NETWORK)


def test_output_stage_below_sense_share_fails():
    # a sense resistor of a tenth of the real one would leave g2 negative
    plain, loaded = second_stage_sweeps()
    sense = dict(NETWORK, rsense=STAGE["rsense"] / 10)
    with pytest.raises(FitError, match="below the sense network's share"):
        fit.fit_output_stage(FREQUENCY, plain, LOAD, loaded, fit.EXTRA_LOAD, sense)


def test_output_stage_garbled_fails():
    plain, loaded = second_stage_sweeps()
    broken = plain.copy()
    broken[40] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit.fit_output_stage(FREQUENCY, broken, LOAD, loaded, fit.EXTRA_LOAD, NETWORK)
    with pytest.raises(FitError, match="mismatched"):
        fit.fit_output_stage(FREQUENCY, plain[1:], LOAD, loaded, fit.EXTRA_LOAD, NETWORK)


# ---- first stage --------------------------------------------------------------

@pytest.mark.parametrize("gm1, fold_pole", [(165e-6, 260e6), (650e-6, 370e6)])
def test_first_stage_comes_back(gm1, fold_pole):
    stage = dict(STAGE, gm1=gm1, fold_pole=fold_pole)
    gain = small_signal.first_stage(S, stage, LOAD)
    values, misfit = fit.fit_first_stage(FREQUENCY, gain, LOAD, STAGE)
    assert values == pytest.approx(picked(stage, ("gm1", "fold_pole", "g1", "c1")), rel=0.01)
    assert misfit < 1e-3


def test_first_stage_wrong_sign_fails():
    gain = small_signal.first_stage(S, STAGE, LOAD)
    with pytest.raises(FitError, match="not that of an inverting stage"):
        fit.fit_first_stage(FREQUENCY, -gain, LOAD, STAGE)


def test_first_stage_misfit_fails():
    # a resonance at 30 MHz that no stage of the model has
    gain = small_signal.first_stage(S, STAGE, LOAD) / (1 + S / 30e6 / 20 / (2 * np.pi)
                                                       + (S / (2 * np.pi * 30e6)) ** 2)
    with pytest.raises(FitError, match="misfit"):
        fit.fit_first_stage(FREQUENCY, gain, LOAD, STAGE)


# ---- CM loop and the pair's tail ----------------------------------------------

@pytest.mark.parametrize("cm_gm, cm_pole", [(37e-6, 50e6), (150e-6, 120e6)])
def test_cm_loop_comes_back(cm_gm, cm_pole):
    stage = dict(STAGE, cm_gm=cm_gm, cm_pole=cm_pole)
    loop_gain = small_signal.cm_loop_gain(S, stage, LOAD)
    values, misfit = fit.fit_cm_loop(FREQUENCY, loop_gain, LOAD, STAGE)
    assert values == pytest.approx(picked(stage, ("cm_gm", "cm_pole", "cm_g1")), rel=0.01)
    assert misfit < 1e-3


@pytest.mark.parametrize("cm_gm, cm_pole", [(150e-6, 80e6), (40e-6, 40e6)])
def test_cm_loop_comes_back_in_sc_mode(cm_gm, cm_pole):
    stage = dict(SC_STAGE, cm_gm=cm_gm, cm_pole=cm_pole)
    loop_gain = small_signal.cm_loop_gain(S, stage, LOAD)
    values, misfit = fit.fit_cm_loop(FREQUENCY, loop_gain, LOAD, SC_STAGE)
    assert values == pytest.approx(picked(stage, ("cm_gm", "cm_pole", "cm_g1")), rel=0.01)
    assert misfit < 1e-3


def test_sc_cm_loop_at_dc_is_divided():
    # the sense capacitors against the control node's own load divide the output CM
    dc = small_signal.cm_loop_gain(S[:1], SC_STAGE, LOAD[:1])[0]
    divider = 2 * SC_STAGE["csc"] / (2 * SC_STAGE["csc"] + SC_STAGE["ccontrol"])
    stage_gain = STAGE["gm2"] / (STAGE["g2"] + 1e-6)
    assert dc.real == pytest.approx(
        divider * SC_STAGE["cm_gm"] / SC_STAGE["cm_g1"] * stage_gain, rel=0.01)


def test_cm_loop_positive_feedback_fails():
    loop_gain = small_signal.cm_loop_gain(S, STAGE, LOAD)
    with pytest.raises(FitError, match="positive feedback"):
        fit.fit_cm_loop(FREQUENCY, -loop_gain, LOAD, STAGE)


def test_cm_loop_below_one_fails():
    loop_gain = small_signal.cm_loop_gain(S, STAGE, LOAD) * 1e-6
    with pytest.raises(FitError, match="below one"):
        fit.fit_cm_loop(FREQUENCY, loop_gain, LOAD, STAGE)


@pytest.mark.parametrize("tail_g, tail_c", [(7.8e-6, 0.44e-12), (29e-6, 1.6e-12)])
def test_tail_comes_back(tail_g, tail_c):
    stage = dict(STAGE, tail_g=tail_g, tail_c=tail_c)
    response = small_signal.input_cm(S, stage, LOAD)
    top = fit.CM_FIT_TOP * fit.unity_crossing(FREQUENCY, small_signal.cm_loop_gain(S, STAGE, LOAD))
    values, misfit = fit.fit_tail(FREQUENCY, response, LOAD, STAGE, top)
    assert values == pytest.approx(picked(stage, ("tail_g", "tail_c", "tail_follow")), rel=0.01)
    assert misfit < 1e-3


def test_tail_against_input_cm_fails():
    response = small_signal.input_cm(S, STAGE, LOAD)
    with pytest.raises(FitError, match="moves against the input CM"):
        fit.fit_tail(FREQUENCY, -response, LOAD, STAGE, 15e6)


def excursion_line(tail_swing):
    # a model whose CM dip shrinks and peak grows with tail_swing, as the bench's does
    return -7.3e-3 + 4.5e-3 * tail_swing, 1.7e-3 + 7.3e-3 * tail_swing


@pytest.mark.parametrize("tail_swing", [0.07, 0.35, 1.6])
def test_tail_swing_comes_back(tail_swing):
    target = excursion_line(tail_swing)
    assert fit.fit_tail_swing(excursion_line, target) == pytest.approx(tail_swing, abs=0.02)


def test_tail_swing_at_zero():
    # a dip deeper than the model's without any tail rise: no DM tail rise at all
    assert fit.fit_tail_swing(excursion_line, (-9e-3, 0.5e-3)) < 0.03


def test_tail_swing_out_of_range_fails():
    with pytest.raises(FitError, match="runs to its bound"):
        fit.fit_tail_swing(excursion_line, excursion_line(5.0))


# ---- output-stage limits, sense network, gates ----------------------------

@pytest.mark.parametrize("exponent", [1.3, 2.0, 3.0])
def test_sink_exponent(exponent):
    i2, gm2, o1_high = 110e-6, 1.44e-3, 0.9
    i2_sink = i2 * (1 + gm2 * o1_high / (exponent * i2)) ** exponent
    assert fit.sink_exponent(i2, i2_sink, gm2, o1_high) == pytest.approx(exponent, rel=1e-6)


def test_sink_exponent_beyond_exponential_fails():
    i2, gm2, o1_high = 110e-6, 1.44e-3, 0.9
    with pytest.raises(FitError, match="no power law"):
        fit.sink_exponent(i2, i2 * np.exp(gm2 * o1_high / i2) * 2, gm2, o1_high)


def test_output_limits():
    limits = fit.output_limits(110e-6, 3.7e-3, 0.02, 1.7, 0.78)
    assert limits == pytest.approx({"i2": 110e-6, "i2_sink": 3.7e-3,
                                    "o1_low": -0.76, "o1_high": 0.92})
    with pytest.raises(FitError, match="class-A"):
        fit.output_limits(3.7e-3, 110e-6, 0.02, 1.7, 0.78)
    with pytest.raises(FitError, match="class-A"):
        fit.output_limits(-110e-6, 3.7e-3, 0.02, 1.7, 0.78)
    with pytest.raises(FitError, match="do not enclose"):
        fit.output_limits(110e-6, 3.7e-3, 0.02, 0.7, 0.78)


def test_sense_resistance():
    # two 60 kOhm branches, and a susceptance that does not count
    assert fit.sense_resistance(2 / 60e3 + 1e-6j) == pytest.approx(60e3)
    with pytest.raises(FitError, match="conductance"):
        fit.sense_resistance(-3e-6 + 0j)


def sense_sweeps(sense=SENSE):
    branch = small_signal.sense_branch(S, sense)
    return branch, small_signal.sense_node(S, sense, branch)


@pytest.mark.parametrize("csense, csense_node", [(1.04e-12, 30e-15), (0.5e-12, 1e-12)])
def test_sense_network_comes_back(csense, csense_node):
    sense = dict(SENSE, csense=csense, csense_node=csense_node)
    values, misfit = fit.fit_sense_network(FREQUENCY, *sense_sweeps(sense), False)
    assert values == pytest.approx({"csense": csense, "csense_node": csense_node,
                                    "rtotal": sense["rsense"] + sense["rswitch"]}, rel=1e-3)
    assert misfit < 1e-3


def test_sense_network_comes_back_in_sc_mode():
    # the resistors cut, the node pulled to vss, the error amplifiers' gates on the node
    values, misfit = fit.fit_sense_network(FREQUENCY, *sense_sweeps(SC_STAGE), True,
                                           S * SC_STAGE["cgate"])
    names = ("csense", "csense_node", "rpull", "cgate")
    assert values == pytest.approx(picked(SC_STAGE, names), rel=1e-3)
    assert misfit < 1e-3


def test_sense_network_bypass_behind_the_switch_fails():
    # a bypass capacitor that reaches the node through 30 kOhm is not the drawn network
    sense = dict(SENSE, rswitch=30e3)
    branch = 1 / (sense["rswitch"] + 1 / (1 / sense["rsense"] + S * sense["csense"]))
    admittance = small_signal.sense_node(S, sense, branch)
    with pytest.raises(FitError, match="sense branch"):
        fit.fit_sense_network(FREQUENCY, branch, admittance, False)


def held_apart(rsense, rswitch_p, rswitch_n, swings=fit.HELD_SWINGS, level=0.9):
    """Sense node current and the levels between switches and resistors, outputs held apart."""
    runs = []
    for swing in swings:
        high = level + swing * rsense / (rsense + rswitch_p)
        low = level - swing * rsense / (rsense + rswitch_n)
        runs.append(((high - level + low - level) / rsense, high, low))
    return runs


def test_sense_split_comes_back():
    # the high output's switch passes less, so the held sense node gives current
    rsense, rswitch_p, rswitch_n = 64e3, 1.2e3, 0.8e3
    runs = held_apart(rsense, rswitch_p, rswitch_n)
    split = fit.sense_split([(current + 1e-11, high, low) for current, high, low in runs],
                            1e-11, rsense + 1e3)
    assert split == pytest.approx({"rsense": rsense, "rswitch": 1e3}, rel=1e-6)


def test_sense_split_below_resolution_uses_the_drops():
    # leakage-sized currents, far below what one branch carries; each switch drops 4 mV
    # of the 200 mV across its branch
    split = fit.sense_split([(-1e-11, 1.096, 0.704), (-4e-11, 1.292, 0.508)], 0.0, 60e3)
    assert split == pytest.approx({"rsense": 58.8e3, "rswitch": 1.2e3}, rel=1e-2)


def test_sense_split_with_nonlinear_resistors_fails():
    # the two swings give resistors 10 % apart
    runs = held_apart(64e3, 1.2e3, 0.8e3)
    current, high, low = runs[1]
    runs[1] = (current / 1.1, high, low)
    with pytest.raises(FitError, match="sense resistors come out"):
        fit.sense_split(runs, 0.0, 65e3)


def test_sc_capacitances():
    # 180 fF per side and 60 fF of the control nodes' own
    omega = 2j * np.pi * FREQUENCY
    held, drive = omega * 180e-15, omega * (2 * 180e-15 + 60e-15)
    assert fit.sc_capacitances(FREQUENCY, held, drive) == pytest.approx((180e-15, 60e-15))
    with pytest.raises(FitError, match="less than their sense capacitors"):
        fit.sc_capacitances(FREQUENCY, held, omega * 300e-15)


def test_refresh_capacitance():
    # 140 fF per side behind 3 kOhm of switches, beside the 180 fF sense capacitor
    amplify = S * 180e-15
    refresh = amplify + 1 / (3e3 + 1 / (S * 140e-15))
    assert fit.refresh_capacitance(FREQUENCY, amplify, refresh) == pytest.approx(
        (140e-15, 3e3), rel=0.01)
    with pytest.raises(FitError, match="not capacitive"):
        fit.refresh_capacitance(FREQUENCY, refresh, amplify)


def test_capacitance():
    # 0.6 pF behind 1 kOhm: the series resistor barely shows at 1 MHz
    voltage = np.full(FREQUENCY.shape, 0.5, dtype=complex)
    current = voltage / (1e3 + 1 / (2j * np.pi * FREQUENCY * 0.6e-12))
    assert fit.capacitance(FREQUENCY, current, voltage) == pytest.approx(0.6e-12, rel=1e-3)
    with pytest.raises(FitError, match="not capacitive"):
        fit.capacitance(FREQUENCY, -current, voltage)
    with pytest.raises(FitError, match="outside the sweep"):
        fit.capacitance(FREQUENCY[:50], current[:50], voltage[:50])


# ---- slew ------------------------------------------------------------------

def slewing(rise, fall, clip=1.2):
    time = np.arange(0, 60 * NS, 0.05 * NS)
    vod = np.zeros(time.shape)
    for index in range(1, time.size):
        dt = time[index] - time[index - 1]
        rate = rise if time[index] < 20 * NS else -fall
        vod[index] = np.clip(vod[index - 1] + rate * dt, -clip, clip)
    return time, vod


@pytest.mark.parametrize("rise, fall", [(100e6, 60e6), (60e6, 100e6)])
def test_slew_rate(rise, fall):
    time, vod = slewing(rise, fall)
    assert fit.slew_rate(time, vod) == pytest.approx((rise + fall) / 2, rel=1e-3)


def test_slew_without_fall_fails():
    time, vod = slewing(100e6, 0)
    with pytest.raises(FitError, match="never falls"):
        fit.slew_rate(time, vod)


# ---- step comparison ------------------------------------------------------

def step_file(path, tau_rise, tau_fall, falling=True, bumps=((0.0, 0.0), (0.0, 0.0))):
    """Steps at 40 and 220 ns; bumps give the output CM's (dip, peak) after each step."""
    time = np.arange(0, 400 * NS, 0.1 * NS)
    edges = [(40, 0.4)] + ([(220, 0.0)] if falling else [])
    vsd = synthetic.ramp(time, [(at * NS, value) for at, value in edges], 0.0)
    rst = synthetic.ramp(time, [(30 * NS, 0.0)], 1.8)
    moves = [(40 * NS, 0.8, lambda elapsed: synthetic.first_order(elapsed, tau_rise))]
    if falling:
        moves.append((220 * NS, 0.0, lambda elapsed: synthetic.first_order(elapsed, tau_fall)))
    vod = synthetic.respond(time, 0.0, moves)
    ocm = np.full(time.shape, 0.9)
    for (at, _), (dip, peak) in zip(edges, bumps):
        ocm += dip * np.exp(-((time - (at + 5) * NS) / (2 * NS)) ** 2)
        ocm += peak * np.exp(-((time - (at + 15) * NS) / (2 * NS)) ** 2)
    wave.write(path, {"time": time, "outp": ocm + vod / 2, "outn": ocm - vod / 2,
                      "srcp": 0.9 + vsd / 2, "srcn": 0.9 - vsd / 2, "rst": rst})


def test_settle_times(tmp_path):
    step_file(tmp_path / "step.txt", 6 * NS, 9 * NS)
    rise, fall = fit.settle_times(tmp_path / "step.txt")
    assert rise / NS == pytest.approx(6 * np.log(1000), abs=0.05)
    assert fall / NS == pytest.approx(9 * np.log(1000), abs=0.05)


def test_settle_without_fall_fails(tmp_path):
    step_file(tmp_path / "step.txt", 6 * NS, 9 * NS, falling=False)
    with pytest.raises(MeasureError, match="one large step each way"):
        fit.settle_times(tmp_path / "step.txt")


def test_settle_garbled_fails(tmp_path):
    step_file(tmp_path / "step.txt", 6 * NS, 9 * NS)
    lines = (tmp_path / "step.txt").read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "step.txt").write_text("".join(lines))
    with pytest.raises(wave.FormatError):
        fit.settle_times(tmp_path / "step.txt")
    with pytest.raises(wave.FormatError, match="no such file"):
        fit.settle_times(tmp_path / "missing.txt")


@pytest.mark.parametrize("bumps", [
    ((-0.006, 0.002), (-0.003, 0.007)),
    ((-0.003, 0.007), (-0.006, 0.002)),
])
def test_cm_excursion_takes_lowest_and_highest(tmp_path, bumps):
    step_file(tmp_path / "step.txt", 6 * NS, 9 * NS, bumps=bumps)
    low, high = fit.cm_excursion(tmp_path / "step.txt")
    assert low == pytest.approx(-0.006, abs=2e-4)
    assert high == pytest.approx(0.007, abs=2e-4)


def test_cm_excursion_without_fall_fails(tmp_path):
    step_file(tmp_path / "step.txt", 6 * NS, 9 * NS, falling=False)
    with pytest.raises(MeasureError, match="one large step each way"):
        fit.cm_excursion(tmp_path / "step.txt")


@pytest.mark.parametrize("model, transistor", [
    ((40e-9, 50e-9), (44e-9, 45e-9)),
    ((50e-9, 40e-9), (45e-9, 44e-9)),
])
def test_settle_error_takes_worst_direction(model, transistor):
    # 4 ns on 44 ns (9.1 %) one way, 5 ns on 45 ns (11.1 %) the other
    assert fit.settle_error(model, transistor) == pytest.approx(100 * 5 / 45)


def test_settle_error_zero_reference_fails():
    with pytest.raises(MeasureError, match="zero"):
        fit.settle_error((40e-9, 40e-9), (0.0, 40e-9))


# ---- bench plumbing ---------------------------------------------------------

def test_unfilled_template_fails():
    with pytest.raises(RuntimeError, match="is not filled in"):
        fit.fill("step.spice", {"HEADER": "header.spice"})
    with pytest.raises(RuntimeError, match="@EXTRA_LOAD@ is not filled in"):
        fit.fill("fit.spice", {"HEADER": "h", "NETLIST": "n", "ROOT": "r", "SC": "0", "CLOSURE": "", "SLEW_START": "1",
                               "SLEW_WINDOW": "1", "SLEW_STOP": "1", "SLEW_STEP": "1"})


def test_missing_environment_fails():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.fit"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "environment" in result.stderr


def test_failed_simulation_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 nomodel_here\n.tran 1n 10n\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice broken"):
        fit.run_ngspice(tmp_path, "broken", deck)


def test_missing_fit_output_fails(tmp_path, monkeypatch):
    # ngspice "ran" but wrote nothing
    monkeypatch.setattr(fit, "run_ngspice", lambda *args: None)
    with pytest.raises(wave.FormatError, match="no such file"):
        fit.fit_transistors(tmp_path, {"HEADER": "h", "NETLIST": "n", "ROOT": "r"}, False)


# ---- the Verilog-A model itself ----------------------------------------------

def compile_model(directory):
    osdi = directory / "ilmota.osdi"
    subprocess.run([shutil.which("openvaf") or "openvaf", str(ROOT / "model" / "ilmota.va"),
                    "-o", str(osdi)], check=True, capture_output=True)
    return osdi


def run_deck(directory, text):
    (directory / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=directory,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "abort" not in result.stdout + result.stderr
    return result.stdout


def model_defaults(rate):
    """The model's default parameters for one range, without the range suffix."""
    text = (ROOT / "model" / "ilmota.va").read_text()
    values = {}
    for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text):
        if name.endswith(("_full", "_quarter")):
            base, _, suffix = name.rpartition("_")
            if suffix == rate:
                values[base] = float(value)
        else:
            values[name] = float(value)
    return values


MODEL_DECK = """* ilmota model in an ideal gain-of-two network
vdd vdd 0 1.8
vpd pd 0 pwl(0 0 600n 0 601n 1.8)
vquarter quarter 0 {quarter}
vsc sc 0 {sc}
vrst rst 0 pwl(0 1.8 50n 1.8 51n 0)
vocm vocm 0 0.9
vcmi vcmi 0 1.0
rref vdd ibias 100k
vsrcp srcp 0 pwl(0 0.9 60n 0.9 61n 1.1)
vsrcn srcn 0 pwl(0 0.9 60n 0.9 61n 0.7)
csp srcp inp 2p
csn srcn inn 2p
cfp outn inp 1p
cfn outp inn 1p
clp outp 0 1p
cln outn 0 1p
srp inp vcmi rst 0 switch
srn inn vcmi rst 0 switch
.model switch sw vt=0.9 ron=100 roff=1e15
ndut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc 0 0 0 ilmota_va
.model ilmota_va ilmota
.tran 0.1n 1u
.control
pre_osdi {osdi}
run
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn)) / 2
meas tran vod_on find vod at=550n
meas tran ocm_on find ocm at=550n
meas tran idd_on find i(vdd) at=550n
meas tran outp_off find v(outp) at=990n
meas tran idd_off find i(vdd) at=990n
meas tran ibias_off find v(ibias) at=990n
.endc
.end
"""


@pytest.mark.parametrize("sc", [0, 1.8])
@pytest.mark.parametrize("quarter, rate", [(0, "full"), (1.8, "quarter")])
def test_model_defaults(tmp_path, quarter, rate, sc):
    osdi = compile_model(tmp_path)
    output = run_deck(tmp_path, MODEL_DECK.format(quarter=quarter, sc=sc, osdi=osdi))
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("vod_on", "ocm_on", "idd_on", "outp_off", "idd_off", "ibias_off"):
            figures[name.strip()] = float(value.split()[0])

    # gain of two less the loss of finite gain and the input capacitance
    assert figures["vod_on"] == pytest.approx(0.8, abs=1e-3)
    assert figures["ocm_on"] == pytest.approx(0.9, abs=1e-3)

    # the amplifier's own current plus the 11.5 uA that rref feeds into ibias
    assert -figures["idd_on"] == pytest.approx(model_defaults(rate)["idd"] + 11.5e-6, rel=0.02)

    # power-down: outputs at vss, leakage only, ibias path open
    assert abs(figures["outp_off"]) < 0.01
    assert abs(figures["idd_off"]) < 50e-9
    assert figures["ibias_off"] > 1.7


AC_DECK = """* ilmota model with its DM loop closed at DC only, 1.8 pF on each output
vdd vdd 0 1.8
vpd pd 0 0
vquarter quarter 0 {quarter}
vsc sc 0 {sc}
vrst rst 0 0
vocm vocm 0 0.9
rref vdd ibias 100k
lqp outp oqp 1T
lqn outn oqn 1T
cqp oqp 0 1
cqn oqn 0 1
bdcp dcp 0 v = 1.0 + 0.5*(v(oqn) - v(oqp))
bdcn dcn 0 v = 1.0 + 0.5*(v(oqp) - v(oqn))
vgp inp dcp dc 0 ac 0.5
vgn inn dcn dc 0 ac 0.5 180
clp outp 0 1.8p
cln outn 0 1.8p
ndut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc 0 0 0 ilmota_va
.model ilmota_va ilmota
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 10 10 1g
let re_vod = real(v(outp) - v(outn))
let im_vod = imag(v(outp) - v(outn))
wrdata dm.txt re_vod im_vod
alter vgn acphase=0
alter vgp acmag=1
alter vgn acmag=1
ac dec 10 10 1g
let re_ocm = real(v(outp) + v(outn))/2
let im_ocm = imag(v(outp) + v(outn))/2
wrdata cm.txt re_ocm im_ocm
.endc
.end
"""


def mode_parameters(rate, sc):
    """The model's defaults as the equations take them in one mode."""
    parameters = model_defaults(rate)
    if sc:
        parameters.update({name: parameters[f"{name}_sc"] for name in fit.SC_CM}, sc=True)
    return parameters


@pytest.mark.parametrize("sc", [0, 1.8])
@pytest.mark.parametrize("quarter, rate", [(0, "full"), (1.8, "quarter")])
def test_model_follows_its_equations(tmp_path, quarter, rate, sc):
    # The Verilog-A model's AC response at its defaults against the equations
    # that the fit inverts: open-loop DM gain, and output CM per volt of input CM.
    # In SC mode the phases stand still, so the refresh capacitors float.
    osdi = compile_model(tmp_path)
    run_deck(tmp_path, AC_DECK.format(quarter=quarter, sc=sc, osdi=osdi))
    parameters = mode_parameters(rate, sc)
    dm = wave.read(tmp_path / "dm.txt", scale="frequency")
    cm = wave.read(tmp_path / "cm.txt", scale="frequency")
    s = 2j * np.pi * dm.scale
    load = s * 1.8e-12
    for measured, expected in ((fit.complex_pair(dm, "vod"), small_signal.open_loop(s, parameters, load)),
                               (fit.complex_pair(cm, "ocm"), small_signal.input_cm(s, parameters, load))):
        ratio = np.log(measured / expected)
        assert np.max(np.abs(ratio.real)) < 0.01
        assert np.max(np.abs(ratio.imag)) < np.radians(0.5)


def test_period_mean_takes_out_a_ripple():
    # a 5 mV ripple of the refresh's period on a slow ramp
    time = np.linspace(0, 800 * NS, 4001)
    ripple = 5e-3 * np.sin(2 * np.pi * time / fit.REFRESH_PERIOD)
    centres, mean = fit.period_mean(time, 0.9 + 1e4 * time + ripple, fit.REFRESH_PERIOD)
    assert centres[0] == pytest.approx(40 * NS, abs=1 * NS)
    assert np.max(np.abs(mean - 0.9 - 1e4 * centres)) < 1e-4


def test_tail_swing_on_the_rise_alone():
    # a fall that no tail_swing reaches leaves the rise's match alone
    value = fit.fit_tail_swing(lambda swing: (-0.001, 0.004 * swing), (-0.013, 0.002),
                               rise_only=True)
    assert value == pytest.approx(0.5, abs=2 * fit.TAIL_SWING_TOLERANCE)
