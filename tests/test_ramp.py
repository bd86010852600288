import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import ramp, wake, wave

ROOT = Path(__file__).resolve().parents[1]
COUNTS = Path(__file__).resolve().parent / "cases" / "ilmota_ctrl_counts.sv"
NS = synthetic.NS
VDD = synthetic.VDD

# clock edges (50 % points) every 20 ns from 1018 ns; pd falls 2 ns after the
# third edge that follows the reset release at 1100 ns
CLOCK_FIRST, PERIOD = 1018, 20
WAKE = 1160


@pytest.fixture(autouse=True)
def case_counts(monkeypatch):
    # WAKE_FULL = 15 and WAKE_QUARTER = 19 cycles, 23 and 27 in SC mode
    monkeypatch.setattr(wake, "CONTROLLER", COUNTS)


def ramp_run(path, ocm_end=0.9, cycles=15, quarter=False, end=2500, latch_at=None, drop=(), sc=False):
    """Supply ramp over the first microsecond, then the controller's wake.

    ready rises 2 ns after the clock edge that ends the given number of
    cycles from pd's fall. The outputs follow the supply to the common mode;
    latch_at sends them to vss from that time (ns), as an OTA latched by an
    early reset release does.
    """
    time = np.arange(0, end * NS, 0.5 * NS)
    vdd = np.interp(time, [0, 1000 * NS], [0, VDD])
    ready = WAKE + cycles * PERIOD
    rst_n = synthetic.ramp(time, [] if "release" in drop else [(1100 * NS, VDD)], 0.0)
    pd = np.minimum(vdd, synthetic.ramp(time, [] if "wake" in drop else [(WAKE * NS, 0.0)], VDD))
    ready_wave = synthetic.ramp(time, [] if "ready" in drop else [(ready * NS, VDD)], 0.0)
    rst = np.minimum(vdd, synthetic.ramp(time, [((ready + 2) * NS, 0.0)], VDD))
    edges = [] if "clock" in drop else [
        ((at + shift) * NS, level) for at in range(CLOCK_FIRST, end, PERIOD)
        for shift, level in ((0, VDD), (PERIOD / 2, 0.0))]
    clk = synthetic.ramp(time, edges, 0.0)
    vocm = 0.9 * vdd / VDD
    ocm = np.interp(time, [0, 1000 * NS, 1300 * NS, end * NS], [0, 0.8, ocm_end, ocm_end])
    if latch_at is not None:
        ocm = np.where(time > latch_at * NS, 0.011, ocm)
    offset = 0.01 * np.sin(time / (50 * NS))
    wave.write(path, {"time": time, "vdd": vdd, "clk": clk, "rst_n": rst_n, "pd": pd, "rst": rst,
                      "quarter": vdd if quarter else 0 * time, "ready": ready_wave, "sc": vdd * sc,
                      "outp": ocm + offset, "outn": ocm - offset, "vocm": vocm})


@pytest.mark.parametrize("ocm_end, expected", [(0.9, 0.0), (0.912, 12.0), (0.875, 25.0)])
def test_known_common_mode(tmp_path, ocm_end, expected):
    ramp_run(tmp_path / "ramp.txt", ocm_end=ocm_end)
    figures = ramp.measure(tmp_path)
    assert figures["ocm_err_mv"] == pytest.approx(expected, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(360, abs=0.5)
    assert figures["rst_fall_ns"] == pytest.approx(362, abs=0.5)
    assert figures["ready_cycles"] == 15
    assert figures["count_err_cycles"] == 0


def test_quarter_rate_takes_its_own_count(tmp_path):
    ramp_run(tmp_path / "ramp.txt", cycles=19, quarter=True)
    assert ramp.measure(tmp_path)["ready_cycles"] == 19


@pytest.mark.parametrize("cycles, quarter, error", [(14, False, 1), (16, False, 1), (15, True, 4), (19, False, 4)])
def test_miscount_reads_its_error(tmp_path, cycles, quarter, error):
    ramp_run(tmp_path / "ramp.txt", cycles=cycles, quarter=quarter)
    figures = ramp.measure(tmp_path)
    assert figures["ready_cycles"] == cycles
    assert figures["count_err_cycles"] == error


@pytest.mark.parametrize("cycles, quarter, error", [(23, False, 0), (27, True, 0), (15, False, 8)])
def test_sc_mode_takes_its_own_count(tmp_path, cycles, quarter, error):
    ramp_run(tmp_path / "ramp.txt", cycles=cycles, quarter=quarter, sc=True)
    figures = ramp.measure(tmp_path)
    assert figures["ready_cycles"] == cycles
    assert figures["count_err_cycles"] == error


def test_sc_mode_needs_its_counts(tmp_path):
    ramp_run(tmp_path / "ramp.txt", sc=True)
    controller = tmp_path / "ilmota_ctrl.sv"
    controller.write_text("parameter int WAKE_FULL = 15, parameter int WAKE_QUARTER = 19")
    with pytest.raises(wave.MeasureError, match="0 definitions of parameter WAKE_FULL_SC"):
        ramp.measure(tmp_path, controller)


def test_stopped_clock_fails(tmp_path):
    ramp_run(tmp_path / "ramp.txt", drop=("clock",))
    with pytest.raises(wave.MeasureError, match="ready rose 0 clock cycles"):
        ramp.measure(tmp_path)


def test_latched_outputs_read_far_from_vocm(tmp_path):
    ramp_run(tmp_path / "ramp.txt", latch_at=1710)
    assert ramp.measure(tmp_path)["ocm_err_mv"] == pytest.approx(889, abs=0.5)


@pytest.mark.parametrize("drop, message", [("release", "reset is never released"),
                                           ("wake", "pd never falls"),
                                           ("ready", "ready never rises")])
def test_missing_event_fails(tmp_path, drop, message):
    ramp_run(tmp_path / "ramp.txt", drop=(drop,))
    with pytest.raises(wave.MeasureError, match=message):
        ramp.measure(tmp_path)


def test_run_too_short_after_ready_fails(tmp_path):
    ramp_run(tmp_path / "ramp.txt", end=1700)
    with pytest.raises(wave.MeasureError, match="ns after ready"):
        ramp.measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("parameter int WAKE_QUARTER = 19", "0 definitions of parameter WAKE_FULL"),
    ("parameter int WAKE_FULL = 1 5, parameter int WAKE_QUARTER = 19", "1 5 is not a count"),
    ("parameter int WAKE_FULL = 15, parameter int WAKE_QUARTER = x", "x is not a count"),
])
def test_garbled_controller_fails(tmp_path, capsys, text, message):
    ramp_run(tmp_path / "ramp.txt")
    controller = tmp_path / "ilmota_ctrl.sv"
    controller.write_text(text)
    with pytest.raises(wave.MeasureError, match=message):
        ramp.measure(tmp_path, controller)
    assert ramp.main([str(tmp_path), str(controller)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_controller_fails(tmp_path):
    ramp_run(tmp_path / "ramp.txt")
    with pytest.raises(wave.MeasureError, match="no such file"):
        ramp.measure(tmp_path, tmp_path / "rtl" / "ilmota_ctrl.sv")


@pytest.mark.parametrize("column", ["clk", "pd", "quarter", "sc"])
def test_missing_column_fails(tmp_path, column):
    ramp_run(tmp_path / "ramp.txt")
    data = wave.read(tmp_path / "ramp.txt")
    wave.write(tmp_path / "ramp.txt", {name: data[name] for name in data.names if name != column})
    with pytest.raises(wave.FormatError, match=f"no column {column}"):
        ramp.measure(tmp_path)


def test_command_line(tmp_path):
    ramp_run(tmp_path / "ramp.txt", ocm_end=0.912)
    result = subprocess.run([sys.executable, "-m", "meas.ramp", str(tmp_path), str(COUNTS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["ocm_err_mv", "ready_ns", "rst_fall_ns", "ready_cycles", "count_err_cycles"]
    assert figures["ready_cycles"] == "15"
    assert figures["count_err_cycles"] == "0"


def test_missing_or_garbled_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.ramp", str(tmp_path), str(COUNTS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
    ramp_run(tmp_path / "ramp.txt")
    text = (tmp_path / "ramp.txt").read_text()
    (tmp_path / "ramp.txt").write_text(text[: len(text) // 2])
    result = subprocess.run([sys.executable, "-m", "meas.ramp", str(tmp_path), str(COUNTS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "last line is cut" in result.stderr
