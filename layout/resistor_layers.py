"""rhigh layers that Magic leaves out."""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd, salblock = layout.layer(14, 0), layout.layer(28, 0)
    nsd, extblock = layout.layer(7, 0), layout.layer(111, 0)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        implant = db.Region(cell.shapes(psd)).merged()
        cell.shapes(nsd).clear()
        cell.shapes(extblock).clear()
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        fixed += 1
    if not fixed:
        print(f"{path}: no rhigh_* cell, left as it is")
        return
    layout.write(path)
    print(f"{path}: nSD and EXTBlock added in {fixed} rhigh cells")


if __name__ == "__main__":
    main(sys.argv[1])
