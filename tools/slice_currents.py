"""Writes doc/slice_currents.rst: slice 0's device currents on the schematic and on the extracted core."""

import argparse
import re
import sys
import time
import tomllib

from crossings import CROSSINGS
from record import ROOT, RecordError, fail, netlist_digest, read_printed, reflow, signoff, stamp, table, unchanged
from saturation import CORE_NETLIST, SLICE_NETLIST, is_mosfet, subcircuits

CORNERS = ["tt", "tt_1v62_cold", "sf_1v62_cold"]
# the typical process at the crossing's supply and temperature
OWN_CORNERS = [("tt_1v62_cold", "tt", 1.62, -40, None)]
SLICE = "xs0"
AIM_PCT = 1.0
OFF_A = 1e-9

OUT = ROOT / "build" / "slice_currents"
CONFIG = OUT / "slice_currents.toml"
EXTRACTED = ROOT / "build" / "extracted" / "ilmota_core.spice"
LOOP = ROOT / "bench" / "loop.spice"
DOC = ROOT / "doc" / "slice_currents.rst"
NETLISTS = ["schematic", "extracted"]


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unm]?)", text.strip("'"))
    if not match:
        raise RecordError(f"not a plain number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1)


def slice_devices():
    """Slice 0's amplifier devices, each with its terminals on the core's nets as (d, g, s, b), size and copies."""
    cells = subcircuits(SLICE_NETLIST) | subcircuits(CORE_NETLIST)
    ports = cells["ilmota_slice"]["ports"]
    placed = [nodes for name, nodes, model in cells["ilmota_core"]["instances"]
              if name == SLICE and model == "ilmota_slice"]
    if len(placed) != 1:
        raise RecordError(f"no single instance {SLICE} of ilmota_slice in {CORE_NETLIST.relative_to(ROOT)}")
    outside = dict(zip(ports, placed[0]))

    text = re.sub(r"\n\+", " ", SLICE_NETLIST.read_text())
    body = re.search(r"(?ms)^\.subckt ilmota_slice .*?^\.ends", text)
    devices = []
    for line in body[0].splitlines()[1:]:
        words = line.split()
        if not words or not re.fullmatch(r"xm\w+", words[0].lower()):
            continue
        plain = re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line).split()
        model = plain[-1].lower()
        if not is_mosfet(model):
            continue
        values = parameters(line)
        if number(values.get("nf", "1")) != 1:
            raise RecordError(f"{words[0]}: nf other than 1 is not handled")
        nodes = [outside.get(node.lower(), f"{SLICE}_{node.lower()}") for node in plain[1:5]]
        devices.append({"name": words[0][1:].lower(), "model": model, "nodes": nodes,
                        "w": number(values["w"]), "l": number(values["l"]),
                        "copies": int(number(values.get("m", values.get("mult", "1"))))})
    if not devices:
        raise RecordError(f"no m devices in ilmota_slice in {SLICE_NETLIST.relative_to(ROOT)}")
    return devices


def key(model, nodes, length):
    drain, gate, source, bulk = nodes
    return model, gate, frozenset((drain, source)), bulk, round(length, 4)


def fingers(devices, path):
    """The extracted transistors of each device, by instance name."""
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text())
    wanted = {}
    for device in devices:
        found = key(device["model"], device["nodes"], device["l"])
        if found in wanted:
            raise RecordError(f"{device['name']} and {wanted[found]['name']} have the same terminals and length")
        wanted[found] = device
    found = {device["name"]: [] for device in devices}
    width = {device["name"]: 0.0 for device in devices}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not is_mosfet(words[5].lower()):
            continue
        nodes = [node.lower() for node in words[1:5]]
        values = parameters(line)
        device = wanted.get(key(words[5].lower(), nodes, number(values["l"])))
        if device is None:
            continue
        found[device["name"]].append(words[0].lower())
        width[device["name"]] += number(values["w"])
    for device in devices:
        drawn = device["w"] * device["copies"]
        if abs(width[device["name"]] - drawn) > 1e-6 * drawn:
            raise RecordError(f"{path.name}: {device['name']} has {width[device['name']]:g} um of width in "
                              f"{len(found[device['name']])} transistors, the schematic {drawn:g} um")
    return found


def write_decks(devices, extracted):
    """The loop bench's circuit with an operating point that prints each current, one deck per netlist."""
    text = LOOP.read_text()
    circuit = text[:text.index("\n.control")]
    circuit = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(LOOP.parent / match[1]).resolve()}", circuit)
    OUT.mkdir(parents=True, exist_ok=True)
    for netlist in NETLISTS:
        lines = [f"* ilmota slice currents on the {netlist} core, written by tools/slice_currents.py",
                 circuit.split("\n", 1)[1], ".control", "op",
                 "print v(vdd) v(quarter) v(sc) v(outp) v(outn) > currents.txt"]
        for device in devices:
            if netlist == "schematic":
                probes = [f"@m.xcore.{SLICE}.x{device['name']}.m{device['model']}[id]"]
            else:
                probes = [f"@m.xcore.{instance}.m{device['model']}[id]" for instance in extracted[device["name"]]]
            for probe in probes:
                lines.append(f"print {probe} >> currents.txt")
        lines += [".endc", ".end", ""]
        (OUT / f"{netlist}.spice").write_text("\n".join(lines))

    crossings = {name: (process, vdd, temp, passives) for name, process, vdd, temp, passives in CROSSINGS + OWN_CORNERS}
    config = ["# written by tools/slice_currents.py", 'include = "signoff/ilmota.toml"']
    for name in CORNERS:
        if name in crossings:
            process, vdd, temp, passives = crossings[name]
            config += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
            if passives:
                config += [f'res = "{passives}"', f'cap = "{passives}"']
    for netlist in NETLISTS:
        config += ["", "[[bench]]", f'name = "currents_{netlist}"',
                   f'deck = "build/slice_currents/{netlist}.spice"']
    CONFIG.write_text("\n".join(config) + "\n")


def read_run(folder, corner):
    path = folder / "currents.txt"
    values = read_printed(path, folder / "run.log")
    if abs(values.get("v(vdd)", 0) - corner["vdd"]) > 1e-6 or abs(values.get("v(quarter)", 1)) > 1e-6 \
            or abs(values.get("v(sc)", 1)) > 1e-6:
        raise RecordError(f"{path.relative_to(ROOT)}: not the corner's supply in CT mode at full-rate")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/slice_currents.py")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    start = time.monotonic()
    date, state = stamp()
    digest = netlist_digest()

    devices = slice_devices()
    extract = ["extract", "signoff/ilmota.toml", "ilmota_core"]
    code, text, _ = signoff(extract, OUT / "extract.log")
    if code:
        raise RecordError(f"signoff extract failed (log {OUT / 'extract.log'})")
    extracted = fingers(devices, EXTRACTED)
    write_decks(devices, extracted)

    limits = tomllib.loads((ROOT / "signoff" / "ilmota.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    corners |= {name: {"process": process, "vdd": vdd, "temp": temp, "res": passives}
                for name, process, vdd, temp, passives in CROSSINGS + OWN_CORNERS}
    if missing := [name for name in CORNERS if name not in corners]:
        raise RecordError(f"no corner {', '.join(missing)}")

    commands, results = [], {}
    for netlist in NETLISTS:
        command = ["sim", CONFIG.relative_to(ROOT), f"currents_{netlist}", "--corner", ",".join(CORNERS),
                   "--at", "quarter=0", "--at", "sc=0", *(["--schematic"] if netlist == "schematic" else []),
                   "-j", args.cores, "--out", f"build/slice_currents/{netlist}"]
        commands.append(command)
        signoff(command, OUT / f"{netlist}.log")
        runs = OUT / netlist / "spec" / f"currents_{netlist}"
        for corner in CORNERS:
            folders = [runs / f"{corner}_quarter_0.0_sc_0.0"]
            if not folders[0].is_dir():
                raise RecordError(f"{folders[0].relative_to(ROOT)}: no such run folder (log {OUT / f'{netlist}.log'})")
            cells = (folders[0] / "cells.spice").read_text()
            if netlist == "extracted":
                # the probes name the fingers of build/extracted, so the run must have simulated exactly that netlist
                used = re.search(r"(?ms)^\.subckt ilmota_core .*?^\.ends", cells)
                mine = re.search(r"(?ms)^\.subckt ilmota_core .*?^\.ends", EXTRACTED.read_text())
                if not used or used[0].split() != mine[0].split():
                    raise RecordError(f"{folders[0].relative_to(ROOT)}: the run's core is not {EXTRACTED.relative_to(ROOT)}")
            elif "xs0" not in cells or "Xm1a" not in cells:
                raise RecordError(f"{folders[0].relative_to(ROOT)}: the run's core is not the schematic")
            results[netlist, corner] = read_run(folders[0], corners[corner])
    unchanged(digest)

    tables, misses, worst, off = {}, [], {}, set()
    for corner in CORNERS:
        rows = []
        for device in devices:
            schematic = results["schematic", corner][f"@m.xcore.{SLICE}.x{device['name']}.m{device['model']}[id]"]
            layout = sum(results["extracted", corner][f"@m.xcore.{instance}.m{device['model']}[id]"]
                         for instance in extracted[device["name"]])
            row = [device["name"], f"{device['w']:g}/{device['l']:g} x {device['copies']}",
                   len(extracted[device["name"]]), f"{abs(schematic) * 1e6:.3f}", f"{abs(layout) * 1e6:.3f}"]
            if max(abs(schematic), abs(layout)) < OFF_A:
                off.add(device["name"])
                rows.append(row + ["off"])
                continue
            difference = (layout - schematic) / abs(schematic) * 100
            worst[corner] = max(worst.get(corner, 0), abs(difference))
            shown = f"{difference:+.2f}"
            if abs(difference) > AIM_PCT:
                shown = f"**{shown}**"
                misses.append(f"{device['name']} at {corner}: {schematic * 1e6:.3f} uA on the schematic, "
                              f"{layout * 1e6:.3f} uA extracted ({difference:+.2f} %).")
            rows.append(row + [shown])
        outputs = ", ".join(f"outp {results[netlist, corner]['v(outp)']:.4f} V and outn "
                            f"{results[netlist, corner]['v(outn)']:.4f} V {words}"
                            for netlist, words in (("schematic", "on the schematic"), ("extracted", "extracted")))
        tables[corner] = (table(["Device", "W/L x m", "Fingers", "Schematic (uA)", "Extracted (uA)", "Difference (%)"],
                                rows), outputs)

    def corner_words(name):
        corner = corners[name]
        return f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"

    sections = []
    for corner in CORNERS:
        heading = corner_words(corner)
        sections.append(f"{heading}\n{'-' * len(heading)}\n\n{tables[corner][0]}\n"
                        f"The outputs sit at {tables[corner][1]}.\n")
    off_words = (f"Off at this operating point in both runs: {', '.join(sorted(off))}. " if off else "")
    shown = " ".join(map(str, commands[0]))
    text = f"""Slice currents, schematic and extracted
=======================================

.. This file is written by tools/slice_currents.py (make slice_currents); edit that script, not this file.

The extracted core should carry the same bias currents as the schematic, so
that a figure from one can be read against the other. This record gives the
drain current of every amplifier transistor of slice 0 (the m and me devices)
at the loop bench's operating point, in CT mode at full-rate, once with the
core as schematic and once as extracted layout. The corners are
{", ".join(corner_words(corner) for corner in CORNERS[:-1])} and {corner_words(CORNERS[-1])}.
The last is a crossing as the record "Crossings of the corners" defines it, and {CORNERS[1]} is the
typical process at that crossing's supply and temperature. All of them keep
typical resistors and capacitors. The aim is a difference within
{AIM_PCT:g} %. A difference beyond it is shown in bold and listed at the end.

The runs were made in ngspice 45 by ``signoff sim`` on {date}, {state}. The
command was ``make slice_currents``, which extracts the core with ``signoff
{' '.join(extract)}`` and then runs, once with ``--schematic`` and once
without (the bench ``currents_extracted`` in place of ``currents_schematic``)::

    signoff {shown}

Both decks are ``bench/loop.spice`` up to its control block, followed by an
operating point and one print for each current. The bias block is schematic
in both runs. In the extracted core a device is cut into fingers, which are
found by their terminals (drain and source either way round) and length and
added up. Their total width must equal the schematic's width times its
copies, or the record stops. BSIM4's id in ngspice is the current of the
channel whichever way the finger is drawn, and on the schematic it includes
the copies (m). A device that carries less than {OFF_A * 1e9:g} nA in both runs
shows "off" instead of a difference. {off_words}Currents are in microamperes and
W/L in micrometres. "Fingers" is the count in the extracted core, and the
difference is extracted minus schematic, in percent of the schematic.

{chr(10).join(sections)}
Beyond {AIM_PCT:g} %
{'-' * (len(f"{AIM_PCT:g}") + 9)}

{chr(10).join(f"- {miss}" for miss in misses) if misses else f"Every device that conducts is within {AIM_PCT:g} % at every corner."}
"""
    DOC.write_text(reflow(text))
    print(f"wrote {DOC.relative_to(ROOT)}: {len(devices)} devices, worst "
          + ", ".join(f"{corner} {value:.2f} %" for corner, value in worst.items())
          + f"; whole record {time.monotonic() - start:.0f} s")
    for miss in misses:
        print("  " + miss)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.exit(fail("slice_currents", error))
