import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import step, wave

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def run(tmp_path, **options):
    synthetic.step_run(tmp_path / "step.txt", **options)
    return step.measure(tmp_path)


@pytest.mark.parametrize("tau_rise, tau_fall", [(10 * NS, 20 * NS), (20 * NS, 10 * NS)])
def test_first_order_settling(tmp_path, tau_rise, tau_fall):
    figures = run(tmp_path, tau_rise=tau_rise, tau_fall=tau_fall)
    assert figures["settle_rise_ns"] == pytest.approx(tau_rise / NS * np.log(1000), abs=0.05)
    assert figures["settle_fall_ns"] == pytest.approx(tau_fall / NS * np.log(1000), abs=0.05)
    assert figures["settle_ns"] == pytest.approx(20 * np.log(1000), abs=0.05)
    assert figures["err_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("small_sign, vocm_sign", [(1, 1), (-1, -1), (1, -1)])
def test_small_step_overshoot(tmp_path, small_sign, vocm_sign):
    figures = run(tmp_path, zeta_dm=0.5, zeta_cm=0.7, small_sign=small_sign,
                  vocm_sign=vocm_sign)
    assert figures["ovs_dm_pct"] == pytest.approx(synthetic.second_order_overshoot(0.5), abs=0.05)
    assert figures["ovs_cm_pct"] == pytest.approx(synthetic.second_order_overshoot(0.7), abs=0.05)


def test_reset_residue_shows_in_error(tmp_path):
    # 4 mV left by the second reset on a 0.8 V step
    figures = run(tmp_path, residue=4e-3)
    assert figures["err_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1000), abs=0.05)


def test_short_window_reads_as_window(tmp_path):
    # tau 200 ns needs 1.4 us but the rising steps only have 300 ns
    figures = run(tmp_path, tau_rise=200 * NS)
    assert figures["settle_rise_ns"] > 295
    assert figures["err_pct"] > 1


def test_no_common_mode_move(tmp_path):
    assert run(tmp_path)["cm_step_mv"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("cm_rise, cm_fall", [(-6e-3, 3e-3), (2e-3, -9e-3), (4e-3, 4e-3)])
def test_common_mode_excursion(tmp_path, cm_rise, cm_fall):
    # the worst of the large steps, either sign, and not the vocm step's 20 mV
    figures = run(tmp_path, cm_rise=cm_rise, cm_fall=cm_fall)
    assert figures["cm_step_mv"] == pytest.approx(max(abs(cm_rise), abs(cm_fall)) * 1e3, rel=1e-3)
    assert figures["ovs_cm_pct"] == pytest.approx(synthetic.second_order_overshoot(0.6), abs=0.05)


@pytest.mark.parametrize("drop, message", [
    ("large_fall", "no large falling step"),
    ("small", "no small differential step"),
    ("vocm", "no vocm step"),
    ("release", "no reset release"),
])
def test_missing_event_fails(tmp_path, capsys, drop, message):
    synthetic.step_run(tmp_path / "step.txt", drop=(drop,))
    with pytest.raises(wave.MeasureError, match=message):
        step.measure(tmp_path)
    assert step.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_flat_output_fails(tmp_path):
    synthetic.step_run(tmp_path / "step.txt")
    data = wave.read(tmp_path / "step.txt")
    columns = {name: data[name] for name in data.names}
    columns["outp"] = columns["outn"] = np.full(len(data), 0.9)
    wave.write(tmp_path / "step.txt", columns)
    with pytest.raises(wave.MeasureError, match="did not follow"):
        step.measure(tmp_path)


def test_edges():
    time = np.arange(0, 100) * NS
    source = synthetic.ramp(time, [(30 * NS, 0.4), (60 * NS, 0.395)], 0.0, rise=2 * NS)
    rising, falling = step.level_steps(time, source)
    assert rising.time == pytest.approx(30 * NS)
    assert (rising.before, rising.after) == pytest.approx((0.0, 0.4))
    assert falling.time == pytest.approx(60 * NS)
    assert falling.delta == pytest.approx(-0.005)

    logic = synthetic.ramp(time, [(20 * NS, 1.8), (70 * NS, 0.0)], 0.0, rise=4 * NS)
    up, down = step.logic_edges(time, logic)
    assert (up.rising, down.rising) == (True, False)
    assert (up.time, down.time) == pytest.approx((20 * NS, 70 * NS))
    assert down.start == pytest.approx(68 * NS)


def test_command_line(tmp_path):
    synthetic.step_run(tmp_path / "step.txt", tau_rise=12 * NS, tau_fall=8 * NS)
    result = subprocess.run([sys.executable, "-m", "meas.step", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_ns", "settle_rise_ns", "settle_fall_ns", "err_pct",
                             "ovs_dm_pct", "ovs_cm_pct", "cm_step_mv"]
    assert float(figures["settle_ns"]) == pytest.approx(12 * np.log(1000), abs=0.05)
    assert float(figures["settle_fall_ns"]) == pytest.approx(8 * np.log(1000), abs=0.05)


def test_command_line_broken_file(tmp_path):
    synthetic.step_run(tmp_path / "step.txt")
    text = (tmp_path / "step.txt").read_text()
    (tmp_path / "step.txt").write_text(text[:len(text) // 2])
    result = subprocess.run([sys.executable, "-m", "meas.step", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "step.txt" in result.stderr
    assert result.stdout == ""
