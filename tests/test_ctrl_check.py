"""ctrl_sim's checker on waveforms from a cycle model of the controller, clean and with slips."""
import numpy as np
import pytest

from tb.ctrl_check import COLUMNS, WaveformError, check

WAKE_FULL = 25
WAKE_QUARTER = 63
STEP = 0.25e-9
PERIOD = 20e-9
VDD = 1.8
# bridge and driver delay of the simulated outputs
LAG = 2e-9


def timeline(wake_full, wake_quarter, pulse=True):
    """Input edges as in the ctrl_sim deck: (signal, time, level)."""
    full, quarter = (wake_full + 8) * PERIOD, (wake_quarter + 8) * PERIOD
    release = 1.2e-6 + 7e-9
    samples = release + full
    sleep = samples + 400e-9
    short = sleep + 300e-9 + full
    rate_up = short + full
    sleep_quarter = rate_up + quarter
    rate_down = sleep_quarter + 300e-9 + quarter
    samples2 = rate_down + full
    reset = samples2 + 200e-9
    events = [
        ("rst_n", 0, 0), ("rst_n", release, 1), ("rst_n", reset, 0), ("rst_n", reset + 30e-9, 1),
        ("en", 0, 1), ("en", sleep, 0), ("en", sleep + 300e-9, 1),
        ("en", sleep_quarter, 0), ("en", sleep_quarter + 300e-9, 1),
        ("rate", 0, 0), ("rate", rate_up, 1), ("rate", rate_down, 0),
        ("sample_rst", 0, 1), ("sample_rst", samples, 0), ("sample_rst", samples + 100e-9, 1),
        ("sample_rst", samples + 140e-9, 0), ("sample_rst", samples + 240e-9, 1),
        ("sample_rst", samples + 280e-9, 0), ("sample_rst", samples2, 1),
        ("sample_rst", samples2 + 40e-9, 0), ("sample_rst", samples2 + 100e-9, 1),
        ("sample_rst", samples2 + 140e-9, 0),
    ]
    if pulse:
        events += [("en", short, 0), ("en", short + 5e-9, 1)]
    return events, reset + 30e-9 + full


def simulate(path, wake_full=WAKE_FULL, wake_quarter=WAKE_QUARTER, slip=None, pulse=True):
    """Sample a cycle model of the controller and the OTA's outputs, and write them as wrdata does."""
    events, end = timeline(wake_full, wake_quarter, pulse)
    time = np.arange(0, end, STEP)
    vdd = VDD * np.minimum(time / 1e-6, 1)
    inputs = {}
    for name in ("rst_n", "en", "rate", "sample_rst"):
        level = np.zeros_like(time)
        for signal, start, value in sorted(event for event in events if event[0] == name):
            level[time >= start] = value
        inputs[name] = level > 0.5
    clock = (time % PERIOD) < PERIOD / 2

    en_sync = [False, False]
    rate_sync = [False, False]
    powered, stale, quarter, count, counted = False, True, False, 0, False
    outputs = {name: np.zeros_like(time, dtype=bool) for name in ("pd", "quarter", "rst", "ready")}
    for index in range(time.size):
        rst_n, en, rate, sample_rst = (inputs[name][index] for name in ("rst_n", "en", "rate", "sample_rst"))
        if index and clock[index] and not clock[index - 1]:
            rate_applied = rate_sync[1]
            if stale or rate_applied != quarter:
                next_state = (rate_applied, 0, False)
            elif not counted:
                end_count = (wake_quarter if quarter else wake_full) - 1
                next_state = (quarter, count, True) if count == end_count else (quarter, count + 1, False)
            else:
                next_state = (quarter, count, counted)
            if slip == "stale_sync":
                stale = not en_sync[1]
            elif en_sync[1]:
                stale = False
            powered = en_sync[1]
            en_sync = [en, en_sync[0]]
            rate_sync = [rate, rate_sync[0]]
            quarter, count, counted = next_state
        off = not (rst_n and en)
        if not rst_n:
            en_sync, rate_sync, quarter, count, counted = [False, False], [False, False], False, 0, False
            stale = True
        if off:
            powered = False
            if slip != "stale_sync":
                stale = True
        pd = off or not powered
        rate_seen = rate_sync[1] if slip == "ready_sync" else rate
        ready = counted and not stale and not pd and rate_seen == quarter
        rst = (not ready) if slip == "no_pass_through" else (not ready or sample_rst)
        for name, value in (("pd", pd), ("quarter", quarter), ("rst", rst), ("ready", ready)):
            outputs[name][index] = value

    lag = int(round(LAG / STEP))
    columns = {"time": time, "v(vdd)": vdd, "v(clk)": VDD * clock}
    for name in ("rst_n", "en", "rate", "sample_rst"):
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
    assert check(simulate(tmp_path / "run.txt"), WAKE_FULL, WAKE_QUARTER) == []


@pytest.mark.parametrize("offset", [-1, 1])
def test_count_within_one_cycle_passes(tmp_path, offset):
    path = simulate(tmp_path / "run.txt", WAKE_FULL + offset, WAKE_QUARTER + offset)
    assert check(path, WAKE_FULL, WAKE_QUARTER) == []


@pytest.mark.parametrize("offset", [-3, 3])
def test_wrong_count_fails(tmp_path, offset):
    failures = names(check(simulate(tmp_path / "run.txt", WAKE_FULL + offset, WAKE_QUARTER), WAKE_FULL, WAKE_QUARTER))
    assert {"wake_reset_count", "wake_full_count", "pulse_count", "rate_down_count"} <= failures
    assert "wake_quarter_count" not in failures and "rate_up_count" not in failures


def test_half_count_fails(tmp_path):
    path = simulate(tmp_path / "run.txt", WAKE_FULL, WAKE_QUARTER // 2)
    assert {"wake_quarter_count", "rate_up_count"} <= names(check(path, WAKE_FULL, WAKE_QUARTER))


def test_swapped_counts_fail(tmp_path):
    path = simulate(tmp_path / "run.txt", WAKE_QUARTER, WAKE_FULL)
    failures = names(check(path, WAKE_FULL, WAKE_QUARTER))
    assert {"wake_full_count", "wake_quarter_count"} <= failures


def test_unseen_pulse_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="stale_sync"), WAKE_FULL, WAKE_QUARTER))
    assert "pulse_count" in failures
    assert "wake_full_count" not in failures


def test_ready_from_synchronised_rate_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="ready_sync"), WAKE_FULL, WAKE_QUARTER))
    assert {"rate_up_ready", "rate_down_ready", "ready_rate_mismatch"} <= failures


def test_sample_reset_not_passed_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="no_pass_through"), WAKE_FULL, WAKE_QUARTER))
    assert "pass_through" in failures


def test_outputs_latched_at_vss_fail(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", slip="outputs_at_vss"), WAKE_FULL, WAKE_QUARTER))
    assert {"wake_reset_outputs", "pulse_outputs", "rate_up_outputs"} <= failures


def test_missing_case_fails(tmp_path):
    failures = names(check(simulate(tmp_path / "run.txt", pulse=False), WAKE_FULL, WAKE_QUARTER))
    assert {"missing_short_pulse", "missing_pulse"} <= failures


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        check(tmp_path / "absent.txt", WAKE_FULL, WAKE_QUARTER)


def test_garbled_file_fails(tmp_path):
    path = simulate(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000] + ["1.0e-06 garbage"] + lines[5001:]) + "\n")
    with pytest.raises(WaveformError):
        check(path, WAKE_FULL, WAKE_QUARTER)


def test_wrong_columns_fail(tmp_path):
    path = simulate(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(ready)", "v(rdy)")] + lines[1:]) + "\n")
    with pytest.raises(WaveformError):
        check(path, WAKE_FULL, WAKE_QUARTER)


def test_truncated_file_fails(tmp_path):
    path = simulate(tmp_path / "run.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:50]) + "\n")
    with pytest.raises(WaveformError):
        check(path, WAKE_FULL, WAKE_QUARTER)
