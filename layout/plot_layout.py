"""Layout picture from a GDS."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(source, target, width):
    layout = db.Layout()
    layout.read(str(source))
    if layout.cells() == 0:
        raise ValueError(f"{source} has no cell")

    # Scale the height to the cell's aspect
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), width, height)
    return width, height


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 layout/plot_layout.py GDS PNG [WIDTH]", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    width = int(arguments[2]) if len(arguments) == 3 else 900
    if not source.is_file():
        print(f"plot_layout: no GDS {source}", file=sys.stderr)
        return 1
    try:
        size = plot(source, target, width)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"plot_layout: wrote {target} ({size[0]} x {size[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
