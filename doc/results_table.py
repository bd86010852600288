"""Prints the results table of a whole sign-off run (spec/table.md and spec/values.csv),
as Markdown for the README or, with --rst, as a reST list-table for the datasheet."""

import argparse
import csv
import tomllib
from pathlib import Path

CONFIGS = ["signoff/ilmota.limits.toml", "signoff/ilmota.toml"]

# What each bench simulates. signoff marks every row "on the schematic" because the
# bias is not drawn, so the source is named per bench here.
SOURCES = {
    "model": "model against extracted core",
    "system": "extracted core, controller netlist",
    "system_sc": "extracted core, controller netlist",
    "ramp": "extracted core, controller netlist",
    "ctrl_sim": "RTL around the model",
    "ctrl_reset": "RTL in Icarus",
    "ctrl_flow": "routed netlist",
}
EXTRACTED = "extracted core"


def number(text):
    return f"{float(text):.4g}"


def rows(folder):
    folder = Path(folder)
    about, bench = {}, {}
    for config in CONFIGS:
        for row in tomllib.loads(Path(config).read_text()).get("spec", []):
            about[row["about"]] = row["name"]
            bench[row["name"]] = row["figure"].split(".")[0]

    typical = {}
    with open(folder / "values.csv", newline="") as file:
        for record in csv.DictReader(file):
            if record["where"].split()[0] == "tt":
                typical.setdefault(record["row"], []).append(number(record["value"]))

    for line in (folder / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in about:
            raise SystemExit(f"results_table: {folder / 'table.md'}: unexpected line {line!r}")
        text, limit, worst, unit, where, _, _, status = cells
        name = about[text]
        unit = f" {unit}" if unit else ""
        yield {
            "row": f"{name}: {text}",
            "limit": f"{limit}{unit}",
            "tt": " / ".join(typical.get(name, [])) or "-",
            "worst": f"{number(worst)}{unit}" if worst else "-",
            "where": where or "-",
            "source": SOURCES.get(bench[name], EXTRACTED),
            "status": status.replace(" on the schematic", ""),
        }


def markdown(table):
    print("| Row | Limit | At tt | Worst | Where | Source | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in table:
        print("| " + " | ".join(row.values()) + " |")


def rst(table):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ["Row", "Limit", "At tt", "Worst", "Where", "Source", "Status"]
    for cells in [header] + [list(row.values()) for row in table]:
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/ilmota/spec")
    parser.add_argument("--rst", action="store_true")
    arguments = parser.parse_args()
    table = list(rows(arguments.folder))
    (rst if arguments.rst else markdown)(table)


if __name__ == "__main__":
    main()
