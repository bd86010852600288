import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import ramp, wave

ROOT = Path(__file__).resolve().parents[1]
NS = synthetic.NS
VDD = synthetic.VDD


def ramp_run(path, ocm_end=0.9, release=1100, ready=1700, rst_fall=1702, end=2500,
             latch_at=None, drop=()):
    """Supply ramp over the first microsecond, then the controller's wake.

    The outputs follow the supply to the common mode; latch_at sends them to
    vss from that time (ns), as an OTA latched by an early reset release does.
    """
    time = np.arange(0, end * NS, 0.5 * NS)
    vdd = np.interp(time, [0, 1000 * NS], [0, VDD])
    rst_n = synthetic.ramp(time, [] if "release" in drop else [(release * NS, VDD)], 0.0)
    ready_wave = synthetic.ramp(time, [] if "ready" in drop else [(ready * NS, VDD)], 0.0)
    rst = np.minimum(vdd, synthetic.ramp(time, [(rst_fall * NS, 0.0)], VDD))
    vocm = 0.9 * vdd / VDD
    ocm = np.interp(time, [0, 1000 * NS, 1300 * NS, end * NS], [0, 0.8, ocm_end, ocm_end])
    if latch_at is not None:
        ocm = np.where(time > latch_at * NS, 0.011, ocm)
    offset = 0.01 * np.sin(time / (50 * NS))
    wave.write(path, {"time": time, "vdd": vdd, "rst_n": rst_n, "pd": 0 * time, "rst": rst,
                      "quarter": 0 * time, "ready": ready_wave, "outp": ocm + offset,
                      "outn": ocm - offset, "vocm": vocm})


@pytest.mark.parametrize("ocm_end, expected", [(0.9, 0.0), (0.912, 12.0), (0.875, 25.0)])
def test_known_common_mode(tmp_path, ocm_end, expected):
    ramp_run(tmp_path / "ramp.txt", ocm_end=ocm_end)
    figures = ramp.measure(tmp_path)
    assert figures["ocm_err_mv"] == pytest.approx(expected, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(600, abs=0.5)
    assert figures["rst_fall_ns"] == pytest.approx(602, abs=0.5)


def test_latched_outputs_read_far_from_vocm(tmp_path):
    ramp_run(tmp_path / "ramp.txt", latch_at=1710)
    assert ramp.measure(tmp_path)["ocm_err_mv"] == pytest.approx(889, abs=0.5)


@pytest.mark.parametrize("drop, message", [("release", "reset is never released"),
                                           ("ready", "ready never rises")])
def test_missing_event_fails(tmp_path, drop, message):
    ramp_run(tmp_path / "ramp.txt", drop=(drop,))
    with pytest.raises(wave.MeasureError, match=message):
        ramp.measure(tmp_path)


def test_run_too_short_after_ready_fails(tmp_path):
    ramp_run(tmp_path / "ramp.txt", ready=2300, rst_fall=2302)
    with pytest.raises(wave.MeasureError, match="ns after ready"):
        ramp.measure(tmp_path)


def test_missing_or_garbled_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.ramp", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
    ramp_run(tmp_path / "ramp.txt")
    text = (tmp_path / "ramp.txt").read_text()
    (tmp_path / "ramp.txt").write_text(text[: len(text) // 2])
    result = subprocess.run([sys.executable, "-m", "meas.ramp", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
