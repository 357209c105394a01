"""Simulation netlist of the extracted core: tests."""

import subprocess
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
C1 vp VSS 1.2f
.ends
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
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
