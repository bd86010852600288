#!/usr/bin/env python3
"""ilmota_ctrl through the stock OpenROAD flow, then timed at its slow and fast corners."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "final_sta.tcl"
STAGE = Path("sky130hd") / "ilmota_ctrl" / "base"


class FlowError(Exception):
    pass


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    environment = dict(os.environ, FLOW_ROOT=str(ROOT), TMPDIR="/tmp")

    # Under a parallel make the flow would inherit the job server, and its own
    # Makefile then loses the floorplan's SDC between steps.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def make_command(work):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]


def corner_libraries(work, environment):
    """Liberty file of each corner, as the flow itself expands them."""
    libraries = {}
    for corner in ("slow", "fast"):
        variable = f"{corner.upper()}_LIB_FILES"
        result = subprocess.run(make_command(work) + [f"print-{variable}"], env=environment,
                                cwd=work, capture_output=True, text=True)
        match = re.search(rf"^{variable}\s*[:=]\s*(\S+)\s*$", result.stdout, re.M)
        if result.returncode or not match or not Path(match.group(1)).is_file():
            raise FlowError(f"no Liberty file for the {corner} corner: {result.stdout}{result.stderr}")
        libraries[corner] = match.group(1)
    return libraries


def run_flow(work, environment):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(make_command(work) + ["finish"], env=environment, cwd=work,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("flow failed:\n" + "\n".join(tail))


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} count in the route log")
    return int(counts[-1])


def route_violations(work):
    """Routing DRC and antenna counts, the last that detailed routing printed."""
    log = work / "logs" / STAGE / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"missing {log}")
    text = log.read_text()
    return {
        "drc": last_count(text, r"DRT-0199\]\s+Number of violations = (\d+)", "routing DRC"),
        "antenna_nets": last_count(text, r"ANT-0002\] Found (\d+) net violations", "antenna net"),
        "antenna_pins": last_count(text, r"ANT-0001\] Found (\d+) pin violations", "antenna pin"),
    }


def corner_timing(work, corner, library, environment):
    results = work / "results" / STAGE
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    environment = dict(environment, STA_LIB=library, STA_NETLIST=str(results / "6_final.v"),
                       STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(SDC))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            env=environment, cwd=work, capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"OpenSTA failed at the {corner} corner:\n{result.stderr}")
    patterns = {
        "period": r"^period (\S+)$",
        "setup": r"^worst slack max (\S+)$",
        "hold": r"^worst slack min (\S+)$",
        "slew": r"^slew_violations (\d+)$",
        "cap": r"^cap_violations (\d+)$",
        "fanout": r"^fanout_violations (\d+)$",
    }
    timing = {}
    for key, pattern in patterns.items():
        match = re.search(pattern, result.stdout, re.M)
        if not match:
            raise FlowError(f"OpenSTA printed no {key} at the {corner} corner")
        timing[key] = float(match.group(1))
    return timing


def sdc_derate_pct(sdc=SDC):
    """The smaller of the early and late derates, in percent."""
    text = Path(sdc).read_text()
    factors = {}
    for kind in ("early", "late"):
        match = re.search(rf"^set_timing_derate\s+-{kind}\s+([\d.]+)\s*$", text, re.M)
        if not match:
            raise FlowError(f"no {kind} derate in {Path(sdc).name}")
        factors[kind] = float(match.group(1))
    return min(100 * (1 - factors["early"]), 100 * (factors["late"] - 1))


def worst(timing, key):
    """Smallest slack of any corner."""
    if not timing:
        raise FlowError("no corner was timed")
    return min(values[key] for values in timing.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    work = arguments.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        parser.error("give a work folder or set SIGNOFF_DIR")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        environment = flow_environment()
        libraries = corner_libraries(work, environment)
        run_flow(work, environment)
        route = route_violations(work)
        timing = {corner: corner_timing(work, corner, library, environment)
                  for corner, library in libraries.items()}
        derate = sdc_derate_pct()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    periods = {values["period"] for values in timing.values()}
    if len(periods) != 1:
        print(f"ctrl_flow: the corners disagree on the period: {periods}", file=sys.stderr)
        return 1

    electrical = 0
    for corner, values in timing.items():
        print(f"{corner} ({Path(libraries[corner]).name}): setup slack {values['setup']:.3f} ns, "
              f"hold slack {values['hold']:.3f} ns, max slew/cap/fanout violations "
              f"{values['slew']:.0f}/{values['cap']:.0f}/{values['fanout']:.0f}")
        electrical += int(values["slew"] + values["cap"] + values["fanout"])
    print(f"routing DRC {route['drc']}, antenna nets {route['antenna_nets']}, "
          f"antenna pins {route['antenna_pins']}, electrical {electrical}")

    print(f"violations = {sum(route.values()) + electrical}")
    print(f"setup_slack_ns = {worst(timing, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(timing, 'hold'):.4f}")
    print(f"period_ns = {periods.pop():g}")
    print(f"derate_pct = {derate:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
