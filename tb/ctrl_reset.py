#!/usr/bin/env python3
"""Reset test of ilmota_ctrl in Icarus: prints the count of unknown output samples."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ilmota_ctrl.sv", ROOT / "tb" / "ctrl_reset_tb.sv"]


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if work:
        return run(Path(work))
    with tempfile.TemporaryDirectory(prefix="ctrl_reset_") as folder:
        return run(Path(folder))


def run(work):
    image = work / "ctrl_reset.vvp"

    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                       check=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.SubprocessError) as error:
        print(f"ctrl_reset: {error}", file=sys.stderr)
        return 1
    (work / "ctrl_reset.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")

    unknowns = re.search(r"^unknowns = (\d+)$", result.stdout, re.M)
    summary = re.search(r"^(\d+) samples of eight outputs, ready (rose|never rose)$", result.stdout, re.M)
    if result.returncode or "$finish called" not in result.stdout + result.stderr:
        print(f"ctrl_reset: vvp did not finish (exit {result.returncode})", file=sys.stderr)
        return 1
    if not unknowns or not summary or int(summary.group(1)) == 0:
        print("ctrl_reset: the test printed no unknown count", file=sys.stderr)
        return 1
    if summary.group(2) != "rose":
        print("ctrl_reset: ready never rose, so the run after release checked nothing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
