"""Mismatch split tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from potra import mismatch  # noqa: E402
from potra.mismatch import SplitError  # noqa: E402

CORE = """** sch_path: bandgap_core.sch
.subckt bandgap_core VIN VSS VG VP VN
XM1A VP VG VIN VIN sg13_hv_pmos w=8u l=8u ng=1 m=1
XM14 VP ST15 VSS VSS sg13_hv_nmos w=20u l=1u ng=1 m=1
XQ1_1 VP VP VE VSS npn13G2 Nx=1 selft=0
XR1_1 VN VQ2 VSS rhigh w=10u l=73u m=1 b=0
XC2 VIN VG cap_cmim w=26u l=26u m=1
XC9 VG VSS cparasitic C=20f
.ends
"""


def frozen_names(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith("mm_ok=0")}


# Netlist copies

def test_core_mirror_varies_alone():
    text = mismatch.freeze(CORE, "bandgap_core", mismatch.group_rule("core_mirror"))
    # M14 shares M1's prefix but is not a mirror leg, and the wire load takes no mm_ok.
    assert frozen_names(text) == {"XM14", "XQ1_1", "XR1_1", "XC2"}


def test_rest_takes_what_no_group_names():
    text = mismatch.freeze(CORE, "bandgap_core", mismatch.group_rule("rest"))
    assert frozen_names(text) == {"XM1A", "XQ1_1", "XR1_1"}


def test_whole_freezes_nothing():
    assert frozen_names(mismatch.freeze(CORE, "bandgap_core", mismatch.group_rule("whole"))) == set()


def test_unknown_group_fails():
    with pytest.raises(SplitError, match="no group"):
        mismatch.group_rule("pass_device")


def test_write_fails_on_missing_netlist(tmp_path):
    (tmp_path / "bandgap_core.spice").write_text(CORE)
    with pytest.raises(SplitError, match="missing netlist"):
        mismatch.write_split(tmp_path, tmp_path / "split", 10)


# Statistics

def write_dc(folder, vout_high):
    folder.mkdir(parents=True)
    (folder / "dc.txt").write_text(" i-sweep           vout\n"
                                   f" 1.0e-02  {vout_high - 0.02:.6e}\n"
                                   f" 0.0e+00  {vout_high:.6e}\n")


def test_sample_values_take_highest_output(tmp_path):
    for index, value in enumerate([1.20, 1.22, 1.18], 1):
        write_dc(tmp_path / f"ff_hot_vdd_3.6_sample_{index}", value)
    values = sorted(mismatch.sample_values(tmp_path))
    assert values == pytest.approx([1.18, 1.20, 1.22], abs=1e-9)
    assert mismatch.sigma(np.array(values)) == pytest.approx(0.02, rel=1e-6)


def test_sample_values_fail_without_samples(tmp_path):
    with pytest.raises(SplitError, match="no sample runs"):
        mismatch.sample_values(tmp_path)


def test_sample_values_fail_on_garbled_table(tmp_path):
    folder = tmp_path / "ff_hot_vdd_3.6_sample_1"
    folder.mkdir()
    (folder / "dc.txt").write_text(" i-sweep vout\n 1e-2 x\n 0 1.2\n")
    with pytest.raises(SplitError, match="non-numeric"):
        mismatch.sample_values(tmp_path)


def test_sigma_needs_two_samples():
    with pytest.raises(SplitError, match="two samples"):
        mismatch.sigma(np.array([1.2]))


@pytest.mark.parametrize("first, second", [(0.003, 0.004), (0.004, 0.003)])
def test_split_shares_add_to_whole(first, second):
    rows, total = mismatch.split_table([("a", first), ("b", second)], 0.005)
    shares = dict((name, share) for name, _, share in rows)
    assert shares["a"] == pytest.approx(first**2 / 0.005**2)
    assert shares["b"] == pytest.approx(second**2 / 0.005**2)
    assert total == pytest.approx(1.0)


def test_split_fails_on_zero_whole():
    with pytest.raises(SplitError, match="not positive"):
        mismatch.split_table([("a", 0.001)], 0.0)
