"""ctrl_sim's checker on waveforms from a cycle model of the controller, clean and with slips."""
import numpy as np
import pytest

from tb.ctrl_check import COLUMNS, WaveformError, check

WAKE_FULL = 25
WAKE_QUARTER = 63
WAKE_FULL_SC = 33
WAKE_QUARTER_SC = 71
COUNTS = (WAKE_FULL, WAKE_QUARTER, WAKE_FULL_SC, WAKE_QUARTER_SC)
STEP = 0.25e-9
PERIOD = 20e-9
VDD = 1.8
# bridge and driver delay of the simulated outputs
LAG = 2e-9


def timeline(wake_full, wake_quarter, wake_full_sc, wake_quarter_sc, pulse=True):
    """Input edges as in the ctrl_sim deck: (signal, time, level)."""
    full, quarter = (wake_full + 8) * PERIOD, (wake_quarter + 8) * PERIOD
    full_sc, quarter_sc = (wake_full_sc + 8) * PERIOD, (wake_quarter_sc + 8) * PERIOD
    release = 1.2e-6 + 7e-9
    samples = release + full
    sleep = samples + 400e-9
    short = sleep + 300e-9 + full
    rate_up = short + full
    sleep_quarter = rate_up + quarter
    rate_down = sleep_quarter + 300e-9 + quarter
    samples2 = rate_down + full
    reset = samples2 + 200e-9
    mode_up = reset + 40e-9 + full
    sleep_sc = mode_up + full_sc
    mode_pulse = sleep_sc + 300e-9 + full_sc
    rate_sc = mode_pulse + 200e-9
    mode_down = rate_sc + 400e-9
    mode_up2 = mode_down + quarter
    events = [
        ("rst_n", 0, 0), ("rst_n", release, 1), ("rst_n", reset, 0), ("rst_n", reset + 30e-9, 1),
        ("en", 0, 1), ("en", sleep, 0), ("en", sleep + 300e-9, 1),
        ("en", sleep_quarter, 0), ("en", sleep_quarter + 300e-9, 1),
        ("rate", 0, 0), ("rate", rate_up, 1), ("rate", rate_down, 0),
        ("en", sleep_sc, 0), ("en", sleep_sc + 300e-9, 1), ("rate", rate_sc, 1),
        ("sc_req", 0, 0), ("sc_req", mode_up, 1), ("sc_req", mode_down, 0), ("sc_req", mode_up2, 1),
        ("sample_rst", 0, 1), ("sample_rst", samples, 0), ("sample_rst", samples + 100e-9, 1),
        ("sample_rst", samples + 140e-9, 0), ("sample_rst", samples + 240e-9, 1),
        ("sample_rst", samples + 280e-9, 0), ("sample_rst", samples2, 1),
        ("sample_rst", samples2 + 40e-9, 0), ("sample_rst", samples2 + 100e-9, 1),
        ("sample_rst", samples2 + 140e-9, 0),
    ]
    if pulse:
        events += [("en", short, 0), ("en", short + 5e-9, 1)]
        events += [("sc_req", mode_pulse, 0), ("sc_req", mode_pulse + 5e-9, 1)]
    return events, mode_up2 + quarter_sc


def simulate(path, wake_full=WAKE_FULL, wake_quarter=WAKE_QUARTER, wake_full_sc=WAKE_FULL_SC,
             wake_quarter_sc=WAKE_QUARTER_SC, slip=None, pulse=True):
    """Sample a cycle model of the controller and the OTA's outputs, and write them as wrdata does."""
    events, end = timeline(wake_full, wake_quarter, wake_full_sc, wake_quarter_sc, pulse)
    time = np.arange(0, end, STEP)
    vdd = VDD * np.minimum(time / 1e-6, 1)
    inputs = {}
    for name in ("rst_n", "en", "rate", "sample_rst", "sc_req"):
        level = np.zeros_like(time)
        for signal, start, value in sorted(event for event in events if event[0] == name):
            level[time >= start] = value
        inputs[name] = level > 0.5
    clock = (time % PERIOD) < PERIOD / 2

    wakes = {(False, False): wake_full, (True, False): wake_quarter,
             (False, True): wake_full_sc, (True, True): wake_quarter_sc}
    preset_cycles = 4 if slip == "short_preset" else 8
    en_sync = [False, False]
    rate_sync = [False, False]
    sc_sync = [False, False]
    powered, stale, quarter, sc, count, counted = False, True, False, False, 0, False
    cycle, preset_done, p1, p2, pre = 0, False, False, False, False
    names = ("pd", "quarter", "rst", "ready", "sc", "p1", "p2", "pre")
    outputs = {name: np.zeros_like(time, dtype=bool) for name in names}
    for index in range(time.size):
        rst_n, en, rate, sample_rst, sc_req = (inputs[name][index]
                                               for name in ("rst_n", "en", "rate", "sample_rst", "sc_req"))
        if index and clock[index] and not clock[index - 1]:
            if stale or rate_sync[1] != quarter or sc_sync[1] != sc:
                next_state = (rate_sync[1], sc_sync[1], 0, False)
            elif not counted:
                end_count = wakes[(quarter, sc)] - 1
                next_state = (quarter, sc, count, True) if count == end_count else (quarter, sc, count + 1, False)
            else:
                next_state = (quarter, sc, count, counted)
            refresh = en_sync[1] and (sc_sync[1] or slip == "phases_in_ct")
            if refresh:
                gap = 1 if slip == "phase_gap_dropped" else 2
                p1, p2, pre = cycle % 4 == 0, cycle % 4 == gap and preset_done, not preset_done
                if cycle == preset_cycles - 1:
                    preset_done = True
                cycle = (cycle + 1) % 8
            else:
                cycle, preset_done, p1, p2, pre = 0, False, False, False, False
            if slip == "stale_sync":
                stale = not en_sync[1]
            elif en_sync[1]:
                stale = False
            powered = en_sync[1]
            en_sync = [en, en_sync[0]]
            rate_sync = [rate, rate_sync[0]]
            sc_sync = [sc_req, sc_sync[0]]
            quarter, sc, count, counted = next_state
        off = not (rst_n and en)
        if not rst_n:
            en_sync, rate_sync, sc_sync = [False, False], [False, False], [False, False]
            quarter, sc, count, counted = False, False, 0, False
            stale = True
        if off:
            powered = False
            cycle, preset_done, p1, p2, pre = 0, False, False, False, False
            if slip != "stale_sync":
                stale = True
        pd = off or not powered
        rate_seen = rate_sync[1] if slip == "ready_sync" else rate
        mode_seen = sc_sync[1] if slip == "ready_mode_sync" else sc_req
        ready = counted and not stale and not pd and rate_seen == quarter and mode_seen == sc
        rst = (not ready) if slip == "no_pass_through" else (not ready or sample_rst)
        for name, value in zip(names, (pd, quarter, rst, ready, sc, p1, p2, pre)):
            outputs[name][index] = value

    lag = int(round(LAG / STEP))
    columns = {"time": time, "v(vdd)": vdd, "v(clk)": VDD * clock}
    for name in ("rst_n", "en", "rate", "sample_rst", "sc_req"):
        columns[f"v({name})"] = VDD * inputs[name]
    for name, value in outputs.items():
        delayed = np.concatenate([np.full(lag, value[0]), value[:-lag]])
        columns[f"v({name})"] = vdd * delayed
    common_mode = 0.01 if slip == "outputs_at_vss" else 0.9
    pd = columns["v(pd)"] > vdd / 2
    columns["v(outp)"] = np.where(pd, 0.0, common_mode)
    columns["v(outn)"] = np.where(pd, 0.0, common_mode)
    columns["v(vocm)"] = 0.9 * np.minimum(time / 1e-6, 1)

    data = np.column_stack([columns[name] for name in COLUMNS])
    with open(path, "w") as stream:
        stream.write(" ".join(COLUMNS) + "\n")
        np.savetxt(stream, data, fmt="%.9e")
    return path


def names(failures):
    return {name for name, _ in failures}


def test_clean_controller_passes(tmp_path):
    assert check(simulate(tmp_path / "run.txt"), *COUNTS) == []


@pytest.mark.parametrize("offset", [-1, 1])
def test_count_within_one_cycle_passes(tmp_path, offset):
    path = simulate(tmp_path / "run.txt", WAKE_FULL + offset, WAKE_QUARTER + offset)
    assert check(path, *COUNTS) == []


@pytest.mark.parametrize("offset", [-3, 3])
def test_wrong_count_fails(tmp_path, offset):
    failures = names(check(simulate(tmp_path / "run.txt", WAKE_FULL + offset, WAKE_QUARTER), *COUNTS))
    assert {"wake_reset_count", "wake_full_count", "pulse_count", "rate_down_count"} <= failures
    assert "wake_quarter_count" not in failures and "rate_up_count" not in failures


def test_half_count_fails(tmp_path):
    path = simulate(tmp_path / "run.txt", WAKE_FULL, WAKE_QUARTER // 2)
    assert {"wake_quarter_count", "rate_up_count"} <= names(check(path, *COUNTS))


def test_swapped_counts_fail(tmp_path):
    path = simulate(tmp_path / "run.txt", WAKE_QUARTER, WAKE_FULL)
    failures = names(check(path, *COUNTS))
    assert {"wake_full_count", "wake_quarter_count"} <= failures


def test_unseen_pulse_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="stale_sync"), *COUNTS))
    assert "pulse_count" in failures
    assert "wake_full_count" not in failures


def test_ready_from_synchronised_rate_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="ready_sync"), *COUNTS))
    assert {"rate_up_ready", "rate_down_ready", "ready_rate_mismatch"} <= failures


def test_sample_reset_not_passed_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="no_pass_through"), *COUNTS))
    assert "pass_through" in failures


def test_outputs_latched_at_vss_fail(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="outputs_at_vss"), *COUNTS))
    assert {"wake_reset_outputs", "pulse_outputs", "rate_up_outputs"} <= failures


def test_missing_case_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", pulse=False), *COUNTS))
    assert {"missing_short_pulse", "missing_pulse", "missing_mode_pulse"} <= failures


def test_wrong_sc_count_fails(tmp_path):
    path = simulate(tmp_path / "run.txt", wake_full_sc=WAKE_FULL, wake_quarter_sc=WAKE_QUARTER)
    failures = names(check(path, *COUNTS))
    assert {"mode_up_count", "wake_full_sc_count"} <= failures
    assert "wake_full_count" not in failures and "mode_down_count" not in failures


def test_ready_from_synchronised_mode_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="ready_mode_sync"), *COUNTS))
    assert {"mode_up_ready", "mode_pulse_ready", "ready_mode_mismatch"} <= failures


def test_dropped_phase_gap_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="phase_gap_dropped"), *COUNTS))
    assert "phase_gap" in failures
    assert "phase_overlap" not in failures


def test_short_preset_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="short_preset"), *COUNTS))
    assert "pre_length" in failures


def test_phases_running_in_ct_mode_fail(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="phases_in_ct"), *COUNTS))
    assert "phases_parked_ct" in failures


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        check(tmp_path / "absent.txt", *COUNTS)


def test_garbled_file_fails(tmp_path):
    path = simulate(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000] + ["1.0e-06 garbage"] + lines[5001:]) + "\n")
    with pytest.raises(WaveformError):
        check(path, *COUNTS)


def test_wrong_columns_fail(tmp_path):
    path = simulate(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(ready)", "v(rdy)")] + lines[1:]) + "\n")
    with pytest.raises(WaveformError):
        check(path, *COUNTS)


def test_truncated_file_fails(tmp_path):
    path = simulate(tmp_path / "run.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:50]) + "\n")
    with pytest.raises(WaveformError):
        check(path, *COUNTS)
