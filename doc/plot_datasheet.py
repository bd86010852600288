"""Draws the datasheet's curves from the run folders of a whole sign-off run.

Usage: python3 doc/plot_datasheet.py RUN_FOLDER "RUN NAME" [OUT_FOLDER]

RUN_FOLDER is the spec folder that `signoff run signoff/ilmota.toml` leaves
(build/signoff/ilmota/spec); RUN NAME goes under every plot, so each curve
names the run that made it.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import loop, mc, step, wave  # noqa: E402

RATES = (("full-rate", 0), ("quarter-rate", 1))
SOURCE = "extracted core, schematic bias"


class PlotError(Exception):
    pass


def run_folder(run, bench, name):
    path = run / bench / name
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def folder(run, bench, corner, quarter, sample=None):
    return run_folder(run, bench, f"{corner}_quarter_{quarter}" + (f"_sample_{sample}" if sample else ""))


def ctrl_sim_data(run):
    """The path and waveforms of the run's one ctrl_sim run."""
    found = sorted((run / "ctrl_sim").glob("*/ctrl_sim.txt"))
    if len(found) != 1:
        raise PlotError(f"{run / 'ctrl_sim'}: {len(found)} runs of ctrl_sim, one expected")
    return found[0], wave.read(found[0], scale="time")


def caption(figure, run_name, what):
    figure.text(0.01, 0.01, f"{what}; {run_name}", fontsize=7, color="0.3")


def open_loop(run, run_name, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for label, quarter in RATES:
        frequency, gain = loop.open_loop(folder(run, "loop", "tt", quarter))
        magnitude.semilogx(frequency, 20 * np.log10(abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title("Open-loop gain, loop broken at the gates, network load, tt")
    magnitude.legend()
    magnitude.grid(True, which="both", alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    caption(figure, run_name, f"bench loop, {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_open_loop.png", dpi=90)


def first_large_step(directory):
    path = directory / "step.txt"
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "srcp", "srcn", "rst")
    time = data.scale
    vod, vsd = step.differential(data)
    steps = [edge for edge in step.level_steps(time, vsd) if abs(edge.delta) >= step.LARGE_STEP]
    if not steps:
        raise PlotError(f"{path}: no large step")
    edge = steps[0]
    end = steps[1].start if len(steps) > 1 else time[-1]
    inside = (time >= edge.start - 5e-9) & (time <= end)
    final = step.window_final(time, vod, edge.time, end)
    return (time[inside] - edge.time) * 1e9, vod[inside], final


def settling(run, run_name, out):
    figure, (wave_axis, error_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    for label, quarter in RATES:
        elapsed, vod, final = first_large_step(folder(run, "step", "tt", quarter))
        wave_axis.plot(elapsed, vod, label=label)
        after = elapsed > 0
        # below 1e-4 % the error is the window's own final value, so it is left out
        error = abs(vod[after] - final) / 0.8 * 100
        error_axis.semilogy(elapsed[after], np.where(error > 1e-4, error, np.nan), label=label)
    wave_axis.set_ylabel("vod (V)")
    wave_axis.set_title("0.8 V differential output step, gain of two, tt")
    wave_axis.legend()
    wave_axis.grid(True, alpha=0.3)
    error_axis.axhline(0.1, color="0.4", linestyle="--", linewidth=0.8)
    error_axis.set_ylabel("error (% of 0.8 V)")
    error_axis.set_xlabel("time after the input step (ns)")
    error_axis.grid(True, which="both", alpha=0.3)
    caption(figure, run_name, f"bench step, {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_step.png", dpi=90)


def mismatch_samples(run, quarter):
    offsets, errors = [], []
    samples = sorted((run / "mc").glob(f"ss_cold_quarter_{quarter}_sample_*"))
    if not samples:
        raise PlotError(f"{run / 'mc'}: no mismatch samples at quarter={quarter}")
    for sample in samples:
        operating_point = wave.read(sample / "mc_op.txt", scale="index", min_rows=1)
        operating_point.require("ocm", "vocm")
        offsets.append(mc.measure(sample)["vos_mv"])
        errors.append(float(operating_point["ocm"][0] - operating_point["vocm"][0]) * 1e3)
    return np.array(offsets), np.array(errors)


def mismatch(run, run_name, out):
    figure, (offset_axis, cm_axis) = plt.subplots(1, 2, figsize=(7.6, 3.6))
    samples = {label: mismatch_samples(run, quarter) for label, quarter in RATES}
    offset_bins = np.histogram_bin_edges(np.concatenate([s[0] for s in samples.values()]), 16)
    cm_bins = np.histogram_bin_edges(np.concatenate([s[1] for s in samples.values()]), 16)
    for label, (offsets, errors) in samples.items():
        offset_axis.hist(offsets, bins=offset_bins, alpha=0.6,
                         label=f"{label}, sigma {offsets.std(ddof=1):.2f} mV")
        cm_axis.hist(errors, bins=cm_bins, alpha=0.6, label=label)
    cm_axis.axvline(-30, color="0.4", linestyle="--", linewidth=0.8)
    cm_axis.axvline(30, color="0.4", linestyle="--", linewidth=0.8)
    offset_axis.set_xlabel("input offset (mV)")
    offset_axis.set_ylabel("samples")
    offset_axis.legend(fontsize=7)
    cm_axis.set_xlabel("output common mode - vocm (mV)")
    cm_axis.legend(fontsize=7)
    figure.suptitle("40 mismatch samples per rate, ss_cold (1.62 V, -40 C)", fontsize=10)
    caption(figure, run_name, f"bench mc, {SOURCE}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "datasheet_mismatch.png", dpi=90)


def noise(run, run_name, out):
    path = folder(run, "noise", "tt", 0) / "noise.txt"
    data = wave.read(path, scale="frequency")
    data.require("inoise_spectrum")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(data.scale, data["inoise_spectrum"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise density, full-rate, tt (.noise)")
    axis.grid(True, which="both", alpha=0.3)
    caption(figure, run_name, f"bench noise, {SOURCE}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "datasheet_noise.png", dpi=90)


def timing(run, run_name, out):
    path, data = ctrl_sim_data(run)
    traces = ("rst_n", "en", "rate", "sample_rst", "pd", "quarter", "rst", "ready")
    data.require("vdd", *traces, "outp", "outn", "vocm")
    time = data.scale * 1e6
    figure, axes = plt.subplots(len(traces) + 1, 1, figsize=(7.6, 7.0), sharex=True,
                                gridspec_kw={"height_ratios": [1] * len(traces) + [3]})
    for axis, name in zip(axes, traces):
        axis.plot(time, data[name] / data["vdd"].max(), linewidth=0.9)
        axis.set_ylim(-0.2, 1.3)
        axis.set_yticks([])
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
    ocm = (data["outp"] + data["outn"]) / 2
    axes[-1].plot(time, ocm, linewidth=0.9, label="output common mode")
    axes[-1].plot(time, data["outp"] - data["outn"], linewidth=0.9, label="vod")
    axes[-1].set_ylabel("V", fontsize=8)
    axes[-1].legend(fontsize=7, loc="lower right")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("Controller around the model: ramp, wake, samples, pd pulse, rate change")
    caption(figure, run_name, "bench ctrl_sim, RTL in Icarus around the Verilog-A model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_timing.png", dpi=90)


def sc_mode(run, run_name, out):
    """SC mode: the output CM against vocm through the step bench at tt, full-rate (the
    refresh's ripple and kicks), and the first large step at ss_cold, 1.5 V."""
    figure, (cm_axis, wave_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    path = run_folder(run, "step_sc", "tt_quarter_0_sc_1") / "step.txt"
    data = wave.read(path, scale="time")
    data.require("outp", "outn", "vocm")
    ocm = (data["outp"] + data["outn"]) / 2
    cm_axis.plot(data.scale * 1e9, (ocm - data["vocm"]) * 1e3, linewidth=0.8)
    cm_axis.set_ylabel("output CM - vocm (mV)")
    cm_axis.set_xlabel("time (ns)")
    cm_axis.set_title("SC mode, tt, full-rate: output common mode through the step bench", fontsize=9)
    cm_axis.grid(True, alpha=0.3)
    elapsed, vod, final = first_large_step(run_folder(run, "step_sc", "ss_cold_quarter_0_sc_1_vdd_1.5"))
    wave_axis.plot(elapsed, vod)
    wave_axis.set_ylabel("vod (V)")
    wave_axis.set_xlabel("time after the input step (ns)")
    wave_axis.set_title("SC mode, ss_cold at 1.5 V, full-rate: 0.8 V differential output step", fontsize=9)
    wave_axis.grid(True, alpha=0.3)
    caption(figure, run_name, f"bench step_sc, {SOURCE}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_sc.png", dpi=90)


def sc_timing(run, run_name, out):
    """The controller's first change into SC mode in ctrl_sim, and three refresh periods."""
    path, data = ctrl_sim_data(run)
    traces = ("sc_req", "sc", "pre", "p1", "p2", "rst", "ready")
    data.require("vdd", "clk", *traces, "outp", "outn")
    time = data.scale
    level = data["vdd"].max() / 2
    rising = np.flatnonzero((data["sc_req"][:-1] < level) & (data["sc_req"][1:] >= level))
    if not len(rising):
        raise PlotError(f"{path}: sc_req never rises")
    start = time[rising[0]]
    pre_falls = np.flatnonzero((time > start) & (np.r_[data["pre"][1:] < level, False]) & (data["pre"] >= level))
    if not len(pre_falls):
        raise PlotError(f"{path}: pre never falls after the mode change")
    zoom = time[pre_falls[0]]
    figure, axes = plt.subplots(len(traces), 2, figsize=(8.4, 5.6), sharex="col")
    for column, (begin, end, unit, scale) in enumerate(((start - 0.2e-6, start + 3.0e-6, "us", 1e6),
                                                       (zoom - 20e-9, zoom + 260e-9, "ns", 1e9))):
        inside = (time >= begin) & (time <= end)
        for axis, name in zip(axes[:, column], traces):
            axis.plot(time[inside] * scale, data[name][inside] / data["vdd"].max(), linewidth=0.9)
            axis.set_ylim(-0.2, 1.3)
            axis.set_yticks([])
            if column == 0:
                axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        if column == 1:
            clock = data["clk"][inside] / data["vdd"].max()
            for axis in axes[3:5, 1]:
                axis.plot(time[inside] * scale, 0.5 * clock - 0.1, linewidth=0.5, color="0.6")
        axes[-1, column].set_xlabel(f"time ({unit})")
    axes[0, 0].set_title("change into SC mode", fontsize=9)
    axes[0, 1].set_title("after the preset: p1, p2 over the clock (grey)", fontsize=9)
    caption(figure, run_name, "bench ctrl_sim, RTL in Icarus around the Verilog-A model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_timing_sc.png", dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run, run_name = Path(argv[0]), argv[1]
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "doc"
    try:
        for plot in (open_loop, settling, mismatch, noise, timing, sc_mode, sc_timing):
            plot(run, run_name, out)
    except (PlotError, wave.MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
