"""gm/ID tables against diode-connected devices simulated in ngspice."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import tables
from meas.gmid import Table
from meas.tables import DEVICES, TableError, table_name

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gmid"
VDD = 1.8

VGS_TOLERANCE = 2e-3
GM_TOLERANCE = 0.02
GDS_TOLERANCE = 0.05

# diode bias currents in uA for one W = 5 um device: weak, moderate, strong inversion
CURRENTS = {
    "nfet_01v8": {0.15: (1.0, 80.0, 400.0), 0.5: (1.0, 30.0, 150.0),
                  2.0: (0.2, 8.0, 40.0), 4.0: (0.1, 4.0, 20.0)},
    "pfet_01v8": {0.15: (0.3, 15.0, 120.0), 0.5: (0.2, 6.0, 50.0),
                  2.0: (0.02, 1.7, 12.0), 4.0: (0.01, 0.8, 6.0)},
}
LEVELS = ("weak", "moderate", "strong")


def geometry(width, fingers):
    # as the kit's xschem symbols compute them
    per_finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"w={width:g} nf={fingers} ad={drains * per_finger * 0.29:.6g} "
            f"as={sources * per_finger * 0.29:.6g} "
            f"pd={2 * drains * (per_finger + 0.29):.6g} "
            f"ps={2 * sources * (per_finger + 0.29):.6g} "
            f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g}")


def diode_cases(device):
    cases = []
    for length, currents in CURRENTS[device].items():
        for level, current in zip(LEVELS, currents):
            cases.append((length, level, current * 1e-6, tables.WIDTH, 1))

    # ten um in two fingers keeps the finger width, and so the model bin, of the table
    current = CURRENTS[device][0.5][1] * 2e-6
    cases.append((0.5, "moderate", current, 2 * tables.WIDTH, 2))
    return cases


def run_diodes(ngspice, folder, device, cases):
    """Operating point of one diode per case; VGS, |ID|, gm, gds and vth of each."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    lines = [f"* diode check {device}",
             f".lib {tables.model_library()} tt",
             ".temp 27",
             f"vdd s 0 {VDD:g}"]
    names = []
    for index, (length, level, current, width, fingers) in enumerate(cases):
        node = f"g{index}"
        if device.startswith("pfet"):
            lines.append(f"i{index} {node} 0 {current:.9g}")
            lines.append(f"x{index} {node} {node} s s sky130_fd_pr__{device} "
                         f"l={length:g} {geometry(width, fingers)}")
        else:
            lines.append(f"i{index} 0 {node} {current:.9g}")
            lines.append(f"x{index} {node} {node} 0 0 sky130_fd_pr__{device} "
                         f"l={length:g} {geometry(width, fingers)}")
        names.append(f"v({node})")
        names += [f"@m.x{index}.msky130_fd_pr__{device}[{p}]"
                  for p in ("id", "gm", "gds", "vth")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              "save " + " ".join(names), "op", "wrdata diodes " + " ".join(names),
              ".endc", ".end"]
    deck = folder / "diodes.cir"
    deck.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    output = folder / "diodes"
    assert output.is_file(), f"{output}: missing ngspice output"
    rows = output.read_text().splitlines()
    assert len(rows) == 2, f"{output}: {len(rows)} lines, 2 expected"
    assert rows[0].split()[1:] == names, f"{output}: unexpected header"
    values = [float(field) for field in rows[1].split()[1:]]
    assert len(values) == len(names) and all(np.isfinite(values)), f"{output}: garbled row"

    results = []
    for index in range(len(cases)):
        gate, drain_current, gm, gds, vth = values[5 * index:5 * index + 5]
        vgs = VDD - gate if device.startswith("pfet") else gate
        results.append({"vgs": vgs, "id": abs(drain_current), "gm": gm, "gds": gds,
                        "vth": abs(vth)})
    return results


# fixtures

@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    assert path is not None, "ngspice not found on PATH"
    return path


@pytest.fixture(scope="session")
def folder(ngspice, tmp_path_factory):
    if all((BUILD / f"{table_name(device)}.npz").is_file() for device in DEVICES):
        return BUILD
    target = tmp_path_factory.mktemp("gmid")
    result = subprocess.run([sys.executable, "-m", "meas.tables", str(target)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return target


@pytest.fixture(scope="session")
def loaded(folder):
    return {device: Table.load(folder, device) for device in DEVICES}


@pytest.fixture(scope="session")
def diodes(ngspice, tmp_path_factory):
    results = {}
    for device in DEVICES:
        cases = diode_cases(device)
        measured = run_diodes(ngspice, tmp_path_factory.mktemp(f"diode_{device}"),
                              device, cases)
        for case, values in zip(cases, measured):
            results[(device, *case)] = values
    return results


# diodes against the tables

DIODE_CASES = [(device, *case) for device in DEVICES for case in diode_cases(device)]


@pytest.mark.parametrize("case", DIODE_CASES,
                         ids=[f"{c[0]}-L{c[1]:g}-{c[2]}-W{c[4]:g}" for c in DIODE_CASES])
def test_diode_matches_table(case, loaded, diodes):
    device, length, level, current, width, fingers = case
    measured = diodes[case]
    table = loaded[device]

    # junction and gmin currents take a few pA of the bias
    assert measured["id"] == pytest.approx(current, rel=1e-3)
    if level == "weak":
        assert measured["vgs"] < measured["vth"]
    elif level == "moderate":
        assert abs(measured["vgs"] - measured["vth"]) < 0.2
    else:
        assert measured["vgs"] > measured["vth"] + 0.25

    expected = table.diode(length, measured["id"] / width)
    assert abs(expected["vgs"] - measured["vgs"]) < VGS_TOLERANCE, \
        f"VGS {expected['vgs']:.4f} V from the table, {measured['vgs']:.4f} V in the diode"
    assert expected["gm"] * width == pytest.approx(measured["gm"], rel=GM_TOLERANCE)
    assert expected["gds"] * width == pytest.approx(measured["gds"], rel=GDS_TOLERANCE)


def test_gds_at_fixed_vds_is_not_the_diode_gds(loaded, diodes):
    # A diode's drain sits at its own VGS, so its gds must be read there
    # (Analog (Integrated) Circuit Design, section 4.1 (MOSFET Diode Sizing)).
    # Reading at a fixed VDS of 0.9 V misses a low-VGS diode by more than the
    # tolerance, so the check above does tell the two readings apart.
    device, length, level = "nfet_01v8", 0.15, "weak"
    current = CURRENTS[device][length][0] * 1e-6
    measured = diodes[(device, length, level, current, tables.WIDTH, 1)]
    table = loaded[device]
    density = current / tables.WIDTH

    assert measured["vgs"] < 0.7
    own = table.diode(length, density)
    fixed = table.point(length, table.vgs_for_current(length, density, 0.9), 0.9)

    assert own["gds"] * tables.WIDTH == pytest.approx(measured["gds"], rel=GDS_TOLERANCE)
    error = abs(fixed["gds"] * tables.WIDTH / measured["gds"] - 1)
    assert error > 2 * GDS_TOLERANCE, f"gds at VDS = 0.9 V only {100 * error:.1f} % off"


# table contents

@pytest.mark.parametrize("device", DEVICES)
def test_table_axes_and_metadata(device, loaded):
    table = loaded[device]
    assert table.device == device and table.corner == "tt" and table.temp == 27.0
    assert tuple(table.length) == tables.LENGTHS
    assert tuple(table.vds) == tables.VDS_VALUES
    assert table.vgs[0] == 0.0 and table.vgs[-1] == pytest.approx(1.8)
    assert np.allclose(np.diff(table.vgs), tables.VGS_STEP)


@pytest.mark.parametrize("device", DEVICES)
def test_table_is_physical(device, loaded):
    table = loaded[device]
    current = table.data["id"]
    assert np.all(np.diff(current, axis=2) > 0), "ID must rise with VGS"
    assert np.all(np.diff(current, axis=1) > 0), "ID must rise with VDS"

    # gm/ID stays below 1/UT at room temperature
    ratio = table.data["gm"] / current
    assert ratio.max() < 38.7
    for name in ("gm", "gds", "cgg", "cgs", "vth", "vdsat"):
        assert np.all(table.data[name] > 0), name


@pytest.mark.parametrize("device", DEVICES)
def test_lookup_hits_grid_points(device, loaded):
    table = loaded[device]
    for name in table.data:
        for i, j, k in ((0, 0, 0), (4, 9, 80), (10, 18, 180), (7, 3, 121)):
            value = table.value(name, table.length[i], table.vgs[k], table.vds[j])
            assert value == pytest.approx(table.data[name][i, j, k], rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("gmid", (6.0, 10.0, 15.0))
def test_sizing_round_trip(device, gmid, loaded):
    table = loaded[device]
    for length in (0.15, 0.4, 1.0, 3.5):
        point = table.size(length, gmid, 0.6)
        assert point["gmid"] == pytest.approx(gmid, rel=1e-6)
        vgs = table.vgs_for_current(length, point["id"], 0.6)
        assert vgs == pytest.approx(point["vgs"], abs=1e-6)
        assert point["ft"] > 0 and point["gm_gds"] > 1


@pytest.mark.parametrize("device", DEVICES)
def test_command_line(device, folder, diodes):
    # known answer: the moderate-inversion diode at L = 0.5 um, looked up at
    # its own gm/ID and VDS = VGS, must come back at its VGS, ID/W and gm/gds
    length, level, current = 0.5, "moderate", CURRENTS[device][0.5][1] * 1e-6
    measured = diodes[(device, length, level, current, tables.WIDTH, 1)]
    gmid = measured["gm"] / measured["id"]
    result = subprocess.run([sys.executable, "-m", "meas.gmid", device, "--L", "0.5",
                             "--gmid", f"{gmid:.6f}", "--vds", f"{measured['vgs']:.6f}",
                             "--folder", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["L/um", "VSD/V" if device.startswith("pfet") else "VDS/V",
                                "gm/ID", "VSG/V" if device.startswith("pfet") else "VGS/V",
                                "ID/W", "uA/um", "gm/gds", "fT/GHz"]
    row = [float(field) for field in lines[-1].split()]
    assert len(row) == 7
    assert row[:3] == pytest.approx([0.5, measured["vgs"], gmid], rel=1e-5)
    assert row[3] == pytest.approx(measured["vgs"], abs=VGS_TOLERANCE + 0.5e-3)
    assert row[4] == pytest.approx(measured["id"] / tables.WIDTH * 1e6, rel=GM_TOLERANCE)
    assert row[5] == pytest.approx(measured["gm"] / measured["gds"],
                                   rel=GM_TOLERANCE + GDS_TOLERANCE)
    assert row[6] > 0


# look-up on broken files

def write_table(path, **changes):
    length = np.array([0.5, 1.0])
    vgs = np.linspace(0.0, 1.8, 10)
    vds = np.array([0.1, 0.9, 1.8])
    shape = (len(length), len(vds), len(vgs))
    content = {"format": np.array(tables.FORMAT), "device": np.array("nfet_01v8"),
               "corner": np.array("tt"), "temp": np.array(27.0),
               "width": np.array(tables.WIDTH), "length": length, "vgs": vgs, "vds": vds}
    for name in tables.QUANTITIES:
        content[name] = np.full(shape, 1e-6)
    content.update(changes)
    content = {key: value for key, value in content.items() if value is not None}
    with path.open("wb") as handle:
        np.savez_compressed(handle, **content)


def test_synthetic_table_loads(tmp_path):
    write_table(tmp_path / "nfet_01v8_tt.npz")
    table = Table.load(tmp_path, "nfet_01v8")
    assert table.value("gm", 0.7, 0.55, 0.5) == pytest.approx(1e-6)


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Table.load(tmp_path, "nfet_01v8")


@pytest.mark.parametrize("damage", ("garbage", "truncated", "empty"))
def test_garbled_table_raises(tmp_path, damage):
    path = tmp_path / "nfet_01v8_tt.npz"
    write_table(path)
    data = path.read_bytes()
    if damage == "garbage":
        path.write_bytes(b"not a numpy archive\n" * 40)
    elif damage == "truncated":
        path.write_bytes(data[:len(data) // 2])
    else:
        path.write_bytes(b"")
    with pytest.raises(TableError):
        Table.load(tmp_path, "nfet_01v8")


@pytest.mark.parametrize("changes", (
    {"gds": None},
    {"vgs": None},
    {"device": np.array("pfet_01v8")},
    {"format": np.array(tables.FORMAT + 1)},
    {"temp": np.array("warm")},
    {"gm": np.full((2, 3, 9), 1e-6)},
    {"cgg": np.full((2, 3, 10), np.nan)},
    {"vds": np.array([0.1, 1.8, 0.9])},
), ids=("missing-quantity", "missing-axis", "wrong-device", "old-format", "garbled-header",
        "wrong-shape", "not-finite", "unsorted-axis"))
def test_inconsistent_table_raises(tmp_path, changes):
    write_table(tmp_path / "nfet_01v8_tt.npz", **changes)
    with pytest.raises(TableError):
        Table.load(tmp_path, "nfet_01v8")


def test_query_outside_table_raises(tmp_path):
    write_table(tmp_path / "nfet_01v8_tt.npz")
    table = Table.load(tmp_path, "nfet_01v8")
    with pytest.raises(ValueError):
        table.value("gm", 0.3, 0.5, 0.5)
    with pytest.raises(ValueError):
        table.value("gm", 0.7, 1.9, 0.5)
    with pytest.raises(ValueError):
        table.value("gm", 0.7, 0.5, 0.05)


# builder on broken ngspice output

def sweep_file(path, names, rows):
    lines = [" v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reader_accepts_good_output(tmp_path):
    vgs = np.array([0.0, 0.01, 0.02])
    path = tmp_path / "vds_0.6"
    sweep_file(path, ["a", "b"], [[v, 1.0, 2.0] for v in vgs])
    assert tables.read_sweep(path, ["a", "b"], vgs).shape == (3, 3)


@pytest.mark.parametrize("damage", ("word", "short", "rows", "header", "nan"))
def test_sweep_reader_rejects_garbled_output(tmp_path, damage):
    vgs = np.array([0.0, 0.01, 0.02])
    rows = [[v, 1.0, 2.0] for v in vgs]
    path = tmp_path / "vds_0.6"
    sweep_file(path, ["a", "b"], rows)
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[2] = lines[2].replace("1.0000000000e+00", "1.00000OOOOOe+00")
    elif damage == "short":
        lines[2] = lines[2].rsplit(" ", 1)[0]
    elif damage == "rows":
        lines = lines[:-1]
    elif damage == "header":
        lines[0] = " v-sweep a c"
    else:
        lines[3] = lines[3].replace("2.0000000000e+00", "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        tables.read_sweep(path, ["a", "b"], vgs)


def test_sweep_reader_rejects_missing_output(tmp_path):
    with pytest.raises(TableError, match="missing ngspice output"):
        tables.read_sweep(tmp_path / "vds_0.6", ["a"], np.array([0.0, 0.01]))


def test_builder_fails_without_ngspice(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "meas.tables", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PATH=str(empty)))
    assert result.returncode != 0
    assert "ngspice not found" in result.stderr


def test_builder_fails_without_kit(ngspice, tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.tables", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "model library not found" in result.stderr
    assert not list((tmp_path).glob("out/*.npz"))
