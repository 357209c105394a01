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
FULL_LOAD = 10e-3
# The search reads the output at 0, 2.5, 5, 7.5 and 10 mA
LOAD_POINTS = 5
# The trimmed output is swept over load at these temperatures, each in its own table
SWEEP_TABLES = {"m40": "trim_sweep_m40.txt", "27": "trim_sweep_27.txt", "85": "trim_sweep_85.txt"}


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


def centre_code(loaded, vout, vfb, fine, target=TARGET):
    """Code that centres the output's span over load on the target.

    Every code moves the whole span by the same amount, its fine-string step
    through the divider, so the span's centre at code 16 is shifted like VOUT.
    """
    centre = 0.5 * (max(loaded) + min(loaded))
    return choose_code(predict(centre, vfb * centre / vout, fine), target), centre


def sweep_extremes(path):
    """Lowest and highest output of the load sweep."""
    load, vout = columns(read_table(path), ("iload", "vout"), path)
    if load.min() > 1e-9 or load.max() < FULL_LOAD * (1 - 1e-6):
        raise MeasureError(f"{path}: sweep covers {load.min() * 1e3:g} to {load.max() * 1e3:g} mA,"
                           " not 0 to 10 mA")
    return float(vout.min()), float(vout.max())


def trimmed_extremes(directory):
    """Lowest and highest output of each temperature's sweep, and of all three."""
    extremes = {name: sweep_extremes(os.path.join(directory, table)) for name, table in SWEEP_TABLES.items()}
    low = min(low for low, _ in extremes.values())
    high = max(high for _, high in extremes.values())
    return extremes, low, high


def run(directory, header, netlist):
    # Find the code from one operating point at code 16
    simulate("trim_search", directory, header, netlist, pin_resistors(PRESET_CODE))
    operating_point = os.path.join(directory, "search_op.txt")
    vout = read_value(operating_point, "vout")
    vfb = read_value(operating_point, "vfb")
    loaded = [read_value(operating_point, f"vout_{index}") for index in range(LOAD_POINTS)]
    fine = read_fine(os.path.join(directory, "search_fine.txt"))
    predicted = predict(vout, vfb, fine)
    code, centre = centre_code(loaded, vout, vfb, fine)
    print(f"trim_search: untrimmed {vout:.4f} V at 5 mA, span centre {centre:.4f} V, code {code},"
          f" predicted {predicted[code]:.4f} V at 5 mA", file=sys.stderr)

    # Verify it and sweep load and temperature
    simulate("trim_check", directory, header, netlist, pin_resistors(code))
    verified = read_value(os.path.join(directory, "verify_op.txt"), "vout")
    moved = np.abs(read_fine(os.path.join(directory, "verify_fine.txt")) - fine).max()
    if moved > SAME_DIE:
        raise MeasureError(f"fine string moved by {moved * 1e3:.2f} mV between the two runs")
    extremes, low, high = trimmed_extremes(directory)

    figures = {
        "code": float(code),
        "untrimmed_v": vout,
        "untrimmed_centre_v": centre,
        "predicted_v": float(predicted[code]),
        "verified_v": verified,
        "verify_error_mv": (verified - predicted[code]) * 1e3,
        "step_mv": float((predicted[-1] - predicted[0]) / (CODES - 1) * 1e3),
        "vout_low": low,
        "vout_high": high,
    }
    for name, (low, high) in extremes.items():
        figures[f"vout_low_{name}"] = low
        figures[f"vout_high_{name}"] = high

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
