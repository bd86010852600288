"""Settling, settled error and overshoot of the closed-loop step bench."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import wave
from meas.wave import MeasureError

SOURCE_TOLERANCE = 1e-3
LOGIC_SWING = 0.1
LARGE_STEP = 0.1
SETTLE_BAND = 1e-3
FINAL_SHARE = 0.01
UNSETTLED_SHARE = 0.1


@dataclass
class Edge:
    """A transition: start is its last sample before it moves, time its 50 % point."""

    start: float
    time: float
    before: float
    after: float

    @property
    def delta(self):
        return self.after - self.before

    @property
    def rising(self):
        return self.after > self.before


def crossing_time(time, value, index, level):
    """Time where value crosses level between samples index and index + 1."""
    span = value[index + 1] - value[index]
    fraction = (level - value[index]) / span if span else 0.0
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_edges(time, value):
    """Edges of a logic signal at half of its swing over the whole file."""
    low, high = value.min(), value.max()
    swing = high - low
    if swing < LOGIC_SWING:
        return []
    middle = (low + high) / 2
    above = value > middle
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        rising = bool(above[index + 1])

        # start: last sample still within 10 % of the level being left
        start = index
        if rising:
            while start > 0 and value[start] > low + 0.1 * swing:
                start -= 1
        else:
            while start > 0 and value[start] < high - 0.1 * swing:
                start -= 1
        edges.append(Edge(
            start=time[start],
            time=crossing_time(time, value, index, middle),
            before=low if rising else high,
            after=high if rising else low))
    return edges


def first_edge(edges, rising, after):
    """The first edge in the given direction whose 50 % point comes after a time."""
    for edge in edges:
        if edge.rising == rising and edge.time > after:
            return edge
    return None


def level_steps(time, value, tolerance=SOURCE_TOLERANCE):
    """Steps of a piecewise-constant source, each timed at its 50 % point.

    A step begins where the value leaves its settled level by more than
    tolerance and ends where it stops moving in that direction.
    """
    steps = []
    level = value[0]
    position = 0
    count = len(value)
    while True:
        moved = np.flatnonzero(np.abs(value[position:] - level) > tolerance)
        if not moved.size:
            return steps
        first = position + int(moved[0])
        start = max(first - 1, 0)
        direction = np.sign(value[first] - level)

        # An ideal PWL source is flat after its ramp, so a change per
        # sample below a thousandth of the tolerance ends the transition.
        end = first
        while end + 1 < count and (value[end + 1] - value[end]) * direction > tolerance * 1e-3:
            end += 1
        after = value[end]

        middle = (level + after) / 2
        index = start
        while (value[index + 1] - middle) * direction < 0:
            index += 1
        steps.append(Edge(
            start=time[start],
            time=crossing_time(time, value, index, middle),
            before=level,
            after=after))
        level = after
        position = end


def windows(events, last_time):
    """(kind, edge, end) for each event, where end is where the next starts."""
    events = sorted(events, key=lambda event: event[1].time)
    result = []
    for number, (kind, edge) in enumerate(events):
        end = events[number + 1][1].start if number + 1 < len(events) else last_time
        if end <= edge.time:
            raise MeasureError(
                f"{kind} event at {edge.time * 1e9:.3f} ns overlaps the next event")
        result.append((kind, edge, end))
    return result


def window_final(time, value, start, end):
    """Mean over the last 1 % of the window."""
    inside = (time >= max(start, end - FINAL_SHARE * (end - start))) & (time <= end)
    if not inside.any():
        return float(np.interp(end, time, value))
    return float(value[inside].mean())


def settle_time(time, value, start, end, final, band):
    """Time from start until value last leaves final +- band within the window.

    An output that is still moving at the window's end drags final along, so
    it seems to settle shortly before the end. We read an entry into the band
    within the last tenth of the window, or none, as the whole window. A
    window shorter than the limit can still hide a failure this way, so the
    deck must hold each step for at least twice the settling limit, where
    the drag on final is well below the band.
    """
    inside = np.flatnonzero((time >= start) & (time <= end))
    if not inside.size:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    offset = value[inside] - final
    outside = np.flatnonzero(np.abs(offset) > band)
    if not outside.size:
        return 0.0
    last = int(outside[-1])
    if last == inside.size - 1:
        return end - start
    index = int(inside[last])
    limit = final + band * np.sign(offset[last])
    settle = crossing_time(time, value, index, limit) - start
    if settle > (1 - UNSETTLED_SHARE) * (end - start):
        return end - start
    return settle


def large_step(time, vod, edge, end, reference):
    """Settling time (s) and settled error (%) of one large differential step.

    The expected output is twice the input change since the network
    sampled reference at the last reset release.
    """
    final = window_final(time, vod, edge.time, end)
    swing = 2 * abs(edge.delta)
    settle = settle_time(time, vod, edge.time, end, final, SETTLE_BAND * swing)
    error = abs(final - 2 * (edge.after - reference)) / swing * 100
    return settle, error


def overshoot(time, value, edge, end):
    """Overshoot (%) of value beyond its final level after a source step."""
    initial = float(np.interp(edge.start, time, value))
    final = window_final(time, value, edge.time, end)
    inside = (time >= edge.time) & (time <= end)
    if edge.rising:
        peak = value[inside].max()
    else:
        peak = value[inside].min()
    span = final - initial
    if span * np.sign(edge.delta) <= 0:
        raise MeasureError(
            f"output did not follow the {edge.delta * 1e3:+.1f} mV step "
            f"at {edge.time * 1e9:.3f} ns")
    return max(0.0, (peak - final) / span) * 100


def common_mode_excursion(time, ocm, edge, end):
    """Largest move (V) of the output common mode from its level before a
    large step, within the step's window."""
    before = float(np.interp(edge.start, time, ocm))
    inside = (time >= edge.start) & (time <= end)
    return float(np.abs(ocm[inside] - before).max())


def differential(data):
    return data["outp"] - data["outn"], data["srcp"] - data["srcn"]


def measure(directory):
    path = Path(directory) / "step.txt"
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "vocm", "rst")
    with wave.about(path):
        return measure_wave(data)


def measure_wave(data, reference="vocm"):
    """Figures of a step run; reference names the column that the outputs' common
    mode follows (vocm, or in SC mode a reference that also holds a charge step)."""
    time = data.scale
    vod, vsd = differential(data)
    ocm = (data["outp"] + data["outn"]) / 2
    rst = data["rst"]
    vocm = data[reference]

    # events
    reset_edges = logic_edges(time, rst)
    events = [("rst", edge) for edge in reset_edges]
    events += [("vsd", edge) for edge in level_steps(time, vsd)]
    events += [("vocm", edge) for edge in level_steps(time, vocm)]
    if all(edge.rising for edge in reset_edges):
        raise MeasureError("missing event: no reset release")
    reset_level = (rst.min() + rst.max()) / 2

    # windows
    rise, fall, errors, small, common, excursions = [], [], [], [], [], []
    reference = None
    for kind, edge, end in windows(events, time[-1]):
        if kind == "rst":
            if not edge.rising:
                reference = float(np.interp(edge.time, time, vsd))
            continue

        # Source steps while reset is asserted or before the first release
        # do not reach the output.
        if reference is None or np.interp(edge.time, time, rst) > reset_level:
            continue
        if kind == "vocm":
            common.append(overshoot(time, ocm, edge, end))
        elif abs(edge.delta) >= LARGE_STEP:
            settle, error = large_step(time, vod, edge, end, reference)
            (rise if edge.rising else fall).append(settle)
            errors.append(error)
            excursions.append(common_mode_excursion(time, ocm, edge, end))
        else:
            small.append(overshoot(time, vod, edge, end))

    missing = [name for name, found in (
        ("large rising step", rise), ("large falling step", fall),
        ("small differential step", small), ("vocm step", common)) if not found]
    if missing:
        raise MeasureError(f"missing event: no {', no '.join(missing)}")

    return {
        "settle_ns": max(rise + fall) * 1e9,
        "settle_rise_ns": max(rise) * 1e9,
        "settle_fall_ns": max(fall) * 1e9,
        "err_pct": max(errors),
        "ovs_dm_pct": max(small),
        "ovs_cm_pct": max(common),
        "cm_step_mv": max(excursions) * 1e3,
    }


def main(argv=None):
    return wave.main("meas.step", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
