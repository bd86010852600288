"""Build gm/ID tables for the SKY130 1.8 V devices with ngspice."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VDS_VALUES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7,
              0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8)
VGS_STEP = 0.01
VGS_MAX = 1.8
WIDTH = 5.0
FINGERS = 1
FORMAT = 1

# stored per point, per um of width where extensive
QUANTITIES = {
    "id": "A/um",
    "gm": "S/um",
    "gds": "S/um",
    "gmb": "S/um",
    "cgg": "F/um",
    "cgs": "F/um",
    "cgd": "F/um",
    "vth": "V",
    "vdsat": "V",
}

# instance parameters read from each BSIM4 device
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd",
              "cgso", "cgdo", "cgbo", "vth", "vdsat")

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class TableError(Exception):
    pass


def table_name(device, corner="tt", temp=27.0, width=WIDTH):
    name = f"{device}_{corner}"
    if float(temp) != 27.0:
        name += f"_{float(temp):g}C"
    if float(width) != WIDTH:
        name += f"_w{float(width):g}"
    return name


def model_library():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("meas.tables: PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def vgs_grid():
    count = int(round(VGS_MAX / VGS_STEP)) + 1
    return np.round(np.arange(count) * VGS_STEP, 6)


def instance(device, index):
    return f"m.x{index}.msky130_fd_pr__{device}"


def vector_names(device):
    names = ["v(d)"]
    for index in range(len(LENGTHS)):
        names += [f"@{instance(device, index)}[{p}]" for p in PARAMETERS]
    return names


def data_file(run_dir, vds):
    return run_dir / f"vds_{vds:g}"


def write_deck(run_dir, device, corner, temp, width, library):
    # PMOS runs with source and bulk at ground and both sources reversed, so
    # the swept values are VSG and VSD and the sweep looks the same as NMOS.
    if device.startswith("pfet"):
        sources = ["vg 0 g 0", "vd 0 d 0"]
    else:
        sources = ["vg g 0 0", "vd d 0 0"]

    # junction geometry and diffusion squares as the kit's xschem symbols give them
    geometry = (f"w={width:g} nf={FINGERS} ad={width * 0.29:.6g} as={width * 0.29:.6g} "
                f"pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
                f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g}")
    devices = [f"x{index} d g 0 0 sky130_fd_pr__{device} l={length:g} {geometry}"
               for index, length in enumerate(LENGTHS)]

    names = vector_names(device)
    lines = [
        f"* gm/ID sweep {device} {corner} {temp:g} C W={width:g}",
        f".lib {library} {corner}",
        f".temp {temp:g}",
        *sources,
        *devices,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "save " + " ".join(names),
        "foreach v " + " ".join(f"{v:g}" for v in VDS_VALUES),
        "  alter vd dc = $v",
        f"  dc vg 0 {VGS_MAX:g} {VGS_STEP:g}",
        "  wrdata vds_$v " + " ".join(names),
        "end",
        ".endc",
        ".end",
    ]
    deck = run_dir / f"{run_dir.name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_sweep(path, names, vgs):
    if not path.is_file():
        raise TableError(f"{path}: missing ngspice output")
    rows = []
    with path.open() as handle:
        header = handle.readline().split()
        if header[1:] != names:
            raise TableError(f"{path}:1: unexpected header")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names) + 1:
                raise TableError(f"{path}:{number}: garbled line "
                                 f"({len(fields)} fields, {len(names) + 1} expected)")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: garbled line") from None
            if not all(math.isfinite(value) for value in row):
                raise TableError(f"{path}:{number}: non-finite value")
            rows.append(row)
    data = np.array(rows)
    if data.shape[0] != len(vgs):
        raise TableError(f"{path}: {data.shape[0]} rows, {len(vgs)} expected")
    if np.max(np.abs(data[:, 0] - vgs)) > 1e-6:
        raise TableError(f"{path}: sweep points differ from the VGS grid")
    return data


def collect(run_dir, device, width):
    names = vector_names(device)
    vgs = vgs_grid()
    count = len(PARAMETERS)
    shape = (len(LENGTHS), len(VDS_VALUES), len(vgs))
    raw = {p: np.zeros(shape) for p in PARAMETERS}

    for column, vds in enumerate(VDS_VALUES):
        path = data_file(run_dir, vds)
        data = read_sweep(path, names, vgs)
        if np.max(np.abs(np.abs(data[:, 1]) - vds)) > 1e-9:
            raise TableError(f"{path}: drain not at {vds:g} V")
        for index in range(len(LENGTHS)):
            first = 2 + index * count
            for offset, parameter in enumerate(PARAMETERS):
                raw[parameter][index, column, :] = data[:, first + offset]

    # BSIM4 reports the Maxwell matrix entries: off-diagonal cgs and cgd are
    # negative, and the overlap parts (cgso, cgdo, cgbo) come separately.
    tables = {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
    }
    for name, unit in QUANTITIES.items():
        if unit.endswith("/um"):
            tables[name] = tables[name] / width
    return tables


def check_log(log):
    text = log.read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), start=1):
        if re.search(r"\berror\b|aborted|doAnalyses", line, re.IGNORECASE):
            raise TableError(f"{log}:{number}: {line.strip()}")


def save(path, device, corner, temp, width, tables):
    content = {
        "format": np.array(FORMAT),
        "device": np.array(device),
        "corner": np.array(corner),
        "temp": np.array(float(temp)),
        "width": np.array(float(width)),
        "fingers": np.array(FINGERS),
        "vsb": np.array(0.0),
        "length": np.array(LENGTHS),
        "vgs": vgs_grid(),
        "vds": np.array(VDS_VALUES),
        "quantities": np.array(list(QUANTITIES)),
        "units": np.array(list(QUANTITIES.values())),
    }
    content.update(tables)

    # write beside and rename, so a broken run never leaves a table behind
    partial = path.with_name(path.name + ".part")
    with partial.open("wb") as handle:
        np.savez_compressed(handle, **content)
    partial.replace(path)


def build(out, corner="tt", temp=27.0, width=WIDTH, devices=DEVICES, jobs=2):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice not found on PATH")
    library = model_library()
    if not library.is_file():
        raise TableError(f"{library}: model library not found (PDK_ROOT)")
    if not re.search(rf"^\.lib\s+{re.escape(corner)}\s*$", library.read_text(), re.MULTILINE):
        raise TableError(f"{library}: no section for corner {corner}")

    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out.resolve()))

    runs = []
    for device in devices:
        run_dir = out / table_name(device, corner, temp, width)
        (out / f"{run_dir.name}.npz").unlink(missing_ok=True)
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir()
        deck = write_deck(run_dir, device, corner, temp, width, library)
        runs.append((device, run_dir, deck))

    # at most `jobs` ngspice processes at a time
    pending = list(runs)
    active = []
    failed = []
    while pending or active:
        while pending and len(active) < jobs:
            device, run_dir, deck = pending.pop(0)
            log = run_dir / "ngspice.log"
            handle = log.open("w")
            process = subprocess.Popen([ngspice, "-b", deck.name], cwd=run_dir,
                                       env=environment, stdout=handle,
                                       stderr=subprocess.STDOUT)
            active.append((process, handle, device, run_dir, log))
        process, handle, device, run_dir, log = active.pop(0)
        code = process.wait()
        handle.close()
        if code != 0:
            failed.append(f"{log}: ngspice exit code {code}")

    if failed:
        raise TableError("; ".join(failed))

    written = []
    for device, run_dir, deck in runs:
        check_log(run_dir / "ngspice.log")
        tables = collect(run_dir, device, width)
        path = out / f"{run_dir.name}.npz"
        save(path, device, corner, temp, width, tables)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.tables",
                                     description="Build gm/ID tables with ngspice.")
    parser.add_argument("out", type=Path, help="output folder, e.g. build/gmid")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--width", type=float, default=WIDTH,
                        help="finger width in um (the models are binned in W)")
    parser.add_argument("--device", choices=DEVICES, action="append",
                        help="one device only (repeatable), default both")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice processes at a time")
    args = parser.parse_args(argv)

    try:
        written = build(args.out, args.corner, args.temp, args.width,
                        tuple(args.device or DEVICES), args.jobs)
    except TableError as error:
        print(f"meas.tables: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
