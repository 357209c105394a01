"""Output distribution under mismatch, model against transistors."""

import math
import sys
from pathlib import Path

import numpy as np

from potra import model
from potra.measure import MeasureError, columns, read_table
from potra.records import list_table

MODEL_DRAWS = 100000
SEED = 1
# The amplifier's finite-gain term (VEA - Vbal) / A is drawn as one parameter,
# because VEA and Vbal share its output stage and are far from independent.
PARAMETERS = (
    ("vref", "VREF", "mV", 1e3),
    ("vos", "amplifier offset Vos", "mV", 1e3),
    ("finite_gain", "finite-gain term (VEA - Vbal) / A", "mV", 1e3),
    ("ratio", "divider ratio", "ppm", 1e6),
)


def sample_folders(root):
    folders = sorted(path for path in Path(root).iterdir() if path.is_dir() and "_sample_" in path.name)
    if not folders:
        raise MeasureError(f"{root}: no sample folders")
    return folders


def block_parameters(folder):
    blocks = model.load_blocks(folder)
    vea = model.amplifier_output_for_load(blocks, model.FULL_LOAD)
    return {
        "vref": blocks.vref,
        "vos": model.offset(blocks),
        "finite_gain": (vea - model.balance_level(blocks)) / model.gain(blocks),
        "ratio": blocks.ratio,
    }


def output(values):
    """VOUT with the finite-gain term given whole, as VEA - Vbal over a gain of one."""
    return model.output_voltage(values["vref"], values["vos"], values["finite_gain"], 0.0, 1.0, values["ratio"])


def full_load_output(folder):
    """VOUT at full load from a dc run's table."""
    path = Path(folder) / "dc.txt"
    table = read_table(path)
    # ngspice names the sweep i-sweep, the sign-off's runs name it iload
    load_name = "iload" if "iload" in table else "i-sweep"
    load, vout = columns(table, (load_name, "vout"), path)
    at_load = np.isclose(load, model.FULL_LOAD, rtol=1e-6, atol=1e-9)
    if np.count_nonzero(at_load) != 1:
        raise MeasureError(f"{path}: no single row at {model.FULL_LOAD * 1e3:g} mA")
    return float(vout[at_load][0])


def statistics(samples):
    names = [name for name, *_ in PARAMETERS]
    values = np.array([[sample[name] for name in names] for sample in samples])
    if len(values) < 2:
        raise MeasureError("at least two samples are needed for a sigma")
    return dict(zip(names, values.mean(axis=0))), dict(zip(names, values.std(axis=0, ddof=1)))


def model_distribution(mean, sigma, draws=MODEL_DRAWS, seed=SEED):
    """VOUT from independent normal block parameters."""
    rng = np.random.default_rng(seed)
    drawn = {name: rng.normal(mean[name], sigma[name], draws) for name in mean}
    return output(drawn)


def sensitivities(mean):
    """Slope of VOUT against each parameter, by finite difference."""
    base = output(mean)
    result = {}
    for name in mean:
        step = dict(mean)
        step[name] = mean[name] + 1e-6
        result[name] = (output(step) - base) / (step[name] - mean[name])
    return result


def write_values(path, values, comment):
    lines = [f"# {line}" for line in comment] + ["vout"] + [f"{value:.9f}" for value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def report(model_runs, dc_runs, folder, run):
    print(f"reading block tables in {model_runs}")
    samples = [block_parameters(path) for path in sample_folders(model_runs)]
    mean, sigma = statistics(samples)
    slope = sensitivities(mean)
    modelled = model_distribution(mean, sigma)

    print(f"reading dc tables in {dc_runs}")
    transistors = np.array([full_load_output(path) for path in sample_folders(dc_runs)])

    # Write the distributions
    folder = Path(folder)
    write_values(folder / "mismatch_vout_model.txt", modelled[:2000],
                 ["VOUT at full load, tt, from the model with block sigmas, 2000 of its draws",
                  f"Written by potra/model_mismatch.py from {len(samples)} block samples, {run}"])
    write_values(folder / "mismatch_vout_transistors.txt", transistors,
                 ["VOUT at full load, tt, whole circuit on transistors",
                  f"Written by potra/model_mismatch.py from {len(transistors)} dc samples, {run}"])

    # Write the record's table
    rows = [[title, f"{mean[name] * scale:.4g} {unit}", f"{sigma[name] * scale:.3g} {unit}",
             f"{abs(slope[name]) * sigma[name] * 1e3:.2f}"] for name, title, unit, scale in PARAMETERS]
    model_sigma = modelled.std(ddof=1) * 1e3
    rss = math.sqrt(sum((slope[name] * sigma[name])**2 for name in mean)) * 1e3
    table = "\n".join([
        list_table(f"Written by potra/model_mismatch.py ({run}).",
                   ["Block parameter", "Mean", "Sigma", "VOUT sigma alone (mV)"], rows),
        f"Model, {MODEL_DRAWS} draws: mean {modelled.mean():.4f} V, sigma {model_sigma:.2f} mV"
        f" (root sum of squares {rss:.2f} mV), from {len(samples)} block samples.",
        "",
        f"Transistors, {len(transistors)} samples: mean {transistors.mean():.4f} V,"
        f" sigma {transistors.std(ddof=1) * 1e3:.2f} mV.",
        "",
    ])
    (folder / "model_mismatch.inc").write_text(table)
    print(table)


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m potra.model_mismatch MODEL_RUNS DC_RUNS FOLDER RUN", file=sys.stderr)
        return 2
    try:
        report(*arguments)
    except MeasureError as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
