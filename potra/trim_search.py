"""Trim search bench."""

import os
import sys

import numpy as np

from potra.measure import MeasureError, columns, read_table
from potra.model import read_value
from potra.model_bench import SimulationError, simulate

CODES = 32
BITS = 5
TARGET = 1.200
PRESET_CODE = 16
# Pin resistors: a held pin through a source impedance, an open one through a leak
PIN_ON, PIN_OFF = 1e3, 1e12
# The fine string must read the same in both runs, or they did not simulate one die.
SAME_DIE = 0.5e-3
SWEEPS = (("cold", "trim_cold.txt"), ("room", "trim_room.txt"), ("hot", "trim_hot.txt"))
FULL_LOAD = 10e-3


def pin_resistors(code):
    """Resistor values that hold TRIM at the code and TRIMN at its complement."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    values = {}
    for bit in range(BITS):
        high = bool(code >> bit & 1)
        values[f"rup{bit}"], values[f"rdn{bit}"] = (PIN_ON, PIN_OFF) if high else (PIN_OFF, PIN_ON)
        values[f"rupn{bit}"], values[f"rdnn{bit}"] = (PIN_OFF, PIN_ON) if high else (PIN_ON, PIN_OFF)
    return values


def read_fine(path):
    return np.array([read_value(path, f"fs{node}") for node in range(CODES)])


def predict(vout, vfb, fine, code=PRESET_CODE):
    """Output at every code from one operating point: each fine node moves VREF, the loop scales it."""
    if vout <= 0 or not 0 < vfb < vout:
        raise MeasureError(f"no regulated operating point (VOUT {vout:.4f} V, VFB {vfb:.4f} V)")
    if np.any(np.diff(fine) <= 0):
        raise MeasureError("fine-string nodes do not rise with the code")
    ratio = vfb / vout
    return vout + (fine - fine[code]) / ratio


def choose_code(predicted, target=TARGET):
    """Code whose predicted output lies nearest the target."""
    return int(np.argmin(np.abs(np.asarray(predicted) - target)))


def second_pass(path, load, vout):
    """The second of two equal passes, whose first point starts from a settled one."""
    half = load.size // 2
    if load.size < 4 or load.size % 2 or not np.allclose(load[:half], load[half:], rtol=1e-6, atol=1e-9):
        raise MeasureError(f"{path}: not two equal passes of the load sweep")
    return load[half:], vout[half:]


def sweep_extremes(directory):
    """Lowest and highest output of each temperature's load sweep."""
    lows, highs = {}, {}
    for name, file_name in SWEEPS:
        path = os.path.join(directory, file_name)
        load, vout = columns(read_table(path), ("i-sweep", "vout"), path)
        load, vout = second_pass(path, load, vout)
        if load.min() > 1e-9 or load.max() < FULL_LOAD * (1 - 1e-6):
            raise MeasureError(f"{path}: sweep covers {load.min() * 1e3:g} to {load.max() * 1e3:g} mA,"
                               " not 0 to 10 mA")
        lows[name], highs[name] = float(vout.min()), float(vout.max())
    return lows, highs


def run(directory, header, netlist):
    # Find the code from one operating point at code 16
    simulate("trim_search", directory, header, netlist, pin_resistors(PRESET_CODE))
    vout = read_value(os.path.join(directory, "search_op.txt"), "vout")
    vfb = read_value(os.path.join(directory, "search_op.txt"), "vfb")
    fine = read_fine(os.path.join(directory, "search_fine.txt"))
    predicted = predict(vout, vfb, fine)
    code = choose_code(predicted)
    print(f"trim_search: untrimmed {vout:.4f} V, code {code}, predicted {predicted[code]:.4f} V",
          file=sys.stderr)

    # Verify it and sweep load and temperature
    simulate("trim_check", directory, header, netlist, pin_resistors(code))
    verified = read_value(os.path.join(directory, "verify_op.txt"), "vout")
    moved = np.abs(read_fine(os.path.join(directory, "verify_fine.txt")) - fine).max()
    if moved > SAME_DIE:
        raise MeasureError(f"fine string moved by {moved * 1e3:.2f} mV between the two runs")
    lows, highs = sweep_extremes(directory)

    figures = {
        "code": float(code),
        "untrimmed_v": vout,
        "predicted_v": float(predicted[code]),
        "verified_v": verified,
        "verify_error_mv": (verified - predicted[code]) * 1e3,
        "step_mv": float((predicted[-1] - predicted[0]) / (CODES - 1) * 1e3),
        "vout_low": min(lows.values()),
        "vout_high": max(highs.values()),
    }
    for name in lows:
        figures[f"vout_low_{name}"] = lows[name]
        figures[f"vout_high_{name}"] = highs[name]

    # Keep the figures beside the tables for the mismatch record
    figures = {name: float(value) for name, value in figures.items()}
    with open(os.path.join(directory, "trim_figures.txt"), "w") as handle:
        handle.writelines(f"{name} = {value!r}\n" for name, value in figures.items())
    return figures


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"trim_search: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = run(directory, header, netlist)
    except (SimulationError, MeasureError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
