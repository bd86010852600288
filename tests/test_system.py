import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from meas import system, wake, wave

ROOT = Path(__file__).resolve().parents[1]
NS = synthetic.NS
VDD = synthetic.VDD

# (50 % time in ns, source difference after the edge); the source returns to
# zero 20 ns into each reset
STEPS = [(620, 0.4), (890, 0.0), (990, -0.4), (1760, 0.0), (1960, 0.4), (2980, 0.0), (3180, -0.4)]
RELEASES = [600, 970, 1940, 3160]
RESETS = [870, 1740, 2960]
# Clock edges every 20 ns from 18 ns. pd falls and quarter rises 2 ns after an
# edge, and ready rises 2 ns after the edge that ends the count: 12 cycles
# from the wake, 7 from the rate change, which comes during the third reset
# as the controller holds rst through its count.
CLOCK_FIRST, PERIOD = 18, 20
WAKE, CHANGE, SLEEP = 200, 1780, 4180
READY = [(440, 1), (CHANGE, 0), (1920, 1), (SLEEP, 0)]


@pytest.fixture
def controller(tmp_path):
    path = tmp_path / "ilmota_ctrl.sv"
    path.write_text("parameter int WAKE_FULL = 12, parameter int WAKE_QUARTER = 7,\n"
                    "parameter int WAKE_FULL_SC = 14, parameter int WAKE_QUARTER_SC = 6\n")
    return path


@pytest.fixture(autouse=True)
def case_counts(monkeypatch, controller):
    monkeypatch.setattr(wake, "CONTROLLER", controller)


def system_run(path, residues=None, tau=10 * NS, gain=2.0, rate_shift=0.0, drop=(),
               reset_steps=False, change_at=CHANGE, ready_edges=READY, extra_changes=(), sc_edges=()):
    """Whole-circuit run with known settled errors.

    residues maps (rate, rising) to the error of that step as a share of its
    0.8 V swing; drop names events to leave out; extra_changes are further
    (time in ns, level) edges of quarter after change_at, which leave the
    outputs alone, and sc_edges those of sc.
    """
    residues = residues or {}
    time = np.arange(0, 4380 * NS, 0.5 * NS)
    vdd = np.interp(time, [0, 100 * NS], [0, VDD])

    steps = [(at, value) for at, value in STEPS
             if not ("quarter_fall" in drop and at == 3180)]
    if reset_steps:
        # an extra step while rst is high, which must not count
        steps.append((1800, 0.4))
        steps.append((1850, 0.0))
        steps.sort()
    releases = [] if "release" in drop else RELEASES
    pd_edges = [] if "wake" in drop else [(WAKE * NS, 0.0)]
    if "sleep" not in drop:
        pd_edges.append((SLEEP * NS, VDD))
    rst_edges = sorted([(at * NS, 0.0) for at in releases] + [(at * NS, VDD) for at in RESETS])
    change = [] if "change" in drop else [(change_at * NS, VDD)]

    clock_edges = [((at + shift) * NS, level) for at in range(CLOCK_FIRST, 4380, PERIOD)
                   for shift, level in ((0, VDD), (PERIOD / 2, 0.0))]
    clk = np.minimum(vdd, synthetic.ramp(time, clock_edges, 0.0))
    pd = np.minimum(vdd, synthetic.ramp(time, pd_edges, VDD))
    rst = np.minimum(vdd, synthetic.ramp(time, rst_edges, VDD))
    quarter = synthetic.ramp(time, change + [(at * NS, level) for at, level in extra_changes], 0.0)
    ready = synthetic.ramp(time, [(at * NS, level * VDD) for at, level in ready_edges], 0.0)
    sc = synthetic.ramp(time, [(at * NS, level * VDD) for at, level in sc_edges], 0.0)
    vsd = synthetic.ramp(time, [(at * NS, value) for at, value in steps], 0.0)

    # differential output: gain times the source change since the last release
    settle = lambda elapsed: synthetic.first_order(elapsed, tau)
    fast = lambda elapsed: synthetic.first_order(elapsed, 2 * NS)
    moves, reference, level, held = [], 0.0, 0.0, 0.0
    events = [(at, "vsd", value) for at, value in steps]
    events += [(at / NS, "rst", value) for at, value in rst_edges]
    events += [(change_at, "change", None)] if change else []
    for at, kind, value in sorted(events):
        if kind == "rst":
            if value > 0:
                held = 0.0
                moves.append((at * NS, 0.0, fast))
            else:
                reference = level
            continue
        if kind == "change":
            held += rate_shift
            moves.append((at * NS, held, fast))
            continue
        resetting = np.interp(at * NS, time, rst) > VDD / 2
        if not resetting and abs(value - level) >= 0.1:
            rate = "quarter" if at > change_at else "full"
            residue = residues.get((rate, value > level), 0.0)
            held = gain * (value - reference) + residue * 2 * abs(value - level)
            moves.append((at * NS, held, settle))
        level = value
    vod = synthetic.respond(time, 0.0, moves)
    vod = np.where(time > SLEEP * NS, 0.0, vod)

    ocm = 0.9 * vdd / VDD
    wave.write(path, {
        "time": time, "vdd": vdd, "clk": clk, "pd": pd, "rst": rst, "quarter": quarter, "ready": ready, "sc": sc,
        "outp": ocm + vod / 2, "outn": ocm - vod / 2, "vocm": ocm,
        "srcp": (1.0 + vsd / 2) * vdd / VDD, "srcn": (1.0 - vsd / 2) * vdd / VDD,
    })


@pytest.mark.parametrize("residues, worst, full, quarter", [
    ({("full", True): 0.002, ("full", False): -0.005,
      ("quarter", True): 0.003, ("quarter", False): 0.007}, 0.7, 0.5, 0.7),
    ({("full", True): 0.007, ("full", False): 0.003,
      ("quarter", True): -0.005, ("quarter", False): 0.002}, 0.7, 0.7, 0.5),
])
def test_known_errors(tmp_path, residues, worst, full, quarter):
    system_run(tmp_path / "system.txt", residues=residues)
    figures = system.measure(tmp_path)
    assert figures["err_pct"] == pytest.approx(worst, abs=0.005)
    assert figures["err_full_pct"] == pytest.approx(full, abs=0.005)
    assert figures["err_quarter_pct"] == pytest.approx(quarter, abs=0.005)


def test_settling_time(tmp_path):
    # first order: 0.1 % of the swing after tau * ln(1000)
    system_run(tmp_path / "system.txt", tau=12 * NS)
    figures = system.measure(tmp_path)
    assert figures["settle_full_ns"] == pytest.approx(12 * np.log(1000), abs=0.5)
    assert figures["settle_quarter_ns"] == pytest.approx(12 * np.log(1000), abs=0.5)


def test_gain_of_one_reads_half_the_step(tmp_path):
    system_run(tmp_path / "system.txt", gain=1.0)
    assert system.measure(tmp_path)["err_pct"] == pytest.approx(50, abs=0.1)


def test_inverted_output_fails(tmp_path):
    system_run(tmp_path / "system.txt", gain=-2.0)
    assert system.measure(tmp_path)["err_pct"] == pytest.approx(200, abs=0.1)


def test_rate_change_while_running_is_a_window_edge(tmp_path):
    # the sample held through the change still reads its own error
    system_run(tmp_path / "system.txt", change_at=1240, rate_shift=0.004,
               ready_edges=[(440, 1), (1240, 0), (1380, 1), (SLEEP, 0)])
    assert system.measure(tmp_path)["err_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("ready_edges, at", [
    ([(650, 1), (SLEEP, 0)], 600),
    ([(440, 1), (CHANGE, 0), (2000, 1), (SLEEP, 0)], 1940),
])
def test_sample_released_before_ready_fails(tmp_path, ready_edges, at):
    system_run(tmp_path / "system.txt", ready_edges=ready_edges)
    with pytest.raises(wave.MeasureError, match=f"released at {at}.* while ready is low"):
        system.measure(tmp_path)


def test_steps_during_reset_do_not_count(tmp_path):
    system_run(tmp_path / "system.txt", reset_steps=True)
    assert system.measure(tmp_path)["err_pct"] == pytest.approx(0, abs=0.01)


def test_known_counts(tmp_path):
    system_run(tmp_path / "system.txt")
    figures = system.measure(tmp_path)
    assert figures["wake_cycles"] == 12
    assert figures["change_cycles"] == 7


@pytest.mark.parametrize("ready_edges, message", [
    ([(460, 1), (CHANGE, 0), (1920, 1), (SLEEP, 0)],
     "ready rose 13 clock cycles after the wake at 200.000 ns, where WAKE_FULL is 12"),
    ([(420, 1), (CHANGE, 0), (1920, 1), (SLEEP, 0)],
     "ready rose 11 clock cycles after the wake"),
    ([(440, 1), (CHANGE, 0), (1900, 1), (SLEEP, 0)],
     "ready rose 6 clock cycles after the rate change at 1780.000 ns, where WAKE_QUARTER is 7"),
])
def test_miscount_fails(tmp_path, ready_edges, message):
    system_run(tmp_path / "system.txt", ready_edges=ready_edges)
    with pytest.raises(wave.MeasureError, match=message):
        system.measure(tmp_path)


def test_counts_of_the_other_rate_fail(tmp_path):
    system_run(tmp_path / "system.txt")
    swapped = tmp_path / "swapped.sv"
    swapped.write_text("parameter int WAKE_FULL = 7, parameter int WAKE_QUARTER = 12\n")
    with pytest.raises(wave.MeasureError, match="where WAKE_FULL is 7"):
        system.measure(tmp_path, swapped)


def test_ready_held_through_a_rate_change_fails(tmp_path):
    system_run(tmp_path / "system.txt", ready_edges=[(440, 1), (SLEEP, 0)])
    with pytest.raises(wave.MeasureError, match="ready never rises after the rate change"):
        system.measure(tmp_path)


def test_every_rate_change_is_counted(tmp_path):
    # quarter falls back 2 ns after an edge and rises again, each change with its own count
    system_run(tmp_path / "system.txt", change_at=1240, rate_shift=0.004,
               ready_edges=[(440, 1), (1240, 0), (1380, 1), (1400, 0), (1640, 1), (1780, 0),
                            (1920, 1), (SLEEP, 0)], extra_changes=[(1400, 0.0), (1780, VDD)])
    figures = system.measure(tmp_path)
    assert [figures[f"change{index}_cycles"] for index in (1, 2, 3)] == [7, 12, 7]


# SC mode from the wake, a change to CT mode and back while a full-rate sample is held,
# then the rate change: 14 cycles (WAKE_FULL_SC), 12 (WAKE_FULL), 14, and 6 (WAKE_QUARTER_SC)
SC_EDGES = [(WAKE, 1), (1220, 0), (1480, 1)]
SC_READY = [(480, 1), (1220, 0), (1460, 1), (1480, 0), (1760, 1), (CHANGE, 0), (1900, 1), (SLEEP, 0)]


def test_mode_changes_are_counted(tmp_path):
    system_run(tmp_path / "system.txt", sc_edges=SC_EDGES, ready_edges=SC_READY)
    figures = system.measure(tmp_path)
    assert figures["wake_cycles"] == 14
    assert [figures["mode_change1_cycles"], figures["mode_change2_cycles"]] == [12, 14]
    assert figures["change_cycles"] == 6
    assert figures["err_pct"] == pytest.approx(0, abs=0.01)


def test_mode_change_with_the_ct_count_fails(tmp_path):
    ready = [(480, 1), (1220, 0), (1460, 1), (1480, 0), (1720, 1), (CHANGE, 0), (1900, 1), (SLEEP, 0)]
    system_run(tmp_path / "system.txt", sc_edges=SC_EDGES, ready_edges=ready)
    with pytest.raises(wave.MeasureError, match="12 clock cycles after the mode change at 1480.000 ns, "
                                                "where WAKE_FULL_SC is 14"):
        system.measure(tmp_path)


def test_sc_run_without_a_mode_change_fails(tmp_path):
    ready = [(480, 1), (CHANGE, 0), (1900, 1), (SLEEP, 0)]
    system_run(tmp_path / "system.txt", sc_edges=[(WAKE, 1)], ready_edges=ready)
    with pytest.raises(wave.MeasureError, match="no mode change to SC while running, no mode change to CT"):
        system.measure(tmp_path)


def test_garbled_controller_fails(tmp_path, capsys):
    system_run(tmp_path / "system.txt")
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("parameter int WAKE_FULL = 12\n")
    with pytest.raises(wave.MeasureError, match="0 definitions of parameter WAKE_QUARTER"):
        system.measure(tmp_path, garbled)
    assert system.main([str(tmp_path), str(garbled)]) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(wave.MeasureError, match="no such file"):
        system.measure(tmp_path, tmp_path / "rtl" / "ilmota_ctrl.sv")


@pytest.mark.parametrize("drop, message", [
    ("wake", "no pd fall"),
    ("sleep", "no pd rise"),
    ("release", "no rising large step at full-rate"),
    ("change", "no rising large step at quarter-rate"),
    ("quarter_fall", "no falling large step at quarter-rate"),
])
def test_missing_event_fails(tmp_path, capsys, drop, message):
    system_run(tmp_path / "system.txt", drop=(drop,))
    with pytest.raises(wave.MeasureError, match=message):
        system.measure(tmp_path)
    assert system.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["word", "cut", "column", "clock", "empty", "no file"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    path = tmp_path / "system.txt"
    system_run(path)
    lines = path.read_text().splitlines(keepends=True)
    if damage == "word":
        fields = lines[500].split()
        fields[5] = "1.2.3"
        lines[500] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif damage == "cut":
        path.write_text("".join(lines)[:-20])
    elif damage in ("column", "clock"):
        data = wave.read(path)
        dropped = "quarter" if damage == "column" else "clk"
        wave.write(path, {name: data[name] for name in data.names if name != dropped})
    elif damage == "empty":
        path.write_text("")
    else:
        path.unlink()
    with pytest.raises(wave.FormatError):
        system.measure(tmp_path)
    assert system.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_line(tmp_path, controller):
    system_run(tmp_path / "system.txt", residues={("quarter", False): 0.004})
    result = subprocess.run([sys.executable, "-m", "meas.system", str(tmp_path), str(controller)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["err_pct", "err_full_pct", "err_quarter_pct",
                             "settle_full_ns", "settle_quarter_ns", "wake_cycles", "change_cycles"]
    assert float(figures["err_pct"]) == pytest.approx(0.4, abs=0.005)
