"""Characteristics table tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from potra import characteristics  # noqa: E402
from potra.measure import MeasureError  # noqa: E402


def write_values(folder, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},V,configured" for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def every_row(value=1.0):
    rows = []
    for entry in characteristics.TABLE:
        for row in entry[2:5]:
            if row:
                rows += [(row, corner, value) for corner in characteristics.CORNERS]
    return rows


@pytest.mark.parametrize("order", [(1.19, 1.18, 1.21), (1.21, 1.18, 1.19)])
def test_least_typical_greatest(tmp_path, order):
    print(f"regulation at tt, ss_cold, ff_hot: {order}")
    rows = [row for row in every_row() if row[0] != "regulation"]
    rows += [("regulation", corner, value) for corner, value in zip(characteristics.CORNERS, order)]
    lines = characteristics.characteristics(characteristics.read_values(write_values(tmp_path, rows)))
    title, conditions, low, typ, high, unit, origin = lines[0]
    assert (low, typ, high) == ("1.180", f"{order[0]:.3f}", "1.210")
    assert origin == "core extracted, rest schematic"


def test_typical_span_over_conditions(tmp_path):
    print("phase margin at two loads at tt")
    rows = [row for row in every_row() if row[0] != "phase_margin"]
    rows += [("phase_margin", "tt iload 0", 80), ("phase_margin", "tt iload 0.01", 70),
             ("phase_margin", "ss_cold iload 0.01", 60), ("phase_margin", "ff_hot iload 0", 65)]
    lines = characteristics.characteristics(characteristics.read_values(write_values(tmp_path, rows)))
    margin = [line for line in lines if line[0] == "Phase margin"][0]
    assert margin[2:5] == ("60", "70 to 80", "")


def test_missing_values_fail(tmp_path):
    print("no values.csv")
    with pytest.raises(MeasureError):
        characteristics.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    print("garbled value")
    write_values(tmp_path, [("regulation", "tt", "1.2x")])
    with pytest.raises(MeasureError):
        characteristics.read_values(tmp_path)


def test_unknown_corner_fails(tmp_path):
    print("row at a corner outside the three")
    write_values(tmp_path, [("regulation", "nokit_corner", 1.2)])
    with pytest.raises(MeasureError):
        characteristics.read_values(tmp_path)


def test_missing_row_fails(tmp_path):
    print("a row without values")
    rows = [row for row in every_row() if row[0] != "psrr_1k"]
    values = characteristics.read_values(write_values(tmp_path, rows))
    with pytest.raises(MeasureError):
        characteristics.characteristics(values)


def test_pending_row_reads_not_measured(tmp_path):
    print("a row without values that the pending list holds open")
    rows = [row for row in every_row() if row[0] != "vout_low_mismatch"]
    values = characteristics.read_values(write_values(tmp_path, rows))
    lines = characteristics.characteristics(values, {"vout_low_mismatch"})
    mismatch = [line for line in lines if line[0] == "Output voltage under mismatch"][0]
    assert mismatch[2:5] == ("not measured", "", "1.000")
    assert mismatch[6] == "core extracted, rest schematic; not measured in signoff/pending"


def test_pending_list_keys(tmp_path):
    print("pending list with a regulator row, an unbuilt cell and a comment")
    path = tmp_path / "pending"
    path.write_text("# comment\npotra:spec:start_ramp   stopped\ncurrent_limit   not built\n"
                    "bandgap_core:spec:vref   other configuration\n")
    assert characteristics.pending_rows(path) == {"start_ramp"}
    with pytest.raises(MeasureError):
        characteristics.pending_rows(tmp_path / "absent")
