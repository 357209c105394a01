"""Datasheet plots."""

import argparse
import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from potra import model
from potra.measure import PROBE, MeasureError, columns, complex_column, final_mean, loop_gain, noise_rms, read_table
from potra.model import read_value

SPEC_DIR = "build/signoff/potra/spec"
OUT_DIR = "doc/datasheet"
RECORDS = "doc"

# Corners of the locked specification, as supply (V) and temperature (C)
CORNERS = {"tt": (3.3, 27.0), "ss_cold": (2.7, -40.0), "ff_hot": (3.6, 85.0)}
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = ("-", "--", ":", "-.")
SIZE = (6, 3.5)
DPI = 100

WAKE_SPAN = 15e-6
LOADS = (0.0, 10e-3)
# ngspice names the scale of a swept current source i-sweep, whatever the source is called.
LOAD_SCALE = "i-sweep"
LOAD_SLACK = 1e-9
NOISE_CORNER = "tt"
NOISE_SPLIT = {"reference": "model, reference", "amplifier": "model, amplifier",
               "divider": "model, divider", "model": "model, total"}
VREF_POINTS = (("cold", -40.0), ("room", 27.0), ("hot", 85.0))
VREF_NAME = "vref"
MISMATCH_RECORDS = (("transistors", "mismatch_vout_transistors.txt"),
                    ("model", "mismatch_vout_model.txt"))
MIN_SAMPLES = 2
HISTOGRAM_BINS = 30
TRIM_ENDS = (0, 31)


# Run folders

def parse_run(name):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name != corner and not name.startswith(corner + "_"):
            continue
        words = name[len(corner) + 1:].split("_") if name != corner else []
        if len(words) % 2:
            raise MeasureError(f"run {name}: conditions do not pair up")
        supply, temperature = CORNERS[corner]
        conditions = {"vdd": supply, "temp": temperature}
        for key, value in zip(words[::2], words[1::2]):
            try:
                conditions[key] = float(value)
            except ValueError:
                raise MeasureError(f"run {name}: {key} {value} is not a number")
        return corner, conditions
    return None


def bench_runs(spec_dir, bench, filename):
    folder = Path(spec_dir) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} does not exist, so {filename} cannot be read")

    # Keep the nominal runs and leave out the mismatch samples
    runs = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        parsed = parse_run(path.name)
        if parsed is None:
            raise MeasureError(f"{path}: run of an unknown corner")
        corner, conditions = parsed
        if "sample" not in conditions:
            runs.append((path, corner, conditions))
    return runs


def run_file(spec_dir, bench, corner, filename, **wanted):
    found = [path for path, run_corner, conditions in bench_runs(spec_dir, bench, filename)
             if run_corner == corner
             and all(key in conditions and math.isclose(conditions[key], value, abs_tol=1e-12)
                     for key, value in wanted.items())]
    where = corner + "".join(f", {key} {value:g}" for key, value in wanted.items())
    if not found:
        raise MeasureError(f"{Path(spec_dir) / bench} has no run at {where},"
                           f" so {filename} cannot be read")
    if len(found) > 1:
        names = ", ".join(path.name for path in found)
        raise MeasureError(f"{Path(spec_dir) / bench} has {len(found)} runs at {where} ({names})")
    return found[0] / filename


def read_columns(source, names):
    return columns(read_table(source), names, source)


def in_file(source, function, *arguments):
    try:
        return function(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{source}: {error}")


# Figures from the tables

def rejection(vout_re, vout_im, vin_re, vin_im):
    vout = np.abs(complex_column(vout_re, vout_im))
    vin = np.abs(complex_column(vin_re, vin_im))
    if np.any(vout == 0) or np.any(vin == 0):
        raise MeasureError("zero vout or vin magnitude")
    return 20 * np.log10(vin / vout)


def bode(gain):
    return 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def psrr_curves(spec_dir):
    curves = {}
    for corner in CORNERS:
        source = run_file(spec_dir, "psrr", corner, "psrr.txt")
        frequency, *phasors = read_columns(source, ("frequency", "vout_re", "vout_im", "vin_re", "vin_im"))
        curves[corner] = frequency, in_file(source, rejection, *phasors)
    return curves


def loop_curves(spec_dir):
    curves = {}
    for corner in CORNERS:
        for load in LOADS:
            source = run_file(spec_dir, "loop", corner, "loop.txt", iload=load)
            frequency, *probe = read_columns(source, PROBE)
            curves[corner, load] = (frequency, *bode(in_file(source, loop_gain, *probe)))
    return curves


def load_sweeps(spec_dir):
    sweeps = {}
    for corner, (_, temperature) in CORNERS.items():
        runs = [(conditions["vdd"], path) for path, run_corner, conditions
                in bench_runs(spec_dir, "dc", "dc.txt")
                if run_corner == corner and math.isclose(conditions["temp"], temperature)]
        if not runs:
            raise MeasureError(f"{Path(spec_dir) / 'dc'} has no run at {corner} and"
                               f" {temperature:g} C, so dc.txt cannot be read")

        for supply, path in runs:
            if (corner, supply) in sweeps:
                raise MeasureError(f"{Path(spec_dir) / 'dc'} has two runs at {corner},"
                                   f" {supply:g} V and {temperature:g} C")
            source = path / "dc.txt"
            table = read_table(source)
            # The bench names its load column iload; a plain sweep names it i-sweep
            load_name = "iload" if "iload" in table else LOAD_SCALE
            load, vout = columns(table, (load_name, "vout"), source)

            # Sort by load, because the bench sweeps down from 10 mA
            order = np.argsort(load)
            sweeps[corner, supply] = source, load[order], vout[order]
    return sweeps


def supply_curve(sweeps, corner, load):
    supplies = sorted(supply for run_corner, supply in sweeps if run_corner == corner)
    outputs = []
    for supply in supplies:
        source, loads, vout = sweeps[corner, supply]
        if not loads[0] - LOAD_SLACK <= load <= loads[-1] + LOAD_SLACK:
            raise MeasureError(f"{source}: {load * 1e3:g} mA is outside the sweep"
                               f" ({loads[0] * 1e3:g} to {loads[-1] * 1e3:g} mA)")
        outputs.append(np.interp(load, loads, vout))
    return np.array(supplies), np.array(outputs)


def read_record(source):
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {source}: {error.strerror}")

    # Skip comments and blank lines, then expect the header
    rows = [(number, line.strip()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or rows[0][1] != "vout":
        raise MeasureError(f"{source}: no header line vout")

    values = []
    for number, text in rows[1:]:
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{source}:{number}: {text} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{source}:{number}: NaN or infinite value")
        values.append(value)
    if len(values) < MIN_SAMPLES:
        raise MeasureError(f"{source}: {len(values)} values, at least {MIN_SAMPLES} needed")
    return np.array(values)


def spread(values):
    return values.mean(), values.std(ddof=1)


# Plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for axis in np.atleast_1d(axes):
        axis.grid(True, which="both", alpha=0.3)
    return figure, axes


def finish(figure, axes, xlabel, ylabel, title, columns=1):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize="medium")
    axes.legend(fontsize="small", ncol=columns)
    figure.tight_layout()


def supply_styles(supplies):
    return {supply: STYLES[index % len(STYLES)] for index, supply in enumerate(sorted(set(supplies)))}


def plot_wake(spec_dir):
    waves = {}
    for corner in CORNERS:
        source = run_file(spec_dir, "wake", corner, "wake.txt")
        time, en, vout = read_columns(source, ("time", "en", "vout"))
        if time[-1] < WAKE_SPAN:
            raise MeasureError(f"{source} ends before {WAKE_SPAN * 1e6:g} us")
        shown = time <= WAKE_SPAN
        waves[corner] = time[shown] * 1e6, en[shown], vout[shown]

    figure, axes = new_figure()
    for corner, (time, en, vout) in waves.items():
        axes.plot(time, vout, color=COLORS[corner], label=f"VOUT {corner}")
        axes.plot(time, en, color=COLORS[corner], linestyle=":", label=f"EN {corner}")
    axes.set_xlim(0, WAKE_SPAN * 1e6)
    finish(figure, axes, "time (us)", "voltage (V)", "Wake-up into 120 ohm", columns=2)
    return figure


def plot_load(spec_dir):
    sweeps = load_sweeps(spec_dir)

    figure, axes = new_figure()
    styles = supply_styles(supply for _, supply in sweeps)
    for (corner, supply), (_, load, vout) in sweeps.items():
        axes.plot(load * 1e3, vout, color=COLORS[corner], linestyle=styles[supply], marker=".",
                  label=f"{corner}, {supply:g} V")
    finish(figure, axes, "load current (mA)", "VOUT (V)", "Output over load", columns=2)
    return figure


def plot_supply(spec_dir):
    sweeps = load_sweeps(spec_dir)
    curves = {(corner, load): supply_curve(sweeps, corner, load)
              for corner in CORNERS for load in LOADS}

    figure, axes = new_figure()
    for (corner, load), (supplies, vout) in curves.items():
        axes.plot(supplies, vout, color=COLORS[corner], linestyle=STYLES[LOADS.index(load)],
                  marker="o", label=f"{corner}, {load * 1e3:g} mA")
    finish(figure, axes, "VIN (V)", "VOUT (V)", "Output over supply", columns=3)
    return figure


def plot_psrr(spec_dir):
    curves = psrr_curves(spec_dir)

    figure, axes = new_figure()
    for corner, (frequency, psrr) in curves.items():
        axes.semilogx(frequency, psrr, color=COLORS[corner], label=corner)
    finish(figure, axes, "frequency (Hz)", "PSRR (dB)", "Supply rejection at 10 mA")
    return figure


def plot_loop(spec_dir):
    curves = loop_curves(spec_dir)

    figure, (magnitude_axes, phase_axes) = new_figure(rows=2)
    for (corner, load), (frequency, magnitude, phase) in curves.items():
        style = {"color": COLORS[corner], "linestyle": STYLES[LOADS.index(load)]}
        magnitude_axes.semilogx(frequency, magnitude, label=f"{corner}, {load * 1e3:g} mA", **style)
        phase_axes.semilogx(frequency, phase, **style)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.set_title("Regulation loop gain", fontsize="medium")
    magnitude_axes.legend(fontsize="x-small", ncol=3)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    return figure


def plot_noise(spec_dir):
    source = run_file(spec_dir, "noise", NOISE_CORNER, "noise.txt")
    frequency, onoise = read_columns(source, ("frequency", "onoise"))
    total = in_file(source, noise_rms, frequency, onoise)

    split_source = run_file(spec_dir, "model", NOISE_CORNER, "model_noise.txt")
    split_frequency, *split = read_columns(split_source, ("frequency", *NOISE_SPLIT))
    if any(np.any(density < 0) for density in split):
        raise MeasureError(f"{split_source}: negative noise density")

    figure, axes = new_figure()
    axes.loglog(frequency, onoise * 1e9, color="black", label=f"circuit, {total:.0f} uV rms")
    for (name, label), density in zip(NOISE_SPLIT.items(), split):
        style = "--" if name == "model" else "-"
        axes.loglog(split_frequency, density * 1e9, linestyle=style, label=label)
    finish(figure, axes, "frequency (Hz)", "noise at VOUT (nV/rtHz)", f"Output noise at {NOISE_CORNER}, 10 mA")
    return figure


def plot_vref(spec_dir):
    curves = {}
    for corner in CORNERS:
        temperatures, values = [], []
        for point, temperature in VREF_POINTS:
            source = run_file(spec_dir, "model", corner, f"vref_{point}.txt")
            temperatures.append(temperature)
            values.append(read_value(source, VREF_NAME))
        curves[corner] = np.array(temperatures), np.array(values)

    figure, axes = new_figure()
    for corner, (temperatures, values) in curves.items():
        axes.plot(temperatures, values * 1e3, color=COLORS[corner], marker="o", label=corner)
    finish(figure, axes, "temperature (C)", "VREF (mV)", "Reference over temperature")
    return figure


def plot_trim(spec_dir):
    codes = np.arange(model.TRIM_CODES)
    curves, ends = {}, {}
    for corner in CORNERS:
        folder = run_file(spec_dir, "model", corner, "fine.txt").parent
        blocks = in_file(folder, model.load_blocks, folder)
        curves[corner] = np.array([in_file(folder, model.trimmed_output, blocks, code) for code in codes])
        ends[corner] = []
        for code in TRIM_ENDS:
            source = run_file(spec_dir, "trim", corner, "trim.txt", code=code)
            time, vout = read_columns(source, ("time", "vout"))
            ends[corner].append(in_file(source, final_mean, time, vout))

    figure, axes = new_figure()
    for corner in CORNERS:
        axes.plot(codes, curves[corner], color=COLORS[corner], label=f"{corner}, model")
        axes.plot(TRIM_ENDS, ends[corner], color=COLORS[corner], marker="o", linestyle="none",
                  label=f"{corner}, trim bench")
    finish(figure, axes, "trim code", "VOUT at 10 mA (V)", "Output over trim code", columns=2)
    return figure


def plot_mismatch(records):
    samples = {name: read_record(Path(records) / filename) for name, filename in MISMATCH_RECORDS}

    figure, axes = new_figure()
    edges = np.histogram_bin_edges(np.concatenate(list(samples.values())), bins=HISTOGRAM_BINS)
    for name, values in samples.items():
        mean, sigma = spread(values)
        axes.hist(values, bins=edges, weights=np.full(values.size, 1 / values.size),
                  histtype="stepfilled", alpha=0.5,
                  label=f"{name}, {values.size} samples, mean {mean:.4f} V, sigma {sigma * 1e3:.2f} mV")
    finish(figure, axes, "VOUT (V)", "fraction of samples", "Output under mismatch")
    return figure


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m potra.datasheet",
                                     description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("spec_dir", nargs="?", default=SPEC_DIR, help=f"default {SPEC_DIR}")
    parser.add_argument("out_dir", nargs="?", default=OUT_DIR, help=f"default {OUT_DIR}")
    parser.add_argument("--records", default=RECORDS,
                        help=f"folder of the mismatch records, default {RECORDS}")
    options = parser.parse_args(arguments)

    plots = {
        "wake": partial(plot_wake, options.spec_dir),
        "load": partial(plot_load, options.spec_dir),
        "supply": partial(plot_supply, options.spec_dir),
        "psrr": partial(plot_psrr, options.spec_dir),
        "loop": partial(plot_loop, options.spec_dir),
        "noise": partial(plot_noise, options.spec_dir),
        "vref": partial(plot_vref, options.spec_dir),
        "trim": partial(plot_trim, options.spec_dir),
        "mismatch": partial(plot_mismatch, options.records),
    }

    # Draw every plot before writing any, so that a failed run leaves no partial set
    figures, failures = {}, 0
    for name, plot in plots.items():
        try:
            figures[name] = plot()
        except MeasureError as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"drew {name}")
    if failures:
        for figure in figures.values():
            plt.close(figure)
        print(f"datasheet: {failures} of {len(plots)} plots failed, none written", file=sys.stderr)
        return 1

    # Write the plots
    out_dir = Path(options.out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        target = out_dir / f"{name}.png"
        figure.savefig(target)
        plt.close(figure)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
