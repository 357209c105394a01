"""Simulation netlist of the extracted core: tests."""

import subprocess

import pytest
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pex_selft.py"

NETLIST = """* extracted
.subckt bandgap_core VIN VSS VP VE
X90 vq2 vq2 ve VSS npn13g2 nx=1
X91 vp vp ve VSS npn13G2 nx=1 selft=0
X3 vp vg VIN VIN sg13_hv_pmos w=8u l=8u
X500 VSS vss VSS VSS npn13g2 nx=1
X501 VSS VSS VSS vq2 npn13g2 nx=1
X7 ve net_10_5_2_07 VSS rhigh l=30u w=2u
X8 fs1 fs0 VSS rhigh l=2.1u w=1u
X9 VSS VSS VSS rhigh l=2.1u w=1u
Cw1 vp VSS 1.2e-15
Cw2 net_10_5_2_5 VSS 8e-15
Cw3 net_10_5_2_5 vp 2e-16
Cw4 net_10_5_2_5 ve 2e-17
Cw5 net_20_1_4_5 net_10_5_2_5 4e-16
Cw6 net_20_1_4_5 VSS 1e-15
Cw7 net_30_1_4_5 VSS 6e-16
Rfloat0 net_10_5_2_5 0 1e15
Rfloat1 net_20_1_4_5 0 1e15
Rfloat2 net_30_1_4_5 0 1e15
.ends
"""

# Magic's records of the three resistors: w and l in 5 nm units, substrate,
# body, then each head with its width and area
EXT = """device rsubckt rhigh 2100 500 2101 501 w=400 l=6000 "sub0" "a_2100_500#" 0 0 "label3x" 400 1,1 "a_2100_414#" 400 1,1
device rsubckt rhigh 4020 900 4021 901 w=200 l=420 "sub0" "a_4020_900#" 0 0 "label5x" 200 1,1 "label6x" 200 1,1
device rsubckt rhigh 6020 900 6021 901 w=200 l=420 "sub0" "a_6020_900#" 0 0 "sub0" 200 1,1 "sub0" 200 1,1
"""


def run(source, target, ext=None):
    if ext is None:
        ext = source.parent / "flat.ext"
        if not ext.exists():
            ext.write_text(EXT)
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(ext), str(target)],
                          capture_output=True, text=True, timeout=30)


def test_every_npn_gets_selft_once(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    result = run(tmp_path / "in.spice", tmp_path / "out.spice")
    assert result.returncode == 0 and "3 npn13G2 instances" in result.stdout
    assert "1 shorted dummies left out" in result.stdout
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert "X90 vq2 vq2 ve VSS npn13g2 nx=1 selft=0" in lines
    assert "X91 vp vp ve VSS npn13G2 nx=1 selft=0" in lines
    assert "X3 vp vg VIN VIN sg13_hv_pmos w=8u l=8u" in lines
    assert not any(line.startswith("X500 ") for line in lines)
    assert "X501 VSS VSS VSS vq2 npn13g2 nx=1 selft=0" in lines


def test_fails_without_npn(tmp_path):
    (tmp_path / "in.spice").write_text(".subckt a VIN\nX3 a b VIN VIN sg13_hv_pmos w=1u l=1u\n.ends\n")
    result = run(tmp_path / "in.spice", tmp_path / "out.spice")
    assert result.returncode == 1 and not (tmp_path / "out.spice").exists()


def test_fails_on_missing_netlist(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode == 1 and "no extracted netlist" in result.stderr


def caps(path):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in path.read_text().splitlines()
            if line.startswith("Cw")}


def test_bodies_shared_between_terminals(tmp_path):
    print("each body's capacitance half to each terminal, none to its own heads, no body left")
    (tmp_path / "in.spice").write_text(NETLIST)
    result = run(tmp_path / "in.spice", tmp_path / "out.spice")
    assert result.returncode == 0 and "3 resistor bodies shared" in result.stdout
    text = (tmp_path / "out.spice").read_text()
    assert "Rfloat" not in text and "net_10_5_2_5" not in text and "net_20_1_4_5" not in text
    found = caps(tmp_path / "out.spice")
    # R7 (ve to net_10_5_2_07): 8 fF to VSS split, 0.2 fF to vp split, the 0.02 fF to its own head gone
    assert found[("VSS", "ve")] == pytest.approx(4e-15)
    assert found[("VSS", "net_10_5_2_07")] == pytest.approx(4e-15 + 0)
    assert found[("net_10_5_2_07", "vp")] == pytest.approx(1e-16)
    assert found[("ve", "vp")] == pytest.approx(1e-16)
    # Body to body: R7's halves against R8's halves (fs1, fs0)
    assert found[("fs0", "ve")] == pytest.approx(1e-16)
    assert found[("fs1", "net_10_5_2_07")] == pytest.approx(1e-16)
    assert found[("VSS", "fs0")] == pytest.approx(5e-16)
    # The dummy on VSS takes its whole body onto VSS, where the capacitance to VSS vanishes
    assert ("VSS", "VSS") not in found
    assert found[("VSS", "vp")] == pytest.approx(1.2e-15)


def test_fails_on_body_without_resistor(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    ext = tmp_path / "bad.ext"
    ext.write_text(EXT.replace("w=400 l=6000", "w=400 l=6200"))
    result = run(tmp_path / "in.spice", tmp_path / "out.spice", ext)
    assert result.returncode == 1 and "matches no resistor" in result.stderr


def test_fails_on_missing_record(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    ext = tmp_path / "short.ext"
    ext.write_text(EXT.splitlines()[0] + "\n")
    result = run(tmp_path / "in.spice", tmp_path / "out.spice", ext)
    assert result.returncode == 1 and "1 rhigh records" in result.stderr


def test_fails_on_garbled_capacitance(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST.replace("Cw5 net_20_1_4_5 net_10_5_2_5 4e-16", "Cw5 net_20_1_4_5 net_10_5_2_5 x"))
    result = run(tmp_path / "in.spice", tmp_path / "out.spice")
    assert result.returncode == 1 and "not a number" in result.stderr


def test_fails_on_missing_ext(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    result = run(tmp_path / "in.spice", tmp_path / "out.spice", tmp_path / "absent.ext")
    assert result.returncode == 1 and "no Magic .ext file" in result.stderr
