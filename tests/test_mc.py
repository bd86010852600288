import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import mc, wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_sample(directory, vid=1.5e-3, ocm=0.91, vocm=0.9, **loops):
    synthetic.write_loop_files(directory, **loops)
    wave.write(directory / "mc_op.txt", {"index": [0.0], "vid": [vid], "ocm": [ocm],
                                          "vocm": [vocm]})


def test_passing_sample(tmp_path):
    write_sample(tmp_path, margin_dm=62, margin_cm=52)
    figures = mc.measure(tmp_path)
    assert list(figures) == ["vos_mv", "ocm_err_mv", "gain_db", "pm_dm_deg", "pm_cm_deg", "pass"]
    assert figures["vos_mv"] == pytest.approx(1.5)
    assert figures["ocm_err_mv"] == pytest.approx(10)
    assert figures["gain_db"] == pytest.approx(69.54, abs=0.01)
    assert figures["pm_dm_deg"] == pytest.approx(62, abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(52, abs=0.5)
    assert figures["pass"] == 1


@pytest.mark.parametrize("change", [
    {"ocm": 0.935},
    {"ocm": 0.865},
    {"margin_dm": 53},
    {"margin_cm": 48},
    {"gain": synthetic.two_pole(900, 30e3, 300e6)},
])
def test_failing_sample(tmp_path, change):
    write_sample(tmp_path, **change)
    assert mc.measure(tmp_path)["pass"] == 0


def test_offset_keeps_its_sign(tmp_path):
    write_sample(tmp_path, vid=-2.25e-3)
    assert mc.measure(tmp_path)["vos_mv"] == pytest.approx(-2.25)


def specification_limits():
    """The yield conditions as the locked rows give them, at both rates."""
    with open(ROOT / "signoff" / "ilmota.limits.toml", "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
    limits = {}
    for name, row, bound in (("gain_db", "gain", "min"), ("pm_dm_deg", "pm_dm", "min"),
                             ("pm_cm_deg", "pm_cm", "min")):
        values = {rows[f"{row}_{rate}"][bound] for rate in ("full", "quarter")}
        assert len(values) == 1, row
        limits[name] = values.pop()
    assert rows["startup"]["figure"] == "wake.ocm_err_mv"
    limits["ocm_err_mv"] = rows["startup"]["max"]
    return limits


def test_limits():
    assert mc.LIMITS == specification_limits()
    edge = dict(mc.LIMITS)
    assert mc.passes(edge)
    for name, step in (("gain_db", -0.1), ("pm_dm_deg", -0.1), ("pm_cm_deg", -0.1),
                       ("ocm_err_mv", 0.1)):
        assert not mc.passes({**edge, name: edge[name] + step})


def test_ngspice_operating_point(tmp_path):
    # operating-point layout written by ngspice (tests/cases/rc_op.cir)
    synthetic.write_loop_files(tmp_path)
    shutil.copy(CASES / "rc_op.txt", tmp_path / "mc_op.txt")
    figures = mc.measure(tmp_path)
    assert figures["vos_mv"] == pytest.approx(5)
    assert figures["ocm_err_mv"] == pytest.approx(100)
    assert figures["pass"] == 0


@pytest.mark.parametrize("broken", ["two rows", "missing column", "nan", "no file", "no loop",
                                    "open loop cut at a line"])
def test_broken_sample(tmp_path, capsys, broken):
    write_sample(tmp_path)
    if broken == "two rows":
        wave.write(tmp_path / "mc_op.txt", {"index": [0.0, 1.0], "vid": [0.0, 0.0],
                                             "ocm": [0.9, 0.9], "vocm": [0.9, 0.9]})
    elif broken == "missing column":
        wave.write(tmp_path / "mc_op.txt", {"index": [0.0], "vid": [0.0], "ocm": [0.9]})
    elif broken == "nan":
        text = (tmp_path / "mc_op.txt").read_text().splitlines()
        (tmp_path / "mc_op.txt").write_text(f"{text[0]}\n 0.0 nan 0.9 0.9 \n")
    elif broken == "no file":
        (tmp_path / "mc_op.txt").unlink()
    elif broken == "open loop cut at a line":
        lines = (tmp_path / "loop_ol.txt").read_text().splitlines(keepends=True)
        (tmp_path / "loop_ol.txt").write_text("".join(lines[:20]))
    else:
        (tmp_path / "loop_dm.txt").unlink()
    with pytest.raises(wave.MeasureError):
        mc.measure(tmp_path)
    assert mc.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_line(tmp_path):
    write_sample(tmp_path)
    result = subprocess.run([sys.executable, "-m", "meas.mc", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "pass = 1"
    assert np.isclose(float(result.stdout.splitlines()[0].split(" = ")[1]), 1.5)
