"""Output mismatch split by device group."""

import fnmatch
import re
import sys
from pathlib import Path

import numpy as np

from potra.measure import MeasureError, measure

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rhigh", "cap_cmim")
CELLS = ("enable_buffer", "bandgap_core", "bandgap_ota", "bandgap_startup",
         "error_amp", "gate_buffer", "pass_stage", "vref_filter")

# Each group names instances by cell, without the netlist's X prefix
GROUPS = (
    ("divider", "divider", {"pass_stage": ["R*"]}),
    ("bandgap_resistors", "bandgap resistors", {"bandgap_core": ["R*"]}),
    ("q1_q2", "Q1 and Q2", {"bandgap_core": ["Q1_*", "Q2_*"]}),
    ("q3", "Q3", {"bandgap_core": ["Q3_*"]}),
    ("core_mirror", "core mirror", {"bandgap_core": ["M1A", "M1B", "M1C", "M1D", "M2", "M3"]}),
    ("bandgap_ota", "bandgap OTA", {"bandgap_ota": ["*"]}),
    ("error_amp", "error amplifier", {"error_amp": ["*"]}),
    ("gate_buffer", "gate buffer", {"gate_buffer": ["*"]}),
    ("rest", "the rest", None),
)
WHOLE = "whole"
SHARE_TOLERANCE = 0.2
CONFIG = """\
# Mismatch split, {title} varying alone (written by potra/mismatch.py)
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a mismatch split of the regulator, judged by no row of its own"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = [{cells}]
schematic = "{folder}/{{cell}}.spice"

[spice]
options = "reltol=1e-4 method=gear"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
post = "python3 -m potra.measure dc"

[[spec]]
name = "vout_split"
figure = "dc.vout_high"
max = 1.260
unit = "V"
samples = {samples}
statistic = "sigma"
corners = ["ff_hot"]
at = {{vdd = [3.6]}}
about = "Highest output voltage under mismatch of {title} alone"
"""


class SplitError(Exception):
    pass


# Netlist copies

def instance_model(line):
    fields = line.split()
    for field in fields[1:]:
        if "=" in field:
            break
        if field in KIT_DEVICES:
            return field
    return None


def in_group(cell, instance, patterns):
    name = instance[1:] if instance[:1].upper() == "X" else instance
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns.get(cell, ()))


def others(cell, instance):
    return any(patterns and in_group(cell, instance, patterns) for _, _, patterns in GROUPS)


def freeze(text, cell, varies):
    """Add mm_ok=0 to every kit device of a netlist that does not vary."""
    lines = []
    for line in text.splitlines():
        if instance_model(line) and not varies(cell, line.split()[0]):
            line = f"{line} mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def group_rule(key):
    if key == WHOLE:
        return lambda cell, instance: True
    for group_key, _, patterns in GROUPS:
        if group_key == key:
            if patterns is None:
                return lambda cell, instance: not others(cell, instance)
            return lambda cell, instance: in_group(cell, instance, patterns)
    raise SplitError(f"no group {key}")


def write_split(netlists, target, samples):
    netlists, target = Path(netlists), Path(target)
    keys = [key for key, _, _ in GROUPS] + [WHOLE]
    titles = {key: title for key, title, _ in GROUPS}
    titles[WHOLE] = "every device"
    for key in keys:
        folder = target / key
        folder.mkdir(parents=True, exist_ok=True)
        varies = group_rule(key)
        for cell in CELLS:
            source = netlists / f"{cell}.spice"
            if not source.is_file():
                raise SplitError(f"missing netlist {source}")
            (folder / f"{cell}.spice").write_text(freeze(source.read_text(), cell, varies))
        cells = ", ".join(f'"{cell}"' for cell in CELLS)
        (target / f"{key}.toml").write_text(
            CONFIG.format(title=titles[key], cells=cells, folder=folder.as_posix(), samples=samples))
    return keys


# Statistics

SAMPLE = re.compile(r"_sample_(\d+)$")


def sample_values(runs):
    """Highest output of every sample folder of one group's dc runs."""
    folders = sorted(path for path in Path(runs).glob("*_sample_*") if SAMPLE.search(path.name))
    if not folders:
        raise SplitError(f"no sample runs in {runs}")
    values = []
    for folder in folders:
        try:
            values.append(measure("dc", folder / "dc.txt")["vout_high"])
        except MeasureError as error:
            raise SplitError(f"{folder}: {error}")
    return np.array(values)


def sigma(values):
    if len(values) < 2:
        raise SplitError("a sigma needs at least two samples")
    return float(np.std(values, ddof=1))


def split_table(sigmas, whole):
    """Rows of group, sigma and share of the whole variance, and the sum's ratio."""
    if whole <= 0:
        raise SplitError("the whole circuit's sigma is not positive")
    rows = [(name, value, value**2 / whole**2) for name, value in sigmas]
    total = sum(share for _, _, share in rows)
    return rows, total


# Report

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def report(runs, run_name):
    runs = Path(runs)
    sigmas = []
    counts = set()
    for key, title, _ in GROUPS:
        values = sample_values(runs / key / "spec" / "dc")
        counts.add(len(values))
        sigmas.append((title, sigma(values)))
    whole_values = sample_values(runs / WHOLE / "spec" / "dc")
    counts.add(len(whole_values))
    whole = sigma(whole_values)
    rows, total = split_table(sigmas, whole)

    table = rst_table(("Group", "Sigma at VOUT (mV)", "Share of variance"),
                      [(name, f"{value * 1e3:.2f}", f"{share:.0%}") for name, value, share in rows]
                      + [("every device", f"{whole * 1e3:.2f}", "100%")])
    within = abs(total - 1) <= SHARE_TOLERANCE
    verdict = (f"The groups' variances add up to {total:.0%} of the whole circuit's, "
               + ("within 20%." if within else "which is outside 20%, so the groups interact "
                  "or the sample count leaves their sum uncertain."))
    samples = ", ".join(str(count) for count in sorted(counts))
    lines = [".. Written by potra/mismatch.py (make mismatch-split). Run it again rather than",
             "   editing this file.", "",
             f"The split below was made by ``{run_name}`` ({samples} samples a group, dc bench, "
             "ff_hot at 3.6 V, the highest output over 0 to 10 mA).", "", table, "", verdict]
    return "\n".join(lines) + "\n"


def main(arguments):
    try:
        if len(arguments) == 4 and arguments[0] == "write":
            keys = write_split(arguments[1], arguments[2], int(arguments[3]))
            print("split: wrote " + " ".join(f"{arguments[2]}/{key}.toml" for key in keys))
            return 0
        if len(arguments) == 4 and arguments[0] == "report":
            text = report(arguments[1], arguments[3])
            Path(arguments[2]).write_text(text)
            print(text, end="")
            return 0
    except (SplitError, ValueError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m potra.mismatch write NETLISTS TARGET SAMPLES\n"
          "       python3 -m potra.mismatch report RUNS OUTPUT RUN_NAME", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
