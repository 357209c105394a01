"""Datasheet plot tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from potra import datasheet  # noqa: E402
from potra.measure import MeasureError  # noqa: E402
from tests.tables import write_table  # noqa: E402
from tests.test_model import write_blocks  # noqa: E402

FREQUENCY = np.logspace(1, 7, 121)
TIME = np.linspace(0, 30e-6, 3001)


def dc_output(supply, load):
    return 1.19 + 0.004 * (supply - 3.0) - 0.9 * load


def dc_table(supply, offset=0.0):
    # Sweep downwards from 10 mA, as the bench does
    load = np.array([10e-3, 7.5e-3, 5e-3, 2.5e-3, 0.0])
    return {"i-sweep": load, "vout": dc_output(supply, load) + offset}


def psrr_table(gain):
    vin = 2 * np.exp(0.3j) + 0 * FREQUENCY
    vout = vin * gain * np.exp(1j * FREQUENCY / 1e6)
    return {"frequency": FREQUENCY, "vout_re": vout.real, "vout_im": vout.imag,
            "vin_re": vin.real, "vin_im": vin.imag}


def loop_table():
    # With Zo = Zi both injections read 2T + 1, so va1 = -(2T + 1) for vb1 = 1 and ip2 = -1 / (2T + 2).
    gain = 1000 / (1 + 1j * FREQUENCY / 100)
    table = {"frequency": FREQUENCY}
    for name, value in (("va1", -(2 * gain + 1)), ("vb1", 1 + 0 * gain), ("ip1", 0 * gain),
                        ("va2", 0 * gain), ("vb2", 0 * gain), ("ip2", -1 / (2 * gain + 2))):
        table[f"{name}_re"] = value.real
        table[f"{name}_im"] = value.imag
    return table


def write_spec(spec, with_model=True):
    """Every table of a sign-off run's spec folder that the plots read."""
    for corner, (supply, temperature) in datasheet.CORNERS.items():
        en = np.where(TIME > 1e-6, supply, 0.0)
        vout = np.where(TIME > 1e-6, 1.2 * (1 - np.exp(-(TIME - 1e-6) / 2e-6)), 0.0)
        write_table(spec / "wake" / corner / "wake.txt", {"time": TIME, "en": en, "vout": vout})
        write_table(spec / "wake" / f"{corner}_sample_1" / "wake.txt", {"time": TIME, "en": en})
        for run_supply in (2.7, 3.6):
            for run_temperature in (-40, 27, 85):
                name = f"{corner}_temp_{run_temperature}_vdd_{run_supply}"
                write_table(spec / "dc" / name / "dc.txt", dc_table(run_supply))
        write_table(spec / "psrr" / corner / "psrr.txt", psrr_table(1e-3))
        for load in ("0", "0.01"):
            write_table(spec / "loop" / f"{corner}_iload_{load}" / "loop.txt", loop_table())
        write_table(spec / "noise" / corner / "noise.txt",
                    {"frequency": FREQUENCY, "onoise": 1e-6 / np.sqrt(FREQUENCY)})
        for code in datasheet.TRIM_ENDS:
            level = 1.2 + 2e-3 * (code - 16)
            write_table(spec / "trim" / f"{corner}_code_{code}" / "trim.txt",
                        {"time": TIME, "vout": np.where(TIME > 25e-6, level, 1.2)})
        if with_model:
            model = spec / "model" / corner
            model.mkdir(parents=True, exist_ok=True)
            write_blocks(model)
            for point, temperature in datasheet.VREF_POINTS:
                (model / f"vref_{point}.txt").parent.mkdir(parents=True, exist_ok=True)
                (model / f"vref_{point}.txt").write_text(f"vref = {0.6 + 1e-5 * temperature:.6e}\n")
            density = 1e-6 / np.sqrt(FREQUENCY)
            write_table(model / "model_noise.txt",
                        {"frequency": FREQUENCY, "reference": 0.8 * density,
                         "amplifier": 0.5 * density, "divider": 0.3 * density,
                         "model": np.sqrt(0.98) * density})
    return spec


def write_records(folder):
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(1)
    for name, filename in datasheet.MISMATCH_RECORDS:
        values = 1.2 + 0.006 * generator.standard_normal(300)
        text = f"# output under mismatch, {name}\nvout\n" + "".join(f"{value:.6e}\n" for value in values)
        (folder / filename).write_text(text)
    return folder


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "potra.datasheet", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# Run names

@pytest.mark.parametrize("name, corner, conditions", [
    ("tt", "tt", {"vdd": 3.3, "temp": 27}),
    ("ss_cold_temp_-40_vdd_2.7", "ss_cold", {"vdd": 2.7, "temp": -40}),
    ("ff_hot_iload_0.01", "ff_hot", {"vdd": 3.6, "temp": 85, "iload": 0.01}),
    ("tt_vdd_2.7_sample_3", "tt", {"vdd": 2.7, "temp": 27, "sample": 3}),
])
def test_run_names(name, corner, conditions):
    assert datasheet.parse_run(name) == (corner, conditions)


def test_run_name_of_unknown_corner():
    assert datasheet.parse_run("sf_hot") is None


# Supply rejection

def test_rejection_known_answer():
    # |vin| = 2 and |vout| = 20 mV give 40 dB, whatever their phases
    vin = 2 * np.exp(0.3j) * np.ones(3)
    vout = 0.02 * np.exp(np.array([0.0, 1.0, -2.0]) * 1j)
    result = datasheet.rejection(vout.real, vout.imag, vin.real, vin.imag)
    assert result == pytest.approx([40.0] * 3, abs=1e-9)


def test_psrr_curves_per_corner(tmp_path):
    spec = write_spec(tmp_path / "spec")
    write_table(spec / "psrr" / "ff_hot" / "psrr.txt", psrr_table(0.5))
    curves = datasheet.psrr_curves(spec)
    frequency, tt = curves["tt"]
    assert frequency == pytest.approx(FREQUENCY)
    assert tt == pytest.approx(np.full(FREQUENCY.size, 60.0), abs=1e-6)
    assert curves["ff_hot"][1] == pytest.approx(np.full(FREQUENCY.size, 20 * np.log10(2)), abs=1e-6)


def test_rejection_fails_on_zero_output():
    with pytest.raises(MeasureError, match="zero vout"):
        datasheet.rejection(np.zeros(2), np.zeros(2), np.ones(2), np.zeros(2))


def test_psrr_plot_fails_on_garbled_table(tmp_path):
    spec = write_spec(tmp_path / "spec")
    source = spec / "psrr" / "ss_cold" / "psrr.txt"
    lines = source.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    source.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="ss_cold/psrr.txt:6: non-numeric"):
        datasheet.plot_psrr(spec)


def test_psrr_plot_fails_on_missing_run(tmp_path):
    spec = write_spec(tmp_path / "spec")
    (spec / "psrr" / "ff_hot" / "psrr.txt").unlink()
    with pytest.raises(MeasureError, match="ff_hot/psrr.txt"):
        datasheet.plot_psrr(spec)


# Loop gain

def test_bode_of_one_pole():
    gain = 1000 / (1 + 1j * np.array([1.0, 100.0, 1e6]) / 100)
    magnitude, phase = datasheet.bode(gain)
    assert magnitude == pytest.approx([60.0, 60 - 10 * np.log10(2), 60 - 10 * np.log10(1 + 1e8)], abs=1e-3)
    assert phase == pytest.approx([-0.573, -45.0, -89.994], abs=1e-3)


def test_loop_curves_from_probe(tmp_path):
    curves = datasheet.loop_curves(write_spec(tmp_path / "spec"))
    assert sorted(curves) == sorted((corner, load) for corner in datasheet.CORNERS for load in datasheet.LOADS)
    frequency, magnitude, phase = curves["ss_cold", 10e-3]
    gain = 1000 / (1 + 1j * frequency / 100)
    assert magnitude == pytest.approx(20 * np.log10(np.abs(gain)), abs=1e-6)
    assert phase == pytest.approx(np.degrees(np.angle(gain)), abs=1e-6)
    assert frequency[20] == pytest.approx(100.0)
    assert magnitude[20] == pytest.approx(60 - 10 * np.log10(2), abs=1e-6)
    assert phase[20] == pytest.approx(-45.0, abs=1e-6)


def test_loop_plot_needs_both_loads(tmp_path):
    spec = write_spec(tmp_path / "spec")
    (spec / "loop" / "tt_iload_0.01" / "loop.txt").unlink()
    (spec / "loop" / "tt_iload_0.01").rmdir()
    with pytest.raises(MeasureError, match="no run at tt, iload 0.01, so loop.txt"):
        datasheet.plot_loop(spec)


# Output over supply

def test_supply_curve_takes_corner_temperature(tmp_path):
    spec = write_spec(tmp_path / "spec")
    # A run at another temperature and a mismatch sample must not reach the curve
    write_table(spec / "dc" / "tt_temp_-40_vdd_3.6" / "dc.txt", dc_table(3.6, offset=0.1))
    write_table(spec / "dc" / "tt_vdd_3.6_sample_1" / "dc.txt", dc_table(3.6, offset=0.1))
    sweeps = datasheet.load_sweeps(spec)
    for load in datasheet.LOADS:
        supplies, vout = datasheet.supply_curve(sweeps, "tt", load)
        assert supplies == pytest.approx([2.7, 3.6])
        assert vout == pytest.approx([dc_output(2.7, load), dc_output(3.6, load)], abs=1e-9)


def test_supply_curve_rises_with_supply_and_falls_with_load(tmp_path):
    sweeps = datasheet.load_sweeps(write_spec(tmp_path / "spec"))
    _, no_load = datasheet.supply_curve(sweeps, "ss_cold", 0.0)
    _, full_load = datasheet.supply_curve(sweeps, "ss_cold", 10e-3)
    assert no_load[1] - no_load[0] == pytest.approx(0.004 * 0.9, abs=1e-9)
    assert no_load - full_load == pytest.approx([9e-3, 9e-3], abs=1e-9)


def test_supply_curve_reads_iload_column(tmp_path):
    spec = write_spec(tmp_path / "spec")
    # The dc bench names its load column iload; the rows may come in either order
    table = dc_table(3.6)
    write_table(spec / "dc" / "tt_temp_27_vdd_3.6" / "dc.txt",
                {"iload": table["i-sweep"][::-1], "vout": table["vout"][::-1]})
    sweeps = datasheet.load_sweeps(spec)
    _, vout = datasheet.supply_curve(sweeps, "tt", 10e-3)
    assert vout == pytest.approx([dc_output(2.7, 10e-3), dc_output(3.6, 10e-3)], abs=1e-9)


def test_supply_curve_fails_outside_sweep(tmp_path):
    spec = write_spec(tmp_path / "spec")
    short = {"i-sweep": [5e-3, 2.5e-3, 0.0], "vout": [1.19, 1.19, 1.19]}
    write_table(spec / "dc" / "ff_hot_temp_85_vdd_3.6" / "dc.txt", short)
    sweeps = datasheet.load_sweeps(spec)
    with pytest.raises(MeasureError, match="ff_hot_temp_85_vdd_3.6/dc.txt: 10 mA is outside"):
        datasheet.supply_curve(sweeps, "ff_hot", 10e-3)


def test_dc_fails_without_corner_temperature(tmp_path):
    spec = write_spec(tmp_path / "spec")
    for supply in (2.7, 3.6):
        for path in (spec / "dc" / f"ss_cold_temp_-40_vdd_{supply}").iterdir():
            path.unlink()
        (spec / "dc" / f"ss_cold_temp_-40_vdd_{supply}").rmdir()
    with pytest.raises(MeasureError, match="no run at ss_cold and -40 C, so dc.txt"):
        datasheet.load_sweeps(spec)


def test_dc_fails_on_missing_column(tmp_path):
    spec = write_spec(tmp_path / "spec")
    write_table(spec / "dc" / "tt_temp_27_vdd_2.7" / "dc.txt", {"v-sweep": [0, 1], "vout": [1, 1]})
    with pytest.raises(MeasureError, match="tt_temp_27_vdd_2.7/dc.txt: missing column i-sweep"):
        datasheet.load_sweeps(spec)


# Noise

def test_noise_plot_fails_on_model_table_without_split(tmp_path):
    spec = write_spec(tmp_path / "spec")
    write_table(spec / "model" / "tt" / "model_noise.txt",
                {"frequency": FREQUENCY, "model": 1e-6 / np.sqrt(FREQUENCY)})
    with pytest.raises(MeasureError, match="tt/model_noise.txt: missing column reference, amplifier, divider"):
        datasheet.plot_noise(spec)


# Reference and mismatch records

def test_vref_reads_ngspice_print(tmp_path):
    source = tmp_path / "vref_room.txt"
    source.write_text("\nvref = 6.01e-01\n")
    assert datasheet.read_value(source, "vref") == pytest.approx(0.601, abs=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("v(vbg) = 1.2\n", "0 lines"),
    ("vref = 6.01e-01\nvref = 6.02e-01\n", "2 lines"),
    ("vref = six\n", "not a number"),
])
def test_vref_fails_on_garbled_print(tmp_path, text, message):
    source = tmp_path / "vref_hot.txt"
    source.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_value(source, "vref")


def test_record_skips_comments(tmp_path):
    source = tmp_path / "record.txt"
    source.write_text("# 4 samples at tt\n# from a test\nvout\n1.19\n1.21\n\n1.20\n1.22\n")
    values = datasheet.read_record(source)
    mean, sigma = datasheet.spread(values)
    assert values == pytest.approx([1.19, 1.21, 1.20, 1.22])
    assert mean == pytest.approx(1.205, abs=1e-12)
    assert sigma == pytest.approx(np.sqrt(5e-4 / 3), abs=1e-12)


@pytest.mark.parametrize("text, message", [
    ("# only a comment\n", "no header"),
    ("1.19\n1.20\n", "no header"),
    ("vout\n1.19\n1.2O\n", ":3: 1.2O is not a number"),
    ("vout\n1.19\n", "1 values"),
])
def test_record_fails_when_garbled(tmp_path, text, message):
    source = tmp_path / "record.txt"
    source.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_record(source)


# Command line

def test_trim_plot_puts_model_through_bench_ends(tmp_path):
    figure = datasheet.plot_trim(write_spec(tmp_path / "spec"))
    lines = {line.get_label(): line for line in figure.axes[0].lines}
    model_line = lines["tt, model"]
    # The synthetic blocks give 1.204 V at 10 mA and 2 mV a code
    assert model_line.get_ydata()[16] == pytest.approx(1.204, abs=1e-6)
    assert model_line.get_ydata()[0] == pytest.approx(1.172, abs=1e-6)
    ends = lines["ss_cold, trim bench"]
    assert list(ends.get_xdata()) == [0, 31]
    assert ends.get_ydata() == pytest.approx([1.168, 1.230], abs=1e-6)


def test_trim_plot_fails_without_bench_end(tmp_path):
    spec = write_spec(tmp_path / "spec")
    import shutil
    shutil.rmtree(spec / "trim" / "ff_hot_code_31")
    with pytest.raises(MeasureError, match="no run at ff_hot, code 31"):
        datasheet.plot_trim(spec)


def test_cli_writes_every_plot(tmp_path):
    spec = write_spec(tmp_path / "spec")
    out = tmp_path / "out"
    result = run_cli(spec, out, "--records", write_records(tmp_path / "records"))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    names = ["wake", "load", "supply", "psrr", "loop", "noise", "vref", "trim", "mismatch"]
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.png" for name in names)


def test_cli_fails_without_model_tables(tmp_path):
    spec = write_spec(tmp_path / "spec", with_model=False)
    out = tmp_path / "out"
    result = run_cli(spec, out, "--records", write_records(tmp_path / "records"))
    print(result.stderr)
    assert result.returncode == 1
    assert "model_noise.txt" in result.stderr
    assert "vref_cold.txt" in result.stderr
    assert "fine.txt" in result.stderr
    assert "3 of 9 plots failed, none written" in result.stderr
    assert not out.exists()


def test_cli_fails_without_mismatch_record(tmp_path):
    spec = write_spec(tmp_path / "spec")
    records = write_records(tmp_path / "records")
    (records / "mismatch_vout_model.txt").unlink()
    result = run_cli(spec, tmp_path / "out", "--records", records)
    assert result.returncode == 1
    assert "mismatch_vout_model.txt" in result.stderr
