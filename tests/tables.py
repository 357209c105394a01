"""Bench table writer for tests."""

import numpy as np


def write_table(path, table):
    """Write columns in the layout of ngspice's wrdata with wr_vecnames and wr_singlescale."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(table)
    data = np.column_stack([np.asarray(table[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<18}" for name in names)[:-1]]
    lines += ["".join(f"{value: .10e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path
