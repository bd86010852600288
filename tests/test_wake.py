import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import wake, wave

ROOT = Path(__file__).resolve().parents[1]
COUNTS = Path(__file__).resolve().parent / "cases" / "ilmota_ctrl_counts.sv"
NS = 1e-9


@pytest.fixture(autouse=True)
def case_counts(monkeypatch):
    # WAKE_FULL = 15 and WAKE_QUARTER = 19 cycles, 300 and 380 ns; 23 and 27 in SC mode
    monkeypatch.setattr(wake, "CONTROLLER", COUNTS)


def controller(tmp_path, text):
    path = tmp_path / "ilmota_ctrl.sv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("tau_p, tau_n", [(15 * NS, 25 * NS), (30 * NS, 10 * NS)])
def test_known_wake(tmp_path, tau_p, tau_n):
    expected = synthetic.wake_run(tmp_path / "wake.txt", tau_p=tau_p, tau_n=tau_n)
    figures = wake.measure(tmp_path)
    assert figures["wake_ns"] == pytest.approx(expected / NS, abs=0.05)
    assert figures["ocm_err_mv"] == pytest.approx(12, abs=0.01)
    assert figures["wake_err_pct"] == pytest.approx(0.25, abs=0.01)
    assert figures["count_margin_ns"] == pytest.approx(300 - expected / NS, abs=0.05)


def test_counts_from_the_controller():
    assert wake.wake_counts(COUNTS) == {"WAKE_FULL": 15, "WAKE_QUARTER": 19}


def test_quarter_rate_takes_its_own_count(tmp_path):
    # quarter held high through the wake, falling after the step
    expected = synthetic.wake_run(tmp_path / "wake.txt")
    data = wave.read(tmp_path / "wake.txt")
    columns = {name: data[name] for name in data.names}
    columns["quarter"] = data["vdd"] - data["quarter"]
    wave.write(tmp_path / "wake.txt", columns)
    figures = wake.measure(tmp_path)
    assert figures["count_margin_ns"] == pytest.approx(380 - expected / NS, abs=0.05)


def sc_wake_ns(tau=25 * NS):
    # both outputs with one time constant: the differential output, from -1.2 V, settles
    # last, and the common mode's mean over a refresh period is within the band sooner
    return tau * np.log(1.2 / 0.8e-3) / NS


def test_sc_mode_takes_its_own_count(tmp_path):
    synthetic.wake_run(tmp_path / "wake.txt", sc=True, tau_p=25 * NS, tau_n=25 * NS)
    expected = sc_wake_ns()
    assert wake.measure(tmp_path)["count_margin_ns"] == pytest.approx(460 - expected, abs=0.2)

    data = wave.read(tmp_path / "wake.txt")
    columns = {name: data[name] for name in data.names}
    columns["quarter"] = data["vdd"] - data["quarter"]
    wave.write(tmp_path / "wake.txt", columns)
    assert wake.measure(tmp_path)["count_margin_ns"] == pytest.approx(540 - expected, abs=0.2)


def test_sc_mode_reads_through_the_refresh_ripple(tmp_path):
    # a 5 mV bump in every 80 ns refresh period, whose mean over the period is 0.625 mV
    synthetic.wake_run(tmp_path / "wake.txt", sc=True, ripple=5e-3, ocm_held=-0.012,
                       tau_p=25 * NS, tau_n=25 * NS)
    figures = wake.measure(tmp_path)
    assert figures["wake_ns"] == pytest.approx(sc_wake_ns(), abs=0.2)
    assert figures["count_margin_ns"] == pytest.approx(460 - sc_wake_ns(), abs=0.2)
    assert figures["ocm_err_mv"] == pytest.approx(12 - 0.625, abs=0.01)


def test_sc_mode_judges_the_common_mode_by_its_mean(tmp_path):
    # the common mode moves 10 mV with a 60 ns time constant after a quick differential
    # settling. Its mean over the trailing 80 ns is 10 mV * 60 / 80 * (exp(80 / 60) - 1)
    # times exp(-t / 60 ns), read against the same mean 397.5 ns after pd falls.
    synthetic.wake_run(tmp_path / "wake.txt", sc=True, ripple=5e-3, tau_p=5 * NS, tau_n=5 * NS)
    data = wave.read(tmp_path / "wake.txt")
    columns = {name: data[name] for name in data.names}
    time = data.scale
    shift = np.where(time >= 200 * NS, -0.01 * np.exp(-(time - 200 * NS) / (60 * NS)), 0.0)
    columns["outp"] = columns["outp"] + shift
    columns["outn"] = columns["outn"] + shift
    wave.write(tmp_path / "wake.txt", columns)
    tau = 60 * NS
    height = 0.01 * tau / (80 * NS) * (np.exp(80 / 60) - 1)
    expected = tau * np.log(height / (0.8e-3 + height * np.exp(-397.5 * NS / tau))) / NS
    assert wake.measure(tmp_path)["wake_ns"] == pytest.approx(expected, abs=0.5)


def test_sc_mode_slow_wake_reads_reset_window(tmp_path):
    synthetic.wake_run(tmp_path / "wake.txt", sc=True, ripple=5e-3, tau_n=100 * NS)
    path = controller(tmp_path, "parameter int WAKE_FULL = 12, parameter int WAKE_QUARTER = 40, "
                                "parameter int WAKE_FULL_SC = 12, parameter int WAKE_QUARTER_SC = 40")
    assert wake.measure(tmp_path, path)["count_margin_ns"] == pytest.approx(240 - 400, abs=0.01)


def test_sc_mode_needs_its_counts(tmp_path):
    synthetic.wake_run(tmp_path / "wake.txt", sc=True)
    path = controller(tmp_path, "parameter int WAKE_FULL = 15, parameter int WAKE_QUARTER = 19")
    with pytest.raises(wave.MeasureError, match="0 definitions of parameter WAKE_FULL_SC"):
        wake.measure(tmp_path, path)


def test_unsettled_wake_reads_a_negative_margin(tmp_path):
    synthetic.wake_run(tmp_path / "wake.txt", tau_n=100 * NS)
    path = controller(tmp_path, "parameter int WAKE_FULL = 12, parameter int WAKE_QUARTER = 40")
    assert wake.measure(tmp_path, path)["count_margin_ns"] == pytest.approx(240 - 400, abs=0.01)


def test_unsettled_wake_inside_the_count_fails(tmp_path):
    # the window of 400 ns is not a wake time, so a count of 500 ns has no margin to read
    synthetic.wake_run(tmp_path / "wake.txt", tau_n=100 * NS)
    path = controller(tmp_path, "parameter int WAKE_FULL = 25, parameter int WAKE_QUARTER = 63")
    with pytest.raises(wave.MeasureError, match="not settled within the reset window"):
        wake.measure(tmp_path, path)


@pytest.mark.parametrize("text, message", [
    ("parameter int WAKE_QUARTER = 63", "0 definitions of parameter WAKE_FULL"),
    ("parameter int WAKE_FULL = 25, parameter int WAKE_QUARTER = 2x5", "2x5 is not a count"),
    ("parameter int WAKE_FULL = 25, parameter int WAKE_QUARTER = 0", "0 is not a count"),
    ("parameter int WAKE_FULL = -25, parameter int WAKE_QUARTER = 63", "-25 is not a count"),
    ("parameter int WAKE_FULL = 25; parameter int WAKE_FULL = 30; parameter int WAKE_QUARTER = 63",
     "2 definitions of parameter WAKE_FULL"),
    ("// parameter int WAKE_FULL = 25\nparameter int WAKE_QUARTER = 63", "0 definitions"),
])
def test_garbled_counts_fail(tmp_path, capsys, text, message):
    synthetic.wake_run(tmp_path / "wake.txt")
    path = controller(tmp_path, text)
    with pytest.raises(wave.MeasureError, match=message):
        wake.measure(tmp_path, path)
    assert wake.main([str(tmp_path), str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_controller_fails(tmp_path, capsys):
    synthetic.wake_run(tmp_path / "wake.txt")
    missing = tmp_path / "rtl" / "ilmota_ctrl.sv"
    with pytest.raises(wave.MeasureError, match="no such file"):
        wake.measure(tmp_path, missing)
    assert wake.main([str(tmp_path), str(missing)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_common_mode_before_release(tmp_path):
    synthetic.wake_run(tmp_path / "wake.txt", ocm_held=-0.02, ocm_end=0.003)
    assert wake.measure(tmp_path)["ocm_err_mv"] == pytest.approx(20, abs=0.01)


def test_slow_wake_reads_reset_window(tmp_path):
    # tau 100 ns is still 11 mV away as rst falls 400 ns after pd
    synthetic.wake_run(tmp_path / "wake.txt", tau_n=100 * NS)
    assert wake.measure(tmp_path)["wake_ns"] == pytest.approx(400, abs=0.01)


def test_output_settled_at_a_rail_has_not_woken(tmp_path):
    # settles fast, but 40 mV below vocm: the wake time is the whole reset window
    synthetic.wake_run(tmp_path / "wake.txt", ocm_held=-0.04)
    figures = wake.measure(tmp_path)
    assert figures["wake_ns"] == pytest.approx(400, abs=0.01)
    assert figures["ocm_err_mv"] == pytest.approx(40, abs=0.01)

    # 25 mV away is within the start-up limit, so the fast wake counts
    expected = synthetic.wake_run(tmp_path / "wake.txt", ocm_held=-0.025)
    assert wake.measure(tmp_path)["wake_ns"] == pytest.approx(expected / NS, abs=0.05)


@pytest.mark.parametrize("drop, message", [
    ("pd", "no pd fall"),
    ("rst", "no rst fall"),
    ("quarter", "no quarter change"),
    ("step", "no large differential step"),
])
def test_missing_event_fails(tmp_path, capsys, drop, message):
    synthetic.wake_run(tmp_path / "wake.txt", drop=(drop,))
    with pytest.raises(wave.MeasureError, match=message):
        wake.measure(tmp_path)
    assert wake.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_command_line(tmp_path):
    expected = synthetic.wake_run(tmp_path / "wake.txt")
    result = subprocess.run([sys.executable, "-m", "meas.wake", str(tmp_path), str(COUNTS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["wake_ns", "ocm_err_mv", "wake_err_pct", "count_margin_ns"]
    assert float(figures["wake_ns"]) == pytest.approx(expected / NS, abs=0.05)
    assert float(figures["count_margin_ns"]) == pytest.approx(300 - expected / NS, abs=0.05)


def test_missing_column_fails(tmp_path, capsys):
    synthetic.wake_run(tmp_path / "wake.txt")
    data = wave.read(tmp_path / "wake.txt")
    wave.write(tmp_path / "wake.txt", {name: data[name] for name in data.names if name != "vdd"})
    assert wake.main([str(tmp_path)]) == 1
    assert "no column vdd" in capsys.readouterr().err
