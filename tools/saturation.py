"""Writes doc/saturation.rst: VDS - VDSAT of the amplifier and bias devices with the outputs held."""

import argparse
import re
import sys
import time
import tomllib

from record import ROOT, RecordError, fail, netlist_digest, read_printed, reflow, signoff, stamp, table, unchanged

CORNERS = ["ss_cold", "ff_hot"]
RATES = {0: "full-rate", 1: "quarter-rate"}
CASES = {0.0: "common mode", 0.8: "step", -0.8: "step"}
FLAG_MV = 50
HOLD_MV = {"vod": 5, "ocm": 30}

OUT = ROOT / "build" / "saturation"
DOC = ROOT / "doc" / "saturation.rst"
SLICE_NETLIST = ROOT / "build" / "xschem" / "ilmota_slice.spice"
BIAS_NETLIST = ROOT / "build" / "xschem" / "ilmota_bias.spice"
CORE_NETLIST = ROOT / "spice" / "ilmota_core.spice"

# Every MOSFET of each cell meets exactly one rule, whose reason is None for
# the devices that are judged and says why for the others.
RULES = {
    "ilmota_slice": [
        (r"m\w+", "m*", None),
        (r"sp\d+", "sp*", "pass gates between the shared bias lines and the slice"),
        (r"sq\d+", "sq*", "pulls that turn a disabled slice off"),
        (r"sw\d+", "sw*", "SC mode's switches on the sense and refresh capacitors"),
        (r"sd\d+", "sd*", "SC mode's dummy switch on the control node"),
        (r"g\d+[pn]?", "g*", "mode decode logic"),
        (r"h\d+[pn]?", "h*", "gating of the refresh phases"),
    ],
    "ilmota_bias_slice": [
        (r"[np]\d+c?", "n*, p*", None),
        (r"s\d+", "s*", "pass gates between the slice's replicas and the shared lines"),
        (r"q\d+", "q*", "pulls that turn a disabled bias slice off"),
    ],
    "ilmota_bias": [
        (r"r0", "r0", None),
        (r"r0s", "r0s", "the reference's enable switch"),
        (r"r0q", "r0q", "the reference's power-down pull"),
        (r"[io]\d+[pn]", "i*, o*", "enable decode logic (inverters and the NOR gate)"),
        (r"l\d+", "l*", "power-down pulls on the shared bias lines"),
        (r"k\d+[pn]?", "k*", "start-up pull on vbp and the starved inverter that releases it"),
    ],
    "ilmota_core": [
        (r"rst[pn]", "rstp, rstn", "reset inverter"),
        (r"e\d[pn]", "e*", "reset equalisers"),
        (r"d\d+", "d*", "power-down pulls on the shared nodes"),
        (r"ct[pn]", "ctp, ctn", "inverter for the CT sense network's cut"),
        (r"cs[wp]\d+", "csw*, csp*", "CT sense network's cut (transmission gates)"),
        (r"csq", "csq", "SC mode's pull on the sense node"),
    ],
}
BLOCK_NAMES = {"ilmota_slice": "slice", "ilmota_bias_slice": "bias", "ilmota_bias": "bias"}


def subcircuits(path):
    """Instances of each subcircuit in a netlist: (name, nodes, model), names in lower case."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file (run make netlists)")
    found, current = {}, None
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            ports = re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line).split()[2:]
            found[current] = {"ports": [port.lower() for port in ports], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line).split()
            found[current]["instances"].append((plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower()))
    return found


def is_mosfet(model):
    return re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) is not None


def rule(cell, device):
    rules = [(label, reason) for pattern, label, reason in RULES.get(cell, []) if re.fullmatch(pattern, device[1:])]
    if len(rules) != 1:
        raise RecordError(f"{cell}: no single rule for the transistor {device} "
                          f"({len(rules)} rules match); name it in tools/saturation.py")
    return rules[0]


def classify(cell, device):
    return rule(cell, device)[1]


def devices():
    """Judged devices as probes, and the excluded ones by reason."""
    cells = subcircuits(SLICE_NETLIST) | subcircuits(BIAS_NETLIST) | subcircuits(CORE_NETLIST)
    for needed in ("ilmota_slice", "ilmota_bias", "ilmota_bias_slice", "ilmota_core"):
        if needed not in cells:
            raise RecordError(f"no subcircuit {needed} in the netlists")

    excluded = {}
    for cell, content in cells.items():
        for device, _, model in content["instances"]:
            if is_mosfet(model) and (found := rule(cell, device))[1] is not None:
                key = (BLOCK_NAMES.get(cell, "core"), *found)
                excluded[key] = excluded.get(key, 0) + 1

    # each slice and bias slice with the enable line that it takes
    def copies(parent, child):
        index = cells[child]["ports"].index("en")
        return [(name, nodes[index]) for name, nodes, model in cells[parent]["instances"] if model == child]

    placements = [("xcore", name, enable, "ilmota_slice") for name, enable in copies("ilmota_core", "ilmota_slice")]
    placements += [("xbias", name, enable, "ilmota_bias_slice") for name, enable in copies("ilmota_bias", "ilmota_bias_slice")]
    placements.append(("xbias", None, "en0", "ilmota_bias"))
    if not any(enable == "en0" for _, _, enable, cell in placements if cell == "ilmota_slice"):
        raise RecordError("no slice takes en0, the line that stays enabled at quarter-rate")

    probes = []
    for block, copy, enable, cell in placements:
        for device, _, model in cells[cell]["instances"]:
            if is_mosfet(model) and classify(cell, device) is None:
                path = ".".join(part for part in ("xdut", block, copy, device, "m" + model) if part)
                probes.append({"name": f"{BLOCK_NAMES[cell]} {device[1:]}", "path": path,
                               "always": enable == "en0"})
    return probes, excluded


def write_deck(probes):
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["* ilmota saturation probes, written by tools/saturation.py",
             ".include bench/saturation.spice", "", ".control", "op",
             "let vod_v = v(outp) - v(outn)", "let ocm_v = (v(outp) + v(outn))/2", "print vod_v ocm_v",
             "print v(target) v(quarter) v(vdd) v(outp) v(outn) > saturation.txt"]
    for probe in probes:
        lines.append(f"print @m.{probe['path']}[vds] @m.{probe['path']}[vdsat] >> saturation.txt")
    lines += [".endc", ".end", ""]
    (OUT / "saturation.spice").write_text("\n".join(lines))
    (OUT / "saturation.toml").write_text(
        '# written by tools/saturation.py\ninclude = "signoff/ilmota.toml"\n\n'
        '[[bench]]\nname = "saturation"\ndeck = "build/saturation/saturation.spice"\n')


def read_run(folder, probes):
    path = folder / "saturation.txt"
    values = read_printed(path, folder / "run.log")
    wanted = ["v(target)", "v(quarter)", "v(vdd)", "v(outp)", "v(outn)"]
    wanted += [f"@m.{probe['path']}[{name}]" for probe in probes for name in ("vds", "vdsat")]
    if missing := [name for name in wanted if name not in values]:
        raise RecordError(f"{path}: no value for {', '.join(missing[:3])}" + " and more" * (len(missing) > 3))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/saturation.py")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    start = time.monotonic()
    date, state = stamp()
    digest = netlist_digest()

    probes, excluded = devices()
    write_deck(probes)
    limits = tomllib.loads((ROOT / "signoff" / "ilmota.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if missing := [name for name in CORNERS if name not in corners]:
        raise RecordError(f"no corner {', '.join(missing)} in signoff/ilmota.limits.toml")

    command = ["sim", "build/saturation/saturation.toml", "saturation", "--corner", ",".join(CORNERS),
               "--at", "quarter=" + ",".join(map(str, RATES)), "--at", "vod=" + ",".join(f"{vod:g}" for vod in CASES),
               "--schematic", "-j", args.cores, "--out", "build/saturation/run"]
    _, text, seconds = signoff(command, OUT / "signoff.log")
    lines = re.findall(r"(?m)^saturation \S+ quarter=.*$", text)
    if broken := [line for line in lines if not re.search(r": vod_v=\S+, ocm_v=\S+$", line)]:
        raise RecordError(f"a run failed: {broken[0]} (log {OUT / 'signoff.log'})")
    if len(lines) != len(CORNERS) * len(RATES) * len(CASES):
        raise RecordError(f"{len(lines)} runs reported, {len(CORNERS) * len(RATES) * len(CASES)} expected (log {OUT / 'signoff.log'})")
    runs = OUT / "run" / "spec" / "saturation"
    unchanged(digest)

    # margins by device, corner, rate and case; the worst copy and sign of step
    margins, held, flags = {}, [], []
    for corner in CORNERS:
        for quarter, rate in RATES.items():
            for vod, case in CASES.items():
                folder = runs / f"{corner}_quarter_{float(quarter)}_vod_{vod}"
                values = read_run(folder, probes)
                if abs(values["v(target)"] - vod) > 1e-6 or abs(values["v(quarter)"] - quarter * values["v(vdd)"]) > 1e-3 \
                        or abs(values["v(vdd)"] - corners[corner]["vdd"]) > 1e-6:
                    raise RecordError(f"{folder}: the run's target, rate or supply is not the one its folder names")
                outp, outn = values["v(outp)"], values["v(outn)"]
                vod_error, ocm_error = (outp - outn - vod) * 1e3, ((outp + outn) / 2 - 0.9) * 1e3
                holds = abs(vod_error) <= HOLD_MV["vod"] and abs(ocm_error) <= HOLD_MV["ocm"]
                held.append([corner, rate, f"{vod:+.1f} V" if vod else "0", f"{outp:.3f}", f"{outn:.3f}",
                             "yes" if holds else "**no**"])
                if not holds:
                    flags.append(f"{corner}, {rate}, vod {vod:+.1f} V: the servo did not hold the outputs "
                                 f"(outp {outp:.3f} V, outn {outn:.3f} V), so this case has no margins.")
                    continue
                for probe in probes:
                    if quarter and not probe["always"]:
                        continue
                    vds = abs(values[f"@m.{probe['path']}[vds]"])
                    vdsat = abs(values[f"@m.{probe['path']}[vdsat]"])
                    key = (probe["name"], corner, rate, case)
                    margin = (vds - vdsat) * 1e3
                    if key not in margins or margin < margins[key][0]:
                        margins[key] = (margin, vds, vdsat, vod)

    names = list(dict.fromkeys(probe["name"] for probe in probes))
    columns = [(corner, case) for corner in CORNERS for case in dict.fromkeys(CASES.values())]
    tables = {}
    for rate in RATES.values():
        rows = []
        for name in names:
            row = [name]
            for corner, case in columns:
                margin = margins.get((name, corner, rate, case))
                if margin is None:
                    row.append("")
                    continue
                row.append(f"**{margin[0]:.0f}**" if margin[0] < FLAG_MV else f"{margin[0]:.0f}")
                if margin[0] < FLAG_MV:
                    sign = f" (vod {margin[3]:+.1f} V)" if margin[3] else ""
                    flags.append(f"{name}, {corner}, {rate}, {case}{sign}: VDS {margin[1]:.3f} V, "
                                 f"VDSAT {margin[2]:.3f} V, margin {margin[0]:.0f} mV.")
            rows.append(row)
        tables[rate] = table(["Device"] + [f"{corner}, {case}" for corner, case in columns], rows)

    def corner_words(name):
        corner = corners[name]
        words = f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
        return words + (f", resistors and capacitors {corner['res']})" if "res" in corner else ")")

    text = f"""Saturation margins
==================

.. This file is written by tools/saturation.py (make saturation); edit that script, not this file.

Every transistor that amplifies or biases must stay in saturation at the
corners where headroom is tightest. This record gives VDS - VDSAT (for PMOS
the magnitudes) of each of them in millivolts, with the OTA's outputs held at
the common mode (0.9 V each) and at a full-scale step (0.5 and 1.3 V, vod =
+0.8 V and -0.8 V), at {corner_words(CORNERS[0])} and {corner_words(CORNERS[1])}.
A margin below {FLAG_MV} mV is shown in bold and listed at the end. VDSAT is
BSIM4's own figure from the device models.

The figures come from the schematic (the xschem netlists with junction areas,
and estimated wire loads on the bias lines only, since the core's wiring comes
from its extraction), simulated in ngspice 45 by ``signoff sim`` on
{date}, {state}. The command was ``make saturation``, which runs::

    signoff {' '.join(map(str, command))}

on a configuration that ``tools/saturation.py`` writes under
``build/saturation/``. It includes ``signoff/ilmota.toml`` and adds one bench,
``bench/saturation.spice`` followed by a probe line for each device.

Bench
-----

The bench is the gain-of-two test network with its reset open and an ideal
servo on the OTA's inputs. The servo drives the input difference with
vod - (outp - outn) around the 1.0 V input common mode, so the OTA's own gain
closes the loop and holds the outputs within vod/A of the target. The CMFB
sets the output common mode as in operation. Every block of the IP stays
transistors. A case counts as held when vod is within {HOLD_MV['vod']} mV and the output
common mode within {HOLD_MV['ocm']} mV of its target.

{table(["Corner", "Rate", "vod", "outp (V)", "outn (V)", "Held"], held)}
Devices
-------

Judged are the slice's m and me devices, the bias slice's n and p devices
(the replicas and their cascodes) and the reference diode r0. At full-rate
the figure is the worst of the four slices, and at quarter-rate that of slice 0
and bias slice 0, the only ones enabled. The "step" column is the worse of
the two signs. The other transistors are switches, pulls and logic, which
sit in triode or off by design:

{table(["Block", "Devices", "Count", "Role"], [[*key[:2], count, key[2]] for key, count in excluded.items()])}
Full-rate
---------

{tables['full-rate']}
Quarter-rate
------------

{tables['quarter-rate']}
Below {FLAG_MV} mV
{'-' * (len(str(FLAG_MV)) + 9)}

{chr(10).join(f"- {flag}" for flag in flags) if flags else f"No device is below {FLAG_MV} mV in any case."}
"""
    DOC.write_text(reflow(text))
    print(f"wrote {DOC.relative_to(ROOT)}: {len(names)} devices, {len(flags)} flagged; "
          f"signoff sim {seconds:.0f} s, whole record {time.monotonic() - start:.0f} s")
    for flag in flags:
        print("  " + flag)
    return 1 if flags else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.exit(fail("saturation", error))
