"""The flow script's report readers and the gate-level SPICE writer, on small made-up inputs."""
import pytest

from flow import gate_spice, run_flow

KIT = """* two cells in the kit's form
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

NETLIST = """module ilmota_ctrl (clk, en, p1, p2, pd, pre, quarter, rate, ready, rst, rst_n, sample_rst, sc, sc_req);
 input clk;
 input en;
 output p1;
 output p2;
 output pd;
 output pre;
 output quarter;
 input rate;
 output ready;
 output rst;
 input rst_n;
 input sample_rst;
 output sc;
 input sc_req;
 wire \\state[0] ;
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.D(en),
    .Q(\\state[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\\state[0] ),
    .Y(pd));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__inv_1 _2_ (.A(rate), .Y(quarter));
 sky130_fd_sc_hd__inv_1 _3_ (.A(sample_rst), .Y(rst));
 sky130_fd_sc_hd__inv_1 _4_ (.A(rst), .Y(ready));
 sky130_fd_sc_hd__inv_1 _5_ (.A(sc_req), .Y(sc));
 sky130_fd_sc_hd__inv_1 _6_ (.A(sc), .Y(p1));
 sky130_fd_sc_hd__inv_1 _7_ (.A(p1), .Y(p2));
 sky130_fd_sc_hd__inv_1 _8_ (.A(p2), .Y(pre));
endmodule
"""


def write(tmp_path, netlist=NETLIST):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "6_final.v").write_text(netlist)
    output = tmp_path / "ctrl.spice"
    gate_spice.write_spice(tmp_path / "6_final.v", tmp_path / "kit.spice", output)
    return output.read_text()


def test_subckt_ports_and_pins(tmp_path):
    text = write(tmp_path)
    assert ".subckt ilmota_ctrl vdd vss clk rst_n en rate sample_rst sc_req pd quarter rst ready sc p1 p2 pre" in text
    assert "xstate_0___DFF_PN0_ clk en rst_n vss vss vdd vdd state_0_ sky130_fd_sc_hd__dfrtp_1" in text
    assert "x_1_ state_0_ vss vss vdd vdd pd sky130_fd_sc_hd__inv_1" in text


def test_only_used_cells_copied(tmp_path):
    text = write(tmp_path)
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1
    assert ".subckt sky130_fd_sc_hd__dfrtp_1 " in text
    assert "nand2_1" not in text and "tapvpwrvgnd" not in text


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(gate_spice.NetlistError):
        write(tmp_path, NETLIST.replace("inv_1 _1_", "inv_2 _1_"))


def test_assign_fails(tmp_path):
    with pytest.raises(gate_spice.NetlistError):
        write(tmp_path, NETLIST.replace("endmodule", " assign ready = rst;\nendmodule"))


def test_missing_port_fails(tmp_path):
    with pytest.raises(gate_spice.NetlistError):
        write(tmp_path, NETLIST.replace(", sc_req);", ");"))


def route_log(tmp_path, text):
    folder = tmp_path / "logs" / run_flow.STAGE
    folder.mkdir(parents=True)
    (folder / "5_2_route.log").write_text(text)
    return run_flow.route_violations(tmp_path)


@pytest.mark.parametrize("first, last", [(12, 0), (0, 7)])
def test_route_counts_take_the_last(tmp_path, first, last):
    counts = route_log(tmp_path, f"[INFO DRT-0199]   Number of violations = {first}.\n"
                                 f"[INFO DRT-0199]   Number of violations = {last}.\n"
                                 "[INFO ANT-0002] Found 2 net violations.\n"
                                 "[INFO ANT-0001] Found 3 pin violations.\n")
    assert counts == {"drc": last, "antenna_nets": 2, "antenna_pins": 3}


def test_route_log_without_antenna_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        route_log(tmp_path, "[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(tmp_path)


@pytest.mark.parametrize("early, late, percent", [(0.95, 1.05, 5), (0.97, 1.05, 3), (0.95, 1.02, 2)])
def test_derate_is_the_smaller(tmp_path, early, late, percent):
    sdc = tmp_path / "c.sdc"
    sdc.write_text(f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n")
    assert run_flow.sdc_derate_pct(sdc) == pytest.approx(percent)


def test_missing_derate_fails(tmp_path):
    sdc = tmp_path / "c.sdc"
    sdc.write_text("set_timing_derate -late 1.05\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.sdc_derate_pct(sdc)


@pytest.mark.parametrize("slow, fast", [(3.0, -0.2), (-0.2, 3.0)])
def test_worst_slack_either_corner(slow, fast):
    timing = {"slow": {"setup": slow}, "fast": {"setup": fast}}
    assert run_flow.worst(timing, "setup") == -0.2
