"""Distance of every amplifier node from its nearer rail at the end of the power-down bench."""

import re
import sys
from pathlib import Path

import numpy as np

from meas import wave
from meas.wave import FormatError, MeasureError

RAW = "pdfloat.raw"

# Nodes inside the instance xdut, including the devices' own inner nodes
# (m.xdut...#body), and the outputs, which the amplifier holds in power-down.
# Its other pins are driven by the bench.
INSIDE = re.compile(r"v\((?:[a-z]\.)?xdut\..+\)")
OUTPUTS = ("v(outp)", "v(outn)")
LISTED = 10


class Raw:
    """Real vectors of an ngspice ASCII raw file, one row per point."""

    def __init__(self, path, names, kinds, values):
        self.path = path
        self.names = names
        self.kinds = kinds
        self.values = values

    def __getitem__(self, name):
        if name not in self.names:
            raise FormatError(f"{self.path}: no vector {name}")
        return self.values[:, self.names.index(name)]


def header_field(path, lines, number, key):
    if number >= len(lines) or not lines[number].startswith(f"{key}:"):
        raise FormatError(f"{path}:{number + 1}: '{key}:' expected")
    return lines[number][len(key) + 1:].strip()


def count(path, text, what):
    if not text.isdigit() or int(text) == 0:
        raise FormatError(f"{path}: {what} is {text!r}")
    return int(text)


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise FormatError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FormatError(f"{path}: cannot read ({error})") from None

    # header
    keys = ["Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points"]
    fields = {key: header_field(path, lines, number, key) for number, key in enumerate(keys)}
    if fields["Flags"] != "real":
        raise FormatError(f"{path}: flags {fields['Flags']!r}, a real (transient) plot expected")
    variables = count(path, fields["No. Variables"], "No. Variables")
    points = count(path, fields["No. Points"], "No. Points")
    header_field(path, lines, len(keys), "Variables")

    # variables
    names, kinds = [], []
    for index in range(variables):
        number = len(keys) + 1 + index
        parts = lines[number].split() if number < len(lines) else []
        if len(parts) != 3 or parts[0] != str(index):
            raise FormatError(f"{path}:{number + 1}: variable {index} expected")
        names.append(parts[1].lower())
        kinds.append(parts[2])
    if len(set(names)) != len(names):
        raise FormatError(f"{path}: repeated vector names")
    start = len(keys) + 1 + variables
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise FormatError(f"{path}:{start + 1}: 'Values:' expected")

    # values: each point is its index, then one value per variable
    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise FormatError(f"{path}: {len(tokens)} values where {points} points of "
                          f"{variables} vectors need {points * (variables + 1)}")
    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise FormatError(f"{path}: point indices out of order")
    for row, values in enumerate(table[:, 1:]):
        for value in values:
            if not wave.NUMBER.fullmatch(value):
                raise FormatError(f"{path}: point {row}: not a number: {value!r}")
    values = table[:, 1:].astype(float)
    if not np.all(np.isfinite(values)):
        raise FormatError(f"{path}: value out of range")
    return Raw(path, names, kinds, values)


def amplifier_nodes(raw):
    nodes = [index for index, (name, kind) in enumerate(zip(raw.names, raw.kinds))
             if kind == "voltage" and (INSIDE.fullmatch(name) or name in OUTPUTS)]
    if not nodes:
        raise MeasureError(f"{raw.path}: no node of the amplifier (v(xdut.*))")
    return nodes


def distances(directory):
    """Each amplifier node's distance from its nearer rail at the last point (V),
    largest first, as (name, distance, voltage)."""
    raw = read_raw(Path(directory) / RAW)
    vdd, pd = raw["v(vdd)"][-1], raw["v(pd)"][-1]
    if vdd <= 0 or pd < vdd / 2:
        raise MeasureError(f"{raw.path}: pd is at {pd:.3g} V with vdd at {vdd:.3g} V "
                           "at the last point, so the amplifier is not powered down")
    nodes = amplifier_nodes(raw)
    voltages = raw.values[-1, nodes]
    away = np.minimum(np.abs(voltages), np.abs(vdd - voltages))
    order = np.argsort(-away, kind="stable")
    return [(raw.names[nodes[index]], away[index], voltages[index]) for index in order]


def measure(directory, log=None):
    ranked = distances(directory)
    for name, away, voltage in ranked[:LISTED]:
        print(f"pdfloat: {name} at {voltage:.4f} V, {away * 1e3:.1f} mV from its rail",
              file=log or sys.stdout)
    return {"worst_mv": ranked[0][1] * 1e3, "nodes": len(ranked)}


def main(argv=None):
    return wave.main("meas.pdfloat", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
