import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import wave
from meas.wave import MeasureError
from model import fit
from model.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
FREQUENCY = np.logspace(1, 9.5, 171)


# ---- two-pole fit ----------------------------------------------------------

@pytest.mark.parametrize("a0, p1, p2", [(14800, 6.2e3, 230e6), (11500, 1.7e3, 30e6)])
def test_two_pole_comes_back(a0, p1, p2):
    gain = fit.two_pole(FREQUENCY, a0, p1, p2)
    assert fit.fit_two_pole(FREQUENCY, gain) == pytest.approx((a0, p1, p2), rel=0.01)


def test_two_pole_with_a_far_third_pole():
    # well above the crossing, the phase of p2 and p3 adds up as one pole at 1/(1/p2 + 1/p3)
    a0, p1, p2, p3 = 14800, 6.2e3, 230e6, 2e9
    gain = fit.two_pole(FREQUENCY, a0, p1, p2) / (1 + 1j * FREQUENCY / p3)
    fitted = fit.fit_two_pole(FREQUENCY, gain)
    assert fitted[:2] == pytest.approx((a0, p1), rel=0.01)
    assert fitted[2] == pytest.approx(1 / (1 / p2 + 1 / p3), rel=0.02)


def test_two_pole_inverted_gain_fails():
    gain = -fit.two_pole(FREQUENCY, 14800, 6.2e3, 230e6)
    with pytest.raises(FitError, match="non-inverting"):
        fit.fit_two_pole(FREQUENCY, gain)


def test_two_pole_without_crossing_fails():
    gain = fit.two_pole(FREQUENCY, 14800, 6.2e3, 230e6) * 1e-5
    with pytest.raises(FitError, match="no unity crossing"):
        fit.fit_two_pole(FREQUENCY, gain)


def test_two_pole_garbled_fails():
    gain = fit.two_pole(FREQUENCY, 14800, 6.2e3, 230e6)
    gain[40] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit.fit_two_pole(FREQUENCY, gain)
    with pytest.raises(FitError, match="mismatched"):
        fit.fit_two_pole(FREQUENCY[:-1], gain[1:10])


def test_two_pole_misfit_fails():
    # a resonance that no two-pole response follows
    s = 1j * FREQUENCY
    gain = fit.two_pole(FREQUENCY, 14800, 6.2e3, 230e6) / (1 + s / 20e6 / 20 + (s / 20e6) ** 2)
    with pytest.raises(FitError):
        fit.fit_two_pole(FREQUENCY, gain)


# ---- CM loop and gate -------------------------------------------------------

def test_one_pole_comes_back():
    loop_gain = 4760 / (1 + 1j * FREQUENCY / 4.16e3)
    assert fit.fit_one_pole(FREQUENCY, loop_gain) == pytest.approx((4760, 4.16e3), rel=0.005)


def test_one_pole_positive_feedback_fails():
    loop_gain = -4760 / (1 + 1j * FREQUENCY / 4.16e3)
    with pytest.raises(FitError, match="positive feedback"):
        fit.fit_one_pole(FREQUENCY, loop_gain)


def test_one_pole_below_one_fails():
    loop_gain = 0.5 / (1 + 1j * FREQUENCY / 4.16e3)
    with pytest.raises(FitError, match="below one"):
        fit.fit_one_pole(FREQUENCY, loop_gain)


def test_input_capacitance():
    # 0.6 pF behind 1 kOhm: the series resistor barely shows at 1 MHz
    voltage = np.full(FREQUENCY.shape, 0.5, dtype=complex)
    current = voltage / (1e3 + 1 / (2j * np.pi * FREQUENCY * 0.6e-12))
    assert fit.input_capacitance(FREQUENCY, current, voltage) == pytest.approx(0.6e-12, rel=1e-3)
    with pytest.raises(FitError, match="not capacitive"):
        fit.input_capacitance(FREQUENCY, -current, voltage)
    with pytest.raises(FitError, match="outside the sweep"):
        fit.input_capacitance(FREQUENCY[:50], current[:50], voltage[:50])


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

def step_file(path, tau_rise, tau_fall, falling=True):
    time = np.arange(0, 400 * NS, 0.1 * NS)
    edges = [(40, 0.4)] + ([(220, 0.0)] if falling else [])
    vsd = synthetic.ramp(time, [(at * NS, value) for at, value in edges], 0.0)
    rst = synthetic.ramp(time, [(30 * NS, 0.0)], 1.8)
    moves = [(40 * NS, 0.8, lambda elapsed: synthetic.first_order(elapsed, tau_rise))]
    if falling:
        moves.append((220 * NS, 0.0, lambda elapsed: synthetic.first_order(elapsed, tau_fall)))
    vod = synthetic.respond(time, 0.0, moves)
    wave.write(path, {"time": time, "outp": 0.9 + vod / 2, "outn": 0.9 - vod / 2,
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


# ---- the Verilog-A model itself ----------------------------------------------

MODEL_DECK = """* ilmota model in an ideal gain-of-two network
vdd vdd 0 1.8
vpd pd 0 pwl(0 0 600n 0 601n 1.8)
vquarter quarter 0 {quarter}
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
ndut vdd 0 inp inn outp outn vocm ibias pd quarter rst 0 0 0 0 ilmota_va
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


@pytest.mark.parametrize("quarter, idd", [(0, 1.12e-3), (1.8, 0.288e-3)])
def test_model_defaults(tmp_path, quarter, idd):
    osdi = tmp_path / "ilmota.osdi"
    subprocess.run([shutil.which("openvaf") or "openvaf", str(ROOT / "model" / "ilmota.va"),
                    "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / "deck.spice").write_text(MODEL_DECK.format(quarter=quarter, osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("vod_on", "ocm_on", "idd_on", "outp_off", "idd_off", "ibias_off"):
            figures[name.strip()] = float(value.split()[0])

    # gain of two less the loss of finite gain and the input capacitance
    assert figures["vod_on"] == pytest.approx(0.8, abs=1e-3)
    assert figures["ocm_on"] == pytest.approx(0.9, abs=1e-3)
    assert -figures["idd_on"] == pytest.approx(idd, rel=0.05)

    # power-down: outputs at vss, leakage only, ibias path open
    assert abs(figures["outp_off"]) < 0.01
    assert abs(figures["idd_off"]) < 50e-9
    assert figures["ibias_off"] > 1.7
