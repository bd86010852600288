"""Synthetic bench data with known answers, written in the ngspice layout."""

import numpy as np

from meas import wave

FREQUENCY = np.logspace(3, 10, 141)
VDD = 1.8
NS = 1e-9


# ---- loop bench ------------------------------------------------------------

def solve_probe(gain, zx, zy, vz, iz):
    """Nodal solution of the loop model at one frequency.

    An inverting source ve = -gain * v(x) drives y through zy, zx loads x,
    Vprobe sits from x to y (v(x) - v(y) = vz) and Iprobe injects iz into x.
    Returns v(x) and the current entering Vprobe at x.
    """
    # unknowns: v(x), v(y), v(e), i(Vprobe), i(source)
    matrix = np.array([
        [1 / zx, 0, 0, 1, 0],
        [0, 1 / zy, -1 / zy, -1, 0],
        [0, -1 / zy, 1 / zy, 0, 1],
        [1, -1, 0, 0, 0],
        [gain, 0, 1, 0, 0],
    ], dtype=complex)
    vx, _, _, current, _ = np.linalg.solve(matrix, np.array([iz, 0, 0, vz, 0], dtype=complex))
    return vx, current


def probe_runs(gain, zx, zy):
    """vx of the voltage run and ip of the current run, per frequency."""
    runs = [(solve_probe(a, x, y, 1, 0)[0], solve_probe(a, x, y, 0, 1)[1])
            for a, x, y in zip(gain, zx, zy)]
    vx, ip = np.array(runs).T
    return vx, ip


def network(frequency=FREQUENCY):
    """Zx (1 kOhm || 1 pF) and Zy (2 kOhm) of the synthetic loops."""
    s = 2j * np.pi * frequency
    return 1e3 / (1 + s * 1e3 * 1e-12), np.full(frequency.shape, 2e3, dtype=complex)


def two_pole(t0, p1, p2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return t0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_for_margin(margin, crossing=50e6, p1=10e3):
    """DC gain and second pole (Hz) that give margin (deg) at crossing (Hz)."""
    second = np.radians(180 - margin) - np.arctan(crossing / p1)
    p2 = crossing / np.tan(second)
    t0 = abs((1 + 1j * crossing / p1) * (1 + 1j * crossing / p2))
    return t0, p2


def write_probe(path, loop_gain, frequency=FREQUENCY):
    """Probe file whose Tian loop gain is loop_gain."""
    zx, zy = network(frequency)
    gain = loop_gain * (zx + zy) / zx
    vx, ip = probe_runs(gain, zx, zy)
    wave.write(path, {
        "frequency": frequency,
        "re_vx": vx.real, "im_vx": vx.imag,
        "re_ip": ip.real, "im_ip": ip.imag,
    })


def write_closed_loop(path, gain, frequency=FREQUENCY):
    vid = 1e-3 * np.exp(1j * np.linspace(0.1, 2.0, frequency.size))
    vod = gain * vid
    wave.write(path, {
        "frequency": frequency,
        "re_vod": vod.real, "im_vod": vod.imag,
        "re_vid": vid.real, "im_vid": vid.imag,
    })


def write_broken_loop(path, drive, injection, frequency=FREQUENCY):
    """Broken-loop file from the drive run (vod, vid, ig, vn) and the
    injection run (vod, vn), DM quantities."""
    columns = {"frequency": frequency}
    names = ("vod", "vid", "ig", "vn", "vod_inj", "vn_inj")
    for name, values in zip(names, (*drive, *injection)):
        columns[f"re_{name}"] = np.real(values)
        columns[f"im_{name}"] = np.imag(values)
    wave.write(path, columns)


def write_open_loop(path, gain, frequency=FREQUENCY):
    """Broken-loop file whose gain, with the gates' copy added, is gain.

    The gate and injection terms are arbitrary but not small, so a reader
    that drops them reads a different gain.
    """
    vid = 1e-3 * np.exp(1j * np.linspace(0.1, 2.0, frequency.size))
    s = 2j * np.pi * frequency
    ig = s * 0.5e-12 * vid / 2
    vn = 0.3 * gain * vid
    vn_inj = 1 / (s * 3e-12)
    vod_inj = -0.5 * vn_inj
    admittance = ig / vid
    vod = gain * vid + admittance * vn / (1 + admittance * vn_inj) * vod_inj
    write_broken_loop(path, (vod, vid, ig, vn), (vod_inj, vn_inj), frequency)


# A two-stage OTA in the gain-of-two network, DM half circuit: gate g, first
# stage o1, output o, network input node n. Cf runs from the other side's
# output (-o) to n. The output stage integrates into its load, and the gates'
# capacitance is large, so the copy on n moves the crossing by about 10 %.
AMPLIFIER = {"gm1": 1e-3, "r1": 1e4, "c1": 0.01e-12, "cc": 0.0, "gm2": 1e-4, "r2": 1e6,
             "cl": 1e-12, "cf": 1e-12, "cs": 2e-12, "cg": 4e-12}


def amplifier_nodes(frequency, gate, injection, copy, values=AMPLIFIER):
    """o1, o and n for a gate voltage, a current injected into n, and a copy
    of the gate capacitance on n (0 or 1)."""
    v = values
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * np.pi * f
        matrix = np.array([
            [1 / v["r1"] + s * (v["c1"] + v["cc"]), -s * v["cc"], 0],
            [v["gm2"] - s * v["cc"], 1 / v["r2"] + s * (v["cc"] + v["cl"] + v["cf"]), s * v["cf"]],
            [0, s * v["cf"], s * (v["cs"] + v["cf"] + copy * v["cg"])],
        ], dtype=complex)
        result.append(np.linalg.solve(matrix, np.array([-v["gm1"] * gate, 0, injection],
                                                          dtype=complex)))
    return np.array(result).T


def amplifier_runs(frequency=FREQUENCY, values=AMPLIFIER):
    """The two broken-loop runs of the loop bench on the model, DM."""
    _, output, node = amplifier_nodes(frequency, 0.5, 0, 0, values)
    vid = np.ones(frequency.shape, dtype=complex)
    drive = (2 * output, vid, 2j * np.pi * frequency * values["cg"] * 0.5, 2 * node)
    _, output, node = amplifier_nodes(frequency, 0, 1, 0, values)
    return drive, (2 * output, 2 * node)


def amplifier_gain(frequency, values=AMPLIFIER):
    """vod/vid with the gates driven and a copy of their capacitance on n."""
    return 2 * amplifier_nodes(frequency, 0.5, 0, 1, values)[1]


def write_loop_files(directory, margin_dm=60.0, margin_cm=60.0, gain=None, ocm=0.9063):
    t0, p2 = two_pole_for_margin(margin_dm)
    write_probe(directory / "loop_dm.txt", two_pole(t0, 10e3, p2))
    t0, p2 = two_pole_for_margin(margin_cm, crossing=20e6)
    write_probe(directory / "loop_cm.txt", two_pole(t0, 10e3, p2))
    write_probe(directory / "loop_cmh.txt", two_pole(t0, 10e3, p2))
    if gain is None:
        gain = two_pole(3000, 30e3, 300e6)
    write_open_loop(directory / "loop_ol.txt", gain)
    write_closed_loop(directory / "loop_closed.txt", 1.3 * gain)
    wave.write(directory / "mc_op.txt", {"index": [0.0], "vid": [1.5e-3], "ocm": [ocm], "vocm": [0.9]})


# ---- transient benches -------------------------------------------------------

def ramp(time, edges, initial, rise=1 * NS):
    """Piecewise-linear source: edges are (50 % time, new value)."""
    times, values = [time[0]], [initial]
    for at, value in edges:
        times += [at - rise / 2, at + rise / 2]
        values += [values[-1], value]
    return np.interp(time, times, values)


def first_order(elapsed, tau):
    return 1 - np.exp(-elapsed / tau)


def second_order(elapsed, zeta, period=20 * NS):
    omega = 2 * np.pi / period
    damped = omega * np.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * omega * elapsed)
    return 1 - decay * (np.cos(damped * elapsed)
                        + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))


def second_order_overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def respond(time, initial, moves):
    """Output that starts at initial and follows each (time, target, shape)
    from its value at that time, with shape(elapsed) the unit response."""
    output = np.full(time.shape, float(initial))
    for at, target, shape in sorted(moves, key=lambda move: move[0]):
        after = time >= at
        start = output[after][0]
        output[after] = start + (target - start) * shape(time[after] - at)
    return output


def bump(elapsed, tau=10 * NS):
    """A unit pulse that peaks at elapsed = tau and dies away."""
    return elapsed / tau * np.exp(1 - elapsed / tau)


def step_run(path, tau_rise=10 * NS, tau_fall=10 * NS, residue=0.0, zeta_dm=0.5,
             zeta_cm=0.6, small_sign=1, vocm_sign=1, cm_rise=0.0, cm_fall=0.0, drop=()):
    """Step bench run with a known answer; drop names events to leave out.
    cm_rise and cm_fall are the peak moves (V) of the output common mode after
    each large rising and falling step."""
    wave.write(path, step_columns(tau_rise, tau_fall, residue, zeta_dm, zeta_cm, small_sign,
                                  vocm_sign, cm_rise, cm_fall, drop))


def step_sc_run(path, offset=0.004, ripple=0.002, track=0.001, zeta_cm=0.6, drop=()):
    """SC-mode step run: the CT run's waveforms to 2200 ns with its CM step on the
    reference column cmref (a charge step, vocm flat), the output CM offset from vocm
    by offset, a square ripple of ripple peak to peak (80 ns period) while each large
    step is held, then a 20 mV vocm step at 2300 ns that the CM follows to within track."""
    columns = step_columns(zeta_cm=zeta_cm, vocm_sign=-1, end=2900 * NS)
    time = columns["time"]
    ocm = (columns["outp"] + columns["outn"]) / 2 + offset
    vod = columns["outp"] - columns["outn"]
    columns["cmref"] = columns.pop("vocm")
    vocm = np.full(time.shape, 0.9)
    if "vocm" not in drop:
        vocm = ramp(time, [(2300 * NS, 0.92)], 0.9)
        columns["cmref"] = columns["cmref"] + vocm - 0.9
        after = time >= 2300 * NS
        start = float(ocm[after][0])
        ocm[after] = start + (0.92 + track - start) * first_order(time[after] - 2300 * NS, 40 * NS)

    square = ripple / 2 * np.sign(np.sin(2 * np.pi * (time + 10 * NS) / (80 * NS)))
    held = np.zeros(time.shape, dtype=bool)
    for begin, end in [(200, 500), (500, 800), (800, 1100), (1300, 1600)]:
        held |= (time >= begin * NS) & (time < end * NS)
    ocm = np.where(held, ocm + square, ocm)
    columns["outp"], columns["outn"] = ocm + vod / 2, ocm - vod / 2
    columns["vocm"] = vocm
    wave.write(path, columns)


def step_columns(tau_rise=10 * NS, tau_fall=10 * NS, residue=0.0, zeta_dm=0.5, zeta_cm=0.6,
                 small_sign=1, vocm_sign=1, cm_rise=0.0, cm_fall=0.0, drop=(), end=2200 * NS):
    time = np.arange(0, end, 0.2 * NS)
    small = 0.01 * small_sign

    # sources: (50 % time in ns, value after the edge)
    vsd_edges = [(200, 0.4), (500, 0.0), (800, 0.4), (1300, 0.0), (1600, small)]
    if "large_fall" in drop:
        vsd_edges = [(200, 0.4), (800, 0.8), (1600, 0.8 + small)]
    if "small" in drop:
        vsd_edges = vsd_edges[:-1]
    rst_edges = [] if "release" in drop else [(50, 0.0), (1100, VDD), (1150, 0.0)]
    vocm_edges = [] if "vocm" in drop else [(1900, 0.9 + 0.02 * vocm_sign)]
    vsd = ramp(time, [(at * NS, value) for at, value in vsd_edges], 0.0)
    rst = ramp(time, [(at * NS, value) for at, value in rst_edges], VDD)
    vocm = ramp(time, [(at * NS, value) for at, value in vocm_edges], 0.9)

    # Differential output: twice the input change since the last release.
    # The second reset leaves residue on the output, which stays.
    moves, reference, level, offset = [], 0.0, 0.0, 0.0
    events = [(at, "vsd", value) for at, value in vsd_edges]
    events += [(at, "rst", value) for at, value in rst_edges]
    for at, kind, value in sorted(events):
        if kind == "rst":
            if value > 0:
                offset = residue
                moves.append((at * NS, residue, lambda elapsed: first_order(elapsed, 2 * NS)))
            else:
                reference = level
            continue
        if abs(value - level) < 0.1:
            shape = lambda elapsed: second_order(elapsed, zeta_dm)
        elif value > level:
            shape = lambda elapsed: first_order(elapsed, tau_rise)
        else:
            shape = lambda elapsed: first_order(elapsed, tau_fall)
        moves.append((at * NS, 2 * (value - reference) + offset, shape))
        level = value
    vod = respond(time, 0.0, moves)
    ocm = respond(time, 0.9, [(at * NS, value, lambda elapsed: second_order(elapsed, zeta_cm))
                              for at, value in vocm_edges])
    level = 0.0
    for at, value in vsd_edges:
        if abs(value - level) >= 0.1:
            after = time >= at * NS
            ocm[after] += (cm_rise if value > level else cm_fall) * bump(time[after] - at * NS)
        level = value

    return {
        "time": time,
        "outp": ocm + vod / 2, "outn": ocm - vod / 2,
        "srcp": 1.0 + vsd / 2, "srcn": 1.0 - vsd / 2,
        "vocm": vocm, "rst": rst,
    }


def refresh_ripple(time, start, height, period=80 * NS, width=20 * NS):
    """A bump of the given height in the first width of every refresh period from start."""
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < width), height * np.sin(np.pi * phase / width) ** 2, 0.0)


def wake_run(path, tau_p=15 * NS, tau_n=25 * NS, ocm_held=0.005, ocm_end=-0.012,
             residue=0.002, drop=(), sc=False, ripple=0.0):
    """Wake bench run; returns the expected wake time in seconds. A ripple (V) rides
    on both outputs from the wake on, as the SC mode's refresh leaves it."""
    time = np.arange(0, 1600 * NS, 0.2 * NS)
    vdd = np.interp(time, [0, 100 * NS], [0, VDD])
    wake_at, release_at, step_at, rate_at = 200 * NS, 600 * NS, 800 * NS, 1200 * NS

    pd = vdd.copy() if "pd" in drop else np.minimum(vdd, ramp(time, [(wake_at, 0.0)], VDD))
    rst = vdd.copy() if "rst" in drop else np.minimum(vdd, ramp(time, [(release_at, 0.0)], VDD))
    quarter = np.zeros_like(time) if "quarter" in drop else ramp(time, [(rate_at, VDD)], 0.0)
    vocm = vdd / 2
    vsd = np.zeros_like(time) if "step" in drop else ramp(time, [(step_at, 0.4)], 0.0)
    bias = vdd / VDD

    # outputs held at their power-down levels until pd falls
    start_p, start_n = 0.3, 1.5
    held = 0.9 + ocm_held
    outp = respond(time, start_p, [(wake_at, held, lambda elapsed: first_order(elapsed, tau_p))])
    outn = respond(time, start_n, [(wake_at, held, lambda elapsed: first_order(elapsed, tau_n))])

    # large step and rate change after the release
    step_shape = lambda elapsed: first_order(elapsed, 10 * NS)
    common_shape = lambda elapsed: first_order(elapsed, 20 * NS)
    if "step" not in drop:
        vod = respond(time, 0.0, [(step_at, 0.8 + residue, step_shape)])
        outp = np.where(time >= step_at, outp + vod / 2, outp)
        outn = np.where(time >= step_at, outn - vod / 2, outn)
    shift = respond(time, 0.0, [(rate_at, ocm_end - ocm_held, common_shape)])
    shift += refresh_ripple(time, wake_at, ripple)
    outp, outn = outp + shift, outn + shift

    wave.write(path, {
        "time": time, "vdd": vdd, "pd": pd, "rst": rst, "quarter": quarter, "sc": vdd * sc,
        "outp": outp, "outn": outn, "vocm": vocm,
        "srcp": bias * (1.0 + vsd / 2), "srcn": bias * (1.0 - vsd / 2),
    })

    # expected wake time from the exponentials, against their values at the
    # last sample before rst starts to fall
    window = release_at - 0.5 * NS - wake_at
    return max(-tau * np.log(0.8e-3 / abs(held - start) + np.exp(-window / tau))
               for tau, start in ((tau_p, start_p), (tau_n, start_n)))


# ---- power-down bench ----------------------------------------------------------

def write_raw(path, vectors, points=3):
    """ASCII raw file as ngspice writes it; vectors maps a name to its final value
    (voltages as v(...), currents as i(...)), held over every point."""
    names = ["time", *vectors]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in vectors]
    lines = ["Title: synthetic power-down run", "Date: none", "Command: synthetic",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point in range(points):
        values = [1.5e-6 + point * 1e-9, *vectors.values()]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
