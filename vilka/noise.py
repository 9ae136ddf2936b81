"""Device noise from .noise, impulse sensitivity from charge kicks, and phase noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
phase noise and jitter figure built here is an estimate from simulated sensitivities and
device noise.
"""
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
# integration band of the jitter rows
JITTER_BAND = (100e3, 156e6)


class NoiseError(ValueError):
    pass


# ngspice ascii rawfiles

def read_raw(path):
    """The first plot of an ascii rawfile as {name: array}. A name that repeats (BSIM-CMG
    gives some noise parts twice) gets '#2', '#3' and so on."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", -1))
            if count <= 0:
                raise NoiseError(f"{path}: no variable count before the variables")
            for _ in range(count):
                if index >= len(lines):
                    raise NoiseError(f"{path}: variable list cut short")
                fields = lines[index].split()
                index += 1
                if len(fields) < 2:
                    raise NoiseError(f"{path}: bad variable line {lines[index - 1]!r}")
                name = fields[1]
                repeat = 2
                while name in names:
                    name = f"{fields[1]}#{repeat}"
                    repeat += 1
                names.append(name)
        elif line.startswith("Values:"):
            break
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no Values section")
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex plots are not read here")
    points = int(header.get("No. Points", -1))
    if not names or points <= 0:
        raise NoiseError(f"{path}: no variables or no points")

    numbers = []
    for line in lines[index:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % len(names) == 0:
            # each point starts with its index
            fields = fields[1:]
        try:
            numbers.extend(float(field) for field in fields)
        except ValueError:
            raise NoiseError(f"{path}: value line {line!r} is not numeric") from None
        if len(numbers) >= points * len(names):
            break
    if len(numbers) != points * len(names):
        raise NoiseError(f"{path}: {len(numbers)} values for {points} points of {len(names)} variables")
    table = np.array(numbers).reshape(points, len(names))
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinite values")
    return {name: table[:, column] for column, name in enumerate(names)}


def device_noise(vectors, tolerance=0.01):
    """{device: (total, flicker)} power spectral densities (unit of the output squared per
    Hz) from a noise1 plot written with per-device parts. The devices' totals must add up
    to onoise_spectrum, so that a plot missing a device cannot pass."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("noise plot without frequency or onoise_spectrum")
    parts = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or "#" in name:
            continue
        device = name[len("onoise_"):]
        if device.endswith("_1overf"):
            parts.setdefault(device[:-len("_1overf")], {})["flicker"] = values**2
        elif device not in parts or "total" not in parts[device]:
            parts.setdefault(device, {})["total"] = values**2
    devices = {}
    for device, part in parts.items():
        if "total" not in part:
            continue
        if "flicker" in part:
            devices[device] = (part["total"], part["flicker"])
        # a part of a device (device_id, device_rs, ...) is in its device's total
        elif not any(device.startswith(other + "_") for other in parts if "flicker" in parts[other]):
            devices[device] = (part["total"], np.zeros_like(part["total"]))
    if not devices:
        raise NoiseError("noise plot without per-device parts; run noise with pts_per_summary")
    total = sum(psd for psd, _ in devices.values())
    expected = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(total - expected) > tolerance * expected + 1e-60):
        raise NoiseError("device parts do not add up to onoise_spectrum")
    return devices


# charge kicks

def kick_pwl(kicks, width):
    """PWL of a current source giving triangular kicks of the given charges: kicks is
    [(start, charge)], each kick lasting width."""
    if width <= 0:
        raise NoiseError("kick width must be positive")
    points = [(0.0, 0.0)]
    for start, charge in sorted(kicks):
        if start <= points[-1][0]:
            raise NoiseError(f"kick at {start:.4g} s overlaps the one before")
        peak = 2.0 * charge / width
        points += [(start, 0.0), (start + 0.5 * width, peak), (start + width, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


# white and flicker noise through an impulse sensitivity

def _cycle_mean(tau, values, period):
    """Mean over one period of a periodic function sampled at tau (wrapped at the end)."""
    tau = np.asarray(tau, dtype=float)
    values = np.asarray(values, dtype=float)
    if tau.ndim != 1 or tau.size < 3 or values.shape != tau.shape:
        raise NoiseError("need three or more points of one cycle")
    if np.any(np.diff(tau) <= 0) or tau[-1] - tau[0] >= period:
        raise NoiseError("points must ascend within one period")
    closed_tau = np.append(tau, tau[0] + period)
    closed = np.append(values, values[0])
    return float(np.trapezoid(closed, closed_tau) / period)


def diffusion(tau, isf, white, period):
    """Growth rate (s^2/s) of the variance of an oscillator's time error, from its ISF in
    seconds per coulomb and a cyclostationary white current noise (one-sided A^2/Hz) at the
    same points of one cycle: c = <h^2 S> / 2."""
    return 0.5 * _cycle_mean(tau, np.square(isf) * np.asarray(white), period)


def flicker_gain(tau, isf, flicker, period):
    """<h sqrt(K)>^2 (s^2 Hz), for a flicker current noise K/f (A^2) whose level follows the
    cycle; only the ISF's mean turns flicker into close-in phase noise."""
    return _cycle_mean(tau, np.asarray(isf) * np.sqrt(np.asarray(flicker)), period) ** 2


def free_running_s_phi(frequency, f0, white_diffusion, flicker):
    """One-sided phase noise S_phi (rad^2/Hz) of a free-running oscillator, 2 L(f), from the
    summed diffusion c (s^2/s) and flicker gain (s^2 Hz):
    L(f) = f0^2 c / f^2 + f0^2 <h sqrt(K)>^2 / (2 f^3)."""
    frequency = np.asarray(frequency, dtype=float)
    return 2.0 * f0**2 * (white_diffusion / frequency**2 + 0.5 * flicker / frequency**3)


def flicker_corner(white_diffusion, flicker):
    """Offset (Hz) where the 1/f^3 part equals the 1/f^2 part."""
    return 0.5 * flicker / white_diffusion


def edge_variance(tau, isf, white):
    """Variance (s^2) of one driven edge, from its ISF (s/C) and the white current noise
    (one-sided A^2/Hz) over the points tau around the edge: integral of h^2 S / 2."""
    tau = np.asarray(tau, dtype=float)
    if tau.ndim != 1 or tau.size < 2 or np.any(np.diff(tau) <= 0):
        raise NoiseError("edge points must ascend")
    return float(0.5 * np.trapezoid(np.square(isf) * np.asarray(white), tau))


# jitter

def jitter_rms(frequency, s_phi, f0, band=JITTER_BAND):
    """Integrated jitter (s rms) of a one-sided phase noise S_phi (rad^2/Hz) over the band,
    by the trapezoid rule on log-log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if frequency.ndim != 1 or frequency.shape != s_phi.shape or frequency.size < 2:
        raise NoiseError("frequency and S_phi must be matching 1-D arrays")
    if np.any(np.diff(frequency) <= 0) or np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise NoiseError("frequency must ascend and S_phi be finite and not negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"S_phi covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    grid = np.geomspace(low, high, 2000)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(s_phi, floor))))
    return math.sqrt(float(np.trapezoid(values, grid))) / (2 * math.pi * f0)


def l_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(0.5 * np.asarray(s_phi, dtype=float))


def kelvin(celsius):
    return celsius + ZERO_CELSIUS
