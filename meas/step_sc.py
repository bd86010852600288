"""Step bench in SC mode: the step figures, and the refresh's effect on the output common mode."""

import sys
from pathlib import Path

import numpy as np

from meas import step, wave
from meas.wave import MeasureError

REFRESH = 80e-9


def mean_over(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(value[inside].mean())


def refresh_figures(data):
    """Output CM error before the first step and at the end of the run (after the
    last vocm step), each over one refresh period, and the largest peak-to-peak CM
    ripple over the second half of a large step's window (mV)."""
    time = data.scale
    ocm = (data["outp"] + data["outn"]) / 2
    vocm = data["vocm"]
    _, vsd = step.differential(data)
    large = [edge for edge in step.level_steps(time, vsd) if abs(edge.delta) >= step.LARGE_STEP]
    if not large:
        raise MeasureError("missing event: no large step")
    tracked = step.level_steps(time, vocm)
    if not tracked:
        raise MeasureError("missing event: no vocm step")
    if time[-1] - tracked[-1].time < 2 * REFRESH:
        raise MeasureError("the run ends less than two refresh periods after the vocm step")

    first = large[0].start
    settled = mean_over(time, ocm - vocm, first - REFRESH, first)
    tracked_error = mean_over(time, ocm - vocm, time[-1] - REFRESH, time[-1])

    ripples = []
    starts = [edge.start for edge in step.level_steps(time, vsd) + step.logic_edges(time, data["rst"])]
    starts += [tracked[-1].start, time[-1]]
    for edge in large:
        end = min(start for start in starts if start > edge.start)
        inside = (time >= (edge.time + end) / 2) & (time <= end)
        if inside.sum() < 2:
            raise MeasureError(f"no samples in the second half of the step at {edge.time * 1e9:.3f} ns")
        ripples.append(float(np.ptp(ocm[inside])))
    return {"ocm_err_mv": abs(settled) * 1e3, "ocm_ripple_mv": max(ripples) * 1e3,
            "ocm_track_mv": abs(tracked_error) * 1e3}


def measure(directory):
    path = Path(directory) / "step.txt"
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "vocm", "rst", "cmref")
    with wave.about(path):
        return step.measure_wave(data, reference="cmref") | refresh_figures(data)


def main(argv=None):
    return wave.main("meas.step_sc", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
