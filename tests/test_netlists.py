"""ilmota netlists, xschem and hand-written: ports, junction areas and the slicing rules."""

import ast
import importlib.util
import operator
import os
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "xschem" / "netlist.sh"

# netlist file and port order of every subcircuit, as the SPICE above them uses them
CELLS = {
    "ilmota_slice": ("ilmota_slice.spice",
                     "vdd vss inp inn o1p o1n outp outn sense vocm vbn vbnc vbp vbpc vbpo vbt vbe en enb "
                     "scp scn cms sc p1 p2 pre"),
    "ilmota_bias": ("ilmota_bias.spice",
                    "vdd vss ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3"),
    "ilmota_bias_slice": ("ilmota_bias.spice", "vdd vss vr vbn vbnc vbp vbpc vbpo vbt vbe en enb"),
}

# shared lines whose gates a slice may reach only through a pass switch
SHARED = {
    "ilmota_slice": ["vbn", "vbnc", "vbp", "vbpc", "vbpo", "vbt", "o1p", "o1n"],
    "ilmota_bias_slice": ["vr", "vbn", "vbnc", "vbp", "vbpc", "vbpo", "vbt"],
}
# gates a slice takes straight from a shared node, off through its tail instead
TAIL_GATED = {"ilmota_slice": {"inp", "inn", "sense", "vocm"}}

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
JUNCTIONS = ("ad", "as", "pd", "ps")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
             ast.Mult: operator.mul, ast.Div: operator.truediv}


def kit_junctions(width, fingers):
    """Drain and source areas and perimeters as the kit's MOSFET symbols compute them."""
    finger = width / fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    return {
        "ad": drains * finger * 0.29,
        "as": sources * finger * 0.29,
        "pd": 2 * drains * (finger + 0.29),
        "ps": 2 * sources * (finger + 0.29),
    }


def finger_junctions(parameters, names):
    """A device stated as one finger times its count (nf = 1, mult = m = count) carries
    its array's junctions shared among the fingers; one stated with nf fingers in one
    instance carries them whole."""
    count = float(parameters.get("mult", "1"))
    assert float(parameters.get("m", "1")) == count and count == int(count) >= 1
    if count > 1:
        assert names["nf"] == 1
    whole = kit_junctions(names["w"] * count, names["nf"] * count)
    return {key: value / count for key, value in whole.items()}


def evaluate(text, names):
    """Value of a plain number or of a symbol expression such as 'int((nf+1)/2) * W/nf * 0.29'."""
    try:
        return float(text)
    except ValueError:
        pass

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id == "int" and len(node.args) == 1):
            return float(int(walk(node.args[0])))
        raise ValueError(f"unexpected expression {text!r}")

    return walk(ast.parse(text, mode="eval"))


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse(path):
    """Subcircuits of a netlist: ports and devices, plus any statement outside them."""
    subcircuits = {}
    stray = []
    current = None
    for line in logical_lines(path):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = shlex.split(stripped)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"ports": tokens[2:], "devices": {}}
            subcircuits[tokens[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            stray.append(stripped)
        else:
            positional = [token for token in tokens if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
            name = tokens[0].lower()
            if name in current["devices"]:
                raise ValueError(f"{path}: {name} appears twice")
            current["devices"][name] = {
                "nodes": [node.lower() for node in positional[1:-1]],
                "model": positional[-1].lower(),
                "parameters": {key.lower(): value for key, value in parameters.items()},
            }
    return subcircuits, stray


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    out = tmp_path_factory.mktemp("xschem")
    result = subprocess.run(["bash", str(SCRIPT), str(out)], capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"netlist.sh failed ({result.returncode}):\n{result.stderr}")
    return out


def load(netlists, cell):
    netlist_file, _ = CELLS[cell]
    netlisted, _ = parse(netlists / netlist_file)
    assert cell in netlisted, f"no .subckt {cell} in {netlist_file}"
    return netlisted[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_ports(netlists, cell):
    assert load(netlists, cell)["ports"] == CELLS[cell][1].split()


@pytest.mark.parametrize("cell", CELLS)
def test_junctions_and_multipliers(netlists, cell):
    devices = load(netlists, cell)["devices"]
    assert devices
    for name, device in devices.items():
        if name.lower().startswith("c"):
            # the bias's estimated wire loads, single capacitors
            assert device["parameters"] in ({}, {"m": "1"}), name
            continue
        if device["model"] == "sky130_fd_pr__cap_mim_m3_1":
            # one capacitor each, no multiplier
            assert set(device["parameters"]) == {"w", "l", "mf", "m"}, name
            assert float(device["parameters"]["mf"]) == float(device["parameters"]["m"]) == 1, name
            continue
        if device["model"] not in MOSFETS:
            # subcircuit instances carry no parameters, m= in particular
            assert device["parameters"] == {}, name
            continue
        parameters = device["parameters"]
        names = {key: float(parameters[key]) for key in ("l", "w", "nf")}
        formula = finger_junctions(parameters, names)
        for key in JUNCTIONS:
            assert key in parameters, (name, key)
            assert evaluate(parameters[key], names) == pytest.approx(formula[key], rel=1e-9), (name, key)


HAND_WRITTEN = sorted([*(ROOT / "spice").glob("*.spice"), *(ROOT / "bench").glob("*.spice")])


def hand_written_mosfets(path):
    """MOSFET lines of a deck or netlist outside its .control block, as (name, parameters)."""
    mosfets, mentions, control = [], 0, False
    for line in logical_lines(path)[1:]:
        stripped = line.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        if control or not stripped or stripped.startswith("*"):
            continue
        if any(model in stripped.lower() for model in MOSFETS):
            mentions += 1
        tokens = stripped.split()
        positional = [token for token in tokens if "=" not in token]
        if positional[-1].lower() in MOSFETS:
            parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            mosfets.append((tokens[0], parameters))
    assert len(mosfets) == mentions, f"{path}: a MOSFET line was not read"
    return mosfets


def test_hand_written_netlists_are_found():
    names = {path.name for path in HAND_WRITTEN}
    assert {"ilmota_core.spice", "network.spice", "loop.spice"} <= names
    counts = {path.name: len(hand_written_mosfets(path)) for path in HAND_WRITTEN}
    assert counts["ilmota_core.spice"] >= 6 and counts["network.spice"] >= 6


@pytest.mark.parametrize("path", HAND_WRITTEN, ids=[f"{p.parent.name}/{p.name}" for p in HAND_WRITTEN])
def test_hand_written_junctions(path):
    """Junction areas and perimeters as the kit's xschem symbols compute them."""
    for name, parameters in hand_written_mosfets(path):
        assert "nf" in parameters, (path.name, name)
        formula = finger_junctions(parameters, {key: float(parameters[key]) for key in ("w", "nf")})
        for key in JUNCTIONS:
            assert key in parameters, (path.name, name, key)
            assert float(parameters[key]) == pytest.approx(formula[key], rel=1e-6), \
                (path.name, name, key, formula[key])


def transmission_gates(devices, line):
    """Local nodes that reach line through an NMOS and a PMOS in parallel."""
    sides = {}
    for device in devices.values():
        if device["model"] not in MOSFETS:
            continue
        drain, _, source, _ = device["nodes"]
        if line in (drain, source):
            other = source if drain == line else drain
            sides.setdefault(other, set()).add(device["model"].split("__")[1][0])
    return {node for node, kinds in sides.items() if kinds == {"n", "p"}}


@pytest.mark.parametrize("cell", SHARED)
def test_shared_lines_pass_switches(netlists, cell):
    """A disabled slice must draw nothing from a shared line, so no gate may sit on one."""
    devices = load(netlists, cell)["devices"]
    for line in SHARED[cell]:
        gates = [name for name, device in devices.items()
                 if device["model"] in MOSFETS and device["nodes"][1] == line]
        assert gates == [], f"{cell}: {line} drives the gates of {gates} without a pass switch"
        assert transmission_gates(devices, line), f"{cell}: {line} has no pass switch"


def low_when_disabled(devices):
    """en, and every node that an NMOS on enb pulls to vss: each is low in a disabled slice."""
    return {"en"} | {device["nodes"][0] for device in devices.values() if device["model"] in MOSFETS
                     and device["model"].startswith("sky130_fd_pr__nfet")
                     and device["nodes"][1:3] == ["enb", "vss"]}


@pytest.mark.parametrize("cell", TAIL_GATED)
def test_tail_gated_inputs(netlists, cell):
    """The pairs on unswitched nodes have their tails pulled to vdd when disabled."""
    devices = load(netlists, cell)["devices"]
    low = low_when_disabled(devices)
    for node in TAIL_GATED[cell]:
        sources = {device["nodes"][2] for device in devices.values()
                   if device["model"] in MOSFETS and device["nodes"][1] == node}
        assert sources, node
        for tail in sources:
            pulls = [device for device in devices.values() if device["model"].startswith("sky130_fd_pr__pfet")
                     and device["nodes"][0] == tail and device["nodes"][1] in low and device["nodes"][2] == "vdd"]
            assert pulls, f"{node}: tail {tail} has no pull-up to vdd"


@pytest.mark.parametrize("netlist_file", sorted({files[0] for files in CELLS.values()}))
def test_netlist_is_includable(netlists, netlist_file):
    _, stray = parse(netlists / netlist_file)
    assert stray == []


def test_netlist_script_rejects_wrong_port_order(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    copy = tmp_path / "xschem"
    shutil.copytree(SCRIPT.parent, copy)
    schematic = copy / "ilmota_slice.sch"
    lines = schematic.read_text().splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("C {iopin.sym}")]
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    schematic.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["bash", str(copy / "netlist.sh"), str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "no .subckt ilmota_slice" in result.stderr


def test_netlist_script_rejects_missing_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run(["bash", str(SCRIPT), str(tmp_path / "out")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "ilmota_slice.spice").exists()


def device_tables():
    """The generator's device tables, by cell: {name: (nets, L, W, fingers)}."""
    spec = importlib.util.spec_from_file_location("make_schematics", SCRIPT.parent / "make_schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    tables = {}
    for cell in (module.SLICE, module.BIAS_SLICE, module.BIAS):
        tables[cell["title"]] = {row[0]: (row[2].split(), row[3], row[4], row[5])
                                 for group in cell["groups"] for row in group["devices"]}
    return tables


@pytest.mark.parametrize("cell", CELLS)
def test_devices_as_tabled(netlists, cell):
    """Every device of a generated schematic reaches the nets, length, finger width and
    finger count of its table row, so no two labels landed on one point."""
    devices = load(netlists, cell)["devices"]
    table = device_tables()[cell]
    drawn = {name[1:]: device for name, device in devices.items() if not name.startswith("xb")
             and not name.startswith("cw")}
    assert set(drawn) == set(table)
    for name, (nets, length, width, fingers) in table.items():
        device = drawn[name]
        assert device["nodes"] == nets, name
        parameters = device["parameters"]
        assert float(parameters["l"]) == pytest.approx(length), name
        if device["model"] == "sky130_fd_pr__cap_mim_m3_1":
            assert float(parameters["w"]) == pytest.approx(width), name
        else:
            assert float(parameters["w"]) * float(parameters["mult"]) == pytest.approx(width, abs=0.003), name
            assert float(parameters["mult"]) == fingers, name
