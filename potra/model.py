"""Output error and noise model."""

import math
import os
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import interp1d

from potra.measure import MeasureError, complex_column, columns, read_table

FULL_LOAD = 10e-3
NOISE_BAND = (10.0, 100e3)
TEMPERATURES = (("cold", -40.0), ("room", 27.0), ("hot", 85.0))
# Trim: 32 codes from the fine string, code 16 at every start, trimmed at 5 mA to 1.200 V
TRIM_CODES = 32
TRIM_PRESET = 16
TRIM_LOAD = 5e-3
TRIM_TARGET = 1.200
# Fewer sweep points than this inside the output range gives no gain fit.
MIN_FIT_POINTS = 3


@dataclass
class Spectrum:
    frequency: np.ndarray
    values: np.ndarray

    def at(self, frequency):
        if frequency[0] < self.frequency[0] * (1 - 1e-6) or frequency[-1] > self.frequency[-1] * (1 + 1e-6):
            raise MeasureError(f"spectrum covers {self.frequency[0]:g} to {self.frequency[-1]:g} Hz,"
                               f" not {frequency[0]:g} to {frequency[-1]:g} Hz")
        log_f = np.log(self.frequency)
        wanted = np.clip(np.log(frequency), log_f[0], log_f[-1])
        if np.iscomplexobj(self.values):
            magnitude = interp1d(log_f, np.log(np.abs(self.values)))(wanted)
            phase = interp1d(log_f, np.unwrap(np.angle(self.values)))(wanted)
            return np.exp(magnitude + 1j * phase)
        return interp1d(log_f, self.values)(wanted)


@dataclass
class Blocks:
    # Bandgap
    vref: float
    vref_temperature: dict
    vref_noise: Spectrum
    fine: np.ndarray
    # Error amplifier with the gate buffer
    vref_in: float
    vfb_sweep: np.ndarray
    vea_sweep: np.ndarray
    replica_sweep: np.ndarray
    gate_sweep: np.ndarray
    amplifier: Spectrum
    amplifier_noise: Spectrum
    # Divider
    ratio: float
    divider: Spectrum
    tap_noise: Spectrum
    # Pass device
    pass_gate: np.ndarray
    pass_current: np.ndarray
    pass_stage: Spectrum


# Amplifier parameters

def balance_point(blocks):
    """Input and output where the output meets the replica's level."""
    difference = blocks.vea_sweep - blocks.replica_sweep
    sign_change = np.nonzero(np.diff(difference >= 0))[0]
    if len(sign_change) != 1:
        raise MeasureError(f"amplifier output meets the replica {len(sign_change)} times in the sweep, not once")
    index = sign_change[0]
    step = difference[index] - difference[index + 1]
    fraction = difference[index] / step if step else 0.0
    vfb = blocks.vfb_sweep[index] + fraction * (blocks.vfb_sweep[index + 1] - blocks.vfb_sweep[index])
    vea = blocks.vea_sweep[index] + fraction * (blocks.vea_sweep[index + 1] - blocks.vea_sweep[index])
    return vfb, vea


def offset(blocks):
    """Vos: the input step from VREF that brings VEA to the balance point."""
    vfb, _ = balance_point(blocks)
    return vfb - blocks.vref_in


def balance_level(blocks):
    """Vbal: the amplifier output at balance."""
    return balance_point(blocks)[1]


def lookup(scale, values, at, describe):
    """Interpolate a sweep at a point that must lie inside it."""
    order = np.argsort(scale)
    scale, values = scale[order], values[order]
    if not scale[0] <= at <= scale[-1]:
        raise MeasureError(describe(scale[0], scale[-1], at))
    return float(np.interp(at, scale, values))


def gate_for_load(blocks, load):
    """Pass gate voltage that gives a load current with the output at 1.2 V."""
    return lookup(blocks.pass_current, blocks.pass_gate, load,
                  lambda low, high, at: f"pass sweep gives {low * 1e3:.3g} to {high * 1e3:.3g} mA,"
                                        f" not {at * 1e3:.3g} mA")


def amplifier_output_for_load(blocks, load):
    """VEA that holds the pass gate at its level for the load, through the buffer."""
    return lookup(blocks.gate_sweep, blocks.vea_sweep, gate_for_load(blocks, load),
                  lambda low, high, at: f"amplifier sweep reaches a gate of {low:.3f} to {high:.3f} V,"
                                        f" not {at:.3f} V")


def gain(blocks):
    """A: the slope of VEA over VFB across the outputs that 0 to full load need."""
    low, high = sorted(amplifier_output_for_load(blocks, load) for load in (0.0, FULL_LOAD))
    inside = (blocks.vea_sweep >= low) & (blocks.vea_sweep <= high)
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        # Widen a narrow range to its nearest sweep points
        nearest = np.argsort(np.abs(blocks.vea_sweep - 0.5 * (low + high)))[:MIN_FIT_POINTS]
        inside = np.zeros_like(inside)
        inside[nearest] = True
    slope, _ = np.polyfit(blocks.vfb_sweep[inside], blocks.vea_sweep[inside], 1)
    return slope


# Output voltage

def output_voltage(vref, vos, vea, vbal, gain, ratio):
    """VOUT = (VREF + Vos + (VEA - Vbal) / A) / ratio."""
    return (vref + vos + (vea - vbal) / gain) / ratio


def model_output(blocks, load=FULL_LOAD):
    return output_voltage(blocks.vref, offset(blocks), amplifier_output_for_load(blocks, load),
                          balance_level(blocks), gain(blocks), blocks.ratio)


# Trim

def vref_at_code(blocks, code):
    """VREF(k) = VREF(16) + FS(k) - FS(16): the tree adds no drop, as it carries no current."""
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"code {code} outside 0 to {TRIM_CODES - 1}")
    return blocks.vref + blocks.fine[code] - blocks.fine[TRIM_PRESET]


def trimmed_output(blocks, code, load=FULL_LOAD):
    return output_voltage(vref_at_code(blocks, code), offset(blocks), amplifier_output_for_load(blocks, load),
                          balance_level(blocks), gain(blocks), blocks.ratio)


def trim_code(blocks, target=TRIM_TARGET, load=TRIM_LOAD):
    """The code whose output at the trim load lies nearest the target."""
    outputs = [trimmed_output(blocks, code, load) for code in range(TRIM_CODES)]
    return int(np.argmin(np.abs(np.array(outputs) - target)))


def trim_step(blocks):
    """Mean output step of one code."""
    return (trimmed_output(blocks, TRIM_CODES - 1) - trimmed_output(blocks, 0)) / (TRIM_CODES - 1)


def drift_ppm(blocks):
    """VREF box drift over the temperature range."""
    values = list(blocks.vref_temperature.values())
    span = TEMPERATURES[-1][1] - TEMPERATURES[0][1]
    return (max(values) - min(values)) / blocks.vref_temperature["room"] / span * 1e6


# Noise

def band(points_per_decade=50):
    low, high = NOISE_BAND
    return np.logspace(math.log10(low), math.log10(high), int(points_per_decade * math.log10(high / low)) + 1)


def loop_gain(blocks, frequency):
    """T = -ratio x amplifier x pass, positive at low frequency."""
    return -blocks.divider.at(frequency) * blocks.amplifier.at(frequency) * blocks.pass_stage.at(frequency)


def closed_loop(blocks, frequency):
    """From a source at the amplifier's input to VOUT: T / (1 + T) / ratio."""
    loop = loop_gain(blocks, frequency)
    return loop / (1 + loop) / blocks.divider.at(frequency)


def noise_sources(blocks, frequency):
    """Each source's density at VOUT, in V per root hertz."""
    transfer = np.abs(closed_loop(blocks, frequency))
    return {
        "reference": transfer * blocks.vref_noise.at(frequency),
        "amplifier": transfer * blocks.amplifier_noise.at(frequency),
        "divider": transfer * blocks.tap_noise.at(frequency),
    }


def output_noise_density(blocks, frequency):
    sources = noise_sources(blocks, frequency)
    return np.sqrt(sum(density**2 for density in sources.values()))


def rms(frequency, density):
    """Integrated noise in volts."""
    return math.sqrt(trapezoid(density**2, frequency))


def output_noise(blocks):
    frequency = band()
    return rms(frequency, output_noise_density(blocks, frequency))


# Bench tables

def read_value(path, name):
    """The one 'name = value' line, as ngspice's print writes it."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    values = [line.split("=", 1)[1].strip() for line in lines
              if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} lines of {name} = value, one needed")
    try:
        number = float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {values[0]} is not a number")
    if not math.isfinite(number):
        raise MeasureError(f"{path}: {name} is not finite")
    return number


def read_spectrum(path, *names):
    table = read_table(path)
    frequency, *values = columns(table, ("frequency",) + names, path)
    if len(values) == 2:
        return Spectrum(frequency, complex_column(*values))
    if np.any(values[0] < 0):
        raise MeasureError(f"{path}: negative noise density")
    return Spectrum(frequency, values[0])


def load_blocks(directory):
    def path(name):
        return os.path.join(directory, name)

    fine = np.array([read_value(path("fine.txt"), f"fs{node}") for node in range(TRIM_CODES)])
    if np.any(np.diff(fine) <= 0):
        raise MeasureError(f"{path('fine.txt')}: fine-string nodes do not rise with the code")
    amplifier_dc = read_table(path("error_amp_dc.txt"))
    vfb, vea, replica, gate = columns(amplifier_dc, ("vfb", "vea", "replica", "gate"), path("error_amp_dc.txt"))
    pass_dc = read_table(path("pass_dc.txt"))
    pass_gate, pass_current = columns(pass_dc, ("gate", "iload"), path("pass_dc.txt"))
    vtap = read_value(path("divider.txt"), "v(vfb)")
    vout = read_value(path("divider.txt"), "v(vout)")
    if vout <= 0:
        raise MeasureError(f"{path('divider.txt')}: output held at {vout} V")

    return Blocks(
        vref=read_value(path("vref.txt"), "vref"),
        vref_temperature={name: read_value(path(f"vref_{name}.txt"), "vref") for name, _ in TEMPERATURES},
        vref_noise=read_spectrum(path("vref_noise.txt"), "vref_noise"),
        fine=fine,
        vref_in=read_value(path("vref_in.txt"), "vref_in"),
        vfb_sweep=vfb, vea_sweep=vea, replica_sweep=replica, gate_sweep=gate,
        amplifier=read_spectrum(path("error_amp_ac.txt"), "gate_re", "gate_im"),
        amplifier_noise=read_spectrum(path("error_amp_noise.txt"), "ea_noise"),
        ratio=vtap / vout,
        divider=read_spectrum(path("divider_ac.txt"), "ratio_re", "ratio_im"),
        tap_noise=read_spectrum(path("divider_noise.txt"), "tap_noise"),
        pass_gate=pass_gate, pass_current=pass_current,
        pass_stage=read_spectrum(path("pass_ac.txt"), "pass_re", "pass_im"),
    )
