"""Output common mode after a supply ramp with the controller driving pd, quarter and rst."""

import sys
from pathlib import Path

import numpy as np

from meas import step, wake, wave
from meas.wave import MeasureError

# The common mode is read over the last 50 ns, which must begin at least
# 200 ns after ready rose, so a late wake cannot pass as settled.
SETTLED_AFTER = 200e-9
READ_SPAN = 50e-9


def measure(directory, controller=None):
    path = Path(directory) / "ramp.txt"
    data = wave.read(path, scale="time")
    data.require("vdd", "clk", "rst_n", "pd", "rst", "quarter", "ready", "sc", "outp", "outn", "vocm")
    counts = wake.mode_counts(controller, data)
    with wave.about(path):
        return measure_wave(data, counts)


def measure_wave(data, counts):
    time = data.scale
    release = step.first_edge(step.logic_edges(time, data["rst_n"]), True, time[0])
    if release is None:
        raise MeasureError("missing event: the controller's reset is never released")
    wake_edge = step.first_edge(step.logic_edges(time, data["pd"]), False, release.time)
    if wake_edge is None:
        raise MeasureError("missing event: pd never falls after the reset release")
    ready = step.first_edge(step.logic_edges(time, data["ready"]), True, release.time)
    if ready is None:
        raise MeasureError("missing event: ready never rises after the reset release")
    if ready.time < wake_edge.time:
        raise MeasureError(f"ready rises {(wake_edge.time - ready.time) * 1e9:.1f} ns before pd falls")
    rst_fall = step.first_edge(step.logic_edges(time, data["rst"]), False, release.time)
    if rst_fall is None:
        raise MeasureError("missing event: rst never falls after the reset release")

    # the controller's count for the rate it applies, judged by row ramp_count
    cycles = wake.clock_cycles(time, data["clk"], wake_edge.time, ready.time)
    if cycles == 0:
        raise MeasureError("ready rose 0 clock cycles after pd fell: no clock in the run")
    name = wake.count_name(wake.high(data, "quarter", ready.time), wake.high(data, "sc", ready.time))

    start = time[-1] - READ_SPAN
    if start < ready.time + SETTLED_AFTER:
        raise MeasureError(
            f"run ends {(time[-1] - ready.time) * 1e9:.1f} ns after ready, "
            f"{(SETTLED_AFTER + READ_SPAN) * 1e9:.0f} ns needed")
    inside = time >= start
    ocm = (data["outp"] + data["outn"]) / 2
    error = float(np.mean(ocm[inside] - data["vocm"][inside]))

    return {
        "ocm_err_mv": abs(error) * 1e3,
        "ready_ns": (ready.time - release.time) * 1e9,
        "rst_fall_ns": (rst_fall.time - release.time) * 1e9,
        "ready_cycles": cycles,
        "count_err_cycles": abs(cycles - counts[name]),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m meas.ramp DIR [CONTROLLER.sv]", file=sys.stderr)
        return 2
    controller = argv[1] if len(argv) == 2 else None
    return wave.main("meas.ramp", lambda directory: measure(directory, controller), argv[:1])


if __name__ == "__main__":
    sys.exit(main())
