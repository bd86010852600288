"""Rule checks on the ctrl_sim waveforms: the controller's sequences and the OTA's outputs at ready."""
import numpy as np

COLUMNS = ["time", "v(vdd)", "v(clk)", "v(rst_n)", "v(en)", "v(rate)", "v(sample_rst)",
           "v(pd)", "v(quarter)", "v(rst)", "v(ready)", "v(outp)", "v(outn)", "v(vocm)"]
LOGIC = ["clk", "rst_n", "en", "rate", "sample_rst", "pd", "quarter", "rst", "ready"]

PERIOD = 20e-9
# bridge, driver and pin delays between a cause and its effect
DELAY = 3e-9
# an en low pulse shorter than this is the short-pulse case
SHORT_PULSE = 10e-9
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
    def __init__(self, waves, wake_full, wake_quarter):
        self.waves = waves
        self.wake = {False: wake_full, True: wake_quarter}
        self.failures = []
        self.covered = set()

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
            limit = waves.next_edge("pd", True, release)
            ready = waves.next_edge("ready", True, release, limit if limit is not None else np.inf)
            if ready is None:
                self.fail(f"{case}_no_ready", f"no ready after the pd release at {release * 1e9:.1f} ns")
                continue
            quarter = bool(waves.at("quarter", ready))
            if case == "sleep":
                case = "wake_quarter" if quarter else "wake_full"
            self.covered.add(case)
            count = waves.cycles(release, ready)
            wanted = self.wake[quarter]
            if abs(count - wanted) > 1:
                self.fail(f"{case}_count", f"ready {count} cycles after the pd release at "
                          f"{release * 1e9:.1f} ns, expected {wanted}")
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
                count = waves.cycles(applied, ready)
                if abs(count - self.wake[rising]) > 1:
                    self.fail(f"{case}_count", f"ready {count} cycles after the new rate, expected {self.wake[rising]}")
                if not waves.held("rst", True, change + DELAY, ready - DELAY):
                    self.fail(f"{case}_rst_held", f"rst fell during the count after {change * 1e9:.1f} ns")
                self.outputs_at_cm(case, ready)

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
        self.while_ready()
        wanted = ["ramp", "wake_reset", "pass_through", "wake_sample_rst_low", "short_pulse", "pulse",
                  "wake_full", "wake_quarter", "rate_up", "rate_down", "reset_pulse"]
        for case in wanted:
            if case not in self.covered:
                self.fail(f"missing_{case}", "the run never reached this case")
        return self.failures


def check(path, wake_full, wake_quarter):
    """Failures of a ctrl_sim run as (name, detail); raises WaveformError on unusable data."""
    return Checker(Waves(read_waveforms(path)), wake_full, wake_quarter).run()
