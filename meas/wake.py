"""Wake-up time, output common mode and settled error of the wake bench."""

import re
import sys
from pathlib import Path

import numpy as np

from meas import step, wave
from meas.step_sc import REFRESH, mean_over
from meas.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "ilmota_ctrl.sv"
CLOCK = 20e-9

WAKE_BAND = 0.8e-3

# The rst edge couples into the outputs before it has moved 10 %, so the
# settled value is read this long before the edge's start.
HOLD_LEAD = 2e-9

# An output that settles far from vocm (at a rail, say) has not woken: its
# common mode must be within the specification's start-up limit of vocm.
WOKEN_CM = 30e-3

WAKE_NAMES = ("WAKE_FULL", "WAKE_QUARTER")
SC_WAKE_NAMES = ("WAKE_FULL_SC", "WAKE_QUARTER_SC")


def count_name(quarter, sc=False):
    """Name of the controller's wake count for a rate and a mode."""
    return ("WAKE_QUARTER" if quarter else "WAKE_FULL") + ("_SC" if sc else "")


def wake_counts(path, names=WAKE_NAMES):
    """Wake counts of the controller (WAKE_FULL and WAKE_QUARTER unless named), in clock cycles."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)

    counts = {}
    for name in names:
        found = re.findall(rf"\bparameter\b[^;,()]*?\b{name}\s*=\s*([^,;)]*?)\s*(?:[,;)]|$)", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} definitions of parameter {name}, not one")
        if not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) < 1:
            raise MeasureError(f"{path}: {name} = {found[0]} is not a count of cycles")
        counts[name] = int(found[0])
    return counts


def clock_cycles(time, clock, start, end):
    """Rising clock edges after start and up to end."""
    return sum(1 for edge in step.logic_edges(time, clock)
               if edge.rising and start < edge.time <= end)


def high(data, name, at):
    """A logic column's level at a time, against half the supply."""
    time = data.scale
    return bool(np.interp(at, time, data[name]) > np.interp(at, time, data["vdd"]) / 2)


def mode_counts(controller, data):
    """The controller's wake counts for the modes that a run visits (SC mode where sc rises)."""
    sc = bool(np.any(data["sc"] > data["vdd"] / 2))
    return wake_counts(CONTROLLER if controller is None else controller,
                       WAKE_NAMES + SC_WAKE_NAMES if sc else WAKE_NAMES)


def refresh_settle(time, outp, outn, start, held_at):
    """Wake time in SC mode and the window it is read in.

    The refresh leaves a common-mode ripple of several mV, which the SC mode's
    budget allows and which is larger than the wake band. So the differential
    output is compared with itself at the same point of the last refresh
    period before held_at, and the common mode is judged by its mean over the
    refresh period before each instant, against its mean over that last period.
    The window ends where the reference period begins."""
    end = held_at - REFRESH
    if end <= start + REFRESH:
        raise MeasureError("rst falls less than two refresh periods after pd falls")
    vod = outp - outn
    reference = np.interp(held_at - np.mod(held_at - time, REFRESH), time, vod)
    settle = step.settle_time(time, vod - reference, start, end, 0.0, WAKE_BAND)

    grid = np.arange(start, held_at, REFRESH / 320)
    ocm = np.interp(grid, time, (outp + outn) / 2)
    width = 320
    total = np.concatenate([[0.0], np.cumsum(ocm)])
    mean = (total[width:] - total[:-width]) / width
    mean_time = grid[width - 1:]
    settle_cm = step.settle_time(mean_time, mean, start, end, mean[-1], WAKE_BAND)
    return max(settle, settle_cm), end - start


def measure(directory, controller=None):
    path = Path(directory) / "wake.txt"
    data = wave.read(path, scale="time")
    data.require("vdd", "pd", "rst", "quarter", "sc", "outp", "outn", "vocm", "srcp", "srcn")
    counts = mode_counts(controller, data)
    with wave.about(path):
        return measure_wave(data, counts)


def measure_wave(data, counts):
    time = data.scale
    outp, outn, vocm = data["outp"], data["outn"], data["vocm"]
    vod, vsd = step.differential(data)
    ocm = (outp + outn) / 2

    # power-down and reset releases
    wake = step.first_edge(step.logic_edges(time, data["pd"]), False, time[0])
    if wake is None:
        raise MeasureError("missing event: no pd fall")
    release = step.first_edge(step.logic_edges(time, data["rst"]), False, wake.time)
    if release is None:
        raise MeasureError("missing event: no rst fall after pd fall")

    # wake time against the outputs just before the reset release
    held_at = release.start - HOLD_LEAD
    if held_at <= wake.time:
        raise MeasureError("rst falls too soon after pd falls")
    sc = high(data, "sc", release.time)
    if sc:
        settle, window = refresh_settle(time, outp, outn, wake.time, held_at)
        held_cm = mean_over(time, ocm - vocm, held_at - REFRESH, held_at)
    else:
        settle, window = 0.0, held_at - wake.time
        for output in (outp, outn):
            held = float(np.interp(held_at, time, output))
            settle = max(settle, step.settle_time(
                time, output, wake.time, held_at, held, WAKE_BAND))
        held_cm = np.interp(held_at, time, ocm - vocm)

    settled = settle < window and abs(held_cm) <= WOKEN_CM
    if not settled:
        settle = release.time - wake.time

    # the controller's count for the rate and mode held through the wake
    count = counts[count_name(high(data, "quarter", release.time), sc)]
    margin = count * CLOCK - settle
    if not settled and margin >= 0:
        raise MeasureError(
            f"outputs not settled within the reset window of {settle * 1e9:.0f} ns, "
            f"which the count of {count} cycles does not cover")

    # output common mode before the release and at the end of the run
    held_error = abs(held_cm)
    if sc:
        end_error = abs(mean_over(time, ocm - vocm, time[-1] - REFRESH, time[-1]))
    else:
        end_error = abs(ocm[-1] - vocm[-1])

    # large step after the release, windowed by the rate change
    rate_changes = [("quarter", edge) for edge in step.logic_edges(time, data["quarter"])
                    if edge.time > release.time]
    if not rate_changes:
        raise MeasureError("missing event: no quarter change after rst fall")
    steps = [("vsd", edge) for edge in step.level_steps(time, vsd) if edge.time > release.time]
    reference = float(np.interp(release.time, time, vsd))
    errors = [step.large_step(time, vod, edge, end, reference)[1]
              for kind, edge, end in step.windows(steps + rate_changes, time[-1])
              if kind == "vsd" and abs(edge.delta) >= step.LARGE_STEP]
    if not errors:
        raise MeasureError("missing event: no large differential step after rst fall")

    return {
        "wake_ns": settle * 1e9,
        "ocm_err_mv": max(held_error, end_error) * 1e3,
        "wake_err_pct": max(errors),
        "count_margin_ns": margin * 1e9,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m meas.wake DIR [CONTROLLER.sv]", file=sys.stderr)
        return 2
    controller = argv[1] if len(argv) == 2 else None
    return wave.main("meas.wake", lambda directory: measure(directory, controller), argv[:1])


if __name__ == "__main__":
    sys.exit(main())
