"""Trim search tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from potra import trim_search  # noqa: E402
from potra.measure import MeasureError  # noqa: E402
from tests.tables import write_table  # noqa: E402

FINE = 0.590 + 1e-3 * np.arange(32)


# Pins

def test_pins_hold_code_and_complement():
    pins = trim_search.pin_resistors(16)
    assert (pins["rup4"], pins["rdn4"], pins["rupn4"], pins["rdnn4"]) == (1e3, 1e12, 1e12, 1e3)
    for bit in range(4):
        assert (pins[f"rup{bit}"], pins[f"rdn{bit}"]) == (1e12, 1e3)
        assert (pins[f"rupn{bit}"], pins[f"rdnn{bit}"]) == (1e3, 1e12)


def test_pins_put_bit_zero_lowest():
    pins = trim_search.pin_resistors(1)
    assert pins["rup0"] == 1e3 and pins["rup4"] == 1e12


@pytest.mark.parametrize("code", [-1, 32])
def test_pins_refuse_codes_outside_range(code):
    with pytest.raises(ValueError):
        trim_search.pin_resistors(code)


# Prediction

def test_predict_scales_fine_string_by_divider():
    # VFB is half of VOUT, so 1 mV at the tap is 2 mV at VOUT
    predicted = trim_search.predict(1.190, 0.595, FINE)
    assert predicted[16] == pytest.approx(1.190)
    assert predicted[0] == pytest.approx(1.190 - 0.032)
    assert predicted[31] == pytest.approx(1.190 + 0.030)


def test_choose_code_nearest_target():
    predicted = trim_search.predict(1.190, 0.595, FINE)
    # 10 mV low needs five codes up
    assert trim_search.choose_code(predicted) == 21
    assert trim_search.choose_code(predicted[::-1]) == 10


@pytest.mark.parametrize("loaded", [[1.221, 1.208, 1.200, 1.197, 1.194], [1.194, 1.197, 1.200, 1.208, 1.221]])
def test_centre_code_centres_load_span(loaded):
    # The span's centre is 1.2075 V, so four codes of 2 mV down leave it 0.5 mV low
    code, centre = trim_search.centre_code(loaded, 1.200, 0.600, FINE)
    assert centre == pytest.approx(1.2075)
    assert code == 12


@pytest.mark.parametrize("vout, vfb", [(0.0, 0.0), (1.19, 1.19), (1.19, -0.1)])
def test_predict_fails_without_regulation(vout, vfb):
    with pytest.raises(MeasureError, match="no regulated"):
        trim_search.predict(vout, vfb, FINE)


def test_predict_fails_on_unordered_string():
    fine = FINE.copy()
    fine[[3, 4]] = fine[[4, 3]]
    with pytest.raises(MeasureError, match="do not rise"):
        trim_search.predict(1.19, 0.595, fine)


# Load sweep

def write_sweep(path, load, vout):
    write_table(path, {"iload": load, "vout": vout})
    return str(path)


@pytest.mark.parametrize("vout", [[1.205, 1.201, 1.199, 1.196, 1.193], [1.193, 1.196, 1.199, 1.201, 1.205]])
def test_sweep_extremes(tmp_path, vout):
    path = write_sweep(tmp_path / "trim_sweep.txt", [0, 2.5e-3, 5e-3, 7.5e-3, 10e-3], vout)
    assert trim_search.sweep_extremes(path) == (1.193, 1.205)


def test_sweep_fails_on_partial_load_range(tmp_path):
    path = write_sweep(tmp_path / "trim_sweep.txt", [0, 2.5e-3, 5e-3], [1.2] * 3)
    with pytest.raises(MeasureError, match="not 0 to 10 mA"):
        trim_search.sweep_extremes(path)


def test_sweep_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        trim_search.sweep_extremes(str(tmp_path / "trim_sweep.txt"))


def test_fine_reader_fails_on_missing_node(tmp_path):
    path = tmp_path / "search_fine.txt"
    path.write_text("".join(f"fs{node} = {value:.6e}\n" for node, value in enumerate(FINE[:31])))
    with pytest.raises(MeasureError, match="fs31"):
        trim_search.read_fine(str(path))
    path.write_text("".join(f"fs{node} = {value:.6e}\n" for node, value in enumerate(FINE)))
    assert np.allclose(trim_search.read_fine(str(path)), FINE)


def test_command_fails_without_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_search.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("cold, hot", [((1.181, 1.204), (1.196, 1.219)), ((1.196, 1.219), (1.181, 1.204))])
def test_trimmed_extremes_over_three_temperatures(tmp_path, cold, hot):
    print("lowest and highest over the -40, 27 and 85 C sweeps, either way round")
    load = [10e-3, 7.5e-3, 5e-3, 2.5e-3, 0]
    for name, (low, high) in (("m40", cold), ("27", (1.190, 1.210)), ("85", hot)):
        write_sweep(tmp_path / trim_search.SWEEP_TABLES[name], load, np.linspace(low, high, 5))
    extremes, low, high = trim_search.trimmed_extremes(str(tmp_path))
    assert (low, high) == pytest.approx((1.181, 1.219))
    assert extremes["m40"] == pytest.approx(cold)
    assert extremes["85"] == pytest.approx(hot)
    print("a missing temperature's table fails")
    (tmp_path / trim_search.SWEEP_TABLES["27"]).unlink()
    with pytest.raises(MeasureError):
        trim_search.trimmed_extremes(str(tmp_path))


# Mismatch record

def write_sample(folder, code, untrimmed, low, high):
    folder.mkdir(parents=True)
    figures = {"code": code, "untrimmed_v": untrimmed, "verified_v": 1.2, "verify_error_mv": 0.3,
               "vout_low": low, "vout_high": high}
    (folder / "trim_figures.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))


def write_runs(root):
    for corner in ("tt", "ss_cold", "ff_hot"):
        spec = root / corner / "spec" / "trim_search"
        write_sample(spec / "trim_search_sample_1", 20.0, 1.192, 1.190, 1.205)
        write_sample(spec / "trim_search_sample_2", 12.0, 1.208, 1.170, 1.212)
        failed = spec / "trim_search_sample_3"
        failed.mkdir()
        # The sign-off writes a command bench's output to command.log
        (failed / "command.log").write_text("model: simulating trim_search\ntrim_search: fine string moved\n")


def test_record_reason_without_log(tmp_path):
    from potra import trim_record

    (tmp_path / "trim_search_sample_1").mkdir()
    figures, reason = trim_record.sample_figures(tmp_path / "trim_search_sample_1")
    assert figures is None and reason == "no figures and no reason in command.log"


def test_record_counts_failures_and_outliers(tmp_path):
    from potra import trim_record

    write_runs(tmp_path / "runs")
    target = tmp_path / "trim.rst"
    trim_record.report(tmp_path / "runs", target, "test run")
    text = target.read_text()
    assert text.startswith(".. Generated by potra/trim_record.py")
    samples = trim_record.corner_samples(tmp_path / "runs" / "tt" / "spec" / "trim_search")
    result = trim_record.summary(samples)
    # Sample 2 reaches 1.170 V, below 1.175 V; sample 3 gave no figures
    assert (result["samples"], result["failed"], result["outside"]) == (3, 1, 1)
    assert result["codes"] == (12, 20)
    assert result["untrimmed"][0] == pytest.approx(1.200)
    assert result["untrimmed"][1] == pytest.approx(0.016 / np.sqrt(2))
    assert (result["lowest"], result["highest"]) == (1.170, 1.212)
    assert "ss_cold trim_search_sample_3: trim_search: fine string moved" in text


def test_record_fails_without_corner(tmp_path):
    from potra import trim_record

    write_runs(tmp_path / "runs")
    import shutil
    shutil.rmtree(tmp_path / "runs" / "ff_hot")
    with pytest.raises(MeasureError, match="no trim search run at ff_hot"):
        trim_record.report(tmp_path / "runs", tmp_path / "trim.rst", "test run")


def test_record_fails_on_garbled_figures(tmp_path):
    from potra import trim_record

    write_runs(tmp_path / "runs")
    path = tmp_path / "runs" / "tt" / "spec" / "trim_search" / "trim_search_sample_1" / "trim_figures.txt"
    path.write_text(path.read_text().replace("vout_low = 1.19", "vout_low = 1.1x9"))
    with pytest.raises(MeasureError, match="not a number"):
        trim_record.report(tmp_path / "runs", tmp_path / "trim.rst", "test run")
