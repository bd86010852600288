#!/usr/bin/env python3
"""ctrl_sim: the controller's RTL around the OTA model in ngspice, judged rule by rule."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.wake import SC_WAKE_NAMES, WAKE_NAMES, wake_counts  # noqa: E402
from meas.wave import MeasureError  # noqa: E402
from tb.ctrl_check import WaveformError, check  # noqa: E402

RTL = ROOT / "rtl" / "ilmota_ctrl.sv"


def run(command, work, log):
    with open(work / log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode:
        raise RuntimeError(f"{command[0]} failed (exit {result.returncode}), see {work / log}")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not work or not header:
        print("ctrl_sim: run through signoff (SIGNOFF_DIR and SIGNOFF_HEADER)", file=sys.stderr)
        return 1
    work = Path(work)

    try:
        counts = wake_counts(RTL, WAKE_NAMES + SC_WAKE_NAMES)
        wake_full, wake_quarter = counts["WAKE_FULL"], counts["WAKE_QUARTER"]
        wake_full_sc, wake_quarter_sc = counts["WAKE_FULL_SC"], counts["WAKE_QUARTER_SC"]
        if Path(header).resolve() != (work / "header.spice").resolve():
            shutil.copy(header, work / "header.spice")
        shutil.copy(ROOT / "bench" / "network.spice", work)
        shutil.copy(ROOT / "tb" / "ctrl_sim.spice", work)
        (work / "ctrl_wake.spice").write_text(f".param wake_full={wake_full} wake_quarter={wake_quarter}\n"
                                              f".param wake_full_sc={wake_full_sc} "
                                              f"wake_quarter_sc={wake_quarter_sc}\n")
        (work / "ctrl_sim.txt").unlink(missing_ok=True)

        run(["iverilog", "-g2012", "-o", "ctrl.vvp", str(RTL)], work, "iverilog.log")
        run(["openvaf", str(ROOT / "model" / "ilmota.va"), "-o", "ilmota.osdi"], work, "openvaf.log")
        run(["ngspice", "-b", "ctrl_sim.spice"], work, "ngspice.log")

        log = (work / "ngspice.log").read_text()
        trouble = [line for line in log.splitlines()
                   if re.search(r"\berror\b|aborted|timestep too small|cannot|failed|unable to|mismatched",
                             line, re.I)]
        if trouble:
            raise RuntimeError(f"ngspice reported: {trouble[0].strip()}")
        failures = check(work / "ctrl_sim.txt", wake_full, wake_quarter, wake_full_sc, wake_quarter_sc)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError, WaveformError,
            MeasureError) as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    print(f"wake counts: {wake_full} cycles full-rate, {wake_quarter} quarter-rate in CT mode, "
          f"{wake_full_sc} and {wake_quarter_sc} in SC mode")
    for name, detail in failures:
        print(f"FAIL {name}: {detail}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
