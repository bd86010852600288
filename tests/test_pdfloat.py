import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import synthetic
from meas import pdfloat, wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def powered_down(**nodes):
    vectors = {"v(vdd)": 1.8, "v(pd)": 1.8, "i(vdd)": -1e-9, "v(inp)": 0.9, "v(ibias)": 0.7}
    return vectors | nodes


def measured(tmp_path, vectors):
    synthetic.write_raw(tmp_path / "pdfloat.raw", vectors)
    return pdfloat.measure(tmp_path, log=sys.stderr)


def test_ngspice_raw_file(tmp_path, capsys):
    # tests/cases/pd_float.cir: inside xdut n1 0.42 V, x1.c 1.65 V, neg -0.1 V,
    # outputs 0.02 and 1.79 V; mid (0.9 V) lies outside
    shutil.copy(CASES / "pd_float.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "pd_float.cir"], cwd=tmp_path, check=True,
                   capture_output=True, env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    (tmp_path / "pd_float.raw").rename(tmp_path / "pdfloat.raw")
    figures = pdfloat.measure(tmp_path)
    assert figures == {"worst_mv": pytest.approx(420, abs=1e-6), "nodes": 5}
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in lines] == [
        "v(xdut.n1)", "v(xdut.x1.c)", "v(xdut.neg)", "v(outp)", "v(outn)"]
    assert "420.0 mV" in lines[0]


@pytest.mark.parametrize("low, high, worst", [(0.03, 1.74, 60), (0.06, 1.77, 60),
                                              (-0.08, 1.79, 80), (0.001, 1.9, 100)])
def test_nearer_rail_either_way(tmp_path, low, high, worst):
    vectors = powered_down(**{"v(xdut.xcore.xs0.sa)": low, "v(xdut.xbias.xb1.xp1)": high})
    assert measured(tmp_path, vectors)["worst_mv"] == pytest.approx(worst)


def test_every_node_inside_counts(tmp_path, capsys):
    vectors = powered_down(**{
        "v(xdut.vbn)": 0.0, "v(m.xdut.xcore.xs2.xm1.msky130_fd_pr__nfet_01v8#body)": 0.2,
        "v(outp)": 0.01, "v(outn)": 0.02, "v(xnet.rstb)": 0.9, "v(m.xnet.xsnp#body)": 0.9,
        "i(v.xdut.vx)": 0.5})
    figures = measured(tmp_path, vectors)
    assert figures == {"worst_mv": pytest.approx(200), "nodes": 4}
    assert "#body" in capsys.readouterr().err.splitlines()[0]


def test_last_point_is_read(tmp_path):
    path = tmp_path / "pdfloat.raw"
    synthetic.write_raw(path, powered_down(**{"v(xdut.a)": 0.3}))
    lines = path.read_text().splitlines()
    node = lines.index("Values:") + 1 + len(powered_down(**{"v(xdut.a)": 0.3}))
    lines[node] = "\t9.000000000000000e-01"
    path.write_text("\n".join(lines) + "\n")
    assert pdfloat.measure(tmp_path, log=sys.stderr)["worst_mv"] == pytest.approx(300)


def test_amplifier_not_powered_down(tmp_path):
    with pytest.raises(wave.MeasureError, match="not powered down"):
        measured(tmp_path, powered_down(**{"v(pd)": 0.0, "v(xdut.a)": 0.0}))


def test_no_amplifier_node(tmp_path):
    with pytest.raises(wave.MeasureError, match="no node of the amplifier"):
        measured(tmp_path, powered_down(**{"v(xnet.a)": 0.0, "v(xdutx.a)": 0.0}))


def damage(path, kind):
    text = path.read_text()
    lines = text.splitlines()
    values = lines.index("Values:")
    if kind == "cut":
        return "\n".join(lines[:-3]) + "\n"
    if kind == "word":
        lines[values + 3] = "\t1.8OOOe+00"
    elif kind == "nan":
        lines[values + 3] = "\tnan"
    elif kind == "flags":
        lines[4] = "Flags: complex"
    elif kind == "count":
        lines[5] = "No. Variables: 99"
    elif kind == "points":
        lines[6] = "No. Points: 0"
    elif kind == "header":
        del lines[3]
    elif kind == "index":
        lines[values + 1] = lines[values + 1].replace(" 0\t", " 1\t")
    elif kind == "repeated":
        lines[9] = lines[9].replace("v(vdd)", "v(pd)")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["cut", "word", "nan", "flags", "count", "points", "header",
                                  "index", "repeated", "empty", "no file"])
def test_broken_raw_file(tmp_path, capsys, kind):
    path = tmp_path / "pdfloat.raw"
    synthetic.write_raw(path, powered_down(**{"v(xdut.a)": 0.3}))
    if kind == "empty":
        path.write_text("")
    elif kind == "no file":
        path.unlink()
    else:
        path.write_text(damage(path, kind))
    with pytest.raises(wave.MeasureError):
        pdfloat.measure(tmp_path, log=sys.stderr)
    assert pdfloat.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "pdfloat.raw" in output.err


def test_command_line(tmp_path):
    synthetic.write_raw(tmp_path / "pdfloat.raw",
                        powered_down(**{"v(xdut.xbias.no1)": 1.124, "v(xdut.vbt)": 0.0}))
    run = subprocess.run([sys.executable, "-m", "meas.pdfloat", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("pdfloat: v(xdut.xbias.no1) at 1.1240 V, 676.0 mV")
    assert lines[-2:] == ["worst_mv = 676", "nodes = 2"]
