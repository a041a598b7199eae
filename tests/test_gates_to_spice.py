import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gates"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ORDER = ("clk", "rst_n", "q_0", "q_1")
HEADER = ".subckt counter clk rst_n q_0 q_1 VDD VSS"

spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "synth" / "gates_to_spice.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)


@pytest.fixture
def ports():
    return gates.kit_ports((CASES / "kit.spice").read_text())


def convert(ports, verilog=None, order=ORDER):
    return gates.convert(verilog or (CASES / "counter.v").read_text(), ports, "counter", order).splitlines()


def routed(ports, old=None, new=None):
    text = (CASES / "routed.v").read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    return convert(ports, text)


def instance(lines, name):
    found = [line.split()[1:] for line in lines if line.split()[0] == name]
    assert len(found) == 1
    return found[0]


# KIT ORDER
def test_ports_follow_the_kit(ports):
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "D", "RESET_B", "CLK", "VDD", "VSS"]
    lines = convert(ports)
    assert lines[0] == HEADER
    assert lines[1].split()[1:] == ["q_0", "_0_", "rst_n", "clk", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert lines[2].split()[1:] == ["_0_", "q_0", "VDD", "VSS", "sg13g2_inv_1"]
    assert lines[-1] == ".ends counter"


def test_every_instance_gets_its_own_name(ports):
    names = [line.split()[0] for line in convert(ports)[1:-1]]
    assert len(set(names)) == len(names) == 3


# PORT ORDER
def test_both_port_orders_give_the_same_header(ports):
    swapped = (CASES / "counter.v").read_text().replace("module counter(clk, rst_n, q);", "module counter(q, clk, rst_n);")
    assert convert(ports, swapped)[0] == convert(ports)[0] == routed(ports)[0] == HEADER


def test_the_header_follows_the_order_given(ports):
    order = ("q_1", "q_0", "rst_n", "clk")
    assert convert(ports, order=order)[0] == ".subckt counter q_1 q_0 rst_n clk VDD VSS"


def test_a_missing_port_fails(ports):
    with pytest.raises(ValueError, match="lacks the port en"):
        convert(ports, order=(*ORDER, "en"))
    narrow = (CASES / "counter.v").read_text().replace("output [1:0] q;", "output [0:0] q;")
    with pytest.raises(ValueError, match="lacks the port q_1"):
        convert(ports, narrow)


def test_an_extra_port_fails(ports):
    text = (CASES / "counter.v").read_text().replace("rst_n, q);", "rst_n, q, en);").replace("input clk;", "input clk;\n  input en;")
    with pytest.raises(ValueError, match="has the port en"):
        convert(ports, text)


def test_supply_ports_are_allowed(ports):
    text = (CASES / "counter.v").read_text().replace("rst_n, q);", "rst_n, q, VDD, VSS);")
    text = text.replace("input clk;", "input clk;\n  inout VDD;\n  inout VSS;")
    assert convert(ports, text)[0] == HEADER


def test_an_undeclared_port_fails(ports):
    text = (CASES / "counter.v").read_text().replace("  input rst_n;\n", "")
    with pytest.raises(ValueError, match="rst_n has no declaration"):
        convert(ports, text)


# ROUTED NETLIST
def test_a_routed_netlist(ports):
    lines = routed(ports)
    assert instance(lines, "xinput1") == ["net1", "rst_n", "VDD", "VSS", "sg13g2_buf_1"]
    assert instance(lines, "xbit_0__DFF_PP0_") == ["bit_0", "_0_", "net1", "clk", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert instance(lines, "xtie_lo") == ["zero", "VDD", "VSS", "sg13g2_tielo"]
    assert instance(lines, "xANTENNA_1") == ["clk", "VDD", "VSS", "sg13g2_antennanp"]
    assert instance(lines, "xFILLER_0_0") == ["VDD", "VSS", "sg13g2_fill_1"]
    assert instance(lines, "xDECAP_0_1") == ["VDD", "VSS", "sg13g2_decap_4"]
    assert len(lines) == 11
    assert "spare" not in "\n".join(lines)


def test_an_assign_joins_the_net_to_its_port(ports):
    lines = routed(ports)
    assert instance(lines, "xbit_1__DFF_PP0_")[0] == "q_1"
    assert instance(lines, "xoutput2")[0] == "q_0"
    assert "net2" not in "\n".join(lines)
    flipped = routed(ports, "assign q[1] = net2;", "assign net2 = q[1];")
    assert instance(flipped, "xbit_1__DFF_PP0_")[0] == "q_1"


def test_an_assign_between_ports_fails(ports):
    with pytest.raises(ValueError, match="joins the ports"):
        routed(ports, "assign q[1] = net2;", "assign q[1] = rst_n;")


def test_nets_that_differ_only_in_case_fail(ports):
    with pytest.raises(ValueError, match="both become the node"):
        routed(ports, ".D(zero)", ".D(Zero)")


def test_a_signal_on_a_supply_name_fails(ports):
    with pytest.raises(ValueError, match="supply"):
        routed(ports, ".D(zero)", ".D(vdd)")


def test_an_open_pin_fails(ports):
    with pytest.raises(ValueError, match="no connection on L_LO"):
        routed(ports, ".L_LO(zero)", ".L_LO()")


def test_an_unknown_pin_fails(ports):
    with pytest.raises(ValueError, match="no pin Z"):
        routed(ports, ".L_LO(zero)", ".L_LO(zero), .Z(net1)")


# FAULTS
def test_a_missing_pin_fails(ports):
    text = (CASES / "counter.v").read_text().replace(", .RESET_B(rst_n));\n  sg13g2_inv_1", ");\n  sg13g2_inv_1")
    with pytest.raises(ValueError, match="RESET_B"):
        convert(ports, text)


def test_a_constant_fails(ports):
    text = (CASES / "counter.v").read_text().replace(".D(q[1])", ".D(1'b0)")
    with pytest.raises(ValueError, match="constant"):
        convert(ports, text)


def test_a_cell_outside_the_kit_fails(ports):
    text = (CASES / "counter.v").read_text().replace("sg13g2_inv_1 _1_", "sg13g2_inv_4 _1_")
    with pytest.raises(ValueError, match="sg13g2_inv_4"):
        convert(ports, text)


def test_a_missing_module_fails(ports):
    with pytest.raises(ValueError, match="not found"):
        gates.convert("module other(a); input a; endmodule", ports, "counter")


def test_a_garbled_statement_fails(ports):
    text = (CASES / "counter.v").read_text().replace("sg13g2_inv_1 _1_ (.A(q[0]), .Y(_0_));", "sg13g2_inv_1 _1_ (q[0], _0_);")
    with pytest.raises(ValueError, match="named connections"):
        convert(ports, text)


# THE DIVIDER
def test_the_routed_divider_keeps_the_instance_order():
    spice = gates.convert((CASES / "divider_routed.v").read_text(), gates.kit_ports(KIT_SPICE.read_text()), "divider")
    lines = spice.splitlines()
    assert lines[0] == ".subckt divider clk pd n_0 n_1 n_2 n_3 n_4 fb VDD VSS"
    assert len(lines) == 2 + 40
    assert instance(lines, "xoutput7") == ["fb", "net7", "VDD", "VSS", "sg13g2_buf_1"]
    assert instance(lines, "xinput6") == ["net6", "pd", "VDD", "VSS", "sg13g2_buf_1"]
    assert instance(lines, "xclkbuf_0_clk") == ["clknet_0_clk", "clk", "VDD", "VSS", "sg13g2_buf_4"]
    assert "sg13g2_buf_4" in gates.cells_used(spice)


def test_every_cell_used_must_be_listed():
    config = '[[bench]]\nname = "power"\ncell = ["sg13g2_inv_1"]\n[[bench]]\nname = "other"\ncell = ["sg13g2_buf_1"]\n'
    assert gates.bench_cells(config, "power") == ["sg13g2_inv_1"]
    assert gates.cells_used(".subckt a x\nxb y x VDD VSS sg13g2_buf_1\nxc x y VDD VSS sg13g2_inv_1\n.ends a\n") == \
        ["sg13g2_buf_1", "sg13g2_inv_1"]
    with pytest.raises(ValueError, match="no single bench"):
        gates.bench_cells(config, "pdcurrent")


def test_the_command_line_refuses_an_unlisted_cell(tmp_path):
    spice = gates.convert((CASES / "divider_routed.v").read_text(), gates.kit_ports(KIT_SPICE.read_text()), "divider")
    used = gates.cells_used(spice)
    config, output = tmp_path / "config.toml", tmp_path / "divider.spice"
    arguments = [str(CASES / "divider_routed.v"), str(KIT_SPICE), str(output), "--config", str(config)]
    config.write_text(f'[[bench]]\nname = "power"\ncell = {[cell for cell in used if cell != "sg13g2_buf_4"]}\n')
    with pytest.raises(ValueError, match="does not list sg13g2_buf_4"):
        gates.main(arguments)
    assert not output.exists()
    config.write_text(f'[[bench]]\nname = "power"\ncell = {used}\n')
    gates.main(arguments)
    assert output.read_text().splitlines()[1:] == spice.splitlines()


def test_the_benches_include_what_the_build_writes():
    makefile = (ROOT / "Makefile").read_text()
    assert "\ngates: build/gates/divider.spice\n" in makefile
    assert "$(FLOW_NETLIST) $(STDCELL_SPICE) $@" in makefile
    for deck in ("pdcurrent", "divspeed"):
        lines = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
        assert ".include $ROOT/build/gates/divider.spice" in lines
