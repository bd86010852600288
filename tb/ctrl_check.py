"""Rule checks on the ctrl_sim waveforms: the controller's sequences and the OTA's outputs at ready."""
import numpy as np

COLUMNS = ["time", "v(vdd)", "v(clk)", "v(rst_n)", "v(en)", "v(rate)", "v(sample_rst)", "v(sc_req)",
           "v(pd)", "v(quarter)", "v(rst)", "v(ready)", "v(sc)", "v(p1)", "v(p2)", "v(pre)",
           "v(outp)", "v(outn)", "v(vocm)"]
LOGIC = ["clk", "rst_n", "en", "rate", "sample_rst", "sc_req", "pd", "quarter", "rst", "ready",
         "sc", "p1", "p2", "pre"]
PHASES = ["p1", "p2", "pre"]

PERIOD = 20e-9
# bridge, driver and pin delays between a cause and its effect
DELAY = 3e-9
# an en or sc_req pulse shorter than this is the short-pulse case
SHORT_PULSE = 10e-9
# refresh pattern in clock cycles
PRESET_CYCLES = 8
REFRESH_CYCLES = 4
# the specification's output common-mode window, and a matching differential bound at ready
CM_WINDOW = 0.03
VOD_LIMIT = 0.03
VDD_VALID = 0.5


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """Columns of a wrdata file with vector names, as a dict of arrays."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if header != COLUMNS:
        raise WaveformError(f"{path}: columns {header}, expected {COLUMNS}")
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: {data.shape[0]} rows, or values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    waves = {name.removeprefix("v(").removesuffix(")"): data[:, index] for index, name in enumerate(COLUMNS)}
    return waves


class Waves:
    """Logic levels against half the supply, with their edges."""

    def __init__(self, waves):
        self.time = waves["time"]
        self.vdd = waves["vdd"]
        self.analog = waves
        supply = np.maximum(self.vdd, 1e-3)
        self.fraction = {name: waves[name] / supply for name in LOGIC}
        self.level = {name: self.fraction[name] > 0.5 for name in LOGIC}
        self.valid = self.vdd > VDD_VALID
        self.rises = {name: self.edges(name, True) for name in LOGIC}
        self.falls = {name: self.edges(name, False) for name in LOGIC}

    def edges(self, name, rising):
        level, fraction = self.level[name], self.fraction[name]
        index = np.nonzero((level[1:] != level[:-1]) & (level[1:] == rising) & self.valid[1:])[0]
        before, after = fraction[index], fraction[index + 1]
        step = np.where(after != before, (0.5 - before) / (after - before), 0.0)
        return self.time[index] + step * (self.time[index + 1] - self.time[index])

    def at(self, name, time):
        return np.interp(time, self.time, self.fraction[name]) > 0.5

    def value(self, name, time):
        return float(np.interp(time, self.time, self.analog[name]))

    def held(self, name, value, start, end):
        """True when the signal keeps its level over [start, end]."""
        inside = (self.time >= start) & (self.time <= end)
        return bool(np.all(self.level[name][inside] == value))

    def next_edge(self, name, rising, after, before=np.inf):
        edges = self.rises[name] if rising else self.falls[name]
        found = edges[(edges > after) & (edges < before)]
        return float(found[0]) if found.size else None

    def last_edge(self, name, rising, before):
        edges = self.rises[name] if rising else self.falls[name]
        found = edges[edges < before]
        return float(found[-1]) if found.size else None

    def cycles(self, start, end):
        clock = self.rises["clk"]
        return int(np.count_nonzero((clock > start) & (clock <= end)))

    def on_clock(self, time):
        clock = self.rises["clk"]
        earlier = clock[clock <= time + 1e-12]
        return earlier.size > 0 and time - earlier[-1] <= DELAY


class Checker:
    def __init__(self, waves, wake_full, wake_quarter, wake_full_sc, wake_quarter_sc):
        self.waves = waves
        self.wake = {(False, False): wake_full, (True, False): wake_quarter,
                     (False, True): wake_full_sc, (True, True): wake_quarter_sc}
        self.failures = []
        self.covered = set()

    def wanted_count(self, time):
        """Wake count for the rate and mode applied at a time."""
        return self.wake[(bool(self.waves.at("quarter", time)), bool(self.waves.at("sc", time)))]

    def restart(self, ready):
        """Latest event before ready that starts a count: a pd release, a rate or a mode change."""
        waves = self.waves
        edges = [waves.last_edge("pd", False, ready)]
        for name in ("quarter", "sc"):
            edges += [waves.last_edge(name, True, ready), waves.last_edge(name, False, ready)]
        edges = [edge for edge in edges if edge is not None]
        return max(edges) if edges else None

    def count_from_restart(self, case, ready, start):
        """The count from start, or from a later restart, to ready must be the applied count."""
        restart = self.restart(ready)
        if restart is not None and restart > start:
            start = restart
        count = self.waves.cycles(start, ready)
        wanted = self.wanted_count(ready)
        if abs(count - wanted) > 1:
            self.fail(f"{case}_count", f"ready {count} cycles after the count started at "
                      f"{start * 1e9:.1f} ns, expected {wanted}")

    def fail(self, name, detail):
        self.failures.append((name, detail))

    def outputs_at_cm(self, name, time):
        waves = self.waves
        ocm = (waves.value("outp", time) + waves.value("outn", time)) / 2
        vod = waves.value("outp", time) - waves.value("outn", time)
        reference = waves.value("vocm", time)
        if abs(ocm - reference) > CM_WINDOW or abs(vod) > VOD_LIMIT:
            self.fail(f"{name}_outputs", f"at ready ({time * 1e9:.1f} ns) output CM {ocm:.3f} V "
                      f"against {reference:.3f} V, differential {vod * 1e3:.1f} mV")

    def ramp(self):
        waves = self.waves
        end = waves.time[np.argmax(waves.vdd >= 0.99 * waves.vdd.max())]
        during = waves.valid & (waves.time <= end)
        if not np.any(during):
            self.fail("ramp_missing", "no supply ramp in the run")
            return
        self.covered.add("ramp")
        for name, wanted in (("pd", True), ("rst", True), ("ready", False)):
            wrong = during & (waves.level[name] != wanted)
            if np.any(wrong):
                self.fail(f"ramp_{name}", f"{name} {'low' if wanted else 'high'} at "
                          f"{waves.time[wrong][0] * 1e9:.1f} ns of the supply ramp")

    def wake_case(self, release):
        """Name of the wake that a pd release ends, from the input that caused it."""
        waves = self.waves
        reset = waves.last_edge("rst_n", True, release)
        enable = waves.last_edge("en", True, release)
        if enable is not None and (reset is None or enable > reset):
            fall = waves.last_edge("en", False, enable)
            if fall is not None and enable - fall < SHORT_PULSE:
                return "pulse", fall
            return "sleep", fall
        first = reset is not None and reset == waves.rises["rst_n"][0]
        return ("wake_reset" if first else "reset_pulse"), waves.last_edge("rst_n", False, reset)

    def wakes(self):
        waves = self.waves
        for release in waves.falls["pd"]:
            case, cause = self.wake_case(release)
            if not waves.on_clock(release):
                self.fail("pd_release_on_clock", f"pd fell at {release * 1e9:.1f} ns, off the clock edge")
            # ready may rise with pd's fall itself, which is the short-pulse fault
            limit = waves.next_edge("pd", True, release)
            ready = waves.next_edge("ready", True, release - DELAY, limit if limit is not None else np.inf)
            if ready is None:
                self.fail(f"{case}_no_ready", f"no ready after the pd release at {release * 1e9:.1f} ns")
                continue
            quarter = bool(waves.at("quarter", ready))
            if case == "sleep":
                case = "wake_quarter" if quarter else "wake_full"
                if waves.at("sc", ready):
                    case += "_sc"
            self.covered.add(case)
            self.count_from_restart(case, ready, release)
            start = release if cause is None else cause + DELAY
            if not waves.held("rst", True, start, ready - DELAY):
                self.fail(f"{case}_rst_held", f"rst fell between {start * 1e9:.1f} and {ready * 1e9:.1f} ns")
            if waves.held("sample_rst", False, release, ready):
                self.covered.add("wake_sample_rst_low")
            self.outputs_at_cm(case, ready)

    def power_down(self):
        waves = self.waves
        for name in ("en", "rst_n"):
            for fall in waves.falls[name]:
                rise = waves.next_edge(name, True, fall)
                if not waves.at("pd", fall + DELAY):
                    self.fail(f"pd_on_{name}", f"pd not high {DELAY * 1e9:.0f} ns after {name} fell "
                              f"at {fall * 1e9:.1f} ns")
                if waves.at("ready", fall + DELAY):
                    self.fail(f"ready_on_{name}", f"ready still high after {name} fell at {fall * 1e9:.1f} ns")
                if name == "en" and rise is not None and rise - fall < SHORT_PULSE:
                    self.covered.add("short_pulse")
                    if waves.cycles(fall - DELAY, rise + DELAY):
                        self.fail("pulse_between_edges", f"the en pulse at {fall * 1e9:.1f} ns spans a clock edge")
                    if not waves.at("pd", (fall + rise) / 2 + DELAY / 2):
                        self.fail("pulse_pd", f"pd missed the en pulse at {fall * 1e9:.1f} ns")

    def rate_changes(self):
        waves = self.waves
        for rising in (True, False):
            for change in (waves.rises if rising else waves.falls)["rate"]:
                case = "rate_up" if rising else "rate_down"
                self.covered.add(case)
                edge = waves.next_edge("clk", True, change)
                if edge is None or waves.at("ready", min(change + DELAY, edge)):
                    self.fail(f"{case}_ready", f"ready high after the rate change at {change * 1e9:.1f} ns")
                applied = waves.next_edge("quarter", rising, change, change + 4 * PERIOD + DELAY)
                if applied is None or not waves.on_clock(applied):
                    self.fail(f"{case}_applied", f"quarter did not follow the rate change at {change * 1e9:.1f} ns "
                              "on a clock edge within four cycles")
                    continue
                ready = waves.next_edge("ready", True, applied)
                if ready is None:
                    self.fail(f"{case}_no_ready", f"no ready after the rate change at {change * 1e9:.1f} ns")
                    continue
                self.count_from_restart(case, ready, applied)
                if not waves.held("rst", True, change + DELAY, ready - DELAY):
                    self.fail(f"{case}_rst_held", f"rst fell during the count after {change * 1e9:.1f} ns")
                self.outputs_at_cm(case, ready)

    def mode_changes(self):
        waves = self.waves
        for rising in (True, False):
            for change in (waves.rises if rising else waves.falls)["sc_req"]:
                back = waves.next_edge("sc_req", not rising, change)
                if back is not None and back - change < SHORT_PULSE:
                    self.mode_pulse(change, back, rising)
                    continue
                before = waves.last_edge("sc_req", not rising, change)
                if before is not None and change - before < SHORT_PULSE:
                    continue
                case = "mode_up" if rising else "mode_down"
                self.covered.add(case)
                if not waves.at("ready", change - DELAY) and not waves.at("pd", change):
                    self.covered.add("mode_in_wake")
                edge = waves.next_edge("clk", True, change)
                if edge is None or waves.at("ready", min(change + DELAY, edge)):
                    self.fail(f"{case}_ready", f"ready high after the mode change at {change * 1e9:.1f} ns")
                applied = waves.next_edge("sc", rising, change, change + 4 * PERIOD + DELAY)
                if applied is None or not waves.on_clock(applied):
                    self.fail(f"{case}_applied", f"sc did not follow the mode change at {change * 1e9:.1f} ns "
                              "on a clock edge within four cycles")
                    continue
                ready = waves.next_edge("ready", True, applied)
                if ready is None:
                    self.fail(f"{case}_no_ready", f"no ready after the mode change at {change * 1e9:.1f} ns")
                    continue
                self.count_from_restart(case, ready, applied)
                if not waves.held("rst", True, change + DELAY, ready - DELAY):
                    self.fail(f"{case}_rst_held", f"rst fell during the count after {change * 1e9:.1f} ns")
                self.outputs_at_cm(case, ready)

    def mode_pulse(self, start, end, rising):
        waves = self.waves
        self.covered.add("mode_pulse")
        if waves.cycles(start - DELAY, end + DELAY):
            self.fail("mode_pulse_between_edges", f"the sc_req pulse at {start * 1e9:.1f} ns spans a clock edge")
        if waves.at("ready", (start + end) / 2 + DELAY / 2):
            self.fail("mode_pulse_ready", f"ready high during the sc_req pulse at {start * 1e9:.1f} ns")
        if waves.next_edge("sc", rising, start, end + 4 * PERIOD + DELAY) is not None:
            self.fail("mode_pulse_applied", f"sc followed the unseen sc_req pulse at {start * 1e9:.1f} ns")

    def refresh_starts(self):
        """Times at which the refresh must start: pd releases in SC mode and changes into SC mode."""
        waves = self.waves
        starts = [release for release in waves.falls["pd"] if waves.at("sc", release + DELAY)]
        starts += [change for change in waves.rises["sc"] if not waves.at("pd", change + DELAY)]
        return sorted(starts)

    def refresh_end(self, start):
        """End of the refresh run that begins at start: the next pd rise or sc fall."""
        waves = self.waves
        ends = [waves.next_edge("pd", True, start), waves.next_edge("sc", False, start)]
        ends = [end for end in ends if end is not None]
        return min(ends) if ends else waves.time[-1]

    def phases(self):
        waves = self.waves
        level = waves.level

        # never together, in any sample
        both = waves.valid & level["p1"] & level["p2"]
        if np.any(both):
            self.fail("phase_overlap", f"p1 and p2 both high at {waves.time[both][0] * 1e9:.1f} ns")

        # preset and pattern of every refresh run
        for start in self.refresh_starts():
            end = self.refresh_end(start)
            self.covered.add("refresh_after_wake" if waves.at("sc", start - DELAY) else "refresh_after_change")
            pre_rise = waves.next_edge("pre", True, start - DELAY, start + DELAY)
            p1_rise = waves.next_edge("p1", True, start - DELAY, start + DELAY)
            if pre_rise is None or p1_rise is None:
                self.fail("refresh_start", f"pre and p1 did not rise with the refresh start at {start * 1e9:.1f} ns")
                continue
            pre_fall = waves.next_edge("pre", False, pre_rise)
            if pre_fall is None or pre_fall > end + DELAY:
                if end - start > (PRESET_CYCLES + 1) * PERIOD:
                    self.fail("pre_length", f"pre did not fall within the refresh run from {start * 1e9:.1f} ns")
                continue
            preset = waves.cycles(pre_rise, pre_fall)
            if preset != PRESET_CYCLES:
                self.fail("pre_length", f"pre high for {preset} cycles from {pre_rise * 1e9:.1f} ns, "
                          f"expected {PRESET_CYCLES}")
            if waves.next_edge("p2", True, start - DELAY, pre_fall) is not None:
                self.fail("p2_in_preset", f"p2 rose during the preset from {pre_rise * 1e9:.1f} ns")
            self.pattern(start, end)

        # parked in power-down and in CT mode, away from the edges that park them
        quiet = waves.valid.copy()
        for name in ("pd", "sc"):
            for edge in np.concatenate([waves.rises[name], waves.falls[name]]):
                quiet &= ~((waves.time >= edge - 0.5e-9) & (waves.time <= edge + DELAY))
        active = np.zeros_like(quiet)
        for name in PHASES:
            active |= level[name]
        for case, where in (("phases_parked_pd", quiet & level["pd"]), ("phases_parked_ct", quiet & ~level["sc"])):
            wrong = where & active
            if np.any(wrong):
                self.fail(case, f"a phase or pre high at {waves.time[wrong][0] * 1e9:.1f} ns")
        if np.any(quiet & level["pd"] & level["sc"]):
            self.covered.add("parked_pd_sc")
        if np.any(quiet & ~level["pd"] & ~level["sc"]):
            self.covered.add("parked_ct")

    def pattern(self, start, end):
        """p1 and p2 each high one cycle, one cycle apart, every four cycles, within one refresh run."""
        waves = self.waves
        inside = {}
        for name in ("p1", "p2"):
            rises = waves.rises[name][(waves.rises[name] > start - DELAY) & (waves.rises[name] < end)]
            falls = waves.falls[name][(waves.falls[name] > start) & (waves.falls[name] <= end + DELAY)]
            inside[name] = (rises, falls)
            for rise in rises:
                fall = waves.next_edge(name, False, rise)
                if fall is not None and fall < end - DELAY and waves.cycles(rise, fall) != 1:
                    self.fail("phase_width", f"{name} high for {waves.cycles(rise, fall)} cycles "
                              f"from {rise * 1e9:.1f} ns")
            gaps = [waves.cycles(first, second) for first, second in zip(rises, rises[1:])]
            if any(gap != REFRESH_CYCLES for gap in gaps):
                self.fail("phase_period", f"{name} rises {sorted(set(gaps))} cycles apart in the refresh "
                          f"run from {start * 1e9:.1f} ns, expected {REFRESH_CYCLES}")
        for first, second in (("p1", "p2"), ("p2", "p1")):
            for fall in inside[first][1]:
                rise = waves.next_edge(second, True, fall - DELAY, end)
                again = waves.next_edge(first, True, fall, end)
                if rise is None or (again is not None and again < rise):
                    continue
                gap = waves.cycles(fall, rise)
                if gap < 1:
                    self.fail("phase_gap", f"{second} rose {(rise - fall) * 1e9:.1f} ns after {first} fell "
                              f"at {fall * 1e9:.1f} ns, within the same clock cycle")
                elif gap != 1:
                    self.fail("phase_spacing", f"{second} rose {gap} cycles after {first} fell at "
                              f"{fall * 1e9:.1f} ns, expected 1")
        if len(inside["p2"][0]) >= 2:
            self.covered.add("refresh")

    def while_ready(self):
        """Rules that hold at every sample away from an edge."""
        waves = self.waves
        quiet = waves.valid.copy()
        for name in LOGIC:
            for edge in np.concatenate([waves.rises[name], waves.falls[name]]):
                quiet &= ~((waves.time >= edge - 0.5e-9) & (waves.time <= edge + DELAY))
        level = waves.level
        ready = level["ready"] & quiet
        rules = {
            "ready_with_pd": ready & level["pd"],
            "ready_rate_mismatch": ready & (level["rate"] != level["quarter"]),
            "ready_mode_mismatch": ready & (level["sc_req"] != level["sc"]),
            "pass_through": ready & (level["rst"] != level["sample_rst"]),
            "rst_low_not_ready": quiet & ~waves.level["ready"] & ~level["rst"],
        }
        for name, wrong in rules.items():
            if np.any(wrong):
                self.fail(name, f"first at {waves.time[wrong][0] * 1e9:.1f} ns")
        toggles = [edge for edge in np.concatenate([waves.rises["sample_rst"], waves.falls["sample_rst"]])
                   if waves.at("ready", edge - DELAY) and waves.at("ready", edge + DELAY)]
        if len(toggles) >= 2:
            self.covered.add("pass_through")

    def run(self):
        self.ramp()
        self.wakes()
        self.power_down()
        self.rate_changes()
        self.mode_changes()
        self.phases()
        self.while_ready()
        wanted = ["ramp", "wake_reset", "pass_through", "wake_sample_rst_low", "short_pulse", "pulse",
                  "wake_full", "wake_quarter", "rate_up", "rate_down", "reset_pulse",
                  "mode_up", "mode_down", "mode_in_wake", "mode_pulse", "wake_full_sc",
                  "refresh", "refresh_after_wake", "refresh_after_change", "parked_pd_sc", "parked_ct"]
        for case in wanted:
            if case not in self.covered:
                self.fail(f"missing_{case}", "the run never reached this case")
        return self.failures


def check(path, wake_full, wake_quarter, wake_full_sc, wake_quarter_sc):
    """Failures of a ctrl_sim run as (name, detail); raises WaveformError on unusable data."""
    return Checker(Waves(read_waveforms(path)), wake_full, wake_quarter, wake_full_sc, wake_quarter_sc).run()
