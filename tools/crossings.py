"""Writes doc/crossings.rst: the loop and step benches at the crossings of the specification's ranges."""

import argparse
import re
import sys
import time

from record import (ROOT, RecordError, fail, netlist_digest, read_table, read_values, reflow, signoff, source,
                    stamp, table, unchanged)

# name, process, supply, temperature, resistors and capacitors (None: typical)
CROSSINGS = [
    ("ff_1v62_hot", "ff", 1.62, 85, "high"),
    ("ss_1v98_cold", "ss", 1.98, -40, "low"),
    ("sf_1v62_cold", "sf", 1.62, -40, None),
    ("sf_1v62_hot", "sf", 1.62, 85, None),
    ("fs_1v62_cold", "fs", 1.62, -40, None),
    ("fs_1v62_hot", "fs", 1.62, 85, None),
]
BENCHES = ["loop", "step"]
RATES = {"0": "full-rate", "1": "quarter-rate"}
MODES = {"0": "CT mode", "1": "SC mode"}

OUT = ROOT / "build" / "crossings"
CONFIG = OUT / "crossings.toml"
DOC = ROOT / "doc" / "crossings.rst"


def write_config():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["# written by tools/crossings.py", 'include = "signoff/ilmota.toml"']
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    CONFIG.write_text("\n".join(lines) + "\n")


def summaries(text, crossing):
    """The bench lines of a sim run: {(bench, rate, sc): {figure: value}}, or the failure's words."""
    found = {}
    for bench, corner, conditions, rest in re.findall(r"(?m)^(\w+) (\S+) ((?:\w+=\S+ )*\w+=\S+): (.*)$", text):
        if corner != crossing:
            continue
        settings = dict(re.findall(r"(\w+)=(\S+)", conditions))
        key = (bench, f"{float(settings.get('quarter', 0)):g}", f"{float(settings.get('sc', 0)):g}")
        figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", rest))
        found[key] = figures if figures and "failed" not in rest and "ngspice" not in rest else rest
    return found


def cell(values, status):
    text = " / ".join(f"{value:.4g}" for value in values)
    if status.startswith("met"):
        return text
    if status.startswith("missed"):
        return f"**{text} missed**"
    return f"**{status or 'no result'}**"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/crossings.py")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--crossing", action="append", choices=[name for name, *_ in CROSSINGS],
                        help="one crossing only (repeat for more)")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="one bench only (repeat for more)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                        help="fixed rate or mode for every run, as signoff sim takes it (quarter, sc)")
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    fixed = {}
    for setting in args.at:
        name, _, values = setting.partition("=")
        if name not in ("quarter", "sc") or not values:
            raise RecordError(f"--at takes quarter=VALUES or sc=VALUES, not {setting!r}")
        fixed[name] = [f"{float(value):g}" for value in values.split(",")]
        # signoff sim puts every row at every value given, so a row of one rate would be judged at both
        if len(fixed[name]) > 1:
            raise RecordError(f"--at {name} takes one value; leave it out for the rows' own")
    rates = {quarter: rate for quarter, rate in RATES.items() if quarter in fixed.get("quarter", RATES)}
    crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing[0] in args.crossing]
    start = time.monotonic()
    date, state = stamp()
    digest = netlist_digest()
    write_config()

    code, text, _ = signoff(["validate", CONFIG.relative_to(ROOT)], OUT / "validate.log")
    if code:
        raise RecordError(f"signoff validate rejects {CONFIG.relative_to(ROOT)}: {text.strip()}")

    results, problems, timing, commands, netlists = {}, [], {}, [], []
    for name, _, vdd, *_ in crossings:
        command = ["sim", CONFIG.relative_to(ROOT), *benches, "--corner", name,
                   *[word for setting in args.at for word in ("--at", setting)],
                   # a row's own supply (gain_1v5_sc) would otherwise add runs at it
                   *(["--at", f"vdd={vdd:g}"] if args.at else []),
                   "-j", args.cores, "--out", f"build/crossings/{name}"]
        commands.append(command)
        _, text, timing[name] = signoff(command, OUT / f"{name}.log")
        spec = OUT / name / "spec"
        rows = read_table(spec)
        values = {}
        for row, _, value, _, netlist in read_values(spec):
            values.setdefault(row, []).append(value)
            netlists.append(netlist)
        bench_lines = summaries(text, name)
        for bench, quarter, sc in sorted({key for key in bench_lines} | {(bench, quarter, sc) for bench in benches
                                                                          for quarter in rates
                                                                          for sc in fixed.get("sc", ["0"])}):
            line = bench_lines.get((bench, quarter, sc))
            if not isinstance(line, dict):
                problems.append(f"{name}, {bench} bench, {RATES[quarter]}, {MODES[sc]}: {line or 'no run'}")
        results[name] = {"rows": rows, "values": values, "benches": bench_lines}
        print(f"  {name}: {timing[name]:.0f} s", flush=True)

    unchanged(digest)
    def relevant(row):
        """A row whose own rate and mode are among the fixed ones (runs under --at take the fixed values)."""
        own = {name: value if isinstance(value, list) else [value] for name, value in row.get("at", {}).items()}
        return "vdd" not in own and all(any(f"{float(value):g}" in values for value in own.get(name, [0]))
                                        for name, values in fixed.items())

    row_order = list(dict.fromkeys(row for result in results.values() for row, found in result["rows"].items()
                                   if relevant(found["row"])))
    body, misses = [], []
    for row in row_order:
        first = next(result["rows"][row] for result in results.values() if row in result["rows"])
        unit = f" {first['unit']}" if first["unit"] else ""
        line = [row, first["limit"] + unit]
        for name, *_ in crossings:
            found = results[name]["rows"].get(row)
            status = found["status"] if found else ""
            line.append(cell(results[name]["values"].get(row, []), status))
            if not status.startswith("met"):
                misses.append(f"{row} at {name}: {status or 'no result'}, "
                              f"{' / '.join(f'{value:.4g}' for value in results[name]['values'].get(row, [])) or 'no figure'}")
        body.append(line)

    # output common mode against vocm (0.9 V), which the crossings' rows judge only in CT mode
    ocm = []
    for sc, mode in MODES.items():
        for quarter, rate in RATES.items():
            line = [f"ocm_v, {rate}, {mode}", "(0.9 V)"]
            for name, *_ in crossings:
                figures = results[name]["benches"].get(("loop", quarter, sc))
                line.append(figures.get("ocm_v", "") if isinstance(figures, dict) else "")
            if any(line[2:]):
                ocm.append(line)

    crossing_rows = [[name, process, f"{vdd:g} V", f"{temp:g} C", passives or "typical"]
                     for name, process, vdd, temp, passives in crossings]
    shown = " ".join(map(str, commands[0])).replace(crossings[0][0], "NAME").replace(
        f"vdd={crossings[0][2]:g}", "vdd=SUPPLY")
    made = "``make crossings``"
    if args.bench or args.at or args.crossing:
        made = (f"``python3 tools/crossings.py {' '.join(sys.argv[1:] if argv is None else argv)}``, limited to "
                f"{' and '.join(f'``{bench}``' for bench in benches)}"
                + (f" with {', '.join(args.at)} for every run, so rows of other rates or modes are left out" if args.at else ""))
    problems_text = "\n".join(f"- {problem}" for problem in problems) or "Every run finished."
    misses_text = "\n".join(f"- {miss}" for miss in misses) or "Every row is met at every crossing."
    doc = f"""Crossings of the corners
========================

.. This file is written by tools/crossings.py (make crossings); edit that script, not this file.

The sign-off corners put the slow process at the bottom of the supply and the
fast process at the top. The specification's ranges also allow the opposite
pairings, a skewed process, and passives that move against the transistors.
Here each block's shortest benches, ``loop`` (open-loop gain, unity-gain
frequency, both phase margins) and ``step`` (settling, overshoot, settled
error), run once at each of these crossings, at both rates, and the loop bench
again in SC mode for the SC mode's rows:

{table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"], crossing_rows)}
Slow transistors go with low resistors and capacitors and fast ones with high
ones, the pairing that the sign-off corners do not cover. The skewed
processes keep typical passives.

The figures come from {source(netlists)}, simulated in ngspice 45 on {date},
{state}.
The command was {made}, which writes ``build/crossings/crossings.toml``
(``signoff/ilmota.toml`` with the crossings added as corners) and runs for each
crossing (SUPPLY, where it appears, is the crossing's own supply)::

    signoff {shown}

Each figure is held to the limit of its row in ``signoff/ilmota.limits.toml``
by signoff itself, and a miss is shown in bold. Rows with two figures give
full-rate first. The last lines give the output common mode at the loop bench's
operating point (in SC mode, averaged over the last refresh period of a transient
from it), to be read against vocm, 0.9 V.

Results
-------

{table(["Row", "Limit", *[name for name, *_ in crossings]], body + ocm)}
Misses
------

{misses_text}

Runs that did not finish
------------------------

{problems_text}
"""
    DOC.write_text(reflow(doc))
    print(f"wrote {DOC.relative_to(ROOT)}: {len(misses)} misses, {len(problems)} failed runs; "
          f"whole record {time.monotonic() - start:.0f} s")
    for line in misses + problems:
        print("  " + line)
    return 1 if misses or problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.exit(fail("crossings", error))
