import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gates"

spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "synth" / "gates_to_spice.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)


@pytest.fixture
def ports():
    return gates.kit_ports((CASES / "kit.spice").read_text())


def convert(ports, verilog=None):
    return gates.convert(verilog or (CASES / "counter.v").read_text(), ports, "counter").splitlines()


def test_ports_follow_the_kit(ports):
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "D", "RESET_B", "CLK", "VDD", "VSS"]
    lines = convert(ports)
    assert lines[0] == ".subckt counter clk rst_n q_0 q_1 VDD VSS"
    assert lines[1].split()[1:] == ["q_0", "_0_", "rst_n", "clk", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert lines[2].split()[1:] == ["_0_", "q_0", "VDD", "VSS", "sg13g2_inv_1"]
    assert lines[-1] == ".ends counter"


def test_every_instance_gets_its_own_name(ports):
    names = [line.split()[0] for line in convert(ports)[1:-1]]
    assert len(set(names)) == len(names) == 3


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
