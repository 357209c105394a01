"""Layouts for the layout rule tests."""

import sys
from pathlib import Path

import klayout.db as kdb

DBU = 0.001
TOP = "TOP"

# Layers (GDS layer, datatype) of the kit
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


def write(path, shapes, top=TOP, extra_cells=()):
    """Write boxes, given as {layer: [(left, bottom, right, top), ...]} in um, into one top cell."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(kdb.DBox(*box))
    for name in extra_cells:
        layout.create_cell(name)
    layout.write(str(path))
    return Path(path)


def add(shapes, layer, *boxes):
    shapes.setdefault(layer, []).extend(boxes)
    return shapes


# LU.b

def n_plus(shapes, left, bottom, right, top):
    """An N+ area: Activ under neither pSD nor nSD."""
    return add(shapes, ACTIV, (left, bottom, right, top))


def substrate_tie(shapes, left, bottom, right, top, contact=True):
    """A substrate tie: Activ under pSD (0.2 um beyond it), with a contact in its middle."""
    add(shapes, ACTIV, (left, bottom, right, top))
    add(shapes, PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))
    if contact:
        x, y = (left + right) / 2, (bottom + top) / 2
        add(shapes, CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def lu_b_straight(path, distance):
    """An N+ area 2 um square; a tie beside it whose near edge is `distance` from the N+'s far edge.

    The farthest N+ points (its left edge) lie `distance` from the tie.
    """
    shapes = n_plus({}, 0, 0, 2, 2)
    substrate_tie(shapes, distance, 0, distance + 1, 2)
    return write(path, shapes)


def lu_b_diagonal(path, distance):
    """An N+ area 2 um square at the origin; a 1 um tie whose near corner is `distance` from (0, 0).

    The corner sits at (0.6, 0.8) times `distance`, so the farthest N+ point,
    the origin, lies `distance` from the tie in a slanted direction.
    """
    shapes = n_plus({}, 0, 0, 2, 2)
    x, y = 0.6 * distance, 0.8 * distance
    substrate_tie(shapes, x, y, x + 1, y + 1)
    return write(path, shapes)


def lu_b_long_strip(path):
    """An N+ strip 20 um long whose near end is 3 um from a tie: its far end lies 23 um away."""
    shapes = n_plus({}, 0, 0, 20, 1)
    substrate_tie(shapes, -4, 0, -3, 1)
    return write(path, shapes)


def lu_b_no_tie(path):
    """An N+ area and no substrate tie anywhere."""
    return write(path, n_plus({}, 0, 0, 2, 2))


def lu_b_uncontacted(path):
    """An uncontacted P+ area 5 um away is no tie; the contacted tie lies 21 um away."""
    shapes = n_plus({}, 0, 0, 2, 2)
    substrate_tie(shapes, 5, 0, 6, 2, contact=False)
    substrate_tie(shapes, 21, 0, 22, 2)
    return write(path, shapes)


def lu_b_tie_in_nwell(path):
    """A contacted P+ area inside NWell 5 um away is no substrate tie; the real tie lies 21 um away."""
    shapes = n_plus({}, 0, 0, 2, 2)
    substrate_tie(shapes, 5, 0, 6, 2)
    add(shapes, NWELL, (4, -1, 7, 3))
    substrate_tie(shapes, 21, 0, 22, 2)
    return write(path, shapes)


def lu_b_ntap_far(path):
    """The N+ of an ntap inside NWell 40 um from any tie is not checked; the N+ area lies 19 um from its tie."""
    shapes = n_plus({}, 0, 0, 2, 2)
    substrate_tie(shapes, 19, 0, 20, 2)
    n_plus(shapes, 0, 40, 1, 41)
    add(shapes, CONT, (0.42, 40.42, 0.58, 40.58))
    add(shapes, NWELL, (-1, 39, 2, 42))
    return write(path, shapes)


def lu_b_pwell_block_far(path):
    """N+ under PWell:block 40 um from any tie is outside the PWell and not checked."""
    shapes = n_plus({}, 0, 0, 2, 2)
    substrate_tie(shapes, 19, 0, 20, 2)
    n_plus(shapes, 0, 40, 1, 41)
    add(shapes, PWELL_BLOCK, (-1, 39, 2, 42))
    return write(path, shapes)


def lu_b_psd_far(path):
    """Activ under pSD 40 um from any tie is P+, not N+, and not checked."""
    shapes = n_plus({}, 0, 0, 2, 2)
    substrate_tie(shapes, 19, 0, 20, 2)
    add(shapes, ACTIV, (0, 40, 1, 41))
    add(shapes, PSD, (-0.2, 39.8, 1.2, 41.2))
    return write(path, shapes)


def lu_b_nsd_over_psd(path):
    """Activ under both nSD and pSD is N+; placed 21 um from the tie, it fails."""
    shapes = substrate_tie({}, 21, 0, 22, 2)
    add(shapes, ACTIV, (0, 0, 2, 2))
    add(shapes, PSD, (-0.2, -0.2, 2.2, 2.2))
    add(shapes, NSD, (-0.2, -0.2, 2.2, 2.2))
    return write(path, shapes)


def lu_b_two_far(path):
    """Two N+ areas 25 um from the one tie between them: two violating shapes."""
    shapes = n_plus({}, 0, 0, 2, 2)
    n_plus(shapes, 50, 0, 52, 2)
    substrate_tie(shapes, 25, 0, 27, 2)
    return write(path, shapes)


def lu_b_ring(path, inner):
    """An N+ area 1 um square in the middle of a contacted tie ring with an opening `inner` um square.

    The ring is one tie polygon with a hole. The N+ point farthest from it is
    the middle, `inner` / 2 from each inner edge of the ring.
    """
    half = inner / 2
    shapes = n_plus({}, -0.5, -0.5, 0.5, 0.5)
    ring = (-half - 1, -half - 1, half + 1, half + 1)
    ring_boxes = [
        (ring[0], ring[1], ring[2], -half),
        (ring[0], half, ring[2], ring[3]),
        (ring[0], -half, -half, half),
        (half, -half, ring[2], half),
    ]
    for box in ring_boxes:
        add(shapes, ACTIV, box)
    add(shapes, PSD, (ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, -half + 0.2),
        (ring[0] - 0.2, half - 0.2, ring[2] + 0.2, ring[3] + 0.2),
        (ring[0] - 0.2, -half, -half + 0.2, half),
        (half - 0.2, -half, ring[2] + 0.2, half))
    add(shapes, CONT, (-0.08, ring[1] + 0.42, 0.08, ring[1] + 0.58))
    return write(path, shapes)


# Wide-line spacing

ORDERS = ("left", "right", "below", "above")


def line_pair(path, layer, wide_width, space, run, order, narrow_width, both_wide=False, ind=False):
    """A wide line and a narrower one beside it, `space` apart over a parallel run of `run` um.

    The wide line is `wide_width` wide and runs 2 um past the narrow one at
    each end, so the narrow line's length sets the parallel run. `order` says
    where the wide line lies: left of the narrow one, right of it, below it
    or above it. With `both_wide` the second line is as wide as the first and
    as long as the run. With `ind` the wide line lies under the inductor layer.
    """
    second_width = wide_width if both_wide else narrow_width
    # Drawn with the wide line left of the other and both lines upright
    wide = (0.0, -2.0, wide_width, run + 2.0)
    other = (wide_width + space, 0.0, wide_width + space + second_width, run)
    if order == "right":
        wide, other = [(-box[2], box[1], -box[0], box[3]) for box in (wide, other)]
    elif order in ("below", "above"):
        # Turn the picture a quarter: the left line goes below, then mirror for above
        wide, other = [(box[1], box[0], box[3], box[2]) for box in (wide, other)]
        if order == "above":
            wide, other = [(box[0], -box[3], box[2], -box[1]) for box in (wide, other)]
    elif order != "left":
        raise ValueError(order)
    shapes = add({}, METALS[layer], wide, other)
    if ind:
        add(shapes, IND, wide)
    return write(path, shapes)


def staggered_pair(path, overlap):
    """A 0.31 um Metal1 line and a 0.2 um line 0.21 um beside it, staggered to run side by side over `overlap` um."""
    return write(path, {METALS["metal1"]: [(0.0, 0.0, 0.31, 5.0), (0.52, 5.0 - overlap, 0.72, 10.0)]})


def widened_line(path, stub):
    """A 0.2 um Metal1 line widened to 0.31 um over `stub` um, with a 0.2 um line 0.21 um beside the widened part.

    The neighbour runs 7 um beside the line, but only `stub` um of that beside its wide part.
    """
    return write(path, {METALS["metal1"]: [(0.0, -2.0, 0.2, 7.0), (0.0, 0.0, 0.31, stub), (0.52, -1.0, 0.72, 6.0)]})


# Layouts the check cannot run on

def garbled(path):
    """Bytes that are no GDSII stream."""
    path = Path(path)
    path.write_bytes(bytes(range(256)) * 4)
    return path


def truncated(path, source):
    """The first half of a GDSII stream: a valid header, then the stream ends."""
    path = Path(path)
    data = Path(source).read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def empty(path):
    """A top cell with no shape."""
    return write(path, {})


def no_checked_layer(path):
    """A top cell with a shape only on a layer no rule reads (GatPoly 5/0)."""
    return write(path, {(5, 0): [(0, 0, 1, 1)]})


def no_cell(path):
    """A layout without any cell."""
    layout = kdb.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return Path(path)


def two_top_cells(path):
    """Two top cells, so a top cell must be named."""
    return write(path, n_plus({}, 0, 0, 1, 1), extra_cells=("OTHER",))


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 tests/cases/rule_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    lu_b_straight(folder / "lu_b_19.gds", 19)
    lu_b_straight(folder / "lu_b_21.gds", 21)
    lu_b_diagonal(folder / "lu_b_diagonal_19.gds", 19)
    lu_b_diagonal(folder / "lu_b_diagonal_21.gds", 21)
    lu_b_long_strip(folder / "lu_b_long_strip.gds")
    lu_b_ring(folder / "lu_b_ring.gds", 30)
    for order in ORDERS:
        line_pair(folder / f"metal1_wide_{order}.gds", "metal1", 0.31, 0.21, 1.01, order, 0.2)
    empty(folder / "empty.gds")
    garbled(folder / "garbled.gds")
    print(f"wrote {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
