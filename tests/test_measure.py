"""Bench measurement tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from potra import measure  # noqa: E402
from potra.measure import MeasureError  # noqa: E402
from tests.tables import write_table  # noqa: E402

US = 1e-6


def figures(tmp_path, bench, table):
    return measure.measure(bench, write_table(tmp_path / f"{bench}.txt", table))


def pwl(time, points):
    """Piecewise-linear waveform through (time in us, value) vertices."""
    vertex_time, vertex_value = zip(*points)
    return np.interp(time, np.array(vertex_time) * US, vertex_value)


def grid(end_us, step_us):
    return np.arange(round(end_us / step_us) + 1) * step_us * US


def run_cli(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "potra.measure", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=30)


# Reader

def test_reader_takes_ngspice_layout(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text(
        " frequency         vout_re           vout_im           vin_re            vin_im           \n"
        " 1.0000000000e+02  1.0000000000e-01 -0.0000000000e+00  1.0000000000e+00  0.0000000000e+00 \n"
        " 1.0000000000e+04  1.0000000000e-03  0.0000000000e+00  1.0000000000e+00  0.0000000000e+00 \n"
        " 1.0000000000e+05  1.0000000000e-02  0.0000000000e+00  1.0000000000e+00  0.0000000000e+00 \n")
    assert measure.measure("psrr", path)["psrr_1k_db"] == pytest.approx(40.0, abs=1e-9)


def test_reader_rejects_unsplit_complex_vector(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text(" frequency         v(out)            v(out)           \n"
                    " 1.0000000000e+03  9.9996052314e-01 -6.2829372668e-03 \n"
                    " 1.0000000000e+04  9.9606768241e-01 -6.2584778271e-02 \n")
    with pytest.raises(MeasureError, match="repeated column"):
        measure.read_table(path)


def test_reader_rejects_decreasing_time(tmp_path):
    path = write_table(tmp_path / "ramp.txt", {"time": [0, 2e-6, 1e-6], "vout": [1, 1, 1]})
    with pytest.raises(MeasureError, match="not increasing"):
        measure.read_table(path)


# Wake

def wake_table(time, en, vout):
    return {"time": time, "en": en, "vout": vout, "vref": 0.6 + 0 * time,
            "gate": 3.3 - vout, "kick": 0.04 + 0 * time, "isup": 0.01 + 0 * time}


def test_wake_exponential_settle(tmp_path):
    time = grid(40, 0.005)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (40, 3.3)])
    edge = 2.005 * US
    tau = 2 * US
    vout = np.where(time > edge, 1.2 * (1 - np.exp(-(time - edge) / tau)), 0.0)
    result = figures(tmp_path, "wake", wake_table(time, en, vout))
    assert result["wake_us"] == pytest.approx(tau * math.log(50) / US, rel=1e-3)
    assert result["vout_final"] == pytest.approx(1.2, rel=1e-6)


def test_wake_counts_from_rising_edge_not_falling(tmp_path):
    time = grid(30, 0.005)
    en = pwl(time, [(0, 3.3), (1.0, 3.3), (1.01, 0), (3.0, 0), (3.01, 3.3), (30, 3.3)])
    vout = pwl(time, [(0, 0), (3.005, 0), (5.005, 1.2), (30, 1.2)])
    # The ramp enters 1.176 V at 98% of its 2 us rise.
    result = figures(tmp_path, "wake", wake_table(time, en, vout))
    assert result["wake_us"] == pytest.approx(1.96, abs=1e-9)


def test_wake_counts_from_first_rising_edge(tmp_path):
    time = grid(30, 0.005)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (3.0, 3.3), (3.01, 0), (4.0, 0), (4.01, 3.3),
                    (30, 3.3)])
    vout = pwl(time, [(0, 0), (2.005, 0), (7.005, 1.2), (30, 1.2)])
    result = figures(tmp_path, "wake", wake_table(time, en, vout))
    assert result["wake_us"] == pytest.approx(4.9, abs=1e-9)


def test_wake_takes_last_entry_into_band(tmp_path):
    time = grid(30, 0.005)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (30, 3.3)])
    vout = pwl(time, [(0, 0), (2.005, 0), (6.005, 1.2), (10.005, 1.2), (10.505, 1.0),
                      (11.005, 1.0), (11.505, 1.2), (30, 1.2)])
    result = figures(tmp_path, "wake", wake_table(time, en, vout))
    assert result["wake_us"] == pytest.approx(9.0 + 0.44, abs=1e-9)


def test_wake_is_zero_when_output_stays_in_band(tmp_path):
    time = grid(10, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (10, 3.3)])
    vout = 1.2 + 0.01 * np.sin(time / US)
    assert figures(tmp_path, "wake", wake_table(time, en, vout))["wake_us"] == 0.0


@pytest.mark.parametrize("first, second", [(1.25, 1.22), (1.22, 1.25)])
def test_wake_peak_after_edge(tmp_path, first, second):
    time = grid(30, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (30, 3.3)])
    vout = pwl(time, [(0, 0), (0.5, 2.0), (1.0, 0), (2.005, 0), (5, first), (6, 1.2),
                      (8, second), (9, 1.2), (30, 1.2)])
    result = figures(tmp_path, "wake", wake_table(time, en, vout))
    assert result["vout_peak"] == pytest.approx(max(first, second), abs=1e-12)


def test_final_mean_is_time_weighted():
    # Sample the first half of the final window densely and the second half sparsely.
    time = np.concatenate((grid(9.5, 0.001), [9.501 * US, 10 * US]))
    vout = pwl(time, [(0, 1.0), (9.5, 1.0), (9.501, 1.2), (10, 1.2)])
    expected = 0.5 * 1.0 + 0.499 * 1.2 + 0.001 * 1.1
    assert measure.final_mean(time, vout) == pytest.approx(expected, abs=1e-9)


def test_startup_gate_uses_final_level(tmp_path):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    table = wake_table(time, en, pwl(time, [(0, 0), (5, 1.2), (20, 1.2)]))
    table["kick"] = pwl(time, [(0, 0), (2.005, 0), (2.5, 3.0), (4, 3.0), (6, 0.03), (19, 0.03),
                               (19.5, 0.05), (20, 0.05)])
    # Mean over 19 to 20 us of a 0.03 V level that ramps to 0.05 V and holds.
    expected = (0.5 * 0.04 + 0.5 * 0.05) * 1e3
    assert figures(tmp_path, "wake", table)["startup_gate_mv"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-0.4, -0.2), (-0.2, -0.4)])
def test_kick_dip_is_lowest_after_edge(tmp_path, first, second):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    table = wake_table(time, en, pwl(time, [(0, 0), (5, 1.2), (20, 1.2)]))
    # A dip before the edge is not the enable's and is left out.
    table["kick"] = pwl(time, [(0, 0), (1.0, -0.9), (1.5, 0), (2.05, first), (2.1, 0), (2.5, 3.0),
                               (4, 3.0), (6, second), (6.5, 0.04), (20, 0.04)])
    result = figures(tmp_path, "wake", table)
    assert result["kick_dip_mv"] == pytest.approx(min(first, second) * 1e3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.06, 0.03), (0.03, 0.06)])
def test_inrush_is_peak_supply_current_after_edge(tmp_path, first, second):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    table = wake_table(time, en, pwl(time, [(0, 0), (5, 1.2), (20, 1.2)]))
    table["isup"] = pwl(time, [(0, 0), (1.0, 0.2), (1.5, 0), (2.5, first), (3, 0.01), (4, second),
                               (5, 0.01), (20, 0.01)])
    result = figures(tmp_path, "wake", table)
    assert result["inrush_ma"] == pytest.approx(max(first, second) * 1e3, abs=1e-9)


def test_wake_fails_without_supply_current(tmp_path):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    table = wake_table(time, en, pwl(time, [(0, 0), (5, 1.2), (20, 1.2)]))
    del table["isup"]
    with pytest.raises(MeasureError, match="missing column isup"):
        figures(tmp_path, "wake", table)


@pytest.mark.parametrize("first, second", [(0.95, 0.62), (0.62, 0.95)])
def test_vref_peak_is_highest_after_edge(tmp_path, first, second):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    table = wake_table(time, en, pwl(time, [(0, 0), (5, 1.2), (20, 1.2)]))
    # A spike before the edge is not the wake's and is left out.
    table["vref"] = pwl(time, [(0, 0), (1.0, 1.5), (1.5, 0), (2.005, 0), (3, first), (4, 0.6),
                               (6, second), (7, 0.6), (20, 0.6)])
    result = figures(tmp_path, "wake", table)
    assert result["vref_peak"] == pytest.approx(max(first, second), abs=1e-12)


@pytest.mark.parametrize("vertices, expected", [
    ([(0, 0), (2.05, 0), (2.5, 3.0), (4, 3.0), (4.5, 0.03), (20, 0.03)], 1),
    ([(0, 0), (2.05, 0), (2.5, 3.0), (4, 3.0), (4.5, 0.03), (7, 0.03), (7.5, 0.98), (8, 0.03),
      (20, 0.03)], 2),
    # A pulse under the kick level and one before the edge are no kicks.
    ([(0, 0), (1.0, 2.0), (1.5, 0), (2.05, 0), (2.5, 0.45), (3, 0.03), (20, 0.03)], 0),
])
def test_kick_count_counts_rises_through_half_volt(tmp_path, vertices, expected):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    table = wake_table(time, en, pwl(time, [(0, 0), (5, 1.2), (20, 1.2)]))
    table["kick"] = pwl(time, vertices)
    assert figures(tmp_path, "wake", table)["kick_count"] == expected


def test_reference_wake_settle(tmp_path):
    time = grid(20, 0.005)
    en = pwl(time, [(0, 0), (1.0, 0), (1.01, 3.3), (20, 3.3)])
    # The reference overshoots to 0.7 V and enters 0.6 V +-2% when it falls through 0.612 V.
    vref = pwl(time, [(0, 0), (1.005, 0), (2.005, 0.7), (3.005, 0.6), (20, 0.6)])
    result = figures(tmp_path, "reference_wake", {"time": time, "en": en, "vref": vref})
    assert result["vref_wake_us"] == pytest.approx(1.0 + 0.88, abs=1e-6)


def test_wake_of_dead_output_is_run_length(tmp_path):
    time = grid(40, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (40, 3.3)])
    # A dead output settles at once into 2% of its own final level.
    vout = 1e-7 * (1 - np.exp(-time / (5 * US)))
    result = figures(tmp_path, "wake", wake_table(time, en, vout))
    assert result["wake_us"] == pytest.approx(40 - 2.005, abs=1e-6)


def test_wake_fails_without_edge(tmp_path):
    time = grid(10, 0.01)
    table = wake_table(time, 3.3 + 0 * time, 1.2 + 0 * time)
    with pytest.raises(MeasureError, match="never switches"):
        figures(tmp_path, "wake", table)


def test_wake_fails_when_output_never_settles(tmp_path):
    time = grid(20, 0.01)
    en = pwl(time, [(0, 0), (2.0, 0), (2.01, 3.3), (20, 3.3)])
    vout = pwl(time, [(0, 0), (2.005, 0), (20, 1.2)])
    with pytest.raises(MeasureError, match="never settles"):
        figures(tmp_path, "wake", wake_table(time, en, vout))


def test_wake_fails_when_edge_is_in_final_window(tmp_path):
    time = grid(10, 0.01)
    en = pwl(time, [(0, 0), (9.5, 0), (9.51, 3.3), (10, 3.3)])
    with pytest.raises(MeasureError, match="final averaging window"):
        figures(tmp_path, "wake", wake_table(time, en, 1.2 + 0 * time))


# Re-enable

def rewake_table(first_peak, second_peak):
    time = grid(40, 0.005)
    en = pwl(time, [(0, 0), (1.0, 0), (1.01, 3.3), (10.0, 3.3), (10.01, 0), (12.0, 0),
                    (12.01, 3.3), (40, 3.3)])
    vout = pwl(time, [(0, 0), (0.5, 1.5), (0.9, 0), (1.005, 0), (3, first_peak), (5, 1.2),
                      (10, 1.2), (12.005, 1.1), (13, 1.0), (14, 1.2), (15, second_peak),
                      (16, 1.2), (40, 1.2)])
    return {"time": time, "en": en, "vout": vout}


@pytest.mark.parametrize("first_peak, second_peak", [(1.24, 1.22), (1.22, 1.24)])
def test_rewake_peak_spans_both_wakes(tmp_path, first_peak, second_peak):
    result = figures(tmp_path, "rewake", rewake_table(first_peak, second_peak))
    assert result["vout_peak"] == pytest.approx(1.24, abs=1e-12)


def test_rewake_time_counts_from_last_edge(tmp_path):
    result = figures(tmp_path, "rewake", rewake_table(1.21, 1.21))
    assert result["wake_us"] == pytest.approx(13.88 - 12.005, abs=1e-9)


# Enable ramp

@pytest.mark.parametrize("vertices, expected", [
    ([(0, 0), (5, 0), (5.1, 3.0), (20, 3.0)], 0),
    ([(0, 3.0), (2, 3.0), (2.1, 0), (5, 0), (5.1, 3.0), (20, 3.0)], 0),
    ([(0, 0), (5, 0), (5.1, 3.0), (6, 3.0), (6.1, 0), (7, 0), (7.1, 3.0), (8, 3.0),
      (8.1, 0), (9, 0), (9.1, 3.0), (20, 3.0)], 2),
])
def test_enable_ramp_restarts(tmp_path, vertices, expected):
    time = grid(20, 0.01)
    eni = pwl(time, vertices)
    table = {"time": time, "en": eni, "eni": eni, "vout": pwl(time, [(0, 0), (12, 1.2), (20, 1.2)])}
    result = figures(tmp_path, "enable_ramp", table)
    assert result["restarts"] == expected
    assert result["vout_final"] == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("vertices", [[(0, 0), (20, 0)], [(0, 3.0), (5, 3.0), (5.1, 0), (20, 0)]])
def test_enable_ramp_fails_when_eni_never_rises(tmp_path, vertices):
    time = grid(20, 0.01)
    table = {"time": time, "eni": pwl(time, vertices), "vout": 1.2 + 0 * time}
    with pytest.raises(MeasureError, match="eni never"):
        figures(tmp_path, "enable_ramp", table)


# Supply ramp

def test_ramp_end_voltage(tmp_path):
    time = grid(100, 0.01)
    table = {"time": time, "vin": pwl(time, [(0, 0), (50, 3.3), (100, 3.3)]),
             "vout": pwl(time, [(0, 0), (60, 1.0), (99, 1.19), (100, 1.21)])}
    assert figures(tmp_path, "ramp", table)["vout_end"] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("time, message", [
    ([0, 0.5e-6, 0.9e-6], "shorter than the averaging window"),
    ([0, 5e-6, 10e-6], "too few points"),
])
def test_ramp_fails_on_sparse_final_window(tmp_path, time, message):
    table = {"time": time, "vin": [3.3] * len(time), "vout": [1.2] * len(time)}
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, "ramp", table)


# Supply ramp at no load

def test_supply_ramp_peak_and_end(tmp_path):
    time = grid(200, 0.01)
    table = {"time": time, "vin": pwl(time, [(0, 0), (10, 3.6), (200, 3.6)]),
             "vout": pwl(time, [(0, 0), (12, 1.27), (14, 1.25), (198, 1.25), (199, 1.23),
                                (200, 1.23)])}
    result = figures(tmp_path, "supply_ramp", table)
    assert result["vout_peak"] == pytest.approx(1.27, abs=1e-12)
    assert result["vout_end"] == pytest.approx(1.23, abs=1e-9)


# Supply dip

def dip_table(first, second):
    time = grid(200, 0.01)
    vin = pwl(time, [(0, 0), (10, 3.3), (60, 3.3), (61, 0.9), (111, 0.9), (112, 3.3),
                     (200, 3.3)])
    # The first peak comes before the dip and is the ramp's, not the dip's.
    vout = pwl(time, [(0, 0), (12, first), (20, 1.2), (60, 1.2), (70, 0.3), (111, 0.1),
                      (115, second), (120, 1.2), (200, 1.2)])
    return {"time": time, "vin": vin, "vout": vout}


@pytest.mark.parametrize("first, second", [(1.3, 1.22), (1.22, 1.3)])
def test_supply_dip_peak_is_after_dip(tmp_path, first, second):
    result = figures(tmp_path, "supply_dip", dip_table(first, second))
    assert result["vout_peak"] == pytest.approx(max(1.2, second), abs=1e-12)
    assert result["vout_end"] == pytest.approx(1.2, abs=1e-9)


def test_supply_dip_fails_without_dip(tmp_path):
    time = grid(100, 0.01)
    table = {"time": time, "vin": pwl(time, [(0, 0), (10, 3.3), (100, 3.3)]),
             "vout": pwl(time, [(0, 0), (20, 1.2), (100, 1.2)])}
    with pytest.raises(MeasureError, match="vin never falls"):
        figures(tmp_path, "supply_dip", table)


# Supply step

def line_table(high, low):
    time = grid(160, 0.01)
    vin = pwl(time, [(0, 2.7), (40, 2.7), (41, 3.6), (100, 3.6), (101, 2.7), (160, 2.7)])
    # The wake's own peak of 1.3 V lies before the step and is left out.
    vout = pwl(time, [(0, 0), (5, 1.3), (10, 1.19), (41, 1.19), (42, high), (45, 1.19),
                      (101, 1.19), (102, low), (105, 1.19), (160, 1.19)])
    return {"time": time, "vin": vin, "vout": vout}


@pytest.mark.parametrize("high, low", [(1.25, 1.15), (1.21, 1.05)])
def test_line_step_extremes_and_deviations(tmp_path, high, low):
    result = figures(tmp_path, "line_step", line_table(high, low))
    assert result["vout_high"] == pytest.approx(high, abs=1e-12)
    assert result["vout_low"] == pytest.approx(low, abs=1e-12)
    assert result["rise_mv"] == pytest.approx((high - 1.19) * 1e3, abs=1e-6)
    assert result["fall_mv"] == pytest.approx((1.19 - low) * 1e3, abs=1e-6)


def test_line_step_level_is_window_before_step(tmp_path):
    table = line_table(1.25, 1.15)
    time = table["time"]
    table["vout"] = np.where((time > 38.5 * US) & (time <= 40 * US), 1.2, table["vout"])
    # The step crosses its midpoint at 40.5 us, so the window holds 1.2 V from
    # 39.5 to 40 us and 1.19 V from 40 to 40.5 us.
    result = figures(tmp_path, "line_step", table)
    assert result["rise_mv"] == pytest.approx((1.25 - 1.195) * 1e3, abs=0.02)


def test_line_step_fails_when_step_comes_first(tmp_path):
    time = grid(100, 0.01)
    table = {"time": time, "vin": pwl(time, [(0, 2.7), (0.2, 2.7), (0.6, 3.6), (100, 3.6)]),
             "vout": 1.19 + 0 * time}
    with pytest.raises(MeasureError, match="before the output's averaging window"):
        figures(tmp_path, "line_step", table)


def test_line_step_fails_without_supply_step(tmp_path):
    time = grid(100, 0.01)
    table = {"time": time, "vin": 2.7 + 0 * time, "vout": 1.19 + 0 * time}
    with pytest.raises(MeasureError, match="never switches"):
        figures(tmp_path, "line_step", table)


# Load step

def step_table(undershoot_depth, overshoot_height):
    time = grid(100, 0.01)
    iload = pwl(time, [(0, 0), (10, 0), (11, 10e-3), (50, 10e-3), (51, 0), (100, 0)])
    vout = pwl(time, [(0, 1.21), (5, 1.2), (10.05, 1.2), (12, 1.2 - undershoot_depth),
                      (20, 1.195), (29, 1.195), (30, 1.3), (31, 1.195), (50.05, 1.195),
                      (52, 1.195 + overshoot_height), (60, 1.2), (70, 1.1), (75, 1.2), (100, 1.2)])
    return {"time": time, "iload": iload, "vout": vout}


@pytest.mark.parametrize("depth, height", [(0.04, 0.025), (0.02, 0.05)])
def test_step_undershoot_and_overshoot(tmp_path, depth, height):
    result = figures(tmp_path, "step", step_table(depth, height))
    assert result["undershoot_mv"] == pytest.approx(depth * 1e3, abs=1e-6)
    assert result["overshoot_mv"] == pytest.approx(height * 1e3, abs=1e-6)


def test_step_edges():
    table = step_table(0.04, 0.025)
    rise, release = measure.load_edges(table["time"], table["iload"])
    assert rise == pytest.approx(10.05 * US, abs=1e-15)
    assert release == pytest.approx(50.05 * US, abs=1e-15)


def test_step_fails_without_release(tmp_path):
    time = grid(20, 0.01)
    table = {"time": time, "iload": pwl(time, [(0, 0), (5, 0), (6, 10e-3), (20, 10e-3)]),
             "vout": 1.2 + 0 * time}
    with pytest.raises(MeasureError, match="never released"):
        figures(tmp_path, "step", table)


# Loop gain

def probe_runs(frequency, loop):
    """Solve the broken loop with both injections by nodal analysis.

    Node a is driven by -H v(b) behind Zo, node b sees Zi to ground, and H is chosen so that
    the loaded loop gain is loop(s). vprobe b a sets v(b) - v(a) and carries ip from b to a,
    and iprobe 0 a pushes its current into a.
    """
    s = 2j * np.pi * frequency
    driving = 40e3 + 0 * s
    loading = 1 / (1 / 200e3 + s * 2e-12)
    forward = loop(s) * (1 + driving / loading)
    table = {"frequency": frequency}
    for run, (vinj, iinj) in (("1", (1, 0)), ("2", (0, 1))):
        solution = []
        for index in range(frequency.size):
            zo, zi, h = driving[index], loading[index], forward[index]
            # Unknowns v(a), v(b), ip
            matrix = np.array([[1 / zo, h / zo, -1],
                               [0, 1 / zi, 1],
                               [-1, 1, 0]], dtype=complex)
            solution.append(np.linalg.solve(matrix, np.array([iinj, 0, vinj], dtype=complex)))
        va, vb, ip = np.array(solution).T
        for name, value in (("va", va), ("vb", vb), ("ip", ip)):
            table[f"{name}{run}_re"] = value.real
            table[f"{name}{run}_im"] = value.imag
    return table


def two_pole(s, gain=1000.0, first=100.0, second=100e3):
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def three_pole(s):
    return 1000.0 / ((1 + s / (2 * np.pi * 100.0)) * (1 + s / (2 * np.pi * 20e3)) ** 2)


def analytic_crossover(loop):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    return frequency, 180 + math.degrees(np.angle(loop(2j * math.pi * frequency)))


SWEEP = np.logspace(0, 9, 361)


@pytest.mark.parametrize("bench", ["loop", "bandgap_loop"])
def test_loop_two_pole(tmp_path, bench):
    crossing, margin = analytic_crossover(two_pole)
    result = figures(tmp_path, bench, probe_runs(SWEEP, two_pole))
    assert result["unity_gain_hz"] == pytest.approx(crossing, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert 40 < margin < 60


def test_loop_probe_needs_both_injections():
    table = probe_runs(SWEEP, two_pole)
    crossing, margin = analytic_crossover(two_pole)
    va1 = table["va1_re"] + 1j * table["va1_im"]
    vb1 = table["vb1_re"] + 1j * table["vb1_im"]
    ip2 = table["ip2_re"] + 1j * table["ip2_im"]
    for single in (-va1 / vb1, -(ip2 + 1) / ip2):
        single_crossing = measure.crossover(SWEEP, single)
        single_margin = 180 + np.degrees(np.angle(single[np.searchsorted(SWEEP, single_crossing)]))
        assert abs(single_crossing / crossing - 1) > 0.1 or abs(single_margin - margin) > 5


def test_loop_negative_margin_needs_unwrapped_phase(tmp_path):
    crossing, _ = analytic_crossover(three_pole)
    s = 2j * math.pi * crossing
    margin = 180 - math.degrees(math.atan(crossing / 100.0) + 2 * math.atan(crossing / 20e3))
    assert margin < -10
    result = figures(tmp_path, "loop", probe_runs(SWEEP, three_pole))
    assert result["unity_gain_hz"] == pytest.approx(crossing, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert abs(three_pole(s)) == pytest.approx(1, rel=1e-6)


def test_loop_fails_below_unity_at_first_frequency(tmp_path):
    sweep = np.logspace(6, 9, 61)
    with pytest.raises(MeasureError, match="below 1 at the first"):
        figures(tmp_path, "loop", probe_runs(sweep, two_pole))


def test_loop_fails_without_crossing(tmp_path):
    sweep = np.logspace(0, 4, 81)
    with pytest.raises(MeasureError, match="never falls"):
        figures(tmp_path, "loop", probe_runs(sweep, two_pole))


# Supply rejection

def psrr_table(frequency):
    vin = 2 * np.exp(0.3j) + 0 * frequency
    vout = vin * frequency / 1e5 * np.exp(1j)
    return {"frequency": frequency, "vout_re": vout.real, "vout_im": vout.imag,
            "vin_re": vin.real, "vin_im": vin.imag}


def test_psrr_interpolates_at_1k(tmp_path):
    frequency = np.array([10, 100, 300, 3000, 1e4, 1e5])
    result = figures(tmp_path, "psrr", psrr_table(frequency))
    assert result["psrr_1k_db"] == pytest.approx(40.0, abs=1e-9)


def test_psrr_at_10k_and_100k(tmp_path):
    # Rejection falls 20 dB a decade from 40 dB at 1 kHz.
    frequency = np.array([10, 100, 1e3, 1e4, 1e5, 1e6])
    result = figures(tmp_path, "psrr", psrr_table(frequency))
    assert result["psrr_10k_db"] == pytest.approx(20.0, abs=1e-9)
    assert result["psrr_100k_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("frequency", [[2e3, 1e4, 1e5], [10, 100, 500]])
def test_psrr_fails_outside_data(tmp_path, frequency):
    with pytest.raises(MeasureError, match="outside the data"):
        figures(tmp_path, "psrr", psrr_table(np.array(frequency)))


# Supply current

def current_table(time):
    isup = pwl(time, [(0, 5e-3), (10, 5e-3), (50, 60e-6), (90, 60e-6), (90.001, 70e-6),
                      (100, 70e-6)])
    return {"time": time, "isup": isup}


@pytest.mark.parametrize("bench, name", [("idle", "iq_ua"), ("shutdown", "ishdn_ua")])
def test_supply_current_final_fifth(tmp_path, bench, name):
    time = np.concatenate((grid(90, 0.01), [90.001 * US, 100 * US]))
    expected = (10 * 60 + 9.999 * 70 + 0.001 * 65) / 20
    assert figures(tmp_path, bench, current_table(time))[name] == pytest.approx(expected, abs=1e-9)


# Output noise

def test_noise_interpolates_band_edges(tmp_path):
    frequency = np.logspace(0, 6, 55)
    white, slope = (50e-9) ** 2, (1e-9) ** 2
    onoise = np.sqrt(white + slope * frequency)
    expected = math.sqrt(white * (1e5 - 10) + slope / 2 * (1e10 - 100)) * 1e6
    result = figures(tmp_path, "noise", {"frequency": frequency, "onoise": onoise})
    assert result["noise_uvrms"] == pytest.approx(expected, rel=1e-9)


def test_noise_ignores_out_of_band(tmp_path):
    frequency = np.array([1, 5, 10, 100, 1e3, 1e4, 1e5, 2e5, 1e6])
    onoise = np.where((frequency >= 10) & (frequency <= 1e5), 100e-9, 1e-3)
    expected = 100e-9 * math.sqrt(1e5 - 10) * 1e6
    result = figures(tmp_path, "noise", {"frequency": frequency, "onoise": onoise})
    assert result["noise_uvrms"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high", [(20, 1e6), (1, 5e4)])
def test_noise_fails_without_full_band(tmp_path, low, high):
    frequency = np.logspace(math.log10(low), math.log10(high), 41)
    with pytest.raises(MeasureError, match="do not cover"):
        figures(tmp_path, "noise", {"frequency": frequency, "onoise": 1e-7 + 0 * frequency})


# Load regulation

@pytest.mark.parametrize("vout", [[1.21, 1.205, 1.19], [1.19, 1.205, 1.21]])
def test_dc_extremes(tmp_path, vout):
    table = {"i-sweep": [0, 5e-3, 10e-3], "vout": vout}
    result = figures(tmp_path, "dc", table)
    assert result["vout_low"] == 1.19
    assert result["vout_high"] == 1.21


# Trim write

def trim_table(time, vout, code, rdata=0):
    """A burst of ten clock edges at 50 MHz from 5 us, the write strobe high for edges 3 and 4."""
    vertices = [(0, 0), (5.0, 0)]
    for index in range(10):
        rise = 5.01 + 0.02 * index
        fall = 5.02 + 0.02 * index
        vertices += [(rise, 0), (rise + 0.0002, 1.2), (fall, 1.2), (fall + 0.0002, 0)]
    clk = pwl(time, vertices)
    we = pwl(time, [(0, 0), (5.04, 0), (5.0402, 1.2), (5.08, 1.2), (5.0802, 0), (40, 0)])
    table = {"time": time, "clk": clk, "we": we, "vout": vout, "code": code + 0 * time}
    for bit in range(5):
        table[f"rdata{bit}"] = (rdata >> bit & 1) * vout
    return table


TRIM_WRITE_US = 5.07


def trim_step(time, start, end, tau_us):
    after = time > TRIM_WRITE_US * US
    return np.where(after, end + (start - end) * np.exp(-(time - TRIM_WRITE_US * US) / (tau_us * US)), start)


def test_trim_downward_code(tmp_path):
    time = grid(40, 0.002)
    vout = trim_step(time, 1.2, 1.168, 2.0)
    result = figures(tmp_path, "trim", trim_table(time, vout, 0, rdata=0))
    # 32 mV decays into the 1 mV band after 2 us times ln 32.
    assert result["settle_us"] == pytest.approx(2.0 * math.log(32), abs=0.01)
    assert result["move_mv"] == pytest.approx(-32, abs=0.01)
    # 16 codes of 2.08 mV make 33.28 mV
    assert result["step_fraction"] == pytest.approx(32 / 33.28, abs=1e-3)
    assert result["glitch_mv"] == pytest.approx(0, abs=1e-6)
    assert result["code_written"] == 0
    assert result["code_read"] == 0


def test_trim_upward_code_and_half_step(tmp_path):
    time = grid(40, 0.002)
    vout = trim_step(time, 1.2, 1.231, 3.0)
    result = figures(tmp_path, "trim", trim_table(time, vout, 31, rdata=31))
    assert result["settle_us"] == pytest.approx(3.0 * math.log(31), abs=0.01)
    assert result["step_fraction"] == pytest.approx(31 / 31.2, abs=1e-3)
    assert result["code_read"] == 31

    # A move of half the designed step reads 0.5, not 1 or -0.5
    vout = trim_step(time, 1.2, 1.2156, 3.0)
    result = figures(tmp_path, "trim", trim_table(time, vout, 31, rdata=31))
    assert result["step_fraction"] == pytest.approx(0.5, abs=1e-3)


def test_trim_counts_from_loading_edge(tmp_path):
    # The output moves at the key's edge, 20 ns early; the settling counts
    # from the fourth rising edge, the one that loads the code.
    time = grid(40, 0.002)
    vout = np.where(time > 5.05 * US, 1.168 + 0.032 * np.exp(-(time - 5.05 * US) / (2 * US)), 1.2)
    result = figures(tmp_path, "trim", trim_table(time, vout, 0))
    assert result["settle_us"] == pytest.approx(2.0 * math.log(32) - 0.02, abs=0.01)


def test_trim_glitch_above_old_level(tmp_path):
    time = grid(40, 0.002)
    spike = pwl(time, [(0, 0), (5.10, 0), (5.11, 0.005), (5.12, 0), (40, 0)])
    vout = trim_step(time, 1.2, 1.168, 2.0) + spike
    result = figures(tmp_path, "trim", trim_table(time, vout, 0))
    # At the spike's top the output has fallen 32 mV times 1 - exp(-0.04 / 2).
    assert result["glitch_mv"] == pytest.approx(5 - 32 * (1 - math.exp(-0.02)), abs=0.01)


def test_trim_glitch_below_new_level(tmp_path):
    time = grid(40, 0.002)
    spike = pwl(time, [(0, 0), (20.0, 0), (20.01, -0.005), (20.02, 0), (40, 0)])
    vout = trim_step(time, 1.2, 1.168, 2.0) + spike
    result = figures(tmp_path, "trim", trim_table(time, vout, 0))
    # The output is still 32 mV times exp(-14.94 / 2) above its final level there.
    assert result["glitch_mv"] == pytest.approx(5 - 32 * math.exp(-14.94 / 2), abs=0.002)

    # An upward spike after settling stays inside the old-to-new span
    vout = trim_step(time, 1.2, 1.168, 2.0) - spike
    result = figures(tmp_path, "trim", trim_table(time, vout, 0))
    assert result["glitch_mv"] == pytest.approx(0.0, abs=1e-6)


def test_trim_glitch_picks_larger_side(tmp_path):
    time = grid(40, 0.002)
    spikes = pwl(time, [(0, 0), (5.1, 0), (5.11, 0.004), (5.12, 0), (10, 0), (10.01, -0.003), (10.02, 0), (40, 0)])
    result = figures(tmp_path, "trim", trim_table(time, 1.2 + spikes, 20))
    assert result["glitch_mv"] == pytest.approx(4.0, abs=0.05)
    spikes = pwl(time, [(0, 0), (5.1, 0), (5.11, 0.003), (5.12, 0), (10, 0), (10.01, -0.004), (10.02, 0), (40, 0)])
    result = figures(tmp_path, "trim", trim_table(time, 1.2 + spikes, 20))
    assert result["glitch_mv"] == pytest.approx(4.0, abs=0.05)


def test_trim_fails_at_preset_code(tmp_path):
    time = grid(40, 0.002)
    table = trim_table(time, 1.2 + 0 * time, 16, rdata=16)
    write_table(tmp_path / "trim.txt", table)
    result = run_cli("trim", signoff_dir=tmp_path)
    assert result.returncode != 0 and "preset" in result.stderr


def test_trim_fails_on_fractional_code(tmp_path):
    time = grid(40, 0.002)
    write_table(tmp_path / "trim.txt", trim_table(time, 1.2 + 0 * time, 3.5))
    result = run_cli("trim", signoff_dir=tmp_path)
    assert result.returncode != 0 and "whole code" in result.stderr


def test_trim_fails_without_second_write(tmp_path):
    time = grid(40, 0.002)
    table = trim_table(time, 1.2 + 0 * time, 0)
    table["we"] = pwl(time, [(0, 0), (5.04, 0), (5.0402, 1.2), (5.06, 1.2), (5.0602, 0), (40, 0)])
    write_table(tmp_path / "trim.txt", table)
    result = run_cli("trim", signoff_dir=tmp_path)
    assert result.returncode != 0 and "two needed" in result.stderr


# Trim write after the handover

LATE_WRITE_US = 10.0


def late_table(time, vout):
    write = pwl(time, [(0, 0), (LATE_WRITE_US, 0), (LATE_WRITE_US + 0.001, 1), (40, 1)])
    return {"time": time, "write": write, "vout": vout}


def late_step(time, start, end, tau_us):
    after = time > LATE_WRITE_US * US
    return np.where(after, end + (start - end) * np.exp(-(time - LATE_WRITE_US * US) / (tau_us * US)), start)


def test_late_extremes_count_from_write(tmp_path):
    time = grid(40, 0.002)
    # A spike before the write is the wake's, not the write's
    early = pwl(time, [(0, 0), (5.0, 0), (5.01, 0.1), (5.02, 0), (40, 0)])
    kick = pwl(time, [(0, 0), (11.0, 0), (12.0, 0.05), (14.0, 0), (40, 0)])
    vout = late_step(time, 1.2, 1.198, 1.0) + early + kick
    result = figures(tmp_path, "trim_late", late_table(time, vout))
    assert result["vout_high"] == pytest.approx(1.198 + 0.002 * math.exp(-2.0) + 0.05, abs=1e-5)
    assert result["vout_low"] == pytest.approx(1.198, abs=1e-5)


def test_late_settle_and_glitch(tmp_path):
    time = grid(40, 0.002)
    vout = late_step(time, 1.2, 1.168, 2.0)
    result = figures(tmp_path, "trim_late", late_table(time, vout))
    # 32 mV decays into the 1 mV band after 2 us times ln 32, counted from the write
    assert result["settle_us"] == pytest.approx(2.0 * math.log(32), abs=0.01)
    assert result["glitch_mv"] == pytest.approx(0, abs=1e-4)


def test_late_glitch_picks_larger_side(tmp_path):
    time = grid(40, 0.002)
    for up, down in [(0.004, -0.003), (0.003, -0.004)]:
        spikes = pwl(time, [(0, 0), (11, 0), (11.01, up), (11.02, 0), (15, 0), (15.01, down), (15.02, 0), (40, 0)])
        result = figures(tmp_path, "trim_late", late_table(time, 1.2 + spikes))
        assert result["glitch_mv"] == pytest.approx(4.0, abs=0.05)


def test_late_fails_on_falling_write(tmp_path):
    time = grid(40, 0.002)
    table = late_table(time, 1.2 + 0 * time)
    table["write"] = 1 - table["write"]
    write_table(tmp_path / "trim_late.txt", table)
    result = run_cli("trim_late", signoff_dir=tmp_path)
    assert result.returncode != 0 and "write never rises" in result.stderr


def test_late_fails_without_write_column(tmp_path):
    time = grid(40, 0.002)
    table = late_table(time, 1.2 + 0 * time)
    del table["write"]
    write_table(tmp_path / "trim_late.txt", table)
    result = run_cli("trim_late", signoff_dir=tmp_path)
    assert result.returncode != 0 and "missing column write" in result.stderr


# Command line

DC_TABLE = {"i-sweep": [0, 5e-3, 10e-3], "vout": [1.21, 1.205, 1.19]}


def test_cli_prints_figures_from_signoff_dir(tmp_path):
    write_table(tmp_path / "dc.txt", DC_TABLE)
    result = run_cli("dc", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert {name: float(value) for name, value in printed.items()} == {
        "vout_low": 1.19, "vout_high": 1.21}


def test_cli_takes_explicit_file(tmp_path):
    path = write_table(tmp_path / "other.txt", DC_TABLE)
    result = run_cli("dc", str(path), signoff_dir=tmp_path / "absent")
    assert result.returncode == 0, result.stderr
    assert "vout_low = 1.19" in result.stdout


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli("dc", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr and result.stdout == ""


def test_cli_fails_on_missing_column(tmp_path):
    time = grid(20, 0.01)
    table = wake_table(time, pwl(time, [(0, 0), (2, 0), (2.01, 3.3), (20, 3.3)]), 1.2 + 0 * time)
    del table["kick"]
    write_table(tmp_path / "wake.txt", table)
    result = run_cli("wake", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "missing column kick" in result.stderr and result.stdout == ""


GARBLED = {
    "non-numeric": (" i-sweep  vout\n 0  1.2\n 1e-3  1.2x\n 2e-3  1.2\n", "non-numeric"),
    "short row": (" i-sweep  vout\n 0  1.2\n 1e-3\n 2e-3  1.2\n", "fields"),
    "nan": (" i-sweep  vout\n 0  1.2\n 1e-3  nan\n 2e-3  1.2\n", "NaN"),
    "too few points": (" i-sweep  vout\n 0  1.2\n", "data rows"),
    "empty": ("", "empty"),
    "no header": (" 0  1.2\n 1e-3  1.2\n 2e-3  1.2\n", "no header"),
    "second header": (" i-sweep  vout\n 0  1.2\n i-sweep  vout\n 0  1.2\n", "non-numeric"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_cli_fails_on_garbled_table(tmp_path, case):
    text, message = GARBLED[case]
    (tmp_path / "dc.txt").write_text(text)
    result = run_cli("dc", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr and result.stdout == ""


def test_cli_fails_on_undetermined_figure(tmp_path):
    time = grid(20, 0.01)
    write_table(tmp_path / "wake.txt", wake_table(time, 0 * time, 1.2 + 0 * time))
    result = run_cli("wake", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "en never switches" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("arguments", [["unknown"], ["dc"], []])
def test_cli_fails_on_bad_arguments(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0 and result.stdout == ""


# Plot

def test_plot_writes_png(tmp_path):
    from potra import plot

    time = grid(20, 0.01)
    source = write_table(tmp_path / "wake.txt", wake_table(
        time, pwl(time, [(0, 0), (2, 0), (2.01, 3.3), (20, 3.3)]), pwl(time, [(0, 0), (5, 1.2), (20, 1.2)])))
    target = tmp_path / "wake.png"
    plot.plot_wake(source, target)
    header = target.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (600, 350)


def test_plot_fails_on_short_run(tmp_path):
    from potra import plot

    time = grid(10, 0.01)
    source = write_table(tmp_path / "wake.txt", wake_table(
        time, pwl(time, [(0, 0), (2, 0), (2.01, 3.3), (10, 3.3)]), pwl(time, [(0, 0), (5, 1.2), (10, 1.2)])))
    with pytest.raises(MeasureError, match="ends before 15 us"):
        plot.plot_wake(source, tmp_path / "wake.png")
