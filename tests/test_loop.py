import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import synthetic
from meas import loop, wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def exact_crossing(loop_gain_at, low=1e3, high=1e10):
    """Frequency where |T| = 1, by bisection in log frequency."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop_gain_at(middle)) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def measured(tmp_path, loop_gain):
    synthetic.write_probe(tmp_path / "loop_dm.txt", loop_gain)
    return loop.measure_probe(tmp_path, "dm")


# ---- Tian formula -----------------------------------------------------------

def test_tian_formula_returns_model_loop_gain():
    """Loop model: ve = -A v(x) drives y through Zy, and Zx loads x.

    Solving the nodes gives vx = (Vz + Iz Zy) Zx / (Zy + (1 + A) Zx) and
    ip = ((1 + A) vx - Vz) / Zy. The voltage run (Vz = 1) then has
    Tv = A + Zy/Zx, the current run (Iz = 1) has Ti = (1 + A) Zx/Zy, and
    (Tv Ti - 1)/(Tv + Ti + 2) reduces to A Zx/(Zx + Zy).
    """
    rng = np.random.default_rng(7)
    size = 200
    gain = rng.lognormal(3, 3, size) * np.exp(1j * rng.uniform(-np.pi, np.pi, size))
    zx = rng.lognormal(7, 2, size) * np.exp(1j * rng.uniform(-1.5, 1.5, size))
    zy = rng.lognormal(7, 2, size) * np.exp(1j * rng.uniform(-1.5, 1.5, size))
    vx, ip = synthetic.probe_runs(gain, zx, zy)

    np.testing.assert_allclose(-(vx - 1) / vx, gain + zy / zx, rtol=1e-9)
    np.testing.assert_allclose(ip / (1 - ip), (1 + gain) * zx / zy, rtol=1e-9)
    np.testing.assert_allclose(loop.tian_loop_gain(vx, ip), gain * zx / (zx + zy), rtol=1e-8)


def test_ngspice_probe_deck():
    # two-pole loop of tests/cases/tian_probe.cir: 500, 100 kHz, 200 MHz
    frequency, loop_gain = loop.probe_loop_gain(CASES / "tian_probe.txt")
    expected = synthetic.two_pole(500, 1e5, 2e8, frequency)
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-4)

    crossing = exact_crossing(lambda f: synthetic.two_pole(500, 1e5, 2e8, np.array(f)))
    margin = 180 + np.degrees(np.angle(synthetic.two_pole(500, 1e5, 2e8, np.array(crossing))))
    pm, fc, t0 = loop.phase_margin(frequency, loop_gain)
    assert pm == pytest.approx(margin, abs=0.5)
    assert fc == pytest.approx(crossing, rel=0.01)
    assert t0 == pytest.approx(20 * np.log10(500), abs=0.01)


# ---- phase margin -----------------------------------------------------------

def test_one_pole(tmp_path):
    t0, p1 = 1000, 100e3
    crossing = p1 * np.sqrt(t0 ** 2 - 1)
    pm, fc, dc = measured(tmp_path, t0 / (1 + 1j * synthetic.FREQUENCY / p1))
    assert pm == pytest.approx(180 - np.degrees(np.arctan(crossing / p1)), abs=0.5)
    assert fc == pytest.approx(crossing, rel=0.01)
    assert dc == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("margin", [45, 60, 75])
def test_two_pole(tmp_path, margin):
    t0, p2 = synthetic.two_pole_for_margin(margin)
    loop_gain = synthetic.two_pole(t0, 10e3, p2)
    pm, fc, dc = measured(tmp_path, loop_gain)
    assert pm == pytest.approx(margin, abs=0.5)
    assert fc == pytest.approx(50e6, rel=0.01)
    assert dc == pytest.approx(20 * np.log10(abs(loop_gain[0])), abs=0.01)


def mutate(path, kind):
    data = wave.read(path)
    columns = {name: data[name].copy() for name in data.names}
    if kind == "runs swapped":
        columns["re_vx"], columns["re_ip"] = data["re_ip"], data["re_vx"]
        columns["im_vx"], columns["im_ip"] = data["im_ip"], data["im_vx"]
    elif kind == "real and imaginary swapped":
        columns["re_vx"], columns["im_vx"] = data["im_vx"], data["re_vx"]
    elif kind == "imaginary sign":
        columns["im_vx"] = -data["im_vx"]
        columns["im_ip"] = -data["im_ip"]
    elif kind == "current sign":
        columns["re_ip"], columns["im_ip"] = -data["re_ip"], -data["im_ip"]
    wave.write(path, columns)


MUTATIONS = ["runs swapped", "real and imaginary swapped", "imaginary sign", "current sign"]


@pytest.mark.parametrize("kind", ["double gain"] + MUTATIONS)
def test_mistakes_are_caught(tmp_path, kind):
    t0, p2 = synthetic.two_pole_for_margin(60)
    loop_gain = synthetic.two_pole(t0, 10e3, p2)
    scale = 2 if kind == "double gain" else 1
    synthetic.write_probe(tmp_path / "loop_dm.txt", scale * loop_gain)
    if kind in MUTATIONS:
        mutate(tmp_path / "loop_dm.txt", kind)
    try:
        pm, fc, dc = loop.measure_probe(tmp_path, "dm")
    except wave.MeasureError:
        return
    assert (abs(pm - 60) > 0.5 or abs(fc / 50e6 - 1) > 0.01
            or abs(dc - 20 * np.log10(abs(loop_gain[0]))) > 0.01)


def test_positive_feedback_fails(tmp_path):
    t0, p2 = synthetic.two_pole_for_margin(60)
    loop_gain = -synthetic.two_pole(t0, 10e3, p2)
    pm, fc, dc = measured(tmp_path, loop_gain)
    assert pm < 0
    assert dc == pytest.approx(20 * np.log10(abs(loop_gain[0])), abs=0.01)

    # one pole: T starts at -180 deg and ends at -270 deg
    pm, _, _ = measured(tmp_path, -1000 / (1 + 1j * synthetic.FREQUENCY / 100e3))
    assert pm == pytest.approx(-90, abs=0.5)


def test_no_crossing(tmp_path):
    with pytest.raises(wave.MeasureError, match="no unity crossing"):
        measured(tmp_path, 0.5 / (1 + 1j * synthetic.FREQUENCY / 100e3))
    with pytest.raises(wave.MeasureError, match="no unity crossing"):
        measured(tmp_path, 1e6 / (1 + 1j * synthetic.FREQUENCY / 1e6))


# ---- several unity crossings --------------------------------------------------

def resonance(t0, p1, p2, f0, q_zero, q_pole):
    """Two-pole loop times a pair of complex zeros and poles at f0: a peak
    where q_pole > q_zero, a notch where q_pole < q_zero."""
    w1, w2, w0 = (2 * np.pi * f for f in (p1, p2, f0))
    numerator = np.polymul([t0 * w1 * w2], [1, w0 / q_zero, w0 ** 2])
    denominator = np.polymul(np.polymul([1, w1], [1, w2]), [1, w0 / q_pole, w0 ** 2])
    return numerator, denominator


def exact_margins(polynomials):
    """Every unity crossing and its margin, by root finding on a fine grid."""
    def level(log_f):
        return np.log(abs(rational(polynomials, np.exp(log_f))))

    grid = np.log(np.logspace(3, 10, 20001))
    levels = level(grid)
    margins = []
    for index in np.flatnonzero(np.sign(levels[:-1]) != np.sign(levels[1:])):
        crossing = np.exp(brentq(level, grid[index], grid[index + 1]))
        angle = np.degrees(np.angle(rational(polynomials, crossing)))
        margins.append((crossing, 180 + angle if angle <= 0 else angle - 180))
    return margins


# The peak's last crossing lags; the notch's first crossing, into the notch, lags.
SEVERAL = {"peak": (resonance(1000, 20e3, 400e6, 60e6, 1, 4), 2),
           "notch": (resonance(1000, 10e3, 300e6, 2e6, 4, 0.5), 0)}


@pytest.mark.parametrize("shape", SEVERAL)
def test_several_crossings_take_the_worst(tmp_path, shape):
    polynomials, worst_index = SEVERAL[shape]
    numerator, denominator = polynomials
    assert np.all(np.roots(np.polyadd(numerator, denominator)).real < 0)
    margins = exact_margins(polynomials)
    assert len(margins) == 3
    crossing, margin = min(margins, key=lambda item: item[1])
    assert margins.index((crossing, margin)) == worst_index
    assert max(item[1] for item in margins) - margin > 30

    # a fine sweep, so the interpolation between points is not what is tested
    frequency = np.logspace(3, 10, 1401)
    synthetic.write_probe(tmp_path / "loop_dm.txt", rational(polynomials, frequency), frequency)
    pm, fc, _ = loop.measure_probe(tmp_path, "dm")
    assert pm == pytest.approx(margin, abs=0.5)
    assert fc == pytest.approx(crossing, rel=0.01)


# ---- open loop broken at the gates ---------------------------------------------

def test_broken_loop_on_an_amplifier_model(tmp_path):
    drive, injection = synthetic.amplifier_runs()
    synthetic.write_broken_loop(tmp_path / "loop_ol.txt", drive, injection)
    frequency, gain = loop.read_open_loop(tmp_path / "loop_ol.txt")
    expected = synthetic.amplifier_gain(frequency)
    np.testing.assert_allclose(gain, expected, rtol=1e-6)

    # the copy of the gates moves the crossing
    crossing = exact_crossing(lambda f: synthetic.amplifier_gain(f)[0])
    unloaded = exact_crossing(lambda f: 2 * synthetic.amplifier_nodes(f, 0.5, 0, 0)[1][0])
    assert unloaded / crossing > 1.08
    assert loop.unity_crossing(frequency, gain)[0] == pytest.approx(crossing, rel=0.005)
    assert loop.dc_gain_db(gain) == pytest.approx(20 * np.log10(abs(expected[0])), abs=0.01)


@pytest.mark.parametrize("mistake", ["gate current sign", "gate current doubled",
                                     "injection sign", "injected output sign", "copy left out"])
def test_broken_loop_mistakes_are_caught(mistake):
    (vod, vid, ig, vn), (vod_inj, vn_inj) = synthetic.amplifier_runs()
    if mistake == "gate current sign":
        ig = -ig
    elif mistake == "gate current doubled":
        ig = 2 * ig
    elif mistake == "injection sign":
        vn_inj = -vn_inj
    elif mistake == "injected output sign":
        vod_inj = -vod_inj
    else:
        ig = np.zeros_like(ig)
    frequency = synthetic.FREQUENCY
    gain = loop.broken_loop_gain((vod, vid, ig, vn), (vod_inj, vn_inj))
    crossing = loop.unity_crossing(frequency, synthetic.amplifier_gain(frequency))[0]
    assert abs(loop.unity_crossing(frequency, gain)[0] / crossing - 1) > 0.02


def test_open_loop(tmp_path):
    gain = lambda f: synthetic.two_pole(3000, 30e3, 300e6, np.asarray(f))
    synthetic.write_open_loop(tmp_path / "loop_ol.txt", gain(synthetic.FREQUENCY))
    frequency, measured_gain = loop.read_open_loop(tmp_path / "loop_ol.txt")
    assert loop.dc_gain_db(measured_gain) == pytest.approx(
        20 * np.log10(abs(gain(1e3))), abs=0.01)
    assert loop.unity_crossing(frequency, measured_gain)[0] == pytest.approx(
        exact_crossing(gain), rel=0.005)


# ---- command line --------------------------------------------------------------

def parse(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_command_line(tmp_path):
    synthetic.write_loop_files(tmp_path, margin_dm=65, margin_cm=55)
    run = subprocess.run([sys.executable, "-m", "meas.loop", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert list(figures) == ["gain_db", "ugf_mhz", "ugf_closed_mhz", "pm_dm_deg", "fc_dm_mhz",
                             "t0_dm_db", "pm_cm_deg", "fc_cm_mhz", "t0_cm_db", "pm_cmfb_deg",
                             "fc_cmfb_mhz", "t0_cmfb_db", "cm_input_loop", "ocm_err_mv"]
    assert figures["ocm_err_mv"] == pytest.approx(6.3, abs=1e-6)
    assert figures["pm_dm_deg"] == pytest.approx(65, abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(55, abs=0.5)
    assert figures["fc_dm_mhz"] == pytest.approx(50, rel=0.01)
    assert figures["fc_cm_mhz"] == pytest.approx(20, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3000), abs=0.01)

    # the closed-loop reading is written 1.3 times the broken-loop gain
    gain = lambda f: synthetic.two_pole(3000, 30e3, 300e6, np.asarray(f))
    assert figures["ugf_mhz"] == pytest.approx(exact_crossing(gain) / 1e6, rel=0.005)
    assert figures["ugf_closed_mhz"] == pytest.approx(
        exact_crossing(lambda f: 1.3 * gain(f)) / 1e6, rel=0.005)


def test_command_line_missing_file(tmp_path):
    synthetic.write_loop_files(tmp_path)
    (tmp_path / "loop_cm.txt").unlink()
    run = subprocess.run([sys.executable, "-m", "meas.loop", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "loop_cm.txt: no such file" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("ocm", [0.8937, 0.9063])
def test_output_common_mode_error_either_side(tmp_path, ocm):
    synthetic.write_loop_files(tmp_path, ocm=ocm)
    assert loop.measure(tmp_path)["ocm_err_mv"] == pytest.approx(6.3, abs=1e-6)


def test_operating_point_missing_fails(tmp_path):
    synthetic.write_loop_files(tmp_path)
    (tmp_path / "mc_op.txt").unlink()
    with pytest.raises(wave.FormatError, match="mc_op.txt"):
        loop.measure(tmp_path)


@pytest.mark.parametrize("kind", ["cut line", "text", "missing column", "nan", "no crossing"])
def test_broken_probe_file(tmp_path, capsys, kind):
    synthetic.write_loop_files(tmp_path)
    path = tmp_path / "loop_dm.txt"
    lines = path.read_text().splitlines(keepends=True)
    if kind == "cut line":
        lines[-1] = lines[-1][:30]
    elif kind == "text":
        lines[40] = lines[40].replace("e-0", "x-0", 1)
    elif kind == "nan":
        fields = lines[40].split()
        lines[40] = " " + " ".join(fields[:2] + ["nan"] + fields[3:]) + " \n"
    elif kind == "missing column":
        data = wave.read(path)
        wave.write(path, {name: data[name] for name in data.names if name != "im_ip"})
        lines = path.read_text().splitlines(keepends=True)
    else:
        synthetic.write_probe(path, 0.5 / (1 + 1j * synthetic.FREQUENCY / 100e3))
        lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines))

    with pytest.raises(wave.MeasureError):
        loop.measure(tmp_path)
    assert loop.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "loop_dm.txt" in output.err


@pytest.mark.parametrize("name", ["loop_ol.txt", "loop_closed.txt", "loop_dm.txt",
                                  "loop_cm.txt", "loop_cmh.txt"])
def test_file_cut_at_a_line_fails(tmp_path, capsys, name):
    synthetic.write_loop_files(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-30]))

    assert loop.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "frequencies differ" in output.err


# ---- CM loop with the network's positive input loop --------------------------

def closed_loop_stable(cmfb, inner):
    """Whether 1 - inner + cmfb has its roots in the left half-plane.

    cmfb and inner are (numerator, denominator) polynomials in s, highest
    power first; the closed loop's characteristic polynomial is
    den_c den_i - num_i den_c + num_c den_i.
    """
    (num_c, den_c), (num_i, den_i) = cmfb, inner
    polynomial = np.polysub(np.polyadd(np.polymul(den_c, den_i), np.polymul(num_c, den_i)),
                            np.polymul(num_i, den_c))
    return bool(np.all(np.roots(polynomial).real < 0))


def rational(polynomials, frequency=synthetic.FREQUENCY):
    s = 2j * np.pi * frequency
    numerator, denominator = polynomials
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def cmfb_two_pole(t0, p1, p2):
    w1, w2 = 2 * np.pi * p1, 2 * np.pi * p2
    return [t0 * w1 * w2], np.polymul([1, w1], [1, w2])


def input_loop(t_pos, pole):
    w = 2 * np.pi * pole
    return [t_pos * w], [1, w]


def write_cm_pair(directory, cmfb, inner):
    held, own = rational(cmfb), rational(inner)
    synthetic.write_probe(directory / "loop_cmh.txt", held)
    synthetic.write_probe(directory / "loop_cm.txt", held / (1 - own))


def expected_margin(loop_gain):
    """180 deg less the wrapped phase at the unity crossing, by bisection."""
    def at(f):
        return np.interp(np.log10(f), np.log10(synthetic.FREQUENCY), np.abs(loop_gain))
    crossing = exact_crossing(lambda f: at(f))
    index = np.searchsorted(synthetic.FREQUENCY, crossing)
    angle = np.degrees(np.angle(loop_gain[index - 1:index + 1])).mean()
    return 180 - abs(angle), crossing


def test_positive_input_loop_inside_a_stable_cm_loop(tmp_path):
    # CMFB alone: 4000, poles at 10 kHz and 200 MHz; the input path shares the
    # first stage's dominant pole, as in the OTA: 150, pole at 10 kHz
    cmfb, inner = cmfb_two_pole(4000, 10e3, 200e6), input_loop(150, 10e3)
    assert closed_loop_stable(cmfb, inner)
    write_cm_pair(tmp_path, cmfb, inner)
    figures = loop.common_mode(tmp_path)
    net = rational(cmfb) / (1 - rational(inner))
    margin, crossing = expected_margin(net)
    assert figures["cm_input_loop"] == pytest.approx(150, rel=0.01)
    assert figures["pm_cm_deg"] == pytest.approx(margin, abs=1)
    assert figures["pm_cm_deg"] > 0
    assert figures["fc_cm_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert figures["pm_cmfb_deg"] > 0


def test_wrong_sign_cmfb_fails_with_input_loop(tmp_path):
    cmfb, inner = cmfb_two_pole(-4000, 10e3, 200e6), input_loop(150, 10e3)
    assert not closed_loop_stable(cmfb, inner)
    write_cm_pair(tmp_path, cmfb, inner)
    figures = loop.common_mode(tmp_path)
    assert figures["pm_cm_deg"] < 0
    assert figures["pm_cmfb_deg"] < 0


def test_input_loop_stronger_than_cmfb_fails(tmp_path):
    # the CMFB alone is fine, but the positive loop wins at DC
    cmfb, inner = cmfb_two_pole(100, 10e3, 200e6), input_loop(150, 10e3)
    assert not closed_loop_stable(cmfb, inner)
    write_cm_pair(tmp_path, cmfb, inner)
    figures = loop.common_mode(tmp_path)
    assert figures["pm_cmfb_deg"] > 0
    assert figures["pm_cm_deg"] < 0
