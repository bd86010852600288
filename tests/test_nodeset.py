import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import nodeset

# as ngspice's wrnodev writes them
WRNODEV = """* Intermediate Transient Solution
* Circuit: * run at tt, 1.8 v, 27 c
* Recorded at simulation time: 0
.ic v(vdd) = 1.8
.ic v(outp) = 0.900412
.ic v(dcp) = 1.0
.ic v(xref.gref_int1) = 1e-05
.ic v(en1) = 1.8
.ic v(xbias.xb2.vbn_l) = 0.864368
.ic v(xbias.no1) = 1.8
.ic v(xcore.xs3_ea) = 0.6473
.ic v(xcore.xs3_rpt) = 1e-10
.ic v(xcore.x436.x0.rb) = 0.9
"""


def test_nodeset_keeps_the_amplifier_and_bias_nodes(tmp_path):
    source = tmp_path / "nodes.ic"
    source.write_text(WRNODEV)
    kept = nodeset.write(nodeset.read(source), tmp_path)
    assert [node for node, _ in kept] == ["outp", "xbias.xb2.vbn_l", "xcore.xs3_ea"]
    cards = (tmp_path / "loop_nodeset.spice").read_text()
    assert ".param ns_xcore_xs3_ea=0.6473" in cards
    assert ".nodeset v(xcore.xs3_ea)={ns_xcore_xs3_ea}" in cards
    control = (tmp_path / "loop_nodeset_ctl.spice").read_text()
    assert "let nsv = v(outp)\nalterparam ns_outp = $&nsv" in control


def test_nodeset_refuses_an_unread_line(tmp_path):
    source = tmp_path / "nodes.ic"
    source.write_text(WRNODEV + ".nodeset v(x) = 1\n")
    with pytest.raises(SystemExit, match="unread line"):
        nodeset.read(source)


def test_nodeset_files_in_the_bench_match_the_script():
    cards = (nodeset.BENCH / "loop_nodeset.spice").read_text().splitlines()
    params = [line.split()[1].split("=")[0] for line in cards if line.startswith(".param")]
    sets = [line for line in cards if line.startswith(".nodeset")]
    control = (nodeset.BENCH / "loop_nodeset_ctl.spice").read_text()
    assert params and len(params) == len(sets)
    for param in params:
        assert f"alterparam {param} = $&nsv" in control
