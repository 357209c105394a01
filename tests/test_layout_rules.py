"""Layout rule tests."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from potra import layout_rules  # noqa: E402
from potra.layout_rules import LayoutError  # noqa: E402
import rule_layouts as cases  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_GDS = PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
KIT_LAYER_PROPERTIES = PDK / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
needs_kit = pytest.mark.skipif(not KIT_GDS.is_file(), reason="no IHP SG13G2 kit under PDK_ROOT")

# A distance figure is an upper bound, long by at most 24 nm at 20 um plus the
# 10 nm bisection step
DISTANCE_TOLERANCE = 0.04
# A space figure is exact on the 1 nm grid
SPACE_TOLERANCE = 0.0005


def check(path, topcell=None):
    _, figures, failed = layout_rules.check(path, topcell)
    return figures, failed


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "potra.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (.+)", line)
        assert match, f"not a `name = value` line: {line!r}"
        figures[match.group(1)] = match.group(2)
    return figures


# LU.b

# builder, its arguments, whether the rule holds, the largest distance (um), violating N+ areas
LU_B_CASES = {
    "tie at 19 um": (cases.lu_b_straight, (19,), True, 19.0, 0),
    "tie at 21 um": (cases.lu_b_straight, (21,), False, 21.0, 1),
    "tie at exactly 20 um": (cases.lu_b_straight, (20,), True, 20.0, 0),
    "slanted tie at exactly 20 um": (cases.lu_b_diagonal, (20,), True, 20.0, 0),
    "slanted tie at 19 um": (cases.lu_b_diagonal, (19,), True, 19.0, 0),
    "slanted tie at 21 um": (cases.lu_b_diagonal, (21,), False, 21.0, 1),
    "strip with its far end at 23 um": (cases.lu_b_long_strip, (), False, 23.0, 1),
    "no tie": (cases.lu_b_no_tie, (), False, math.inf, 1),
    "uncontacted P+ is no tie": (cases.lu_b_uncontacted, (), False, 21.0, 1),
    "P+ in NWell is no tie": (cases.lu_b_tie_in_nwell, (), False, 21.0, 1),
    "ntap in NWell not checked": (cases.lu_b_ntap_far, (), True, 19.0, 0),
    "N+ under PWell:block not checked": (cases.lu_b_pwell_block_far, (), True, 19.0, 0),
    "Activ under pSD is no N+": (cases.lu_b_psd_far, (), True, 19.0, 0),
    "Activ under nSD and pSD is N+": (cases.lu_b_nsd_over_psd, (), False, 21.0, 1),
    "two N+ areas at 25 um": (cases.lu_b_two_far, (), False, 25.0, 2),
    "tie ring 30 um wide": (cases.lu_b_ring, (30,), True, 15.0, 0),
    "tie ring 42 um wide": (cases.lu_b_ring, (42,), False, 21.0, 1),
}


# Cases the check gets wrong, and why
LU_B_MISSES = {
    "slanted tie at exactly 20 um": "the circle about a tie is drawn as a 64-gon inside it, so a slanted "
                                    "distance of exactly 20 um reads up to 24 nm long and fails",
}


def lu_b_parameters():
    for case in LU_B_CASES:
        marks = [pytest.mark.xfail(strict=True, reason=LU_B_MISSES[case])] if case in LU_B_MISSES else []
        yield pytest.param(case, marks=marks, id=case)


@pytest.mark.parametrize("case", list(lu_b_parameters()))
def test_lu_b(tmp_path, case):
    builder, arguments, holds, distance, violations = LU_B_CASES[case]
    figures, failed = check(builder(tmp_path / "case.gds", *arguments))
    assert ("LU.b" not in failed) == holds
    assert figures["lu_b_violations"] == violations
    if math.isinf(distance):
        assert math.isinf(figures["lu_b_max_distance_um"])
    else:
        # Never short, and long by a few nm at most
        assert distance - 1e-9 <= figures["lu_b_max_distance_um"] <= distance + DISTANCE_TOLERANCE


# Wide-line spacing

# name, layer, figure kind, space, width threshold, run threshold (um), width of the narrow line
WIDE_LINE_RULES = [
    ("M1.e", "metal1", "wide", 0.22, 0.3, 1.0, 0.2),
    ("M1.f", "metal1", "very_wide", 0.6, 10.0, 10.0, 1.0),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"metal{n}", "wide", 0.24, 0.39, 1.0, 0.2),
        (f"M{n}.f", f"metal{n}", "very_wide", 0.6, 10.0, 10.0, 1.0))],
    ("TM2.bR", "topmetal2", "wide", 5.0, 5.0, 50.0, 2.0),
]
STEP = 0.01

# case: (width, space, run) as offsets of STEP from the thresholds, both lines wide,
# whether the rule holds, violations, and the smallest space where the rule applies (None: nowhere)
SPACING_CASES = {
    "space under": ((+1, -1, +1), False, False, 1, -1),
    "space over": ((+1, +1, +1), False, True, 0, +1),
    "line not wide": ((-1, -1, +1), False, True, 0, None),
    "run too short": ((+1, -1, -1), False, True, 0, None),
    "both lines wide": ((+1, -1, +1), True, False, 1, -1),
}


def spacing_parameters():
    for rule in WIDE_LINE_RULES:
        for case in SPACING_CASES:
            for order in cases.ORDERS:
                yield pytest.param(rule, case, order, id=f"{rule[0]}-{case}-{order}")


@pytest.mark.parametrize("rule, case, order", list(spacing_parameters()))
def test_wide_line_spacing(tmp_path, rule, case, order):
    name, layer, kind, space, width, run, narrow = rule
    (width_step, space_step, run_step), both_wide, holds, violations, space_found = SPACING_CASES[case]
    path = cases.line_pair(tmp_path / "case.gds", layer, width + width_step * STEP,
                           space + space_step * STEP, run + run_step * STEP, order, narrow, both_wide)
    figures, failed = check(path)
    assert failed == ([] if holds else [name])
    assert figures[f"{layer}_{kind}_space_violations"] == violations
    smallest = figures[f"{layer}_{kind}_space_min_um"]
    if space_found is None:
        assert smallest is None
    else:
        assert smallest == pytest.approx(space + space_found * STEP, abs=SPACE_TOLERANCE)


# At a threshold: a space equal to the rule's value holds; a line exactly as wide as the
# threshold is no wide line; a run exactly as long as the threshold is no long run.
THRESHOLD_CASES = {
    "space at the value": ((+1, 0, +1), 0),
    "width at the threshold": ((0, -1, +1), None),
    "run at the threshold": ((+1, -1, 0), None),
}


@pytest.mark.parametrize("rule", WIDE_LINE_RULES, ids=[rule[0] for rule in WIDE_LINE_RULES])
@pytest.mark.parametrize("case", THRESHOLD_CASES)
def test_wide_line_spacing_at_thresholds(tmp_path, rule, case):
    name, layer, kind, space, width, run, narrow = rule
    (width_step, space_step, run_step), space_found = THRESHOLD_CASES[case]
    path = cases.line_pair(tmp_path / "case.gds", layer, width + width_step * STEP,
                           space + space_step * STEP, run + run_step * STEP, "left", narrow)
    figures, failed = check(path)
    assert failed == []
    assert figures[f"{layer}_{kind}_space_violations"] == 0
    smallest = figures[f"{layer}_{kind}_space_min_um"]
    if space_found is None:
        assert smallest is None
    else:
        assert smallest == pytest.approx(space, abs=SPACE_TOLERANCE)


@pytest.mark.parametrize("order", cases.ORDERS)
def test_very_wide_line_keeps_the_wide_rule(tmp_path, order):
    """A 10.01 um line 0.59 um from its neighbour over 10.01 um fails M1.f alone; M1.e finds 0.59 um."""
    figures, failed = check(cases.line_pair(tmp_path / "case.gds", "metal1", 10.01, 0.59, 10.01, order, 1.0))
    assert failed == ["M1.f"]
    assert figures["metal1_wide_space_violations"] == 0
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.59, abs=SPACE_TOLERANCE)


@pytest.mark.parametrize("overlap, holds", [(0.99, True), (1.01, False)])
def test_run_of_staggered_lines(tmp_path, overlap, holds):
    """Lines 0.21 um apart that run side by side over `overlap` um: M1.e applies above 1 um."""
    figures, failed = check(cases.staggered_pair(tmp_path / "case.gds", overlap))
    assert failed == ([] if holds else ["M1.e"])
    assert figures["metal1_wide_space_violations"] == (0 if holds else 1)
    assert figures["metal1_wide_space_min_um"] == (None if holds else pytest.approx(0.21, abs=SPACE_TOLERANCE))


@pytest.mark.parametrize("stub, holds", [(0.99, True), (1.01, False)])
def test_run_counts_beside_the_wide_part_only(tmp_path, stub, holds):
    """A 0.2 um line widened to 0.31 um over `stub` um: only the widened part faces its neighbour as a wide line."""
    figures, failed = check(cases.widened_line(tmp_path / "case.gds", stub))
    assert failed == ([] if holds else ["M1.e"])
    assert figures["metal1_wide_space_violations"] == (0 if holds else 1)
    assert figures["metal1_wide_space_min_um"] == (None if holds else pytest.approx(0.21, abs=SPACE_TOLERANCE))


def test_inductor_is_no_wide_topmetal2_line(tmp_path):
    """As in the kit's TM2.bR, TopMetal2 under IND counts as no wide line."""
    path = cases.line_pair(tmp_path / "case.gds", "topmetal2", 5.01, 4.99, 50.01, "left", 2.0, ind=True)
    figures, failed = check(path)
    assert failed == []
    assert figures["topmetal2_wide_space_violations"] == 0


# Layouts the check cannot run on

def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        check(tmp_path / "missing.gds")


def test_garbled_file(tmp_path):
    with pytest.raises(LayoutError, match="not a GDSII stream"):
        check(cases.garbled(tmp_path / "garbled.gds"))


def test_truncated_file(tmp_path):
    source = cases.lu_b_straight(tmp_path / "whole.gds", 19)
    with pytest.raises(LayoutError, match="cannot read"):
        check(cases.truncated(tmp_path / "truncated.gds", source))


def test_empty_cell(tmp_path):
    with pytest.raises(LayoutError, match="no shapes"):
        check(cases.empty(tmp_path / "empty.gds"))


def test_no_cell(tmp_path):
    with pytest.raises(LayoutError, match="no cell"):
        check(cases.no_cell(tmp_path / "nocell.gds"))


def test_no_checked_layer(tmp_path):
    with pytest.raises(LayoutError, match="no shapes"):
        check(cases.no_checked_layer(tmp_path / "gatpoly.gds"))


def test_missing_top_cell(tmp_path):
    with pytest.raises(LayoutError, match="no cell NOPE"):
        check(cases.lu_b_straight(tmp_path / "case.gds", 19), "NOPE")


def test_several_top_cells_need_a_name(tmp_path):
    path = cases.two_top_cells(tmp_path / "two.gds")
    with pytest.raises(LayoutError, match="several top cells"):
        check(path)
    figures, failed = check(path, cases.TOP)
    assert failed == ["LU.b"]
    assert figures["lu_b_n_plus_areas"] == 1


# Command line

def test_command_passes(tmp_path):
    result = run_command(cases.lu_b_straight(tmp_path / "case.gds", 19))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1].startswith("verdict = PASS")
    figures = parse_figures("\n".join(lines[:-1]))
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(19.0, abs=DISTANCE_TOLERANCE)
    assert figures["lu_b_violations"] == "0"
    assert figures["metal2_wide_space_violations"] == "0"
    assert figures["topmetal2_wide_space_min_um"] == "none"


def test_command_fails_a_rule(tmp_path):
    result = run_command(cases.line_pair(tmp_path / "case.gds", "metal2", 0.40, 0.23, 1.01, "above", 0.2), cases.TOP)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "verdict = FAIL in cell TOP: M2.e"
    figures = parse_figures("\n".join(result.stdout.splitlines()[:-1]))
    assert figures["metal2_wide_space_violations"] == "1"
    assert float(figures["metal2_wide_space_min_um"]) == pytest.approx(0.23, abs=SPACE_TOLERANCE)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "missing top cell"])
def test_command_cannot_run(tmp_path, case):
    if case == "missing":
        arguments = [tmp_path / "missing.gds"]
    elif case == "garbled":
        arguments = [cases.garbled(tmp_path / "garbled.gds")]
    elif case == "empty":
        arguments = [cases.empty(tmp_path / "empty.gds")]
    else:
        arguments = [cases.lu_b_straight(tmp_path / "case.gds", 19), "NOPE"]
    result = run_command(*arguments)
    assert result.returncode == 2
    assert result.stderr.startswith("layout_rules: cannot check:")
    assert result.stdout.strip() == "verdict = CANNOT RUN"


# The kit's own layers and cells

@needs_kit
def test_layers_are_the_kits():
    """Each layer the rules read has the number the kit's layer properties give its name."""
    text = KIT_LAYER_PROPERTIES.read_text()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)@?\d*</source>", text))
    kit_names = {
        "activ": "Activ.drawing", "cont": "Cont.drawing", "nsd": "nSD.drawing",
        "nsd_block": "nSD.block", "psd": "pSD.drawing", "ind": "IND.drawing",
        "nwell": "NWell.drawing", "pwell_block": "PWell.block",
        "metal1": "Metal1.drawing", "metal2": "Metal2.drawing", "metal3": "Metal3.drawing",
        "metal4": "Metal4.drawing", "metal5": "Metal5.drawing", "topmetal2": "TopMetal2.drawing",
    }
    assert set(kit_names) == set(layout_rules.LAYERS)
    for name, kit_name in kit_names.items():
        layer, datatype = layout_rules.LAYERS[name]
        assert kit[kit_name] == f"{layer}/{datatype}", name


# kit cell, whether LU.b holds, largest distance (um), N+ areas, substrate ties
KIT_CELLS = {
    # a lone substrate tie: nothing to check
    "ptap": (True, 0.0, 0, 1),
    # an ntap: its N+ lies in NWell and is not checked
    "ntap": (True, 0.0, 0, 0),
    # a bare NMOS has no tie of its own
    "nmos": (False, math.inf, 1, 0),
    # N+ (1.14..2.14, 1.245..2.655) in a tie ring with opening (0.35..2.93, 0.35..3.55):
    # the farthest point is 1.29 um from the ring's side edges
    "rfnmos": (True, 1.29, 1, 1),
    # N+ from y = 1.2 to 15.21, the tie strip from y = 16.71: its bottom edge lies 15.51 um away
    "nmoscl_2": (True, 15.51, 1, 1),
}


@needs_kit
@pytest.mark.parametrize("cell", KIT_CELLS)
def test_lu_b_on_kit_cells(cell):
    holds, distance, areas, ties = KIT_CELLS[cell]
    figures, failed = check(KIT_GDS, cell)
    assert ("LU.b" not in failed) == holds
    assert figures["lu_b_n_plus_areas"] == areas
    assert figures["lu_b_substrate_ties"] == ties
    if math.isinf(distance):
        assert math.isinf(figures["lu_b_max_distance_um"])
    else:
        assert distance - 1e-9 <= figures["lu_b_max_distance_um"] <= distance + DISTANCE_TOLERANCE


@needs_kit
def test_kit_library_needs_a_top_cell():
    with pytest.raises(LayoutError, match="several top cells"):
        check(KIT_GDS)
