"""Electrical characteristics table from a sign-off run."""

import csv
import math
import sys
from pathlib import Path

from potra.measure import MeasureError
from potra.records import CORNERS, list_table, model_runs

TYPICAL = "tt"
PENDING_PREFIX = "potra:spec:"
# The sign-off calls a row "schematic" while any block is undrawn, so a row of
# the whole regulator reads "schematic" although its core is extracted.
SOURCES = {"configured": "core extracted, rest schematic", "schematic": "core extracted, rest schematic"}

# Parameter, conditions, rows giving the minimum, the typical and the maximum, unit, format
TABLE = (
    ("Output voltage", "after wake-up, 120 ohm",
     "regulation", "regulation", "regulation", "V", ".3f"),
    ("Output voltage over load, supply and temperature", "0 to 10 mA, 2.7 V and 3.6 V, -40, 27 and 85 C",
     "vout_low", None, "vout_high", "V", ".3f"),
    ("Output voltage under mismatch", "mean less or plus 3 sigma of 30 samples, 0 to 10 mA",
     "vout_low_mismatch", None, "vout_high_mismatch", "V", ".3f"),
    ("Output voltage after a supply ramp", "VIN from 0 over 1 ms, EN tied to VIN",
     "start_ramp", "start_ramp", "start_ramp", "V", ".3f"),
    ("Wake-up time", "EN edge to within 2% of final, 120 ohm",
     "wake_time", "wake_time", "wake_time", "us", ".1f"),
    ("Output peak at wake-up", "120 ohm",
     None, "wake_peak", "wake_peak", "V", ".3f"),
    ("Output peak at re-enable", "no load, EN low for 2 us",
     None, "rewake_peak", "rewake_peak", "V", ".3f"),
    ("Supply current at wake-up", "peak, 120 ohm",
     None, "wake_inrush", "wake_inrush", "mA", ".0f"),
    ("Undershoot", "0 to 10 mA in 1 us",
     None, "undershoot", "undershoot", "mV", ".0f"),
    ("Phase margin", "0 and 10 mA",
     "phase_margin", "phase_margin", None, "deg", ".0f"),
    ("Bandgap loop phase margin", "",
     "bandgap_phase_margin", "bandgap_phase_margin", None, "deg", ".0f"),
    ("PSRR", "1 kHz, 10 mA",
     "psrr_1k", "psrr_1k", None, "dB", ".0f"),
    ("PSRR", "10 kHz, 10 mA",
     "psrr_10k", "psrr_10k", None, "dB", ".0f"),
    ("PSRR", "100 kHz, 10 mA",
     "psrr_100k", "psrr_100k", None, "dB", ".0f"),
    ("Output on a supply step", "2.7 V to 3.6 V in 1 us and back, 0 and 10 mA",
     "line_step_low", None, "line_step_high", "V", ".3f"),
    ("Output after a supply dip", "0.9 V for 50 us, EN tied to VIN, 120 ohm",
     "supply_dip_end", None, "supply_dip_peak", "V", ".3f"),
    ("Output peak on a supply ramp", "10 us and 1 ms, EN tied to VIN, no load",
     None, None, "supply_ramp_peak", "V", ".3f"),
    ("Reference peak at wake-up", "string tap",
     None, "vref_peak", "vref_peak", "V", ".3f"),
    ("Quiescent current", "enabled, no load, tt only",
     None, "quiescent_current", None, "uA", ".1f"),
    ("Shutdown current", "EN low, ff_hot only",
     None, None, "shutdown_current", "uA", ".3f"),
    ("Output noise", "10 Hz to 100 kHz, 10 mA",
     "output_noise", "output_noise", "output_noise", "uVrms", ".0f"),
    ("Trimmed output", "trimmed at 27 C, 3.3 V and 5 mA, then 0 to 10 mA",
     "trimmed_low", None, "trimmed_high", "V", ".3f"),
    ("Trimmed output under mismatch", "10 samples at tt, 0 to 10 mA",
     "trimmed_low_mismatch", None, "trimmed_high_mismatch", "V", ".3f"),
    ("Trim settling", "codes 0 and 31 to within 1 mV, 10 mA",
     None, "trim_settle", "trim_settle", "us", ".1f"),
    ("Output move of code 0", "over 16 designed steps of 2.08 mV",
     "trim_low_step", "trim_low_step", None, "", ".2f"),
    ("Output move of code 31", "over 15 designed steps of 2.08 mV",
     "trim_high_step", "trim_high_step", None, "", ".2f"),
    ("Output glitch at a code change", "outside the old-to-new span, 10 mA",
     None, "trim_glitch", "trim_glitch", "mV", ".1f"),
    ("Trim settling after the handover", "codes 15 and 31 written 60 us after EN or settled, 10 mA",
     None, "trim_late_settle", "trim_late_settle", "us", ".1f"),
    ("Output through a write after the handover", "codes 15 and 31, 10 mA",
     "trim_late_low", None, "trim_late_high", "V", ".3f"),
)

# Figures of the model bench: parameter, conditions, figure, unit, format, source
MODEL_TABLE = (
    ("Output voltage, model", "10 mA", "vout_v", "V", ".4f", "model"),
    ("Model against transistors", "output at 10 mA, magnitude", "error_mv", "mV", ".2f",
     "model and transistors"),
    ("VREF", "at the corner's temperature", "vref_v", "V", ".4f", "bandgap bench, core extracted"),
    ("VREF drift", "box over -40 to 85 C", "drift_ppm", "ppm/K", ".0f", "bandgap bench, core extracted"),
    ("Output noise, model", "10 Hz to 100 kHz, 10 mA", "noise_uvrms", "uVrms", ".0f", "model"),
    ("Trim code, model", "nearest 1.200 V at 5 mA", "trim_code", "", ".0f", "model"),
    ("Trim step, model", "mean over the 32 codes, 10 mA", "trim_step_mv", "mV", ".2f", "model"),
)


def read_values(spec_dir):
    """Row name to a list of (corner, value, netlist) from the run's values.csv."""
    path = Path(spec_dir) / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not records or set(records[0]) < {"row", "where", "value", "netlist"}:
        raise MeasureError(f"{path}: no rows with row, where, value and netlist")

    values = {}
    for number, record in enumerate(records, 2):
        corner = record["where"].replace(",", " ").split()[0] if record["where"].strip() else ""
        if corner not in CORNERS:
            raise MeasureError(f"{path}:{number}: no corner in '{record['where']}'")
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasureError(f"{path}:{number}: value '{record['value']}' is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value is not finite")
        values.setdefault(record["row"], []).append((corner, value, record["netlist"]))
    return values


def least(values, row):
    return min(value for _, value, _ in values[row])


def greatest(values, row):
    return max(value for _, value, _ in values[row])


def typical(values, row):
    """The row's typical figure, the worst of its tt runs in the row's sense."""
    found = [value for corner, value, _ in values[row] if corner == TYPICAL]
    if not found:
        raise MeasureError(f"row {row} has no value at {TYPICAL}")
    return found


def source(values, rows):
    netlists = {SOURCES.get(netlist, netlist) for row in rows if row for _, _, netlist in values[row]}
    return ", ".join(sorted(netlists))


def pending_rows(path):
    """Rows of the regulator's configuration that the pending list holds open."""
    try:
        with open(path) as handle:
            keys = [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    return {key.split(":")[2] for key in keys if key.startswith(PENDING_PREFIX)}


def characteristics(values, pending=frozenset()):
    lines = []
    for title, conditions, low, typ, high, unit, form in TABLE:
        missing = [row for row in (low, typ, high) if row and row not in values]
        unlisted = [row for row in missing if row not in pending]
        if unlisted:
            raise MeasureError(f"no values of row {', '.join(unlisted)}")

        # A row that the pending list holds open is printed as not measured
        low_cell = "" if not low else "not measured" if low in missing else f"{least(values, low):{form}}"
        high_cell = "" if not high else "not measured" if high in missing else f"{greatest(values, high):{form}}"
        typical_values = typical(values, typ) if typ and typ not in missing else []
        if typ in missing:
            typical_cell = "not measured"
        elif len(typical_values) > 1:
            # Give the typical span where the row has several tt runs
            typical_cell = f"{min(typical_values):{form}} to {max(typical_values):{form}}"
        else:
            typical_cell = f"{typical_values[0]:{form}}" if typical_values else ""
        measured = [row for row in (low, typ, high) if row and row not in missing]
        origin = source(values, measured) if measured else "not measured"
        if missing:
            origin += "; not measured in signoff/pending" if measured else ", in signoff/pending"
        lines.append((title, conditions, low_cell, typical_cell, high_cell, unit, origin))
    return lines


def model_characteristics(folder):
    figures = model_runs(folder)
    lines = []
    for title, conditions, name, unit, form, origin in MODEL_TABLE:
        spread = [figures[corner][name] for corner in CORNERS]
        lines.append((title, conditions, f"{min(spread):{form}}", f"{figures[TYPICAL][name]:{form}}",
                      f"{max(spread):{form}}", unit, origin))
    return lines


def render(lines, run):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "From"]
    return list_table(f"Written by potra/characteristics.py from {run}.", header, lines)


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m potra.characteristics SPEC_DIR PENDING OUT RUN", file=sys.stderr)
        return 2
    spec_dir, pending, target, run = arguments
    try:
        print(f"reading {spec_dir}/values.csv and {pending}")
        lines = characteristics(read_values(spec_dir), pending_rows(pending))
        print(f"reading the model runs in {spec_dir}/model")
        lines += model_characteristics(Path(spec_dir) / "model")
    except MeasureError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(render(lines, run))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
