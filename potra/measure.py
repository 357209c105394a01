"""Bench figures."""

import math
import os
import sys

import numpy as np

FINAL_WINDOW = 1e-6
SETTLE_BAND = 0.02
IDLE_FRACTION = 0.2
NOISE_BAND = (10.0, 100e3)
MIN_ROWS = 2
MIN_WINDOW_SAMPLES = 2
# A logic node that swings less than this has no edge worth timing.
MIN_LOGIC_SWING = 0.1
# An output that ends below this never woke within the run.
MIN_WAKE_OUTPUT = 0.5
# The start-up kicks each time its node X rises through this level.
KICK_LEVEL = 0.5
# Window before a supply step whose mean output is the reference level.
STEP_WINDOW = 1e-6
# Trim: code 16 at every start. One fine segment (3.26 kOhm of the string's
# 2.99 MOhm, with VBG near 0.956 V) is 1.04 mV at VREF and 2.08 mV at VOUT.
TRIM_CODES = 32
TRIM_PRESET = 16
TRIM_STEP_MV = 2.08
# The output has taken a code once it stays within half a step of its final level.
TRIM_BAND = 1e-3
# Window before the write whose mean is the old level
TRIM_BEFORE = 2e-6
# ngspice prints a sweep end such as 1e5 with ten digits, so allow that much slack.
EDGE_SLACK = 1e-6
INCREASING_SCALES = ("time", "frequency")


class MeasureError(Exception):
    pass


# Table reader

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    names = rows[0][1]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header {' '.join(names)}"
                           " (complex vectors must be split into _re and _im)")
    if len(rows) - 1 < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows) - 1} data rows, at least {MIN_ROWS} needed")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        values.append(row)

    data = np.array(values)
    table = {name: data[:, index] for index, name in enumerate(names)}

    # Check sweep order
    for name in INCREASING_SCALES:
        if name in table:
            scale = table[name]
            if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
                raise MeasureError(f"{path}: {name} column is not increasing")
    if "frequency" in table and table["frequency"][0] <= 0:
        raise MeasureError(f"{path}: frequency column is not positive")
    return table


def columns(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}"
                           f" (header has {' '.join(table)})")
    return [table[name] for name in names]


# Waveform helpers

def crossings(time, signal, level, rising):
    below = signal < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_level(signal, name):
    swing = signal.max() - signal.min()
    if swing < MIN_LOGIC_SWING:
        raise MeasureError(f"{name} never switches (swing {swing:.3g})")
    return signal.min() + 0.5 * swing


def rising_edges(time, signal, name):
    edges = crossings(time, signal, logic_level(signal, name), rising=True)
    if edges.size == 0:
        raise MeasureError(f"{name} never rises")
    return edges


def window_mean(time, signal, start):
    if start < time[0]:
        raise MeasureError("run is shorter than the averaging window")
    inside = time > start
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise MeasureError("too few points in the averaging window")
    window_time = np.concatenate(([start], time[inside]))
    window_signal = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return np.trapezoid(window_signal, window_time) / (time[-1] - start)


def settle_time(time, signal, edge, band=None):
    final = final_mean(time, signal)
    if edge >= time[-1] - FINAL_WINDOW:
        raise MeasureError("edge falls inside the final averaging window")
    if band is None:
        if final == 0:
            raise MeasureError("final value is zero, so the settling band is empty")
        band = SETTLE_BAND * abs(final)

    # Find the last sample outside the band
    after = np.flatnonzero(time >= edge)
    outside = after[np.abs(signal[after] - final) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("output never settles into the band")

    # Interpolate the entry through the band edge
    level = final + math.copysign(band, signal[last] - final)
    fraction = (level - signal[last]) / (signal[last + 1] - signal[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return entry - edge


# Transient figures

def final_mean(time, signal):
    return window_mean(time, signal, time[-1] - FINAL_WINDOW)


def wake_from(time, vout, edge):
    # An output that never rose settles at once within 2% of its own final level,
    # so it gets the run's length after the edge instead, a lower bound of its wake.
    if final_mean(time, vout) < MIN_WAKE_OUTPUT:
        return (time[-1] - edge) * 1e6
    return settle_time(time, vout, edge) * 1e6


def wake_time(time, en, vout):
    return wake_from(time, vout, rising_edges(time, en, "en")[0])


def rewake_time(time, en, vout):
    return wake_from(time, vout, rising_edges(time, en, "en")[-1])


def peak_after_enable(time, en, vout):
    return vout[time >= rising_edges(time, en, "en")[0]].max()


def lowest_after_enable(time, en, signal):
    return signal[time >= rising_edges(time, en, "en")[0]].min()


def kick_dip(time, en, kick):
    return lowest_after_enable(time, en, kick) * 1e3


def wake_inrush(time, en, isup):
    return peak_after_enable(time, en, isup) * 1e3


def startup_gate(time, kick):
    return final_mean(time, kick) * 1e3


def kick_count(time, en, kick):
    after = time >= rising_edges(time, en, "en")[0]
    return float(crossings(time[after], kick[after], KICK_LEVEL, rising=True).size)


def supply_edges(time, vin, rising):
    edges = crossings(time, vin, logic_level(vin, "vin"), rising=rising)
    if edges.size == 0:
        raise MeasureError(f"vin never {'rises' if rising else 'falls'} through its midpoint")
    return edges


def peak_after_dip(time, vin, vout):
    return vout[time >= supply_edges(time, vin, rising=False)[0]].max()


def step_level(time, vin, vout):
    edge = supply_edges(time, vin, rising=True)[0]
    if edge - STEP_WINDOW < time[0]:
        raise MeasureError("supply step comes before the output's averaging window")
    window = (time >= edge - STEP_WINDOW) & (time <= edge)
    if np.count_nonzero(window) < MIN_WINDOW_SAMPLES:
        raise MeasureError("too few points before the supply step")
    return np.trapezoid(vout[window], time[window]) / (time[window][-1] - time[window][0])


def step_extremes(time, vin, vout):
    return vout[time >= supply_edges(time, vin, rising=True)[0]]


def step_high(time, vin, vout):
    return step_extremes(time, vin, vout).max()


def step_low(time, vin, vout):
    return step_extremes(time, vin, vout).min()


def step_rise(time, vin, vout):
    return (step_high(time, vin, vout) - step_level(time, vin, vout)) * 1e3


def step_fall(time, vin, vout):
    return (step_level(time, vin, vout) - step_low(time, vin, vout)) * 1e3


def restarts(time, eni):
    first_rise = rising_edges(time, eni, "eni")[0]
    falls = crossings(time, eni, logic_level(eni, "eni"), rising=False)
    return float(np.count_nonzero(falls > first_rise))


def load_edges(time, iload):
    peak = iload.max()
    if peak <= 0:
        raise MeasureError("iload never rises")
    rises = crossings(time, iload, 0.05 * peak, rising=True)
    if rises.size == 0:
        raise MeasureError("iload never passes 5% of its maximum")
    falls = crossings(time, iload, 0.95 * peak, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("iload is never released")
    return rises[0], falls[0]


def undershoot(time, iload, vout):
    rise, release = load_edges(time, iload)
    start = np.interp(rise, time, vout)
    inside = vout[(time > rise) & (time < release)]
    lowest = np.concatenate(([start, np.interp(release, time, vout)], inside)).min()
    return (start - lowest) * 1e3


def overshoot(time, iload, vout):
    _, release = load_edges(time, iload)
    start = np.interp(release, time, vout)
    highest = np.concatenate(([start], vout[time > release])).max()
    return (highest - start) * 1e3


def supply_current(time, isup):
    start = time[-1] - IDLE_FRACTION * (time[-1] - time[0])
    return window_mean(time, isup, start) * 1e6


# Small-signal figures

# Trim write

def trim_write(time, clk, we):
    """The clock edge that loads the code: the second rising edge with the write strobe high."""
    edges = rising_edges(time, clk, "clk")
    strobe = np.interp(edges, time, we) > logic_level(we, "we")
    if np.count_nonzero(strobe) < 2:
        raise MeasureError(f"{np.count_nonzero(strobe)} clock edges with the write strobe high, two needed")
    return edges[strobe][1]


def trim_code(code):
    value = float(np.median(code))
    if np.ptp(code) > 0 or value != round(value) or not 0 <= value < TRIM_CODES:
        raise MeasureError(f"code column is not one whole code from 0 to {TRIM_CODES - 1}")
    return int(value)


def level_before(time, vout, write):
    before = (time >= write - TRIM_BEFORE) & (time < write)
    if np.count_nonzero(before) < MIN_WINDOW_SAMPLES:
        raise MeasureError("too few points before the write")
    return float(vout[before].mean())


def glitch_after(time, vout, write):
    """Largest excursion after the write outside the span from the old level to the new."""
    before = level_before(time, vout, write)
    final = final_mean(time, vout)
    after = vout[time >= write]
    return max(after.max() - max(before, final), min(before, final) - after.min(), 0.0) * 1e3


def trim_before(time, clk, we, vout):
    write = trim_write(time, clk, we)
    return write, level_before(time, vout, write)


def trim_move(time, clk, we, vout):
    _, before = trim_before(time, clk, we, vout)
    return (final_mean(time, vout) - before) * 1e3


def trim_settle(time, clk, we, vout):
    return settle_time(time, vout, trim_write(time, clk, we), TRIM_BAND) * 1e6


def trim_step_fraction(time, clk, we, vout, code):
    steps = trim_code(code) - TRIM_PRESET
    if steps == 0:
        raise MeasureError(f"code {TRIM_PRESET} is the preset, so there is no step to compare")
    return trim_move(time, clk, we, vout) / (steps * TRIM_STEP_MV)


def trim_glitch(time, clk, we, vout):
    return glitch_after(time, vout, trim_write(time, clk, we))


# Trim write driven straight onto the register outputs

def line_write(time, write):
    """The write is the first rising edge of the bench's write column."""
    return rising_edges(time, write, "write")[0]


def late_high(time, write, vout):
    return vout[time >= line_write(time, write)].max()


def late_low(time, write, vout):
    return vout[time >= line_write(time, write)].min()


def late_settle(time, write, vout):
    return settle_time(time, vout, line_write(time, write), TRIM_BAND) * 1e6


def late_glitch(time, write, vout):
    return glitch_after(time, vout, line_write(time, write))


def code_read(time, vout, *bits):
    """The code the register reads back at the end of the run."""
    level = 0.5 * final_mean(time, vout)
    return sum(1 << index for index, bit in enumerate(bits) if final_mean(time, bit) > level)


def log_interpolate(frequency, values, target):
    low = frequency[0] * (1 - EDGE_SLACK)
    high = frequency[-1] * (1 + EDGE_SLACK)
    if not low <= target <= high:
        raise MeasureError(f"{target:g} Hz is outside the data"
                           f" ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.interp(np.log(target), np.log(frequency), values)


def complex_column(real, imaginary):
    return real + 1j * imaginary


def loop_gain(va1_re, va1_im, vb1_re, vb1_im, ip2_re, ip2_im):
    # With v(b) - v(a) = vinj and ip flowing from b through the probe into a, voltage
    # injection gives Tv = -va/vb and unit current injection Ti = -(ip + 1)/ip. Middlebrook's
    # Tv = T(1 + Zo/Zi) + Zo/Zi and Ti = T(1 + Zi/Zo) + Zi/Zo solve to T = (Tv Ti - 1)/(Tv + Ti + 2).
    va1 = complex_column(va1_re, va1_im)
    vb1 = complex_column(vb1_re, vb1_im)
    ip2 = complex_column(ip2_re, ip2_im)
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -va1 / vb1
        current_ratio = -(ip2 + 1) / ip2
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is undefined at some frequency")
    return gain


def crossover(frequency, gain):
    magnitude = np.log(np.abs(gain))
    if magnitude[0] < 0:
        raise MeasureError("|T| is below 1 at the first frequency")
    falling = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falling.size == 0:
        raise MeasureError("|T| never falls through 1")
    index = falling[0]
    fraction = -magnitude[index] / (magnitude[index + 1] - magnitude[index])
    log_frequency = np.log(frequency[index : index + 2])
    return math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))


def unity_gain(frequency, *probe):
    return crossover(frequency, loop_gain(*probe))


def phase_margin(frequency, *probe):
    gain = loop_gain(*probe)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 180 + log_interpolate(frequency, phase, crossover(frequency, gain))


def rejection_at(target, frequency, vout_re, vout_im, vin_re, vin_im):
    vout = np.abs(complex_column(vout_re, vout_im))
    vin = np.abs(complex_column(vin_re, vin_im))
    if np.any(vout == 0) or np.any(vin == 0):
        raise MeasureError("zero vout or vin magnitude")
    rejection = 20 * np.log10(vin / vout)
    return log_interpolate(frequency, rejection, target)


def psrr_1k(*response):
    return rejection_at(1e3, *response)


def psrr_10k(*response):
    return rejection_at(10e3, *response)


def psrr_100k(*response):
    return rejection_at(100e3, *response)


def noise_rms(frequency, onoise):
    low, high = NOISE_BAND
    if frequency[0] > low * (1 + EDGE_SLACK) or frequency[-1] < high * (1 - EDGE_SLACK):
        raise MeasureError(f"noise data ({frequency[0]:g} to {frequency[-1]:g} Hz)"
                           f" do not cover {low:g} to {high:g} Hz")
    if np.any(onoise < 0):
        raise MeasureError("negative noise density")

    # Clip the band and integrate the power density
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(band, frequency, onoise**2)
    return math.sqrt(np.trapezoid(power, band)) * 1e6


def lowest(vout):
    return vout.min()


def highest(vout):
    return vout.max()


# Bench table

PROBE = ("frequency", "va1_re", "va1_im", "vb1_re", "vb1_im", "ip2_re", "ip2_im")
LOOP = (
    ("unity_gain_hz", unity_gain, PROBE),
    ("phase_margin_deg", phase_margin, PROBE),
)

TRIM_WRITE = ("time", "clk", "we")
RESPONSE = ("frequency", "vout_re", "vout_im", "vin_re", "vin_im")

BENCHES = {
    "wake": (
        ("vout_final", final_mean, ("time", "vout")),
        ("wake_us", wake_time, ("time", "en", "vout")),
        ("vout_peak", peak_after_enable, ("time", "en", "vout")),
        ("startup_gate_mv", startup_gate, ("time", "kick")),
        ("kick_dip_mv", kick_dip, ("time", "en", "kick")),
        ("inrush_ma", wake_inrush, ("time", "en", "isup")),
        ("vref_peak", peak_after_enable, ("time", "en", "vref")),
        ("kick_count", kick_count, ("time", "en", "kick")),
    ),
    "reference_wake": (
        ("vref_wake_us", wake_time, ("time", "en", "vref")),
    ),
    "rewake": (
        ("vout_peak", peak_after_enable, ("time", "en", "vout")),
        ("wake_us", rewake_time, ("time", "en", "vout")),
    ),
    "enable_ramp": (
        ("restarts", restarts, ("time", "eni")),
        ("vout_final", final_mean, ("time", "vout")),
    ),
    "ramp": (
        ("vout_end", final_mean, ("time", "vout")),
    ),
    "supply_ramp": (
        ("vout_peak", highest, ("vout",)),
        ("vout_end", final_mean, ("time", "vout")),
    ),
    "supply_dip": (
        ("vout_peak", peak_after_dip, ("time", "vin", "vout")),
        ("vout_end", final_mean, ("time", "vout")),
    ),
    "line_step": (
        ("vout_high", step_high, ("time", "vin", "vout")),
        ("vout_low", step_low, ("time", "vin", "vout")),
        ("rise_mv", step_rise, ("time", "vin", "vout")),
        ("fall_mv", step_fall, ("time", "vin", "vout")),
    ),
    "step": (
        ("undershoot_mv", undershoot, ("time", "iload", "vout")),
        ("overshoot_mv", overshoot, ("time", "iload", "vout")),
    ),
    "loop": LOOP,
    "bandgap_loop": LOOP,
    "psrr": (
        ("psrr_1k_db", psrr_1k, RESPONSE),
        ("psrr_10k_db", psrr_10k, RESPONSE),
        ("psrr_100k_db", psrr_100k, RESPONSE),
    ),
    "idle": (
        ("iq_ua", supply_current, ("time", "isup")),
    ),
    "shutdown": (
        ("ishdn_ua", supply_current, ("time", "isup")),
    ),
    "noise": (
        ("noise_uvrms", noise_rms, ("frequency", "onoise")),
    ),
    "trim": (
        ("settle_us", trim_settle, TRIM_WRITE + ("vout",)),
        ("move_mv", trim_move, TRIM_WRITE + ("vout",)),
        ("step_fraction", trim_step_fraction, TRIM_WRITE + ("vout", "code")),
        ("glitch_mv", trim_glitch, TRIM_WRITE + ("vout",)),
        ("code_written", trim_code, ("code",)),
        ("code_read", code_read, ("time", "vout", "rdata0", "rdata1", "rdata2", "rdata3", "rdata4")),
    ),
    "trim_late": (
        ("vout_high", late_high, ("time", "write", "vout")),
        ("vout_low", late_low, ("time", "write", "vout")),
        ("settle_us", late_settle, ("time", "write", "vout")),
        ("glitch_mv", late_glitch, ("time", "write", "vout")),
    ),
    "dc": (
        ("vout_low", lowest, ("vout",)),
        ("vout_high", highest, ("vout",)),
    ),
}


def measure(bench, path):
    table = read_table(path)
    figures = {}
    for name, figure, arguments in BENCHES[bench]:
        try:
            value = float(figure(*columns(table, arguments, path)))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}")
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        figures[name] = value
    return figures


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m potra.measure {{{','.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    bench = arguments[0]

    # Locate the table
    if len(arguments) == 2:
        path = arguments[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.txt")
    else:
        print("measure: give FILE or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Compute every figure before printing any
    try:
        figures = measure(bench, path)
    except MeasureError as error:
        print(f"measure: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
