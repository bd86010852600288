"""Open-loop gain and Tian loop gains of the loop bench."""

import sys
from pathlib import Path

import numpy as np

from meas import wave
from meas.wave import MeasureError


def complex_column(data, name):
    return data[f"re_{name}"] + 1j * data[f"im_{name}"]


def read_frequency(path):
    data = wave.read(path, scale="frequency")
    if data.scale[0] <= 0:
        raise wave.FormatError(f"{path}: frequencies must be positive")
    return data


def tian_loop_gain(vx, ip):
    """Loop gain from the voltage run (vx) and the current run (ip)."""
    tv = -(vx - 1) / vx
    ti = ip / (1 - ip)
    return (tv * ti - 1) / (tv + ti + 2)


def _crossing_at(frequency, level, index):
    """The crossing between points index and index + 1, a fraction of the way
    in log frequency, interpolated in dB: (frequency, index, fraction)."""
    fraction = level[index] / (level[index] - level[index + 1])
    low, high = np.log10(frequency[index:index + 2])
    return 10 ** (low + fraction * (high - low)), int(index), fraction


def _no_crossing(frequency, level):
    return MeasureError(
        f"no unity crossing between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
        f"(|gain| from {level[0]:.1f} to {level[-1]:.1f} dB)")


def unity_crossing(frequency, gain):
    """First fall of |gain| through 1, as (frequency, index, fraction)."""
    level = 20 * np.log10(np.abs(gain))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not falls.size:
        raise _no_crossing(frequency, level)
    return _crossing_at(frequency, level, falls[0])


def crossings(frequency, gain):
    """Every crossing of |gain| through 1, either way, as (frequency, index, fraction)."""
    level = 20 * np.log10(np.abs(gain))
    changes = np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0))
    if not changes.size:
        raise _no_crossing(frequency, level)
    return [_crossing_at(frequency, level, index) for index in changes]


def dc_gain_db(gain):
    return 20 * np.log10(abs(gain[0]))


def encirclements(loop_gain):
    """Counter-clockwise encirclements of -1 by the Nyquist plot.

    The sweep covers the positive frequencies, from near DC (T real) to
    where T has died away, so the whole contour turns twice as far.
    """
    angle = np.unwrap(np.angle(1 + loop_gain))
    return int(np.rint((angle[-1] - angle[0]) / np.pi))


def phase_margin(frequency, loop_gain, open_loop_rhp=0):
    """Phase margin (deg), its crossing frequency (Hz) and DC loop gain (dB).

    The margin is the least angle between -1 and a unity crossing. It is
    negative when the plot encircles -1 other than open_loop_rhp times
    counter-clockwise (Nyquist: the closed loop has a right-half-plane root),
    or when a crossing leads in phase, which a real amplifier loop does not
    do and a flipped sign does.
    """
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    stable = encirclements(loop_gain) == open_loop_rhp
    if not stable and np.all(np.abs(loop_gain) < 1):
        # no unity crossing, yet the count shows a right-half-plane root
        return -180.0, frequency[0], dc_gain_db(loop_gain)
    margins = []
    for crossing, index, fraction in crossings(frequency, loop_gain):
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        angle = (angle + 180) % 360 - 180
        margins.append((angle - 180 if angle > 0 else 180 + angle, crossing))
    margin, crossing = min(margins)
    if not stable:
        margin = -abs(margin)
    return margin, crossing, dc_gain_db(loop_gain)


def finite(values, what):
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasureError(f"{what} is zero or not finite at some frequency")
    return values


def probe_loop_gain(path):
    data = read_frequency(path)
    data.require("re_vx", "im_vx", "re_ip", "im_ip")
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = tian_loop_gain(complex_column(data, "vx"), complex_column(data, "ip"))
    with wave.about(path):
        return data.scale, finite(loop_gain, "the loop gain")


def read_closed_loop(path):
    """vod/vid at the gates with the loop closed, which also counts the signal
    that Cf passes from the gates to the outputs."""
    data = read_frequency(path)
    data.require("re_vod", "im_vod", "re_vid", "im_vid")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = complex_column(data, "vod") / complex_column(data, "vid")
    with wave.about(path):
        return data.scale, finite(gain, "vod/vid")


def broken_loop_gain(drive, injection):
    """vod/vid with the loop broken at the gates and the gates' admittance on
    the network's input nodes.

    drive holds the DM run with the gates driven and the network's input
    nodes free of the gates: vod, vid, the gate current per side (ig) and
    the network's DM input voltage (vn). injection holds the run with the
    gates held and 1 A per side into the network's input nodes: vod and vn.
    A copy of the gates on each network node draws ig/(vid/2) times its
    voltage vn/2, which by superposition scales the injection run by
    -ig/vid * vn.
    """
    vod, vid, ig, vn = drive
    vod_inj, vn_inj = injection
    admittance = ig / vid
    loaded = vn / (1 + admittance * vn_inj)
    return (vod - admittance * loaded * vod_inj) / vid


def read_open_loop(path):
    data = read_frequency(path)
    names = ("vod", "vid", "ig", "vn", "vod_inj", "vn_inj")
    data.require(*(f"{part}_{name}" for name in names for part in ("re", "im")))
    vod, vid, ig, vn, vod_inj, vn_inj = (complex_column(data, name) for name in names)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        gain = broken_loop_gain((vod, vid, ig, vn), (vod_inj, vn_inj))
    with wave.about(path):
        return data.scale, finite(gain, "the broken-loop gain")


def same_sweep(path, frequency, reference_path, reference):
    """Every file of a run holds the same sweep, so a file cut at a line fails."""
    if frequency.shape != reference.shape or not np.allclose(frequency, reference):
        raise wave.FormatError(f"{path}: frequencies differ from {Path(reference_path).name}")


def open_loop(directory):
    """Frequency and broken-loop gain, checked against the DM probe's sweep."""
    directory = Path(directory)
    path, reference_path = directory / "loop_ol.txt", directory / "loop_dm.txt"
    frequency, gain = read_open_loop(path)
    same_sweep(path, frequency, reference_path, read_frequency(reference_path).scale)
    return frequency, gain


def measure_probe(directory, loop):
    path = Path(directory) / f"loop_{loop}.txt"
    with wave.about(path):
        return phase_margin(*probe_loop_gain(path))


def operating_point(directory):
    """Input offset, output common mode and vocm (V) at the operating point."""
    data = wave.read(Path(directory) / "mc_op.txt", scale="index", min_rows=1)
    data.require("vid", "ocm", "vocm")
    if len(data) != 1:
        raise wave.FormatError(f"{data.path}: {len(data)} data rows, one expected")
    return float(data["vid"][0]), float(data["ocm"][0]), float(data["vocm"][0])


def measure(directory):
    directory = Path(directory)
    path = directory / "loop_ol.txt"
    frequency, gain = open_loop(directory)
    with wave.about(path):
        ugf = unity_crossing(frequency, gain)[0]
    closed_path = directory / "loop_closed.txt"
    closed_frequency, closed = read_closed_loop(closed_path)
    same_sweep(closed_path, closed_frequency, path, frequency)
    with wave.about(closed_path):
        closed_ugf = unity_crossing(closed_frequency, closed)[0]
    figures = {"gain_db": dc_gain_db(gain), "ugf_mhz": ugf / 1e6,
               "ugf_closed_mhz": closed_ugf / 1e6}

    margin, crossing, dc_gain = measure_probe(directory, "dm")
    figures |= {"pm_dm_deg": margin, "fc_dm_mhz": crossing / 1e6, "t0_dm_db": dc_gain}
    held_path = directory / "loop_cmh.txt"
    same_sweep(held_path, read_frequency(held_path).scale, path, frequency)
    figures |= common_mode(directory)
    _, ocm, vocm = operating_point(directory)
    figures["ocm_err_mv"] = abs(ocm - vocm) * 1e3
    return figures


def common_mode(directory):
    """Margins of the CM loop, broken at the CMFB control line.

    With the network connected, the output common mode also returns through
    Cf to the inputs, and the tail's output conductance turns that into a
    positive loop of gain well above one. Broken at the CMFB line, the
    circuit then has a right-half-plane pole, and Tian's T starts near
    -180 deg. The held run (input CM tied to vcmi) measures the CMFB loop
    alone; the two DC gains give the positive loop's gain, and so the number
    of open-loop right-half-plane poles the Nyquist count must find.
    """
    net_path = Path(directory) / "loop_cm.txt"
    held_path = Path(directory) / "loop_cmh.txt"
    frequency, held = probe_loop_gain(held_path)
    with wave.about(held_path):
        cmfb_margin, cmfb_crossing, cmfb_dc = phase_margin(frequency, held)
    net_frequency, net = probe_loop_gain(net_path)
    same_sweep(net_path, net_frequency, held_path, frequency)
    input_loop = (1 - held[0] / net[0]).real
    with wave.about(net_path):
        margin, crossing, dc_gain = phase_margin(frequency, net, 1 if input_loop > 1 else 0)
    if cmfb_margin < 0:
        margin = -abs(margin)
    return {"pm_cm_deg": margin, "fc_cm_mhz": crossing / 1e6, "t0_cm_db": dc_gain,
            "pm_cmfb_deg": cmfb_margin, "fc_cmfb_mhz": cmfb_crossing / 1e6,
            "t0_cmfb_db": cmfb_dc, "cm_input_loop": input_loop}


def main(argv=None):
    return wave.main("meas.loop", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
