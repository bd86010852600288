"""Writes doc/yield.rst: mismatch yield, offset and output common mode at 1.62 V, slow, -40 C."""

import argparse
import re
import statistics
import sys
import time

from record import (ROOT, RecordError, fail, netlist_digest, read_table, read_values, reflow, signoff, source, stamp,
                    table, unchanged)

CORNER = "ss_cold"
RATES = {"0": "full-rate", "1": "quarter-rate"}
# sc pin: mode, yield row, offset row
MODES = {"0": ("CT mode", "mc_yield", "offset_sigma"), "1": ("SC mode", "mc_yield_sc", "offset_sigma_sc")}
FIGURES = ["vos_mv", "ocm_err_mv", "gain_db", "pm_dm_deg", "pm_cm_deg", "pass"]

OUT = ROOT / "build" / "yield"
DOC = ROOT / "doc" / "yield.rst"


def read_figures(path):
    """The 'name = number' lines that meas.mc printed for one sample."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {match[2]!r}") from None
    if missing := [name for name in FIGURES if name not in figures]:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return figures


def read_common_mode(path):
    """Signed output common-mode error in mV from the sample's operating point (mc_op.txt)."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise RecordError(f"{path}: one header and one data row expected")
    row = dict(zip(lines[0], lines[1]))
    try:
        return (float(row["ocm"]) - float(row["v(vocm)"])) * 1e3
    except (KeyError, ValueError):
        raise RecordError(f"{path}: no numbers for ocm and v(vocm)") from None


def settings(where):
    """Rate, mode and the run's own wording of them from a values.csv place, with the sample count."""
    match = re.fullmatch(rf"{CORNER}((?: \w+=\S+)*), \w+ of (\d+) samples", where)
    if not match:
        return None
    found = dict(re.findall(r"(\w+)=(\S+)", match[1]))
    try:
        quarter, sc = (str(int(float(found.get(name, 0)))) for name in ("quarter", "sc"))
    except ValueError:
        return None
    return quarter, sc, match[1], int(match[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/mc_yield.py")
    parser.add_argument("--samples", type=int, default=200, help="mismatch samples per rate and mode")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--quarter", choices=list(RATES), help="one rate only")
    parser.add_argument("--sc", choices=list(MODES), help="one CMFB mode only")
    parser.add_argument("--schematic", action="store_true", help="the core's schematic in place of its layout")
    args = parser.parse_args(argv)
    if args.samples < 2:
        raise RecordError("--samples takes 2 or more")
    start = time.monotonic()
    date, state = stamp()
    digest = netlist_digest()

    command = ["sim", "signoff/ilmota.toml", "mc", "--corner", CORNER, "--samples", args.samples]
    for name in ("quarter", "sc"):
        if getattr(args, name) is not None:
            command += ["--at", f"{name}={getattr(args, name)}"]
    command += ["--schematic"] * args.schematic + ["-j", args.cores, "--out", "build/yield/run"]
    _, text, seconds = signoff(command, OUT / "signoff.log")
    spec = OUT / "run" / "spec"
    unchanged(digest)
    rows = read_table(spec)

    # statistics by row and point; a point's own wording names its sample folders
    statistics_by_row, netlists, points = {}, [], {}
    for row, where, value, _, netlist in read_values(spec):
        netlists.append(netlist)
        found = settings(where)
        if not found or found[3] != args.samples:
            raise RecordError(f"{spec / 'values.csv'}: {row} at {where!r}, not {CORNER} with {args.samples} samples")
        quarter, sc, wording, _ = found
        statistics_by_row[(row, quarter, sc)] = value
        if row == MODES[sc][1]:
            points[(quarter, sc)] = wording
    if not points:
        raise RecordError(f"{spec / 'values.csv'}: no yield row at any rate")

    summary, failing, problems = [], [], []
    for (quarter, sc), wording in sorted(points.items(), key=lambda item: (item[0][1], item[0][0])):
        mode, yield_row, offset_row = MODES[sc]
        rate = f"{RATES[quarter]}, {mode}"
        samples = []
        for index in range(1, args.samples + 1):
            folder = spec / "mc" / re.sub(r"[^\w.+-]", "_", f"{CORNER}{wording} sample {index}")
            try:
                figures = read_figures(folder / "post.log")
                figures["ocm_signed_mv"] = read_common_mode(folder / "mc_op.txt")
            except RecordError as error:
                problems.append(f"{rate}, sample {index}: {error}")
                continue
            samples.append(figures)
            if not figures["pass"]:
                failing.append([rate, index, f"{figures['gain_db']:.1f}", f"{figures['pm_dm_deg']:.1f}",
                                f"{figures['pm_cm_deg']:.1f}", f"{figures['ocm_err_mv']:.1f}", f"{figures['vos_mv']:.2f}"])
        if (yield_row, quarter, sc) not in statistics_by_row or (offset_row, quarter, sc) not in statistics_by_row:
            problems.append(f"{rate}: signoff gave no {yield_row} or {offset_row}")
            continue
        passed = sum(1 for figures in samples if figures["pass"])
        errors = [figures["ocm_signed_mv"] for figures in samples]
        summary.append({
            "rate": rate,
            "measured": len(samples),
            "passed": passed,
            "yield": statistics_by_row[(yield_row, quarter, sc)],
            "sigma": statistics_by_row[(offset_row, quarter, sc)],
            "ocm_worst": max((abs(error) for error in errors), default=float("nan")),
            "ocm_mean": statistics.fmean(errors) if errors else float("nan"),
            "ocm_sigma": statistics.stdev(errors) if len(errors) > 1 else float("nan"),
        })

    def status(name):
        found = rows[name]["status"] if name in rows else "not run"
        return found if found.startswith("met") else f"**{found}**"

    judged = [(row, quarter, sc) for (quarter, sc) in points for row in MODES[sc][1:]]
    statuses = "; ".join(f"``{row}``: {status(row)}" for row in dict.fromkeys(row for row, *_ in judged))
    body = [[entry["rate"], f"{entry['passed']} of {entry['measured']}", f"{entry['yield']:.3f}",
             f"{entry['sigma']:.2f}", f"{entry['ocm_worst']:.1f}", f"{entry['ocm_mean']:+.1f}",
             f"{entry['ocm_sigma']:.1f}"] for entry in summary]
    per_sample = seconds / (len(points) * args.samples)
    row_samples = rows["mc_yield"]["row"].get("samples", 0) if "mc_yield" in rows else 40
    compared = "more than" if args.samples > row_samples else "as many as" if args.samples == row_samples else "fewer than"
    chosen = " and ".join(dict.fromkeys(f"{RATES[quarter]} in {MODES[sc][0]}" for quarter, sc in sorted(points)))
    options = [f"--{name} {getattr(args, name)}" for name in ("quarter", "sc") if getattr(args, name) is not None]
    options += ["--schematic"] * args.schematic
    shared = (" With one mode chosen, the other mode's rows ran on the same samples in that mode, so they are not shown."
              if args.sc is not None else "")
    if options:
        made = f"``python3 tools/mc_yield.py --samples {args.samples} {' '.join(options)}``"
    else:
        made = f"``make yield YIELD_SAMPLES={args.samples}``"
    failing_text = (table(["Rate", "Sample", "Gain (dB)", "pm_dm (deg)", "pm_cm (deg)", "ocm error (mV)", "Offset (mV)"], failing)
                    if failing else "Every sample passes.\n")
    problems_text = "\n".join(f"- {problem}" for problem in problems) or "Every sample finished."
    doc = f"""Mismatch yield
==============

.. This file is written by tools/mc_yield.py (make yield); edit that script, not this file.

The specification asks for the mismatch runs at the bottom of the supply,
where headroom is smallest: 1.62 V, slow process, -40 C (corner ``{CORNER}``).
This record runs {args.samples} mismatch samples there at {chosen}, {compared} the
yield and offset rows ({row_samples} samples in sign-off), through the ``mc``
bench (the loop bench on one mismatch sample). A sample passes when its DC gain
is at least 60 dB, both phase margins meet their limits (55 deg differential,
50 deg common mode) and the output common mode lies within 30 mV of vocm. The
offset is the input difference at the bench's operating point, where a DC
feedback closes the differential loop at unity gain.

The figures come from {source(netlists, args.schematic)}, simulated in ngspice 45 on {date},
{state}, with signoff's fixed seeds. The command was {made}, which runs::

    signoff {' '.join(map(str, command))}

It took {seconds / 60:.1f} min, {per_sample:.1f} s per sample with {args.cores} runs in parallel.

Results
-------

Yield and offset sigma are signoff's statistics for the rows of each mode
({statuses}).{shared} The output common-mode error is the sample's output
common mode less vocm.

{table(["Rate and mode", "Passed", "Yield", "Offset sigma (mV)", "Worst ocm error (mV)", "Mean ocm error (mV)", "Sigma ocm error (mV)"], body)}
Failing samples
---------------

{failing_text}
Samples that did not finish
---------------------------

{problems_text}
"""
    DOC.write_text(reflow(doc))
    print(f"wrote {DOC.relative_to(ROOT)}; signoff sim {seconds:.0f} s, {per_sample:.1f} s per sample, "
          f"whole record {time.monotonic() - start:.0f} s")
    for entry in summary:
        print(f"  {entry['rate']}: {entry['passed']} of {entry['measured']} pass (yield {entry['yield']:.3f}), "
              f"offset sigma {entry['sigma']:.2f} mV, ocm error worst {entry['ocm_worst']:.1f} mV, "
              f"mean {entry['ocm_mean']:+.1f} mV, sigma {entry['ocm_sigma']:.1f} mV")
    for problem in problems:
        print("  " + problem)
    met = all(rows[row]["status"].startswith("met") for row in dict.fromkeys(row for row, *_ in judged) if row in rows)
    return 0 if met and not problems else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.exit(fail("yield", error))
