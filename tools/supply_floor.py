"""Writes doc/supply_floor.rst: the lowest supply at ss, -40 C at which each CMFB mode still settles, gains and holds its common mode."""

import argparse
import re
import sys
import time

from record import ROOT, RecordError, fail, netlist_digest, read_values, reflow, signoff, source, stamp, table, unchanged

CORNER = "ss_cold"
TOP = 1.62
STEP = 0.02
MAX_STEPS = 16

# mode: sc pin, words, benches, the bench whose ocm_err_mv judges the common mode
MODES = {
    "ct": (0, "CT CMFB mode", ["loop", "step"], "loop"),
    "sc": (1, "SC CMFB mode", ["loop", "step_sc"], "step_sc"),
}

SETTLE_NS = 100
GAIN_DB = 60
OCM_MV = 30
OCM_PROJECT_MV = 10

OUT = ROOT / "build" / "supply_floor"
DOC = ROOT / "doc" / "supply_floor.rst"


def supplies(top=TOP, count=MAX_STEPS + 1):
    return [round(top - STEP * index, 2) for index in range(count)]


def bench_lines(text):
    """The bench lines of a sim run: {(bench, vdd): {figure: value}}, or the failure's words."""
    found = {}
    for bench, corner, settings, rest in re.findall(r"(?m)^(\w+) (\S+) ((?:\w+=\S+ )*\w+=\S+): (.*)$", text):
        if corner != CORNER:
            continue
        vdd = dict(re.findall(r"(\w+)=(\S+)", settings)).get("vdd")
        if vdd is None:
            continue
        figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", rest))
        if figures and "failed" not in rest and "ngspice" not in rest:
            try:
                found[(bench, round(float(vdd), 2))] = {name: float(value) for name, value in figures.items()}
                continue
            except ValueError:
                pass
        found[(bench, round(float(vdd), 2))] = rest
    return found


def judge(mode, vdd, lines):
    """One supply's figures and the limits that it misses, or the runs that gave no figures."""
    _, _, benches, ocm_bench = MODES[mode]
    step_bench = benches[1]
    missing = [f"{bench}: {lines.get((bench, vdd)) or 'no run'}" for bench in benches
               if not isinstance(lines.get((bench, vdd)), dict)]
    if missing:
        return None, missing
    loop, step = lines[("loop", vdd)], lines[(step_bench, vdd)]
    try:
        figures = {"settle_ns": step["settle_ns"], "gain_db": loop["gain_db"],
                   "ocm_err_mv": lines[(ocm_bench, vdd)]["ocm_err_mv"], "ugf_mhz": loop["ugf_mhz"],
                   "pm_dm_deg": loop["pm_dm_deg"], "pm_cm_deg": loop["pm_cm_deg"]}
    except KeyError as error:
        return None, [f"no figure {error}"]
    misses = []
    if not figures["settle_ns"] <= SETTLE_NS:
        misses.append(f"settling {figures['settle_ns']:.1f} ns (at most {SETTLE_NS})")
    if not figures["gain_db"] >= GAIN_DB:
        misses.append(f"gain {figures['gain_db']:.1f} dB (at least {GAIN_DB})")
    if not figures["ocm_err_mv"] <= OCM_MV:
        misses.append(f"output common mode {figures['ocm_err_mv']:.1f} mV from vocm (at most {OCM_MV})")
    return figures, misses


def descend(mode, cores, ladder, written):
    """Step the supply down in pairs of runs until one more step past the first that fails.
    written(results, commands, seconds, first_failure, done) records each pair as it ends."""
    sc = MODES[mode][0]
    benches = MODES[mode][2]
    results, commands, seconds = {}, [], 0.0
    first_failure = None
    index = 0
    while index < len(ladder):
        batch = ladder[index:index + 2]
        if first_failure is not None:
            batch = batch[:1]
        name = f"{mode}_{batch[0]:.2f}"
        command = ["sim", "signoff/ilmota.toml", *benches, "--corner", CORNER, "--at", "quarter=0",
                   "--at", f"sc={sc}", "--at", "vdd=" + ",".join(f"{vdd:.2f}" for vdd in batch),
                   "-j", cores, "--out", f"build/supply_floor/{name}"]
        commands.append(command)
        _, text, taken = signoff(command, OUT / f"{name}.log")
        seconds += taken
        lines = bench_lines(text)
        for vdd in batch:
            results[vdd] = judge(mode, vdd, lines)
            figures, misses = results[vdd]
            print(f"  {mode} {vdd:.2f} V: {'; '.join(misses) if misses else 'holds'}", flush=True)
            if misses and first_failure is None:
                first_failure = vdd
        index += len(batch)
        done = index >= len(ladder) or first_failure is not None and any(vdd < first_failure for vdd in results)
        written(results, commands, seconds, first_failure, done)
        if done:
            break
    return results


def section(mode, results, commands, seconds, first_failure, done, date, state, netlists):
    sc, words, benches, ocm_bench = MODES[mode]
    holding = [vdd for vdd, (figures, misses) in results.items() if figures and not misses]
    floor = min((vdd for vdd in holding if all(not results[above][1] for above in results if above > vdd)),
                default=None)
    project_floor = None
    for vdd, (figures, _) in sorted(results.items(), reverse=True):
        if not figures or figures["ocm_err_mv"] > OCM_PROJECT_MV:
            break
        project_floor = vdd
    rows = []
    def mark(text, missed):
        return f"**{text}**" if missed else text

    for vdd, (figures, misses) in sorted(results.items(), reverse=True):
        if figures is None:
            rows.append([f"{vdd:.2f}", "", "", "", "", "", "", "**no result**"])
            continue
        rows.append([f"{vdd:.2f}",
                     mark(f"{figures['settle_ns']:.1f}", figures["settle_ns"] > SETTLE_NS),
                     mark(f"{figures['gain_db']:.1f}", figures["gain_db"] < GAIN_DB),
                     mark(f"{figures['ocm_err_mv']:.1f}", figures["ocm_err_mv"] > OCM_MV),
                     f"{figures['ugf_mhz']:.1f}", f"{figures['pm_dm_deg']:.1f}", f"{figures['pm_cm_deg']:.1f}",
                     "holds" if not misses else "fails"])
    shown = "\n".join("    signoff " + " ".join(map(str, command)) for command in commands)
    top = max(results)
    if floor is None:
        outcome = f"No supply held in {words}, not even {top:.2f} V."
    else:
        outcome = f"The floor of the {words} is **{floor:.2f} V**."
        if first_failure is not None:
            failed_rows = "; ".join(results[first_failure][1])
            outcome += f" At {first_failure:.2f} V it fails: {failed_rows}."
        elif done:
            outcome = (f"The {words} holds at every supply run, down to **{floor:.2f} V**, where the descent "
                       f"reached its count of {len(results)} supplies. The floor is {floor:.2f} V or lower, "
                       f"since no lower supply was run.")
        else:
            outcome = (f"The {words} holds at every supply run so far, down to **{floor:.2f} V**. The descent "
                       f"had not ended when this section was written, after the run of {min(results):.2f} V.")
    if project_floor is None:
        outcome += f" The output common mode is more than the project's {OCM_PROJECT_MV} mV from vocm at {top:.2f} V."
    else:
        outcome += f" The output common mode stays within the project's {OCM_PROJECT_MV} mV down to {project_floor:.2f} V."
    broken = [f"- {vdd:.2f} V: {'; '.join(misses)}" for vdd, (figures, misses) in sorted(results.items(), reverse=True)
              if figures is None]
    unfinished = "Runs that gave no figures, which count as failures:\n\n" + "\n".join(broken) + "\n\n" if broken else ""
    ocm_words = ("the loop bench's operating point" if ocm_bench == "loop"
                 else "the step bench's settled output, averaged over a refresh period")
    title = f"{words} (sc = {sc})"
    return f"""{title}
{'-' * len(title)}

.. section {mode}: rewritten by tools/supply_floor.py --mode {mode}

The descent starts at {top:.2f} V. Benches ``{benches[0]}`` and ``{benches[1]}`` run at full-rate. The common mode comes from
{ocm_words}. The figures come from {source(netlists) if netlists else "no run, since every run failed"}, simulated in ngspice 45 on
{date}, {state}. The runs took {seconds / 60:.1f} min in all and were::

{shown}

{outcome}

{table(["Supply (V)", "Settling (ns)", "Gain (dB)", "ocm error (mV)", "UGF (MHz)", "pm_dm (deg)", "pm_cm (deg)", "Verdict"], rows)}
{unfinished}.. end of section {mode}
"""


def kept_sections(modes):
    """Sections of the modes not run this time, as the existing record has them."""
    kept = {}
    if not DOC.is_file():
        return kept
    text = DOC.read_text()
    for mode in MODES:
        if mode in modes:
            continue
        match = re.search(rf"(?ms)^[^\n]*\n-+\n\n\.\. section {mode}:.*?^\.\. end of section {mode}\n", text)
        if match:
            kept[mode] = match[0]
    return kept


def write(sections):
    body = "\n".join(sections[mode] for mode in MODES if mode in sections)
    doc = f"""Supply floor
============

.. This file is written by tools/supply_floor.py (make supply_floor); edit that script, not this file.

The SC CMFB mode exists to run the OTA below the specification's 1.62 V. This
record finds, for each CMFB mode, the lowest supply at which the full-rate
amplifier still meets three limits of the specification at the slow process and
-40 C (corner ``{CORNER}``, resistors and capacitors high), where headroom is least:
settling of a 0.8 V step to 0.1 % within {SETTLE_NS} ns, DC gain of at least
{GAIN_DB} dB, and the output common mode within {OCM_MV} mV of vocm. The project's
{OCM_PROJECT_MV} mV figure for the common mode is shown beside them but does not set the floor.

The supply falls from {TOP:.2f} V in {STEP * 1000:.0f} mV steps through the benches'
``vdd`` parameter (``--at vdd=...``), two supplies to a ``signoff sim`` run. A mode's
descent stops one step below the first supply that fails, or after {MAX_STEPS + 1} supplies.
The floor is the lowest supply at which every limit holds there and at every
supply above it. The command is ``make supply_floor`` (``tools/supply_floor.py``;
``--mode ct`` or ``--mode sc`` runs one mode and keeps the other's section, and
``--top`` and ``--count`` start lower or stop sooner). Unity-gain frequency and both
phase margins are shown for reference and do not set the floor.

{body}"""
    DOC.write_text(reflow(doc))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/supply_floor.py")
    parser.add_argument("--mode", choices=[*MODES, "both"], default="both")
    parser.add_argument("--top", type=float, default=TOP, help="first supply (V)")
    parser.add_argument("--count", type=int, default=MAX_STEPS + 1, help="most supplies to run")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    if not 0 < args.top <= TOP or args.count < 1:
        raise RecordError(f"--top takes a supply up to {TOP} V and --count 1 or more")
    modes = list(MODES) if args.mode == "both" else [args.mode]
    start = time.monotonic()
    sections = kept_sections(modes)

    for mode in modes:
        date, state = stamp()
        digest = netlist_digest()

        def written(results, commands, seconds, first_failure, done):
            unchanged(digest)
            netlists = []
            for command in commands:
                netlists += [netlist for *_, netlist in read_values(ROOT / command[command.index("--out") + 1] / "spec")]
            sections[mode] = section(mode, results, commands, seconds, first_failure, done, date, state, netlists)
            write(sections)

        descend(mode, args.cores, supplies(args.top, args.count), written)

    print(f"wrote {DOC.relative_to(ROOT)}; whole record {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.exit(fail("supply_floor", error))
