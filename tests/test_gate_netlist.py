"""Gate-level netlist converter tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from potra import gate_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PORTS = "clk rst_n d q q_n zero"


def convert(text, ports=PORTS):
    cells = gate_netlist.read_cells(CASES / "gate_cells.spice")
    return gate_netlist.convert(text, cells, ports.split(), "gate_netlist.v")


def test_known_netlist():
    lines = convert((CASES / "gate_netlist.v").read_text()).splitlines()
    print("\n".join(lines))
    assert ".subckt pair VDD VSS clk rst_n d0 d1 q0 q1 q_n zero" in lines
    assert "Xq_0___DFF_PN0_ q0 clk d0 rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert "Xq_1___DFF_PN0_ q1 clk n__0_ rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X_1_ n__0_ d1 d0 VDD VSS sg13g2_nand2_1" in lines
    assert "X_2_ q_n q1 VDD VSS sg13g2_inv_1" in lines
    assert "Xclkload0 n_open_clkload0_Y clk VDD VSS sg13g2_inv_1" in lines
    assert "X_3_ zero VDD VSS sg13g2_tielo" in lines
    assert not any("FILLER" in line for line in lines)
    assert lines[-1] == ".ends"


def test_port_order_follows_request():
    text = convert((CASES / "gate_netlist.v").read_text(), "zero q_n q d rst_n clk")
    assert ".subckt pair VDD VSS zero q_n q0 q1 d0 d1 rst_n clk" in text.splitlines()


def test_constant_pin_goes_to_supply():
    text = (CASES / "gate_netlist.v").read_text().replace(".B(d[0])", ".B(1'b1)")
    assert "X_1_ n__0_ d1 VDD VDD VSS sg13g2_nand2_1" in convert(text).splitlines()


@pytest.mark.parametrize("change", [
    ("sg13g2_nand2_1 _1_", "sg13g2_nand9_1 _1_"),
    (".B(d[0])", ".E(d[0])"),
    ("endmodule", ""),
    (".Y(_0_),", ".Y(_0_)"),
    ("input [1:0] d;", "input d;"),
    ("assign q[1] = net1;", "assign q[1] = q[0];"),
    ("input rst_n;", ""),
])
def test_garbled_netlist_fails(change):
    text = (CASES / "gate_netlist.v").read_text()
    assert change[0] in text
    with pytest.raises(gate_netlist.NetlistError):
        convert(text.replace(*change))


def test_port_list_must_match():
    with pytest.raises(gate_netlist.NetlistError):
        convert((CASES / "gate_netlist.v").read_text(), "clk rst_n d q q_n")


def test_command_writes_file_and_fails_on_missing_input(tmp_path):
    command = [sys.executable, "-m", "potra.gate_netlist", "--ports", PORTS]
    result = subprocess.run(command + [str(CASES / "gate_netlist.v"), str(CASES / "gate_cells.spice"),
                                       str(tmp_path / "pair.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "pair.spice").read_text().startswith("* Gate-level netlist of pair\n")
    result = subprocess.run(command + [str(tmp_path / "absent.v"), str(CASES / "gate_cells.spice"),
                                       str(tmp_path / "absent.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and not (tmp_path / "absent.spice").exists()
