"""Model bench."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from potra import model
from potra.measure import MeasureError, columns, noise_rms, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
# ngspice reports a failed analysis or measure on a line of its own.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted", re.IGNORECASE)
# A deck's own breakpoint (stop after N) is announced, and its analysis then
# reports the interruption on the next such line.
BREAKPOINT = re.compile(r"condition met: stop\b")
PLANNED_STOP = re.compile(r"^\s*\w+ simulation interrupted\s*$")


class SimulationError(Exception):
    pass


def compose(deck_path, header, netlist, parameters):
    """The deck with the corner's header, the cells and the parameters after its title."""
    with open(deck_path) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value!r}" for name, value in parameters.items()]
    for line in body:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def log_errors(lines):
    """Error lines of an ngspice log, less the interruption that follows each breakpoint."""
    errors = []
    breakpoint_met = False
    for line in lines:
        if BREAKPOINT.search(line):
            breakpoint_met = True
        elif breakpoint_met and PLANNED_STOP.match(line):
            breakpoint_met = False
        elif ERROR_LINE.search(line):
            errors.append(line.strip())
    return errors


def simulate(bench, directory, header, netlist, parameters=None, benches=BENCHES):
    """Run one deck from the benches in the run folder, with one thread."""
    deck = os.path.join(directory, f"{bench}.sp")
    with open(deck, "w") as handle:
        handle.write(compose(os.path.join(benches, f"{bench}.sp"), header, netlist, parameters or {}))
    log = os.path.join(directory, f"{bench}.log")
    print(f"model: simulating {bench}", file=sys.stderr)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        errors = log_errors(handle)
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{bench}: {reason} (see {log})")


def write_value(directory, name, value):
    with open(os.path.join(directory, f"{name}.txt"), "w") as handle:
        handle.write(f"{name} = {value!r}\n")


def circuit_output(directory, load=model.FULL_LOAD):
    path = os.path.join(directory, "dc.txt")
    # The dc bench sets its scale to the load current, iload
    load_column, vout = columns(read_table(path), ("iload", "vout"), path)
    at_load = np.isclose(load_column, load, rtol=1e-6, atol=1e-9)
    if np.count_nonzero(at_load) != 1:
        raise MeasureError(f"{path}: no single row at {load * 1e3:g} mA")
    return float(vout[at_load][0])


def circuit_noise(directory):
    path = os.path.join(directory, "noise.txt")
    frequency, onoise = columns(read_table(path), ("frequency", "onoise"), path)
    return noise_rms(frequency, onoise)


def write_noise_split(directory, blocks):
    frequency = model.band()
    sources = model.noise_sources(blocks, frequency)
    total = model.output_noise_density(blocks, frequency)
    names = ["frequency", *sources, "model"]
    rows = np.column_stack([frequency, *sources.values(), total])
    np.savetxt(os.path.join(directory, "model_noise.txt"), rows, header=" ".join(names), comments="")


def run(directory, header, netlist):
    # Simulate the blocks in the order their parameters need
    simulate("model_bandgap", directory, header, netlist)
    vref = model.read_value(os.path.join(directory, "vref.txt"), "vref")
    write_value(directory, "vref_in", vref)
    simulate("model_error_amp", directory, header, netlist, {"vref_in": vref})
    simulate("model_divider", directory, header, netlist)
    simulate("model_pass", directory, header, netlist)
    blocks_so_far = read_table(os.path.join(directory, "pass_dc.txt"))
    gate, current = columns(blocks_so_far, ("gate", "iload"), "pass_dc.txt")
    order = np.argsort(current)
    gate_load = float(np.interp(model.FULL_LOAD, current[order], gate[order]))
    simulate("model_pass_ac", directory, header, netlist, {"gate_load": gate_load})

    # Simulate the whole circuit at full load
    simulate("dc", directory, header, netlist)
    simulate("noise", directory, header, netlist)
    return compare(directory)


def compare(directory):
    blocks = model.load_blocks(directory)
    vout_model = model.model_output(blocks)
    vout_circuit = circuit_output(directory)
    write_noise_split(directory, blocks)
    figures = {
        "vref_v": blocks.vref,
        "drift_ppm": model.drift_ppm(blocks),
        "vos_mv": model.offset(blocks) * 1e3,
        "vbal_v": model.balance_level(blocks),
        "vea_v": model.amplifier_output_for_load(blocks, model.FULL_LOAD),
        "gain_db": 20 * math.log10(abs(model.gain(blocks))),
        "ratio": blocks.ratio,
        "vout_v": vout_model,
        "trim_code": model.trim_code(blocks),
        "trim_step_mv": model.trim_step(blocks) * 1e3,
        "trimmed_v": model.trimmed_output(blocks, model.trim_code(blocks)),
        "circuit_vout_v": vout_circuit,
        "error_mv": abs(vout_model - vout_circuit) * 1e3,
        "noise_uvrms": model.output_noise(blocks) * 1e6,
        "circuit_noise_uvrms": circuit_noise(directory),
    }
    frequency = model.band()
    for name, density in model.noise_sources(blocks, frequency).items():
        figures[f"noise_{name}_uvrms"] = model.rms(frequency, density) * 1e6
    return {name: float(value) for name, value in figures.items()}


def main(arguments):
    # Recompute the figures from the tables of an earlier run
    if arguments:
        if len(arguments) != 2 or arguments[0] != "--tables":
            print("usage: python3 -m potra.model_bench [--tables DIR]", file=sys.stderr)
            return 2
        work = lambda: compare(arguments[1])
    else:
        try:
            directory = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            print(f"model: {error.args[0]} is not set", file=sys.stderr)
            return 2
        work = lambda: run(directory, header, netlist)

    # Compute every figure before printing any
    try:
        figures = work()
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
