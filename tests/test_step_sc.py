import subprocess
import sys
from pathlib import Path

import pytest

import synthetic
from meas import step_sc, wave

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, **options):
    synthetic.step_sc_run(tmp_path / "step.txt", **options)
    return step_sc.measure(tmp_path)


def test_known_answer(tmp_path):
    figures = run(tmp_path, offset=0.004, ripple=0.002, track=0.001, zeta_cm=0.6)
    assert figures["ocm_err_mv"] == pytest.approx(4, abs=0.01)
    assert figures["ocm_ripple_mv"] == pytest.approx(2, abs=0.01)
    assert figures["ocm_track_mv"] == pytest.approx(1, abs=0.05)
    # the charge step on cmref gives the CM overshoot, as vocm's step does in CT mode
    assert figures["ovs_cm_pct"] == pytest.approx(synthetic.second_order_overshoot(0.6), abs=0.05)
    assert figures["settle_ns"] > 60


@pytest.mark.parametrize("offset", [0.006, -0.006])
def test_offset_either_side(tmp_path, offset):
    assert run(tmp_path, offset=offset)["ocm_err_mv"] == pytest.approx(6, abs=0.01)


@pytest.mark.parametrize("ripple, track", [(0.001, 0.003), (0.005, 0.0)])
def test_ripple_and_tracking_apart(tmp_path, ripple, track):
    figures = run(tmp_path, ripple=ripple, track=track)
    assert figures["ocm_ripple_mv"] == pytest.approx(ripple * 1e3, abs=0.01)
    assert figures["ocm_track_mv"] == pytest.approx(track * 1e3, abs=0.05)


def test_missing_vocm_step_fails(tmp_path):
    synthetic.step_sc_run(tmp_path / "step.txt", drop=("vocm",))
    with pytest.raises(wave.MeasureError, match="no vocm step"):
        step_sc.measure(tmp_path)


def test_missing_reference_column_fails(tmp_path):
    synthetic.step_sc_run(tmp_path / "step.txt")
    data = wave.read(tmp_path / "step.txt")
    wave.write(tmp_path / "step.txt", {name: data[name] for name in data.names if name != "cmref"})
    with pytest.raises(wave.FormatError, match="cmref"):
        step_sc.measure(tmp_path)


def test_command_line_broken_file(tmp_path):
    synthetic.step_sc_run(tmp_path / "step.txt")
    text = (tmp_path / "step.txt").read_text()
    (tmp_path / "step.txt").write_text(text[:len(text) // 2])
    result = subprocess.run([sys.executable, "-m", "meas.step_sc", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
