"""Settled error of every large step in the whole-circuit run, in both ranges, with the
controller driving pd, quarter, rst and the SC-mode pins."""

import sys
from pathlib import Path

import numpy as np

from meas import step, wake, wave
from meas.wave import MeasureError

RATES = ("full", "quarter")


def measure(directory, controller=None):
    path = Path(directory) / "system.txt"
    data = wave.read(path, scale="time")
    data.require("vdd", "clk", "pd", "rst", "quarter", "ready", "sc", "outp", "outn", "srcp", "srcn")
    counts = wake.mode_counts(controller, data)
    with wave.about(path):
        return measure_wave(data, counts)


def running_edges(data, name, wake_edge, sleep):
    """Edges of a logic column while the amplifier is on. An edge within half a clock
    cycle of the wake is the wake's own, such as sc applied with pd's fall."""
    return [edge for edge in step.logic_edges(data.scale, data[name])
            if wake_edge.time + wake.CLOCK / 2 < edge.time < sleep.time]


def ready_counts(data, counts, wake_edge, sleep):
    """Clock cycles from the wake and from each rate or mode change to ready, checked
    against the controller's count for the rate and mode that follow."""
    time = data.scale
    readies = [edge for edge in step.logic_edges(time, data["ready"]) if edge.rising]
    events = [("wake", "wake", wake_edge)]
    for name, label, kind in (("quarter", "change", "rate change"), ("sc", "mode_change", "mode change")):
        changes = running_edges(data, name, wake_edge, sleep)
        events += [(f"{label}{index}" if len(changes) > 1 else label, kind, edge)
                   for index, edge in enumerate(changes, 1)]

    figures = {}
    for label, kind, edge in events:
        ready = next((ready for ready in readies if ready.time > edge.time), None)
        if ready is None or ready.time > sleep.time:
            raise MeasureError(
                f"missing event: ready never rises after the {kind} at {edge.time * 1e9:.3f} ns")
        name = wake.count_name(wake.high(data, "quarter", ready.time), wake.high(data, "sc", ready.time))
        cycles = wake.clock_cycles(time, data["clk"], edge.time, ready.time)
        if cycles != counts[name]:
            raise MeasureError(
                f"ready rose {cycles} clock cycles after the {kind} at {edge.time * 1e9:.3f} ns, "
                f"where {name} is {counts[name]}")
        figures[f"{label}_cycles"] = cycles
    return figures


def measure_wave(data, counts):
    time = data.scale
    vod, vsd = step.differential(data)
    rst, quarter = data["rst"], data["quarter"]

    # wake and the final power-down
    pd_edges = step.logic_edges(time, data["pd"])
    wake_edge = step.first_edge(pd_edges, False, time[0])
    if wake_edge is None:
        raise MeasureError("missing event: no pd fall")
    sleep = step.first_edge(pd_edges, True, wake_edge.time)
    if sleep is None:
        raise MeasureError("missing event: no pd rise after the wake")

    # events while the amplifier is on
    def running(edges, kind):
        return [(kind, edge) for edge in edges if wake_edge.time < edge.time < sleep.time]

    events = running(step.logic_edges(time, rst), "rst")
    events += running(step.logic_edges(time, quarter), "quarter")
    events += [("sc", edge) for edge in running_edges(data, "sc", wake_edge, sleep)]
    events += running(step.level_steps(time, vsd), "vsd")
    events.append(("pd", sleep))
    reset_level = (rst.min() + rst.max()) / 2
    ready = data["ready"]
    ready_level = (ready.min() + ready.max()) / 2
    rate_level = (quarter.min() + quarter.max()) / 2

    # windows
    errors = {(rate, rising): [] for rate in RATES for rising in (True, False)}
    settles = {rate: [] for rate in RATES}
    changes, modes, reference = 0, set(), None
    for kind, edge, end in step.windows(events, time[-1]):
        if kind == "rst":
            reference = None if edge.rising else float(np.interp(edge.time, time, vsd))
            if not edge.rising and np.interp(edge.time, time, ready) < ready_level:
                raise MeasureError(
                    f"sample released at {edge.time * 1e9:.3f} ns while ready is low")
            continue
        if kind == "quarter":
            changes += 1
            continue
        if kind == "sc":
            modes.add(edge.rising)
            continue
        if reference is None or np.interp(edge.time, time, rst) > reset_level:
            continue
        if kind == "vsd" and abs(edge.delta) >= step.LARGE_STEP:
            rate = RATES[int(np.interp(edge.time, time, quarter) > rate_level)]
            settle, error = step.large_step(time, vod, edge, end, reference)
            errors[rate, edge.rising].append(error)
            settles[rate].append(settle)

    missing = [f"{'rising' if rising else 'falling'} large step at {rate}-rate"
               for (rate, rising), found in errors.items() if not found]
    if not changes:
        missing.append("rate change while running")
    if np.any(data["sc"] > data["vdd"] / 2):
        missing += [f"mode change {way} while running"
                    for rising, way in ((True, "to SC"), (False, "to CT")) if rising not in modes]
    if missing:
        raise MeasureError(f"missing event: no {', no '.join(missing)}")

    cycles = ready_counts(data, counts, wake_edge, sleep)

    full = errors["full", True] + errors["full", False]
    quarter_rate = errors["quarter", True] + errors["quarter", False]
    return {
        "err_pct": max(full + quarter_rate),
        "err_full_pct": max(full),
        "err_quarter_pct": max(quarter_rate),
        "settle_full_ns": max(settles["full"]) * 1e9,
        "settle_quarter_ns": max(settles["quarter"]) * 1e9,
        **cycles,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m meas.system DIR [CONTROLLER.sv]", file=sys.stderr)
        return 2
    controller = argv[1] if len(argv) == 2 else None
    return wave.main("meas.system", lambda directory: measure(directory, controller), argv[:1])


if __name__ == "__main__":
    sys.exit(main())
