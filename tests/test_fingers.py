"""The schematics state every drawn MOSFET finger for finger: width, length and count.

LVS merges parallel fingers, so it matches a layout that cuts a device differently
from its schematic. The kit scales a corner's threshold shift with each instance's
own width, and the extracted core has one instance per finger, so a schematic that
states another cut simulates another circuit at the skewed and slow corners.
"""

import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "build" / "xschem" / "ilmota_slice.spice"
CORE = ROOT / "spice" / "ilmota_core.spice"
GDS = ROOT / "build" / "layout" / "ilmota_core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "ilmota_core.spice"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
GRID = 0.005


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model, parameters)])} of a SPICE text."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found[words[1]] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            parameters = {key.lower(): value for key, value in ASSIGNMENT.findall(line)}
            plain = ASSIGNMENT.sub(" ", line).split()
            current[1].append((plain[0].lower(), plain[1:-1], plain[-1], parameters))
    return found


def is_mosfet(model):
    return re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", model) is not None


def schematic_fingers(slice_text, core_text):
    """Drawn devices of the core, flattened as the extraction names their nets:
    {name: (model, gate, {drain, source}, body, finger width, length, count)}."""
    cells = subcircuits(slice_text) | subcircuits(core_text)
    slice_ports, slice_devices = cells["ilmota_slice"]
    expected = {}

    def add(name, nodes, model, parameters, rename):
        drain, gate, source, body = (rename(node) for node in nodes)
        count = int(float(parameters.get("nf", "1"))) * int(float(parameters.get("mult", "1")))
        width = float(parameters["w"]) / int(float(parameters.get("nf", "1")))
        expected[name] = (model, gate, frozenset((drain, source)), body, width, float(parameters["l"]), count)

    for instance, nodes, model, parameters in cells["ilmota_core"][1]:
        if model == "ilmota_slice":
            ports = dict(zip(slice_ports, nodes))
            for device, inner, device_model, device_parameters in slice_devices:
                if is_mosfet(device_model):
                    add(f"{instance}.{device}", inner, device_model, device_parameters,
                        lambda node, ports=ports, instance=instance: ports.get(node, f"{instance}_{node}"))
        elif is_mosfet(model):
            add(instance, nodes, model, parameters, lambda node: node)
    return expected


def extracted_fingers(text):
    """Extracted MOSFETs grouped as parallel fingers, the layout's dummies (gate, drain
    and source on one net) apart: ({(model, gate, {drain, source}, body): [(width,
    length)]}, dummies)."""
    (_, devices), = subcircuits(text).values()
    groups, dummies = defaultdict(list), 0
    for _, nodes, model, parameters in devices:
        if not is_mosfet(model):
            continue
        drain, gate, source, body = nodes
        if drain == source == gate:
            dummies += 1
            continue
        groups[(model, gate, frozenset((drain, source)), body)].append(
            (float(parameters["w"]), float(parameters["l"])))
    return groups, dummies


def misses(expected, groups):
    """Every device whose drawn fingers differ from the schematic's, and every
    drawn finger that no schematic device accounts for."""
    found, used = [], set()
    for name, (model, gate, ends, body, width, length, count) in sorted(expected.items()):
        key = (model, gate, ends, body)
        fingers = groups.get(key, [])
        used.add(key)
        if len(fingers) != count:
            found.append(f"{name}: {len(fingers)} fingers drawn, {count} in the schematic")
        for drawn_width, drawn_length in fingers:
            if abs(drawn_width - width) > GRID / 2 or abs(drawn_length - length) > GRID / 2:
                found.append(f"{name}: a finger drawn {drawn_width:g}/{drawn_length:g}, "
                             f"{width:g}/{length:g} in the schematic")
                break
    for key in sorted(set(groups) - used, key=str):
        found.append(f"{len(groups[key])} drawn fingers of {key[0]} on gate {key[1]} are in no schematic device")
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    if not GDS.is_file() or not SLICE.is_file():
        pytest.fail("the core's GDS or the slice netlist is missing (run make layout)")
    result = subprocess.run(["signoff", "extract", "signoff/ilmota_core.toml", "ilmota_core"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return EXTRACTED.read_text()


def single_finger_instances(slice_text, core_text):
    """Drawn devices stated as one instance of several fingers (nf > 1), whose
    instance width is not that of a drawn finger."""
    cells = subcircuits(slice_text) | subcircuits(core_text)
    devices = cells["ilmota_slice"][1] + cells["ilmota_core"][1]
    return [name for name, _, model, parameters in devices
            if is_mosfet(model) and int(float(parameters.get("nf", "1"))) != 1]


def test_schematics_state_single_fingers():
    assert single_finger_instances(SLICE.read_text(), CORE.read_text()) == []


def test_case_several_fingers_in_one_instance():
    assert single_finger_instances(CASE_SLICE, CASE_CORE) == ["xe1"]


def test_drawn_fingers_match_the_schematics(extracted):
    expected = schematic_fingers(SLICE.read_text(), CORE.read_text())
    groups, dummies = extracted_fingers(extracted)
    assert len(expected) > 100 and dummies > 0
    assert misses(expected, groups) == []


# small cases with a known answer

CASE_SLICE = """.subckt ilmota_slice vdd vss a b
xm1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=2 m=2
xd1 b a b vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 mult=1 m=1
xc1 a b sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
"""
CASE_CORE = """.subckt ilmota_core vdd vss a b
xs0 vdd vss a b ilmota_slice
xe1 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2
.ends
"""
CASE_EXTRACTED = """.subckt ilmota_core vdd vss a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 vss b a vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X3 vdd b a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X5 b a b vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
.ends
"""


def case_misses(extracted_text, core_text=CASE_CORE):
    groups, _ = extracted_fingers(extracted_text)
    return misses(schematic_fingers(CASE_SLICE, core_text), groups)


def test_case_as_drawn():
    assert case_misses(CASE_EXTRACTED) == []


def test_case_counts_a_dummy_apart():
    assert extracted_fingers(CASE_EXTRACTED)[1] == 1


def test_case_finger_width():
    drawn = CASE_EXTRACTED.replace("X1 vss b a vss sky130_fd_pr__nfet_01v8 w=2", "X1 vss b a vss sky130_fd_pr__nfet_01v8 w=1")
    assert [miss.split(":")[0] for miss in case_misses(drawn)] == ["xs0.xm1"]


def test_case_cut_into_other_fingers():
    # the same total width in one wide finger: LVS would match it, this test must not
    drawn = CASE_EXTRACTED.replace("X0 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1\n", "").replace(
        "X1 vss b a vss sky130_fd_pr__nfet_01v8 w=2", "X1 vss b a vss sky130_fd_pr__nfet_01v8 w=4")
    assert any(miss.startswith("xs0.xm1: 1 fingers drawn, 2") for miss in case_misses(drawn))


def test_case_length():
    drawn = CASE_EXTRACTED.replace("w=2 l=0.5\nX3", "w=2 l=0.6\nX3")
    assert [miss.split(":")[0] for miss in case_misses(drawn)] == ["xe1"]


def test_case_finger_of_no_device():
    drawn = CASE_EXTRACTED.replace(".ends", "X5 a vdd b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends")
    assert case_misses(drawn) == ["1 drawn fingers of sky130_fd_pr__nfet_01v8 on gate vdd are in no schematic device"]


def test_case_device_not_drawn():
    core = CASE_CORE.replace(".ends", "xe2 a a b vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n.ends")
    assert case_misses(CASE_EXTRACTED, core) == ["xe2: 0 fingers drawn, 1 in the schematic"]


def test_case_garbled_extraction_fails():
    with pytest.raises((ValueError, KeyError)):
        extracted_fingers(CASE_EXTRACTED.replace("w=2 l=1\nX1", "l=1\nX1"))
