"""Record tables."""

from pathlib import Path

from potra.measure import MeasureError
from potra.model_bench import compare

CORNERS = ("tt", "ss_cold", "ff_hot")


def model_runs(folder):
    """The model bench's figures at each corner, from the tables of its runs."""
    figures = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        if not run.is_dir():
            raise MeasureError(f"{run}: no model run")
        print(f"reading {run}")
        figures[corner] = compare(run)
    return figures


def list_table(comment, header, rows):
    """An RST list-table under a comment line, one row of cells a list."""
    lines = [f".. {comment}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"
