"""Own layout rule checks."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# Layers (GDS layer, datatype), from the kit's layer properties and DRC deck
LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b: the kit's LU_b value in drc/rule_decks/sg13g2_tech_default.json
LU_B_MAX_DISTANCE_UM = 20.0


@dataclass(frozen=True)
class WideLineRule:
    """Space beside a line wider than `width` over a parallel run above `run` (all in um)."""
    name: str
    layer: str
    kind: str
    space: float
    width: float
    run: float


# Wide-line spacing: the kit's M1_e/M1_f, Mn_e/Mn_f and TM2_bR values
WIDE_LINE_RULES = (
    [WideLineRule("M1.e", "metal1", "wide", 0.22, 0.3, 1.0),
     WideLineRule("M1.f", "metal1", "very_wide", 0.6, 10.0, 10.0)]
    + [rule for n in range(2, 6) for rule in (
        WideLineRule(f"M{n}.e", f"metal{n}", "wide", 0.24, 0.39, 1.0),
        WideLineRule(f"M{n}.f", f"metal{n}", "very_wide", 0.6, 10.0, 10.0))]
    + [WideLineRule("TM2.bR", "topmetal2", "wide", 5.0, 5.0, 50.0)]
)

# Spaces below twice the rule's value, or below 1 um if that is more, count
# toward the smallest space found
SEARCH_FACTOR = 2.0
SEARCH_MIN_UM = 1.0

# The rules work on a grid of half the layout's database unit, so that the
# half width of a width threshold on the layout's grid is a whole number.
GRID_DIVISOR = 2

# A circle of radius d is drawn as a polygon of this many vertices inside it,
# so a distance comes out at most d * (1 / cos(pi / 64) - 1), 24 nm at 20 um,
# long. A coarser polygon first brackets the distance. Finer polygons cost
# minutes on the core's substrate grid, because each step is a Minkowski sum.
CIRCLE_VERTICES = 64
COARSE_CIRCLE_VERTICES = 8
# Bisection of a distance stops within this many grid steps
DISTANCE_RESOLUTION = 10

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """The check cannot run on this layout."""


# Layout reading

class Design:
    """The flattened shapes under one top cell, on a grid of half the database unit."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.grid_um = layout.dbu / GRID_DIVISOR
        self._regions = {}

    def units(self, um):
        """A length in um as a whole number of grid steps."""
        value = um / self.grid_um
        if abs(value - round(value)) > 1e-6:
            raise LayoutError(f"database unit {self.layout.dbu} um does not resolve {um} um")
        return round(value)

    def um(self, units):
        return units * self.grid_um

    def um_up(self, units):
        """A length in grid steps in um, rounded up to the layout's database unit."""
        steps = math.ceil(units / GRID_DIVISOR - 1e-9)
        return round(steps * self.layout.dbu, 9)

    def region(self, name):
        """The merged shapes of one kit layer under the top cell."""
        if name not in self._regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                region = kdb.Region()
            else:
                shapes = self.layout.begin_shapes(self.cell, index)
                region = kdb.Region(shapes, kdb.ICplxTrans(float(GRID_DIVISOR)))
            self._regions[name] = region.merged()
        return self._regions[name]


def read_header(path):
    try:
        with open(path, "rb") as stream:
            return stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot read: {error}")


def load(path, topcell=None):
    """Read a GDSII file and pick its top cell; raise LayoutError if the check cannot run."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if read_header(path) != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDSII stream (no HEADER record at its start)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}")

    # Pick the top cell
    top_cells = [cell.name for cell in layout.top_cells()]
    if topcell is not None:
        cell = layout.cell(topcell)
        if cell is None:
            raise LayoutError(f"{path}: no cell {topcell}; top cells: {', '.join(top_cells) or 'none'}")
    elif not top_cells:
        raise LayoutError(f"{path}: the layout has no cell")
    elif len(top_cells) > 1:
        raise LayoutError(f"{path}: several top cells, name one: {', '.join(top_cells)}")
    else:
        cell = layout.cell(top_cells[0])

    design = Design(layout, cell)
    if all(design.region(name).is_empty() for name in LAYERS):
        raise LayoutError(f"{path}: cell {cell.name} has no shapes on the layers the rules read")
    return design


# Geometry

def circle(radius, vertices=CIRCLE_VERTICES):
    """A polygon inside the circle of this radius about the origin, with a vertex on each axis."""
    points = []
    for k in range(vertices):
        angle = 2 * math.pi * k / vertices
        # int() rounds towards zero, which keeps each vertex inside the circle
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def within(region, radius, vertices=CIRCLE_VERTICES):
    """Every point within `radius` of the region, less at most radius * (1 - cos(pi / vertices))."""
    return region.minkowski_sum(circle(radius, vertices)).merged()


def max_distance(area, targets, probe):
    """Largest distance from any point of `area` to the nearest of `targets`, in grid steps.

    It is the smallest d for which `area` lies within d of `targets`, found by
    bisection; `probe` is tried first so that the answer falls on the right side
    of a limit. Returns 0 for an empty area and infinity when there is no target.
    Where `area` lies within the polygon drawn for d, it lies within d, so the
    answer is never short; where it does not, some point of it lies farther
    than d * cos(pi / vertices), which bounds the coarse search.
    """
    if area.is_empty():
        return 0
    if targets.is_empty():
        return math.inf
    outside = area - targets
    if outside.is_empty():
        return 0

    def covered(distance, vertices):
        return (outside - within(targets, distance, vertices)).is_empty()

    def bisect(low, high, vertices):
        while high - low > DISTANCE_RESOLUTION:
            middle = (low + high) // 2
            if covered(middle, vertices):
                high = middle
            else:
                low = middle
        return low, high

    # Bracket with the coarse polygon, then narrow down with the fine one
    box = area.bbox() + targets.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / COARSE_CIRCLE_VERTICES)) + 2
    low, high = bisect(0, high, COARSE_CIRCLE_VERTICES)
    # (less two grid steps for the vertices rounded towards the centre)
    low = max(0, math.floor(low * math.cos(math.pi / COARSE_CIRCLE_VERTICES)) - 2)
    if low < probe < high:
        if covered(probe, CIRCLE_VERTICES):
            high = probe
        else:
            low = probe
    return bisect(low, high, CIRCLE_VERTICES)[1]


def line_key(edge):
    """The line an edge lies on: a reduced direction and the offset of the line."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def position(point, key):
    """Where a point projects onto a line, in units of the line's direction length."""
    dx, dy, _ = key
    return dx * point.x + dy * point.y


def spans_by_line(edges):
    """The edges grouped by the line they lie on, each as an interval along it."""
    lines = {}
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        key = line_key(edge)
        ends = sorted((position(edge.p1, key), position(edge.p2, key)))
        lines.setdefault(key, []).append(ends)
    return lines


def run_beside(side, other, wide_spans):
    """Longest parallel run of `other` beside the wide-line part of `side`, in grid steps."""
    if side.is_degenerate():
        return 0.0
    key = line_key(side)
    side_start, side_end = sorted((position(side.p1, key), position(side.p2, key)))
    other_start, other_end = sorted((position(other.p1, key), position(other.p2, key)))
    longest = 0
    for wide_start, wide_end in wide_spans.get(key, ()):
        start = max(side_start, wide_start, other_start)
        end = min(side_end, wide_end, other_end)
        longest = max(longest, end - start)
    return longest / math.hypot(key[0], key[1])


def spaces_beside_wide_lines(metal, wide, search, run):
    """The spaces (grid steps) below `search` beside a wide line over a parallel run above `run`.

    The spaces come from the metal's own space check (space or notch, shielded,
    projection metric), so a line between two others hides the farther one.
    A space counts when the wide-line part of either of its edges faces the
    other edge over more than `run`.
    """
    if wide.is_empty():
        return []
    pairs = metal.space_check(search, whole_edges=False, metrics=kdb.Region.Projection, shielded=True)
    wide_spans = spans_by_line(wide.edges())
    spaces = []
    for pair in pairs.each():
        beside = max(run_beside(pair.first, pair.second, wide_spans),
                     run_beside(pair.second, pair.first, wide_spans))
        if beside > run:
            spaces.append(pair.distance())
    return spaces


# Rules

def lu_b(design):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.

    N+ is Activ with nSD, or Activ covered by neither pSD nor nSD:block; P+ is
    the rest of Activ under pSD. A well is NWell or PWell:block (the kit's DRC
    deck takes the PWell as what lies outside both). A substrate tie is a P+
    area outside the wells that holds a contact. The N+ of an ntap, inside
    NWell, is not checked. The largest distance is 0 where there is no N+ area
    and infinite where there is N+ but no tie; the violations are the N+ areas
    with any part farther than 20 um from every tie.
    """
    activ = design.region("activ")
    wells = design.region("nwell") + design.region("pwell_block")
    n_plus = ((activ & design.region("nsd"))
              + (activ - design.region("psd") - design.region("nsd_block"))).merged()
    p_plus = (activ & design.region("psd")) - n_plus
    n_plus_outside = (n_plus - wells).merged()
    ties = (p_plus - wells).merged().interacting(design.region("cont"))

    limit = design.units(LU_B_MAX_DISTANCE_UM)
    # (a region overlapping itself selects nothing in klayout, hence the copy)
    too_far = n_plus_outside - within(ties, limit) if not ties.is_empty() else n_plus_outside.dup()
    violating = n_plus_outside.overlapping(too_far)
    distance = max_distance(n_plus_outside, ties, limit)
    figures = {
        "lu_b_max_distance_um": design.um_up(distance) if math.isfinite(distance) else math.inf,
        "lu_b_violations": violating.count(),
        "lu_b_n_plus_areas": n_plus_outside.count(),
        "lu_b_substrate_ties": ties.count(),
    }
    failed = ["LU.b"] if violating.count() or distance > limit else []
    return figures, failed


def wide_line_spacing(design):
    """Wide-line spacing: the space beside a wide line over a long parallel run (M1.e/f, Mn.e/f, TM2.bR).

    A wide line is the part of the metal wider than the rule's width (what is
    left after shrinking and growing back by half that width). On TopMetal2
    the inductor (IND) is no wide line, as in the kit's TM2.bR. For each rule
    the figures are the count of spaces below its value and the smallest space
    where it applies.
    """
    figures = {}
    failed = []
    for rule in WIDE_LINE_RULES:
        metal = design.region(rule.layer)
        lines = metal - design.region("ind") if rule.layer == "topmetal2" else metal
        half_width = design.units(rule.width / 2)
        wide = lines.sized(-half_width).sized(half_width) & lines
        search = max(SEARCH_FACTOR * rule.space, SEARCH_MIN_UM)
        spaces = spaces_beside_wide_lines(metal, wide, design.units(search), design.units(rule.run))
        violations = sum(1 for space in spaces if space < design.units(rule.space))
        prefix = f"{rule.layer}_{rule.kind}_space"
        figures[f"{prefix}_violations"] = violations
        figures[f"{prefix}_min_um"] = round(design.um(min(spaces)), 9) if spaces else None
        if violations:
            failed.append(rule.name)
    return figures, failed


RULES = (lu_b, wide_line_spacing)


def check(path, topcell=None):
    """Run every rule; return the figures and the names of the failed rules."""
    design = load(path, topcell)
    figures = {}
    failed = []
    for rule in RULES:
        rule_figures, rule_failed = rule(design)
        figures.update(rule_figures)
        failed += rule_failed
    return design, figures, failed


def format_value(value):
    if value is None:
        return "none"
    return repr(value)


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0].startswith("-"):
        print("usage: python3 -m potra.layout_rules GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    topcell = arguments[1] if len(arguments) == 2 else None
    try:
        design, figures, failed = check(path, topcell)
    except LayoutError as error:
        print(f"layout_rules: cannot check: {error}", file=sys.stderr)
        print("verdict = CANNOT RUN")
        return 2
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    if failed:
        print(f"verdict = FAIL in cell {design.cell.name}: {', '.join(failed)}")
        return 1
    print(f"verdict = PASS in cell {design.cell.name}: every rule holds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
