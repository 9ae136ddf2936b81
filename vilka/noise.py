"""Device noise from .noise, impulse sensitivity from charge kicks, and phase noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
phase noise and jitter figure built here is an estimate from simulated sensitivities and
device noise.
"""
import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from vilka import fit, measure, spice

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


# edges to a femtosecond

def fine_crossings(t, v, level, edge="rise"):
    """Times where v crosses level, each from the cubic through the four samples around it.
    Linear interpolation errs by about a femtosecond at 200 points a ring cycle, which is a
    few percent of a small kick's response."""
    if edge not in ("rise", "fall"):
        raise NoiseError(f"edge must be 'rise' or 'fall', got {edge!r}")
    try:
        t, v = measure._series(t, v, least=4)
        level = measure._number(level, "level")
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    high = v >= level
    if edge == "rise":
        found = np.flatnonzero(~high[:-1] & high[1:])
    else:
        found = np.flatnonzero(high[:-1] & ~high[1:])
    times = []
    for index in found:
        first = min(max(index - 1, 0), t.size - 4)
        span = t[index + 1] - t[index]
        x = (t[first:first + 4] - t[index]) / span
        roots = np.roots(np.polyfit(x, v[first:first + 4] - level, 3))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
        linear = (level - v[index]) / (v[index + 1] - v[index])
        fraction = roots[np.argmin(np.abs(roots - linear))] if roots.size else linear
        times.append(t[index] + fraction * span)
    return np.array(times)


def _edges(values, name, least):
    try:
        return measure._times(values, name, least)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None


# charge kicks to an impulse sensitivity

def kick_train(start, period, phases, lead_in=0, spacing=1):
    """Start times of kicks that step through one cycle in `phases` steps, `spacing` whole
    cycles apart, after `lead_in` kicks that only fill the tails."""
    if phases < 2 or lead_in < 0 or spacing < 1 or not period > 0:
        raise NoiseError("a kick train needs two or more phases, a whole spacing and a period")
    step = (spacing + 1 / phases) * period
    return [start + index * step for index in range(lead_in + phases)]


def kick_steps(reference, kicked, starts, width, end=None, settle=1.0):
    """Tau and edge shift of every kick of a train, from the rising edges of an unkicked
    reference run and of the kicked run, which start from the same state and share the
    kick sources' breakpoints.

    The shift is kicked minus reference edge time, read at the start of each kick, and
    after the last one at end or one kick spacing on, by carrying on the line through the
    two edges before. A kick's step is the shift read before the next kick less the shift
    read before it, and both edges must lie `settle` periods after the kick. Reading at
    evenly spaced moments rather than on the last edge lets the tails of earlier kicks add
    up over the train whether or not an edge falls between. Tau is the kick's centre after
    the kicked run's own last edge, so the shift built up by earlier kicks is taken off."""
    reference = _edges(reference, "reference edges", 3)
    kicked = _edges(kicked, "kicked edges", 3)
    if end is not None:
        reference, kicked = reference[reference < end], kicked[kicked < end]
    if kicked.size != reference.size:
        raise NoiseError(f"{kicked.size} kicked edges against {reference.size} reference edges")
    period = float(np.median(np.diff(reference)))
    shift = kicked - reference
    if np.max(np.abs(shift)) > 0.25 * period:
        raise NoiseError(f"the kicked run moved {np.max(np.abs(shift)):.3e} s, over a quarter period")
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or np.any(np.diff(starts) <= width):
        raise NoiseError("kick starts must ascend and not overlap")

    def reading(moment, earliest):
        last = np.searchsorted(reference, moment) - 1
        if last < 1 or reference[last - 1] < earliest or moment - reference[last] > period:
            raise NoiseError(f"no two settled edges just before {moment:.4e} s")
        slope = (shift[last] - shift[last - 1]) / (reference[last] - reference[last - 1])
        return shift[last] + slope * (moment - reference[last]), last

    if end is None:
        end = starts[-1] + (starts[-1] - starts[-2] if starts.size > 1 else period)
    moments = np.append(starts, end)
    readings, lasts = [0.0], [np.searchsorted(reference, starts[0]) - 1]
    if lasts[0] < 0:
        raise NoiseError(f"no edge before the first kick at {starts[0]:.4e} s")
    for start, moment in zip(starts, moments[1:]):
        value, last = reading(moment, start + width + settle * period)
        readings.append(value)
        lasts.append(last)
    readings = np.array(readings)
    taus = (starts + 0.5 * width - reference[lasts[:-1]] - readings[:-1]) % period
    return taus, np.diff(readings)


def isf_from_kicks(reference, kicked, starts, width, charge, lead_in=0, end=None, settle=1.0):
    """(tau, h) of a kicked node, sorted by tau, h in s/C and positive where a positive
    charge brings the edges earlier. The first lead_in kicks are dropped."""
    if not (math.isfinite(charge) and charge != 0):
        raise NoiseError(f"kick charge must be finite and not zero, got {charge}")
    taus, steps = kick_steps(reference, kicked, starts, width, end, settle)
    if lead_in >= taus.size:
        raise NoiseError(f"{taus.size} kicks, all of them lead-in")
    taus, isf = taus[lead_in:], -steps[lead_in:] / charge
    order = np.argsort(taus)
    return taus[order], isf[order]


def frequency_shift(reference, shifted):
    """Relative frequency change of a run against the reference it started beside, from the
    slope of the edge shift over the run's second half, and how far that slope moved from
    the first half's, as a share of it."""
    reference = _edges(reference, "reference edges", 8)
    shifted = _edges(shifted, "shifted edges", 8)
    if shifted.size != reference.size:
        raise NoiseError(f"{shifted.size} shifted edges against {reference.size} reference edges")
    shift = shifted - reference
    half = reference.size // 2
    slopes = [np.polyfit(np.arange(part.size), part, 1)[0]
              for part in (shift[:half + 1], shift[half:])]
    period = float(np.mean(np.diff(reference[half:])))
    if slopes[1] == 0:
        raise NoiseError("the shifted run kept the reference's frequency")
    return -slopes[1] / (period + slopes[1]), abs(slopes[1] - slopes[0]) / abs(slopes[1])


# bias points held for .noise

HOLD_INDUCTANCE = 1e9


def noise_deck(title, circuit, points, sweep, table, shorts=(), holds=(), probes=()):
    """.noise of a circuit at bias points ({node: voltage} each).

    The nodes in shorts are held by DC sources, and each one's output is the short-circuit
    noise current into it, read by a noiseless H source at 1 V per A. The nodes in holds
    are held through HOLD_INDUCTANCE, which fixes their bias point and leaves them free
    from 10 kHz up. The nodes in probes give their noise voltage. Point p's output o is
    written to {table}_{p}_{o}.raw."""
    outputs = [f"sense{index}" for index in range(len(shorts))] + list(probes)
    if not outputs or not points:
        raise NoiseError("a noise deck needs an output and a bias point")
    lines = [f"* {title}", circuit.rstrip(), "", "* bias point and readout"]
    for index, node in enumerate(shorts):
        lines += [f"vshort{index} {node} 0 dc 0", f"hsense{index} sense{index} 0 vshort{index} 1"]
    for index, node in enumerate(holds):
        lines += [f"vhold{index} hold{index} 0 dc 0",
                  f"lhold{index} {node} hold{index} {HOLD_INDUCTANCE:g}"]
    lines += ["vnoise noise_in 0 dc 0 ac 1", ".control", "set filetype=ascii"]
    for point_index, point in enumerate(points):
        missing = sorted((set(shorts) | set(holds)) - set(point))
        if missing:
            raise NoiseError(f"bias point {point_index} has no voltage for {missing}")
        lines += [f"alter vshort{index} dc = {point[node]:.9g}" for index, node in enumerate(shorts)]
        lines += [f"alter vhold{index} dc = {point[node]:.9g}" for index, node in enumerate(holds)]
        for output_index, output in enumerate(outputs):
            lines += [f"noise v({output}) vnoise {sweep} 1", "setplot noise1",
                      f"write {table}_{point_index}_{output_index}.raw all", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def analysis_temperatures(log):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


def white_and_flicker(vectors, frequency):
    """{device: (white, K)} of a noise plot: each device's white part at frequency (total less
    the model's own 1/f part, one-sided, output unit squared per Hz, log-interpolated) and
    its flicker coefficient K (flicker = K / f) at the plot's lowest frequency."""
    grid = vectors.get("frequency")
    if grid is None or grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise NoiseError("noise plot without an ascending frequency sweep")
    if not grid[0] * (1 - 1e-9) <= frequency <= grid[-1] * (1 + 1e-9):
        raise NoiseError(f"{frequency:.4g} Hz lies outside the sweep {grid[0]:.4g} to {grid[-1]:.4g} Hz")
    found = {}
    for device, (total, flicker) in device_noise(vectors).items():
        white = np.maximum(total - flicker, np.finfo(float).tiny)
        level = np.exp(np.interp(math.log(frequency), np.log(grid), np.log(white)))
        found[device] = (float(level), float(flicker[0] * grid[0]))
    return found


# ring phase noise at one band and vctrl

RING_OUTPUTS = ("ph0", "ph1", "ph2")
RING_GATES = ("xring.xstage0.g", "xring.xstage1.g", "xring.xstage2.g")
RING_CONTROL = "vctrl"
# nodes the deck's own sources drive
RING_SOURCES = ("vdd", "vdd_load", "vset", "b0", "b1", "b2", "b3", "b4")
RING_PARTS = (
    ("inverters", r"\.xring\.xstage\d+\.n(up|dn)$"),
    ("varactors", r"\.xring\.xstage\d+\.nvar$"),
    ("gate_bias", r"\.xring\.xstage\d+\.rv[ud]$"),
    ("bank_switches", r"\.xring\.xstage\d+\.ns\d+$"),
    ("filter_r3", r"^(r\.)?rfilter$"),
    ("ph0_loads", r"\.x(split|gate)\."),
)

# warm-up: vctrl settles through R3 with about 3.5 ns, so here it is fed through 100 ohm
WARM_UP = 8e-9
WARM_SAVED = 2e-9
WARM_STEP = 1e-12
WARM_FILTER = "100"

# kick trains
STEPS_PER_CYCLE = 200
KICK_STEPS = 4
# 0.05 fC put the double-charge kicks 5% off just after a ph0 edge at ss
KICK_CHARGE = 0.02e-15
PHASES = 24
# A kick's fast response has settled two cycles after it. What goes through the varactor
# gates settles with about 0.7 ns, and more slowly through vctrl, so the kicks come three
# cycles apart and the first eight of a train only build up those tails.
SPACING = 3
LEAD_IN = 8
LINEAR_KICKS = 12
LINEAR_FLOOR = 0.3
LINEAR_LIMIT = 0.03

# DC steps of vctrl and of the first gate
DC_STEP = 1e-3
DC_CYCLES = 24
DC_SETTLING_LIMIT = 0.05
DC_ASYMMETRY_LIMIT = 0.05
GATE_CHECK_LIMIT = 0.1
DRIFT_LIMIT = 1e-3

NOISE_DECADES = 4


def ring_nodes(band, switches=False):
    """{node: short name} of the nodes kicked at a band: the stage outputs, the varactor
    gates and, with switches, the switch nodes of the bank bits that are on.

    A free switch node passes its switch's noise to the stage output through the bit
    capacitor, where it is read at f0. At band 2 at ss that gave the bank 2.29% of the
    white diffusion, and holding and kicking the switch nodes gave 2.31% for half as much
    CPU again, so they are left free unless asked for."""
    nodes = dict(zip(RING_OUTPUTS, RING_OUTPUTS))
    nodes.update({gate: f"gate{stage}" for stage, gate in enumerate(RING_GATES)})
    if switches:
        nodes.update({f"xring.xstage{stage}.s{bit}": f"bank{stage}_{bit}"
                      for bit in range(5) if band >> bit & 1 for stage in range(3)})
    return nodes


def ring_part(device):
    for part, pattern in RING_PARTS:
        if re.search(pattern, device):
            return part
    return "other"


def filter_tail(netlist_text, cell="lpf"):
    """Value expressions of the filter's R3 and of its capacitors at vctrl, from the cell."""
    try:
        lines = fit.subckt_lines(netlist_text, cell)
    except fit.FitError as error:
        raise NoiseError(str(error)) from None
    ports = lines[0].split()[2:]
    if len(ports) != 3:
        raise NoiseError(f"{cell} has ports {ports}, expected vctrl1, vctrl and ground")
    vctrl1, vctrl, ground = ports
    series, shunts = [], []
    for line in lines[1:]:
        words = line.split()
        if len(words) < 4 or words[0][0].upper() not in "RC":
            continue
        nodes = set(words[1:3])
        if words[0][0].upper() == "R" and nodes == {vctrl1, vctrl}:
            series.append(words[3])
        elif words[0][0].upper() == "C" and nodes == {vctrl, ground}:
            shunts.append(words[3])
    if len(series) != 1 or not shunts:
        raise NoiseError(f"{cell} has no single R3 and capacitor at vctrl")
    return series[0], shunts


def ring_circuit(header, netlist, band, vctrl, netlist_text, filter_resistance=None,
                 sources=()):
    """The ring loaded as the ring bench loads it, at one band, with vctrl fed from a set
    level through the filter's R3 and its capacitors at vctrl."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < 32:
        raise NoiseError(f"band must be 0 to 31, got {band!r}")
    resistance, capacitors = filter_tail(netlist_text)
    lines = [f".include {header}", f".include {netlist}", ".include $ROOT/spice/ring.sp", "",
             "* supplies, separate for the ring and its loads",
             "vring vdd 0 {vdd}", "vload vdd_load 0 {vdd}", "", "* band code"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(5)]
    lines += ["", "* vctrl through the filter's R3, with its capacitors at vctrl",
              f"vset vset 0 {vctrl:.9g}", f"rfilter vset vctrl {filter_resistance or resistance}"]
    lines += [f"cfilter{index} vctrl 0 {value}" for index, value in enumerate(capacitors)]
    lines += ["", "xring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd 0 ring", "",
              "* ph0 loads: the divider's clock split and the clock gate, enabled, with their wires",
              "xsplit ph0 ckp ckn vdd_load 0 ck_split", "xgate ph0 vdd_load gck vdd_load 0 clk_gate",
              "cw_ckp ckp 0 {1f*cap_scale*wire_scale}", "cw_ckn ckn 0 {1f*cap_scale*wire_scale}",
              "cw_gck gck 0 {1f*cap_scale*wire_scale}", *sources]
    return "\n".join(lines) + "\n"


def transient_deck(title, circuit, step, stop, table, vectors, initial=None, sources=(),
                   uic=False):
    """A transient at a fixed maximum step, writing vectors to a wrdata table."""
    lines = [f"* {title}", circuit.rstrip(), *sources]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in initial.items()))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}{' uic' if uic else ''}",
              f"wrdata {table} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def kick_source(node, starts, width, charges, name="ikick"):
    return f"{name} 0 {node} " + kick_pwl(list(zip(starts, charges)), width)


@dataclasses.dataclass
class RingNoise:
    """Free-running phase noise of the ring at one band and vctrl, from schematic runs on
    transistors. Every figure is an estimate from impulse sensitivities and frozen-bias
    device noise, never a measured or simulated phase noise."""
    band: int
    vctrl: float
    temperature_c: float
    f0: float
    diffusion: float
    flicker: float
    flicker_corner: float
    parts: dict
    nodes: dict
    isf: dict
    kick_charge: float
    linearity: dict
    checks: dict
    cpu: dict

    def s_phi(self, frequency, part=None):
        """One-sided S_phi (rad^2/Hz) of the whole ring, or of one part."""
        if part is None:
            return free_running_s_phi(frequency, self.f0, self.diffusion, self.flicker)
        if part not in self.parts:
            raise NoiseError(f"no part {part!r}; the parts are {sorted(self.parts)}")
        entry = self.parts[part]
        return free_running_s_phi(frequency, self.f0, entry["diffusion"], entry["flicker"])

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            record = json.loads(text)
        except ValueError as error:
            raise NoiseError(f"ring noise record: {error}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        found = set(record) if isinstance(record, dict) else set()
        if found != names:
            raise NoiseError(f"ring noise record: missing {sorted(names - found)}, "
                             f"unknown {sorted(found - names)}")
        try:
            figures = [record[name] for name in ("f0", "diffusion", "flicker", "flicker_corner")]
            figures += [entry[key] for entry in record["parts"].values()
                        for key in ("diffusion", "flicker")]
        except (AttributeError, KeyError, TypeError):
            raise NoiseError("ring noise record: parts need a diffusion and a flicker gain") from None
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                   and math.isfinite(value) and value >= 0 for value in figures):
            raise NoiseError("ring noise record holds a negative or non-finite figure")
        if not record["f0"] > 0:
            raise NoiseError("ring noise record has no frequency")
        return cls(**record)


def ring_noise(run_dir, header, netlist, band, vctrl, temperature_c, slots=3,
               switches=False):
    """Free-running phase noise of the loaded ring at one band and vctrl (RingNoise).

    The ring warms up for WARM_UP, and every later run starts from the state at its end.
    Charge kicks at each stage output and at each varactor gate (and, with switches, at
    the switch nodes of the bank bits that are on) give the impulse sensitivity h(tau), one
    kick train a node, whose ph0 edges are compared with an unkicked reference run that
    shares its breakpoints. Kicks add linearly, so the step read between two kicks holds
    the last kick's fast response and the tail increments of the ones before. In a train
    of equal kicks whose phase advances slowly these increments add up to a settled tail
    at nearly the same phase, once the train has run longer than the tails last, which the
    lead-in kicks see to (kick_steps). vctrl responds only through the varactors'
    frequency, so its sensitivity is the DC one: the frequency change when the set level
    and the state at vctrl move by DC_STEP together (nothing has to settle), times the DC
    resistance at vctrl. The same DC measure at the first gate checks its kicked mean.

    Device noise comes from .noise at PHASES bias points of the warm-up's last cycle, with
    the stage outputs, the gates and vctrl held by DC sources whose short-circuit noise
    currents are read per device, and every other node held through HOLD_INDUCTANCE. We
    take the devices' noise as uncorrelated, also a device's noise at two held nodes, its
    white part as the level at f0 (low for a source behind a capacitor, such as a bank
    switch, whose current rises with frequency), and its flicker part as K/f from the
    model's own 1/f part. The gates' and vctrl's sensitivities are low-frequency values,
    which hold below their corners (about 45 MHz for R3 with C3, over 100 MHz at the gates)
    and overstate their noise above."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    runner = fit.Runner(run_dir, slots)

    def circuit(level=vctrl, **options):
        return ring_circuit(header, netlist, band, level, netlist_text, **options)

    kicked = ring_nodes(band, switches)
    held = list(kicked) + [RING_CONTROL]
    vdd, period, state, points = _warm_up(runner, circuit(filter_resistance=WARM_FILTER), held)
    resistance = _resistances(runner, circuit(), points[0])
    edges, starts, width = _kick_runs(runner, circuit, vctrl, vdd, period, state, resistance,
                                      kicked)
    reference = edges["reference"]
    f0 = 1 / float(np.mean(np.diff(reference)))
    drift = abs(np.diff(reference)[-1] - np.diff(reference)[0]) * f0
    if drift > DRIFT_LIMIT:
        raise NoiseError(f"the reference run's period drifts by {drift:.1e}; the warm-up is too short")

    # sensitivities
    isf = {}
    for node, name in kicked.items():
        tau, h = isf_from_kicks(reference, edges[f"kick_{name}"], starts, width,
                                KICK_CHARGE, LEAD_IN)
        isf[node] = {"tau": tau.tolist(), "h": h.tolist(), "method": "kicks"}
    linearity = _linearity(edges, starts, width)
    dc, checks = _dc_sensitivities(edges, period, resistance)
    grid = np.arange(PHASES) * period / PHASES
    isf[RING_CONTROL] = {"tau": grid.tolist(), "h": [dc[RING_CONTROL]] * PHASES, "method": "dc"}
    checks["gate0_mean_kicks"] = _cycle_mean(isf[RING_GATES[0]]["tau"], isf[RING_GATES[0]]["h"],
                                             1 / f0)
    checks["gate0_mean_dc"] = dc[RING_GATES[0]]
    checks["reference_drift"] = drift
    if abs(checks["gate0_mean_kicks"] - dc[RING_GATES[0]]) > GATE_CHECK_LIMIT * abs(dc[RING_GATES[0]]):
        raise NoiseError(f"the first gate's kicked mean {checks['gate0_mean_kicks']:.4g} s/C "
                         f"and its DC sensitivity {dc[RING_GATES[0]]:.4g} s/C disagree")

    # device noise, summed over the cycle
    white, flicker = _held_noise(runner, circuit(), points, held, f0, temperature_c, slots)
    sensitivity = {node: np.interp(grid, entry["tau"], entry["h"], period=1 / f0)
                   for node, entry in isf.items()}
    parts = {part: {"diffusion": 0.0, "flicker": 0.0} for part, _ in RING_PARTS + (("other", ""),)}
    nodes = {node: {"diffusion": 0.0, "flicker": 0.0} for node in held}
    for (node, device), levels in white.items():
        spread = diffusion(grid, sensitivity[node], levels, 1 / f0)
        gain = flicker_gain(grid, sensitivity[node], flicker[(node, device)], 1 / f0)
        for entry in (parts[ring_part(device)], nodes[node]):
            entry["diffusion"] += spread
            entry["flicker"] += gain
    total_diffusion = sum(entry["diffusion"] for entry in parts.values())
    total_flicker = sum(entry["flicker"] for entry in parts.values())
    return RingNoise(band=band, vctrl=vctrl, temperature_c=temperature_c, f0=f0,
                     diffusion=total_diffusion, flicker=total_flicker,
                     flicker_corner=flicker_corner(total_diffusion, total_flicker),
                     parts=parts, nodes=nodes, isf=isf, kick_charge=KICK_CHARGE,
                     linearity=linearity, checks=checks, cpu=dict(runner.cpu))


def _warm_up(runner, circuit, held):
    """vdd, the period, the state at the end, and every node's voltage at PHASES points of
    the last whole cycle, the first on a rising edge of ph0."""
    runner.run({"warm": f"""* ring warm-up
{circuit.rstrip()}
.ic v(ph0)=0 v(ph1)={{vdd}} v(ph2)=0
.control
set wr_singlescale
set wr_vecnames
tran {WARM_STEP:.3e} {WARM_UP:.4e} {WARM_UP - WARM_SAVED:.4e} {WARM_STEP:.3e}
wrdata warm.dat all
.endc
.end
"""})
    warm = fit.read_table(runner.run_dir / "warm.dat")
    if "ph0" not in warm or "vdd" not in warm:
        raise NoiseError("the warm-up table has no ph0 or vdd")
    vdd = float(np.mean(warm["vdd"]))
    edges = fine_crossings(warm["time"], warm["ph0"], vdd / 2)
    if edges.size < 3:
        raise NoiseError(f"{edges.size} rising edges of ph0 in the warm-up's last "
                         f"{WARM_SAVED:.1e} s; the ring does not oscillate")
    period = float(np.mean(np.diff(edges)))
    edge = edges[edges + period <= warm["time"][-1]][-1]
    state = {name: float(values[-1]) for name, values in warm.items()
             if "#" not in name and name != "time" and name not in RING_SOURCES}
    missing = sorted(set(held) - set(state))
    if missing:
        raise NoiseError(f"the warm-up table has no {missing}")
    points = [{node: float(np.interp(edge + tau, warm["time"], warm[node])) for node in state}
              for tau in np.arange(PHASES) * period / PHASES]
    return vdd, period, state, points


def _resistances(runner, circuit, point):
    """DC resistance at vctrl and at the first gate, with the stage outputs held."""
    holds = "\n".join(f"vtf{index} {node} 0 dc {point[node]:.9g}"
                      for index, node in enumerate(RING_OUTPUTS))
    runner.run({"resistance": f"""* DC resistance at vctrl and the first gate
{circuit.rstrip()}
{holds}
iprobe0 0 {RING_CONTROL} dc 0
iprobe1 0 {RING_GATES[0]} dc 0
.control
tf v({RING_CONTROL}) iprobe0
print all
tf v({RING_GATES[0]}) iprobe1
print all
.endc
.end
"""})
    log = (runner.run_dir / "resistance.log").read_text()
    found = {}
    for node in (RING_CONTROL, RING_GATES[0]):
        match = re.search(rf"output_impedance_at_v\({re.escape(node)}\) = ([-+0-9.eE]+)", log)
        if not match or not float(match.group(1)) > 0:
            raise NoiseError(f"no DC resistance at {node} in resistance.log")
        found[node] = float(match.group(1))
    return found


def _kick_runs(runner, circuit, vctrl, vdd, period, state, resistance, kicked):
    """ph0 rising edges of the reference, the kick trains, the linearity trains and the DC
    steps, by run name, with the kick starts and width."""
    step = period / STEPS_PER_CYCLE
    width = KICK_STEPS * step
    starts = kick_train(2 * period, period, PHASES, LEAD_IN, SPACING)
    vectors = ["v(ph0)"]
    gate_current = DC_STEP / resistance[RING_GATES[0]]
    decks = {}

    # Every run carries the kick source, with no charge where it kicks nothing, so that
    # all of them share the reference's breakpoints and time steps.
    def run(name, charges=(), node="ph0", level=vctrl, initial=state, sources=(),
            stop=starts[-1] + (SPACING + 0.5) * period):
        charges = list(charges) + [0.0] * (len(starts) - len(charges))
        decks[name] = transient_deck("ring kick train", circuit(level, sources=sources), step,
                                     stop, f"{name}.dat", vectors, initial,
                                     [kick_source(node, starts, width, charges)])

    run("reference")
    for node, name in kicked.items():
        run(f"kick_{name}", [KICK_CHARGE] * len(starts), node)
    for name, scale in (("half", 0.5), ("double", 2.0)):
        run(f"{name}_ph0", [scale * KICK_CHARGE] * LINEAR_KICKS,
            stop=starts[LINEAR_KICKS] + 0.5 * period)
    for name, sign in (("up", 1), ("down", -1)):
        moved = dict(state, **{RING_CONTROL: state[RING_CONTROL] + sign * DC_STEP})
        run(f"vctrl_{name}", level=vctrl + sign * DC_STEP, initial=moved,
            stop=DC_CYCLES * period)
        moved = dict(state, **{RING_GATES[0]: state[RING_GATES[0]] + sign * DC_STEP})
        run(f"gate_{name}", initial=moved, stop=DC_CYCLES * period,
            sources=[f"igate 0 {RING_GATES[0]} dc {sign * gate_current:.9g}"])
    runner.run(decks)
    edges = {}
    for name in decks:
        table = fit.read_table(runner.run_dir / f"{name}.dat")
        edges[name] = fine_crossings(table["time"], table["v(ph0)"], vdd / 2)
    return edges, starts, width


def _linearity(edges, starts, width):
    """Half and double charge on the first LINEAR_KICKS kicks at ph0, as the deviation of
    each strong kick's step from half and twice the step of the full charge."""
    end = starts[LINEAR_KICKS]
    _, full = kick_steps(edges["reference"], edges["kick_ph0"], starts[:LINEAR_KICKS], width, end)
    strong = np.abs(full) >= LINEAR_FLOOR * np.max(np.abs(full))
    found = {}
    for name, scale in (("half", 0.5), ("double", 2.0)):
        tau, steps = kick_steps(edges["reference"], edges[f"{name}_ph0"], starts[:LINEAR_KICKS],
                                width, end)
        found["tau"] = tau[strong].tolist()
        found[name] = (steps[strong] / (scale * full[strong]) - 1).tolist()
    worst = max(abs(value) for value in found["half"] + found["double"])
    if worst > LINEAR_LIMIT:
        raise NoiseError(f"the kicks are not linear: half or double charge is off by {worst:.1%}")
    return found


def _dc_sensitivities(edges, period, resistance):
    """DC sensitivity (s/C) of vctrl and of the first gate, and their settling checks."""
    stop = DC_CYCLES * period
    reference = edges["reference"][edges["reference"] < stop]
    shifts = {name: frequency_shift(reference, edges[name][edges[name] < stop])
              for name in ("vctrl_up", "vctrl_down", "gate_up", "gate_down")}
    checks = {"resistance_vctrl": resistance[RING_CONTROL],
              "resistance_gate0": resistance[RING_GATES[0]]}
    checks["dc_settling"] = max(settling for _, settling in shifts.values())
    if checks["dc_settling"] > DC_SETTLING_LIMIT:
        raise NoiseError(f"a DC step run's frequency moved by {checks['dc_settling']:.1%} "
                         "between its halves")
    found = {}
    for node, name in ((RING_CONTROL, "vctrl"), (RING_GATES[0], "gate")):
        current = DC_STEP / resistance[node]
        up, down = shifts[f"{name}_up"][0], shifts[f"{name}_down"][0]
        checks[f"{name}_asymmetry"] = abs(up + down) / abs(up - down)
        if checks[f"{name}_asymmetry"] > DC_ASYMMETRY_LIMIT:
            raise NoiseError(f"the DC steps at {node} are not symmetric")
        found[node] = (up - down) / (2 * current)
    return found, checks


def _held_noise(runner, circuit, points, held, f0, temperature_c, slots):
    """{(held node, device): array over the points} of white levels at f0 (A^2/Hz) and of
    flicker coefficients K (A^2)."""
    sweep = f"dec 1 {f0 / 10**NOISE_DECADES:.9g} {f0:.9g}"
    free = [node for node in points[0] if node not in held]
    groups = [list(range(len(points)))[index::slots] for index in range(slots)]
    decks = {f"noise{index}": noise_deck("ring held at bias points of its cycle", circuit,
                                         [points[point] for point in group], sweep,
                                         f"noise{index}", held, free)
             for index, group in enumerate(groups) if group}
    runner.run(decks)
    for name in decks:
        temperatures = analysis_temperatures((runner.run_dir / f"{name}.log").read_text())
        if not temperatures or any(abs(value - temperature_c) > 1e-6 for value in temperatures):
            raise NoiseError(f"{name} ran at {sorted(set(temperatures))} C, not {temperature_c} C")
    white, flicker = {}, {}
    for index, group in enumerate(groups):
        for position, point in enumerate(group):
            for output, node in enumerate(held):
                plot = read_raw(runner.run_dir / f"noise{index}_{position}_{output}.raw")
                for device, (level, coefficient) in white_and_flicker(plot, f0).items():
                    white.setdefault((node, device), np.zeros(len(points)))[point] = level
                    flicker.setdefault((node, device), np.zeros(len(points)))[point] = coefficient
    return white, flicker


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="free-running phase noise of the ring at one band and vctrl (estimate)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"),
                        choices=sorted(spice.corners()))
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--run-dir")
    parser.add_argument("--switches", action="store_true",
                        help="hold and kick the switch nodes of the bank bits that are on")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir or spice.ROOT / "build" / "runs" / f"noise-ring-{args.corner}").resolve()
    temperature = float(os.environ.get("SIGNOFF_TEMP") or spice.corners()[args.corner]["temp"])
    try:
        header, netlist = spice.context(run_dir, args.corner)
        result = ring_noise(run_dir, header, netlist, args.band, args.vctrl, temperature,
                            switches=args.switches)
    except (NoiseError, fit.FitError, spice.SimulationError) as error:
        print(f"ring noise failed: {error}", file=sys.stderr)
        return 1
    (run_dir / "ring_noise.json").write_text(result.to_json())

    # schematic, transistors; estimates from sensitivities and device noise
    print(f"ring_f0_ghz = {result.f0 / 1e9:.6g}")
    print(f"ring_diffusion_s2_per_s = {result.diffusion:.4e}")
    print(f"ring_flicker_s2_hz = {result.flicker:.4e}")
    print(f"ring_flicker_corner_khz = {result.flicker_corner / 1e3:.4g}")
    for offset, label in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m")):
        print(f"ring_l_{label}_dbc = {float(l_dbc(result.s_phi(offset))):.2f}")
    for part, entry in result.parts.items():
        for kind in ("diffusion", "flicker"):
            total = getattr(result, kind)
            share = 100 * entry[kind] / total if total > 0 else 0.0
            print(f"ring_{kind}_share_{part}_pct = {share:.2f}")
    print(f"ring_linearity_worst_pct = "
          f"{100 * max(abs(value) for value in result.linearity['half'] + result.linearity['double']):.2f}")
    print(f"ring_noise_cpu_s = {sum(result.cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
