import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings
import mc_yield
import slice_currents
import supply_floor

# lines as signoff sim prints them
CT_RUN = """loop ss_cold quarter=0.0 sc=0.0 vdd=1.62: ocm_v=0.89877, gain_db=83.663, ugf_mhz=142.39, pm_dm_deg=89.217, pm_cm_deg=65.184, ocm_err_mv=1.233
step ss_cold quarter=0.0 sc=0.0 vdd=1.62: settle_ns=47.378, err_pct=0.03974
loop ss_cold quarter=0.0 sc=0.0 vdd=1.6: ocm_v=0.86, gain_db=58.2, ugf_mhz=120.1, pm_dm_deg=88.0, pm_cm_deg=60.0, ocm_err_mv=40.0
step ss_cold quarter=0.0 sc=0.0 vdd=1.6: ngspice failed: timestep too small; see run.log
row gain_full, met on the schematic: 83.66255 dB (at least 60) at ss_cold quarter=0.0 sc=0.0 vdd=1.62
"""


def test_supply_floor_reads_each_supply():
    lines = supply_floor.bench_lines(CT_RUN)
    assert set(lines) == {("loop", 1.62), ("step", 1.62), ("loop", 1.6), ("step", 1.6)}
    figures, misses = supply_floor.judge("ct", 1.62, lines)
    assert figures["settle_ns"] == 47.378 and figures["ocm_err_mv"] == 1.233 and not misses


def test_supply_floor_failed_run_fails_the_supply():
    figures, misses = supply_floor.judge("ct", 1.6, supply_floor.bench_lines(CT_RUN))
    assert figures is None
    assert misses and "step" in misses[0]


def test_supply_floor_misses_name_their_limits():
    lines = supply_floor.bench_lines(CT_RUN.replace("ngspice failed: timestep too small; see run.log",
                                                    "settle_ns=120.5, err_pct=0.05"))
    _, misses = supply_floor.judge("ct", 1.6, lines)
    assert len(misses) == 3
    assert any("gain" in miss for miss in misses) and any("common mode" in miss for miss in misses)


def test_supply_ladder_steps_down_from_the_top():
    ladder = supply_floor.supplies()
    assert ladder[:3] == [1.62, 1.6, 1.58]
    assert len(ladder) == supply_floor.MAX_STEPS + 1
    assert supply_floor.supplies(1.5, 3) == [1.5, 1.48, 1.46]


def test_crossings_tell_the_modes_apart():
    text = ("loop fs_1v62_hot quarter=0.0: ocm_v=0.848, gain_db=82\n"
            "loop fs_1v62_hot quarter=0.0 sc=1.0: ocm_v=0.901, gain_db=81\n"
            "step fs_1v62_hot quarter=1.0: 1 of 1 runs failed: no settling\n")
    found = crossings.summaries(text, "fs_1v62_hot")
    assert found[("loop", "0", "0")]["ocm_v"] == "0.848"
    assert found[("loop", "0", "1")]["ocm_v"] == "0.901"
    assert isinstance(found[("step", "1", "0")], str)


def test_yield_reads_rate_and_mode():
    assert mc_yield.settings("ss_cold quarter=1, mean of 200 samples") == ("1", "0", " quarter=1", 200)
    assert mc_yield.settings("ss_cold quarter=0.0 sc=1.0, sigma of 40 samples") == ("0", "1", " quarter=0.0 sc=1.0", 40)
    assert mc_yield.settings("tt quarter=1, mean of 200 samples") is None


DEVICE = {"name": "m1a", "model": "sky130_fd_pr__nfet_01v8", "nodes": ["xs0_fa", "inp", "xs0_tail", "vss"],
          "w": 2.23, "l": 2.5, "copies": 2}


def test_slice_fingers_found_either_way_round(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt ilmota_core vdd vss\n"
                       "X1 xs0_fa inp xs0_tail vss sky130_fd_pr__nfet_01v8 ad=0.3 w=2.23 l=2.5\n"
                       "X2 xs0_tail inp xs0_fa vss sky130_fd_pr__nfet_01v8 ad=0.3 w=2.23 l=2.5\n"
                       "X3 xs1_fa inp xs1_tail vss sky130_fd_pr__nfet_01v8 ad=0.3 w=2.23 l=2.5\n"
                       "X4 xs0_tail xs0_tail xs0_tail vss sky130_fd_pr__nfet_01v8 w=2.23 l=2.5\n.ends\n")
    assert slice_currents.fingers([DEVICE], netlist) == {"m1a": ["x1", "x2"]}


def test_slice_fingers_must_add_up_to_the_schematic(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("X1 xs0_fa inp xs0_tail vss sky130_fd_pr__nfet_01v8 w=2.23 l=2.5\n")
    with pytest.raises(slice_currents.RecordError, match="width"):
        slice_currents.fingers([DEVICE], netlist)
