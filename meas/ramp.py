"""Output common mode after a supply ramp with the controller driving pd, quarter and rst."""

import sys
from pathlib import Path

import numpy as np

from meas import step, wave
from meas.wave import MeasureError

# The common mode is read over the last 50 ns, which must begin at least
# 200 ns after ready rose, so a late wake cannot pass as settled.
SETTLED_AFTER = 200e-9
READ_SPAN = 50e-9


def measure(directory):
    path = Path(directory) / "ramp.txt"
    data = wave.read(path, scale="time")
    data.require("vdd", "rst_n", "rst", "ready", "outp", "outn", "vocm")
    with wave.about(path):
        return measure_wave(data)


def measure_wave(data):
    time = data.scale
    release = step.first_edge(step.logic_edges(time, data["rst_n"]), True, time[0])
    if release is None:
        raise MeasureError("missing event: the controller's reset is never released")
    ready = step.first_edge(step.logic_edges(time, data["ready"]), True, release.time)
    if ready is None:
        raise MeasureError("missing event: ready never rises after the reset release")
    rst_fall = step.first_edge(step.logic_edges(time, data["rst"]), False, release.time)
    if rst_fall is None:
        raise MeasureError("missing event: rst never falls after the reset release")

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
    }


def main(argv=None):
    return wave.main("meas.ramp", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
