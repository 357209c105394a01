"""Output model tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from potra import model, model_bench  # noqa: E402
from potra.measure import MeasureError  # noqa: E402
from tests.tables import write_table  # noqa: E402

# Synthetic blocks: a linear amplifier of gain 50 and offset +2 mV, a buffer
# level of 0.7 V, a pass device giving 20 mA per volt below 3.0 V
VREF = 0.6
VOS = 2e-3
GAIN = 50.0
VBAL = 1.8
BUFFER = 0.7
RATIO = 0.5
# Fine string of 1 mV steps with code 16 at 0.595 V
FINE = 0.595 + 1e-3 * (np.arange(32) - 16)


def write_blocks(folder, loop=1e6, vos=VOS, ratio=RATIO, density=100e-9):
    """Tables of the block benches for the synthetic blocks."""
    vfb = VREF + np.arange(-30e-3, 30.1e-3, 0.2e-3)
    vea = VBAL + GAIN * (vfb - VREF - vos)
    frequency = np.logspace(1, 7, 121)
    flat = np.ones_like(frequency)

    (folder / "vref.txt").write_text(f"vref = {VREF}\n")
    (folder / "fine.txt").write_text("".join(f"fs{node} = {value:.6e}\n" for node, value in enumerate(FINE)))
    (folder / "vref_in.txt").write_text(f"vref_in = {VREF}\n")
    for name, value in (("cold", 0.600), ("room", 0.601), ("hot", 0.6005)):
        (folder / f"vref_{name}.txt").write_text(f"vref = {value}\n")
    (folder / "divider.txt").write_text(f"v(vfb) = {ratio * 1.2}\nv(vout) = 1.2\n")
    write_table(folder / "vref_noise.txt", {"frequency": frequency, "vref_noise": density * flat})
    write_table(folder / "error_amp_dc.txt", {"vfb": vfb, "vea": vea, "replica": VBAL * np.ones_like(vfb),
                                              "gate": vea + BUFFER})
    write_table(folder / "error_amp_ac.txt", {"frequency": frequency, "gate_re": loop * flat, "gate_im": 0 * flat})
    write_table(folder / "error_amp_noise.txt", {"frequency": frequency, "ea_noise": 0 * flat})
    write_table(folder / "divider_ac.txt", {"frequency": frequency, "ratio_re": ratio * flat, "ratio_im": 0 * flat})
    write_table(folder / "divider_noise.txt", {"frequency": frequency, "tap_noise": 0 * flat})
    gate = np.arange(3.3, 1.3, -5e-3)
    write_table(folder / "pass_dc.txt", {"gate": gate, "iload": np.clip(3.0 - gate, 0, None) * 20e-3})
    write_table(folder / "pass_ac.txt", {"frequency": frequency, "pass_re": -1 * flat, "pass_im": 0 * flat})
    return folder


@pytest.fixture
def blocks(tmp_path):
    return model.load_blocks(write_blocks(tmp_path))


# Output equation

def test_ideal_gain_gives_reference_over_ratio():
    print("ideal gain")
    assert model.output_voltage(0.6, 0.0, 1.5, 1.0, 1e12, 0.5) == pytest.approx(1.2, abs=1e-9)


def test_finite_gain_moves_output_with_its_sign():
    print("finite gain of 50 with VEA 0.5 V above balance")
    assert model.output_voltage(0.6, 0.0, 1.5, 1.0, 50.0, 0.5) == pytest.approx(1.22, abs=1e-9)
    assert model.output_voltage(0.6, 0.0, 0.5, 1.0, 50.0, 0.5) == pytest.approx(1.18, abs=1e-9)


def test_divider_error_of_two_doubles_output():
    print("divider ratio halved")
    assert model.output_voltage(0.6, 0.0, 1.0, 1.0, 50.0, 0.25) == pytest.approx(2.4, abs=1e-9)


def test_offset_adds_through_the_ratio():
    print("offset of +2 mV")
    assert model.output_voltage(0.6, 2e-3, 1.0, 1.0, 50.0, 0.5) == pytest.approx(1.204, abs=1e-9)


# Block parameters from tables

def test_amplifier_parameters(blocks):
    print("offset, balance and gain of a linear amplifier")
    assert model.offset(blocks) == pytest.approx(VOS, abs=1e-6)
    assert model.balance_level(blocks) == pytest.approx(VBAL, abs=1e-6)
    assert model.gain(blocks) == pytest.approx(GAIN, rel=1e-6)


def test_negative_offset_keeps_its_sign(tmp_path):
    print("offset of -2 mV")
    blocks = model.load_blocks(write_blocks(tmp_path, vos=-VOS))
    assert model.offset(blocks) == pytest.approx(-VOS, abs=1e-6)


def test_pass_and_buffer_levels(blocks):
    print("gate and VEA at full load")
    assert model.gate_for_load(blocks, 10e-3) == pytest.approx(2.5, abs=1e-6)
    assert model.amplifier_output_for_load(blocks, 10e-3) == pytest.approx(1.8, abs=1e-6)
    assert model.amplifier_output_for_load(blocks, 0.0) == pytest.approx(2.3, abs=1e-6)


def test_model_output(blocks):
    print("model output of the synthetic blocks")
    # VEA at full load equals the balance level, so only the offset remains
    assert model.model_output(blocks) == pytest.approx((VREF + VOS) / RATIO, abs=1e-6)


# Trim

def test_code_moves_output_by_twice_the_fine_step(blocks):
    print("trimmed output at codes 16, 0 and 31")
    base = model.model_output(blocks)
    assert model.trimmed_output(blocks, 16) == pytest.approx(base, abs=1e-9)
    assert model.trimmed_output(blocks, 0) == pytest.approx(base - 0.032, abs=1e-9)
    assert model.trimmed_output(blocks, 31) == pytest.approx(base + 0.030, abs=1e-9)
    assert model.trim_step(blocks) == pytest.approx(2e-3, abs=1e-9)


def test_trim_code_nearest_target(blocks):
    print("trim code for an output of 1.204 V at 10 mA")
    # 5 mA gives VEA 0.25 V above balance, 5 mV at VOUT through the gain of 50
    at_trim_load = model.trimmed_output(blocks, 16, 5e-3)
    assert at_trim_load == pytest.approx(1.204 + 2 * 0.25 / GAIN, abs=1e-9)
    assert model.trim_code(blocks) == 16 - round((at_trim_load - 1.2) / 2e-3)
    assert model.trim_code(blocks, target=1.230) == 16 + round((1.230 - at_trim_load) / 2e-3)


def test_trim_code_outside_range_fails(blocks):
    with pytest.raises(MeasureError):
        model.vref_at_code(blocks, 32)


def test_unordered_fine_string_fails(tmp_path):
    print("fine string with two nodes swapped")
    fine = FINE.copy()
    fine[[3, 4]] = fine[[4, 3]]
    write_blocks(tmp_path)
    (tmp_path / "fine.txt").write_text("".join(f"fs{node} = {value:.6e}\n" for node, value in enumerate(fine)))
    with pytest.raises(MeasureError, match="do not rise"):
        model.load_blocks(tmp_path)


def test_load_outside_pass_sweep_fails(blocks):
    print("load beyond the pass sweep")
    with pytest.raises(MeasureError):
        model.gate_for_load(blocks, 1.0)


def test_drift():
    print("box drift")
    blocks = model.Blocks(**{name: None for name in model.Blocks.__dataclass_fields__})
    blocks.vref_temperature = {"cold": 0.600, "room": 0.601, "hot": 0.6005}
    assert model.drift_ppm(blocks) == pytest.approx(1e-3 / 0.601 / 125 * 1e6, rel=1e-9)


# Noise

def test_noise_with_high_loop_gain(blocks):
    print("white reference noise, high loop gain")
    # 100 nV per root hertz at VREF, 200 at VOUT, over 10 Hz to 100 kHz
    expected = 200e-9 * math.sqrt(100e3 - 10)
    assert model.output_noise(blocks) == pytest.approx(expected, rel=1e-3)


def test_noise_with_loop_gain_of_one(tmp_path):
    print("white reference noise, loop gain of one")
    # T / (1 + T) = 0.5 halves the density at VOUT
    blocks = model.load_blocks(write_blocks(tmp_path, loop=2.0))
    expected = 100e-9 * math.sqrt(100e3 - 10)
    assert model.output_noise(blocks) == pytest.approx(expected, rel=1e-3)


def test_noise_split_sums_in_power(blocks):
    print("split of the noise")
    frequency = model.band()
    sources = model.noise_sources(blocks, frequency)
    total = model.output_noise_density(blocks, frequency)
    assert np.allclose(total**2, sum(density**2 for density in sources.values()))
    assert model.rms(frequency, sources["amplifier"]) == 0


# Missing and garbled tables

@pytest.mark.parametrize("name", ["vref.txt", "pass_dc.txt", "divider_noise.txt", "vref_hot.txt", "fine.txt"])
def test_missing_table_fails(tmp_path, name):
    print(f"missing {name}")
    (write_blocks(tmp_path) / name).unlink()
    with pytest.raises(MeasureError):
        model.load_blocks(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("garbled amplifier sweep")
    path = write_blocks(tmp_path) / "error_amp_dc.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.load_blocks(tmp_path)


def test_garbled_value_fails(tmp_path):
    print("garbled VREF")
    (write_blocks(tmp_path) / "vref.txt").write_text("vref = nan\n")
    with pytest.raises(MeasureError):
        model.load_blocks(tmp_path)


def test_amplifier_that_never_balances_fails(tmp_path):
    print("amplifier output above the replica across the sweep")
    write_blocks(tmp_path)
    path = tmp_path / "error_amp_dc.txt"
    text = path.read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    for row in rows:
        row[2] = "5.0"
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        model.offset(model.load_blocks(tmp_path))


# Model bench

def test_circuit_output_takes_the_full_load_row(tmp_path):
    print("whole circuit at 10 mA")
    write_table(tmp_path / "dc.txt", {"iload": [0, 5e-3, 10e-3], "vout": [1.21, 1.2, 1.19]})
    assert model_bench.circuit_output(tmp_path) == pytest.approx(1.19)
    write_table(tmp_path / "dc.txt", {"iload": [0, 5e-3], "vout": [1.21, 1.2]})
    with pytest.raises(MeasureError):
        model_bench.circuit_output(tmp_path)
    print("a table without the dc bench's load column fails")
    write_table(tmp_path / "dc.txt", {"i-sweep": [0, 5e-3, 10e-3], "vout": [1.21, 1.2, 1.19]})
    with pytest.raises(MeasureError):
        model_bench.circuit_output(tmp_path)


def test_compare_reports_error_both_ways(tmp_path):
    print("model against circuit, circuit low and high")
    write_blocks(tmp_path)
    frequency = np.logspace(1, 5, 81)
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "onoise": 200e-9 * np.ones_like(frequency)})
    for circuit, error in ((1.200, 4.0), (1.210, 6.0)):
        write_table(tmp_path / "dc.txt", {"iload": [0, 10e-3], "vout": [1.21, circuit]})
        figures = model_bench.compare(tmp_path)
        assert figures["vout_v"] == pytest.approx(1.204, abs=1e-6)
        assert figures["error_mv"] == pytest.approx(error, abs=1e-3)


def test_compose_keeps_title_and_resolves_includes(tmp_path):
    print("deck composition")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include spice/bandgap.spice\nr1 a 0 1k\n.end\n")
    lines = model_bench.compose(deck, "/h.spice", "/n.spice", {"vref_in": 0.6}).splitlines()
    assert lines[:4] == ["Title line", ".include /h.spice", ".include /n.spice", ".param vref_in=0.6"]
    assert lines[4] == f".include {ROOT / 'spice' / 'bandgap.spice'}"


def test_simulation_error_fails(tmp_path):
    print("ngspice error in a block deck")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "broken.sp").write_text("Broken deck\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(model_bench.SimulationError):
        model_bench.simulate("broken", str(tmp_path), str(tmp_path / "header.spice"),
                             str(tmp_path / "cells.spice"), benches=str(benches))


def test_planned_breakpoint_is_no_error():
    print("log of a sweep stopped by the deck's breakpoint and resumed")
    log = ["Note: Transient op started", "1 : condition met: stop  after 1", "",
           "dc simulation interrupted", "No. of Data Rows : 6"]
    assert model_bench.log_errors(log) == []


@pytest.mark.parametrize("log", [
    ["dc simulation interrupted"],
    ["1 : condition met: stop  after 1", "Simulation interrupted due to error!"],
    ["1 : condition met: stop  after 1", "dc simulation interrupted", "dc simulation interrupted"],
])
def test_interruption_without_breakpoint_fails(log):
    print(f"log {log}")
    assert model_bench.log_errors(log)


def test_resumed_sweep_runs(tmp_path):
    print("ngspice sweep stopped after its first point and resumed")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "resumed.sp").write_text(
        "Resumed sweep\nv1 a 0 dc 0\nr1 a b 1k\nr2 b 0 1k\n.control\nstop after 1\n"
        "dc v1 0 1 0.5\nresume\ndelete all\nprint v(b) > b.txt\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    model_bench.simulate("resumed", str(tmp_path), str(tmp_path / "header.spice"),
                         str(tmp_path / "cells.spice"), benches=str(benches))
    values = [float(line.split()[-1]) for line in (tmp_path / "b.txt").read_text().splitlines()
              if line[:1].isdigit()]
    assert values == pytest.approx([0.0, 0.25, 0.5])


# Records

def test_mismatch_statistics_and_distribution(tmp_path):
    print("block sigmas and the model's distribution")
    from potra import model_mismatch
    for index, vos in enumerate((0.0, 2e-3, 4e-3)):
        folder = tmp_path / f"tt_sample_{index + 1}"
        folder.mkdir()
        write_blocks(folder, vos=vos)
    samples = [model_mismatch.block_parameters(path) for path in model_mismatch.sample_folders(tmp_path)]
    mean, sigma = model_mismatch.statistics(samples)
    assert mean["vos"] == pytest.approx(2e-3, abs=1e-7)
    assert sigma["vos"] == pytest.approx(2e-3, rel=1e-4)
    assert sigma["vref"] == pytest.approx(0, abs=1e-12)
    # A sigma of 2 mV at the input is 4 mV at VOUT through a ratio of 1/2
    output = model_mismatch.model_distribution(mean, sigma, draws=200000)
    assert output.std() == pytest.approx(4e-3, rel=0.02)
    assert output.mean() == pytest.approx((VREF + 2e-3) / RATIO, abs=1e-4)
    slope = model_mismatch.sensitivities(mean)
    assert slope["vos"] == pytest.approx(1 / RATIO, rel=1e-4)
    assert slope["ratio"] == pytest.approx(-(VREF + 2e-3) / RATIO**2, rel=1e-3)


def test_mismatch_needs_samples(tmp_path):
    print("no sample folders")
    from potra import model_mismatch
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError):
        model_mismatch.sample_folders(tmp_path)
    with pytest.raises(MeasureError):
        model_mismatch.statistics([{"vref": 0.6, "vos": 0, "finite_gain": 0, "ratio": 0.5}])


def test_mismatch_reads_either_sweep_name(tmp_path):
    print("full-load output from both dc table layouts")
    from potra import model_mismatch
    write_table(tmp_path / "dc.txt", {"vsrc": [3.3, 3.3], "iload": [0, 10e-3], "vout": [1.21, 1.19]})
    assert model_mismatch.full_load_output(tmp_path) == pytest.approx(1.19)
    write_table(tmp_path / "dc.txt", {"i-sweep": [10e-3, 0], "vout": [1.18, 1.21]})
    assert model_mismatch.full_load_output(tmp_path) == pytest.approx(1.18)
    (tmp_path / "dc.txt").write_text(" iload vout\n 0 1.2\n 0.01 x\n")
    with pytest.raises(MeasureError):
        model_mismatch.full_load_output(tmp_path)


def test_noise_record_needs_every_corner(tmp_path):
    print("noise record with a corner missing")
    from potra import records
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError):
        records.model_runs(tmp_path)


def test_spectrum_outside_its_range_fails():
    print("spectrum asked beyond its sweep")
    spectrum = model.Spectrum(np.array([10.0, 100.0, 1000.0]), np.array([3.0, 2.0, 1.0]))
    assert spectrum.at(np.array([100.0]))[0] == pytest.approx(2.0)
    assert spectrum.at(np.array([1000.0 * (1 + 1e-9)]))[0] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        spectrum.at(np.array([10.0, 2000.0]))


def test_list_table():
    print("record table layout")
    from potra import records
    text = records.list_table("Written here.", ["A", "B"], [["1", "2"]])
    assert text.splitlines() == [".. Written here.", "", ".. list-table::", "   :header-rows: 1", "",
                                 "   * - A", "     - B", "   * - 1", "     - 2"]
