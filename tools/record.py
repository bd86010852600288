"""Shared parts of the record scripts: signoff runs, the run's stamp and reST tables."""

import csv
import hashlib
import re
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/ilmota.limits.toml", "signoff/ilmota.toml"]


class RecordError(Exception):
    """A record that cannot be made from what the runs left."""


def netlist_digest():
    """Short digest of the circuit that a run simulates: leaf netlists, the SPICE above them and any layout."""
    files = sorted((ROOT / "build" / "xschem").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))
    if not files:
        raise RecordError("no netlists in build/xschem (run make netlists)")
    files += sorted(path for path in (ROOT / "layout").rglob("*") if path.is_file())
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def unchanged(digest):
    """Stop a record whose netlists were rewritten while it ran, since its runs may mix two circuits."""
    if netlist_digest() != digest:
        raise RecordError("the netlists changed during the run; run the record again")


def stamp():
    """Date of the run and the state of the checkout that it simulated."""
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    state = f"commit {commit.removesuffix('-dirty')}"
    if commit.endswith("-dirty"):
        state += " with uncommitted changes"
    return date, f"{state} (netlist digest {netlist_digest()})"


def signoff(arguments, log):
    """Run one signoff command from the project's root, keeping its output in log.

    signoff exits 1 for a missed row as well as for a failed run, so the caller
    reads the results and decides; only a command that could not start raises.
    """
    command = ["signoff", *map(str, arguments)]
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    print("+", shlex.join(command), flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            process = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise RecordError(f"cannot start signoff: {error}") from None
    seconds = time.monotonic() - start
    text = log.read_text()
    if "SIGNOFF ERROR" in text:
        raise RecordError(f"signoff could not run: {text.strip().splitlines()[-1]} (log {log})")
    return process.returncode, text, seconds


def row_names():
    """The specification's and the project's rows, by their 'about' text as signoff prints them."""
    about = {}
    for config in CONFIGS:
        for row in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            about[row.get("about") or row["name"]] = row
    return about


def read_table(folder):
    """Status and limit of each row in a sim run's spec/table.md, by row name."""
    path = Path(folder) / "table.md"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = row_names()
    found = {}
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise RecordError(f"{path}: not a signoff results table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in rows:
            raise RecordError(f"{path}: unexpected line {line!r}")
        row = rows[cells[0]]
        found[row["name"]] = {"limit": cells[1], "unit": cells[3], "status": cells[7], "row": row}
    return found


def read_values(folder):
    """Every figure in a sim run's spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a signoff values file")
        values = []
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise RecordError(f"{path}: not a number for {record['row']}: {record['value']!r}") from None
            values.append((record["row"], record["where"], value, record["unit"], record["netlist"]))
    return values


def read_printed(path, log):
    """The values that a deck printed as 'name = value' lines into path, by lower-case name.

    A missing file, a run whose log shows a failed operating point, or a line
    that is not a name and a number is an error.
    """
    if not path.is_file():
        raise RecordError(f"{path}: no such file; see {log}")
    text = log.read_text() if log.is_file() else ""
    if "Transient op" in text or re.search(r"(?m)^Error", text):
        raise RecordError(f"{log}: the operating point did not converge cleanly")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {match[2]!r}") from None
    return values


def drawn_cells():
    """Cells that signoff/ilmota.toml simulates from their layout."""
    config = tomllib.loads((ROOT / "signoff" / "ilmota.toml").read_text())
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def source(netlists, schematic=False):
    """Where the figures come from. signoff marks a figure "schematic" while any
    block of the run is a schematic, so the drawn cells come from the configuration."""
    if not netlists:
        raise RecordError("no figures, so no netlist to name")
    drawn = [] if schematic else drawn_cells()
    if not drawn:
        return ("the schematic (the xschem netlists with junction areas, and estimated wire loads "
                "on the bias lines only: the core's wiring comes from its extraction)")
    return (f"the extracted layout of {', '.join(drawn)} (Magic, capacitance only) with the rest "
            "as schematic (the bias's xschem netlist with junction areas and estimated wire loads)")


def table(header, rows):
    """A reST simple table."""
    rows = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    lines = [border]
    for number, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if number == 0:
            lines.append(border)
    lines.append(border)
    return "\n".join(lines) + "\n"


def reflow(text, width=78):
    """Fill the prose paragraphs of a reST text, leaving titles, tables, lists and literal blocks alone."""
    blocks = text.split("\n\n")
    for index, block in enumerate(blocks):
        lines = block.splitlines()
        heading = len(lines) > 1 and set(lines[1]) <= set("=-") and lines[1] != ""
        if lines and lines[0][:1].isalnum() and not heading and not any(line[:1] in " =" for line in lines):
            blocks[index] = textwrap.fill(" ".join(block.split()), width, break_on_hyphens=False)
    return "\n\n".join(blocks)


def fail(name, error):
    print(f"{name}: {error}", file=sys.stderr)
    return 2
