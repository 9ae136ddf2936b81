"""Loop model parameters from block runs at one corner."""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from vilka import measure, spice
from vilka.loop import PULSE_SCALE_RANGE, Curve, LoopParams

F_REF = 312.5e6
N_TARGET = 20
BANDS = 32
PUMP_CODES = range(4, 16)
GRID_POINTS = 5
PUMP_POINTS = 3
WINDOW_MARGIN = 0.15
BENCHES = spice.ROOT / "benches"

# Each band first runs a short probe at the lowest level, and its staircase then lasts
# a number of the ring's own periods. The frequency of a step is its last whole period.
# The varactor's gate node settles with about 0.5 ns, so a step of 90 mV still reads about
# 0.3% low after three periods at 6 GHz.
SETTLE_CYCLES = 3.0
MEASURE_CYCLES = 2.0
# averaging windows a ring cycle, and how far a step may lie off the fitted dwell
STEP_WINDOWS = 16
STEP_SLIP = 0.1
# a settled step must lie within a quarter of the least gap of its own level
LEVEL_SHARE = 0.25
BAND_GROUPS = (range(0, 16), range(16, 32))
# Bands that reach the output range over the window run the fine level list, with the
# locking window split to an eighth of the control window. The others run the window ends
# and the park levels only. A band is in reach within REACH_MARGIN of the range.
OUTPUT_RANGE = (5.0e9, 7.5e9)
REACH_MARGIN = 0.02
FINE_SHARE = 8
DECK_LEVELS = 12
RING_LINE = re.compile(r"^band (\d+): probe ([-+0-9.eE]+) s, top ([-+0-9.eE]+) s, "
                       r"levels (\d+)\s*$", re.M)
# Time points a ring period for each group. ASAP7 aborts the slowest bands on the time step
# at 60 (bands 28 to 31 at tt, 26 to 31 at ss, 19 and 22 at ff) but not at 80; a band that
# stops short still runs again at RETRY_STEPS.
GROUP_STEPS = (60, 80)
RETRY_STEPS = 120

LEAK_BENCH = spice.ROOT / "benches" / "vctrl_leak.sp"
LEAK_LINE = re.compile(r"^at ([-+0-9.eE]+) V: ([-+0-9.eE]+) nA in all", re.M)
# Shorter than the bench: at tt the sum over 14 to 34 ns is within 0.15 nA of the sum over
# 24 to 64 ns. The ring's mean current is a small rest of a microampere ripple and moves by
# several nA with the time step (1.1 nA at 2 ps, 5.5 nA at 3 ps), so the step stays at 2 ps.
LEAK_SETTLE = 14e-9
LEAK_AVERAGE = 20e-9
LEAK_STEP = 2e-12
HOLD_LINE = "Vhold vctrl1 0 {hold}"
# The load step: the park buffer's 0.3 pF compensation capacitor charges through its
# off-state pull-down with about 3 ns, so the charge is read 10 ns after the step. An AC run
# does not serve: it sees the ring at its operating point, not running, and read the ring's
# load 1.2, 11 and 191% above the step at tt, ss and ff.
LOAD_STEP = 0.02
LOAD_DWELL = 10e-9
LOAD_LINE = re.compile(r"^load: vctrl1 ([-+0-9.eEna]+) fF, vctrl ([-+0-9.eEna]+) fF", re.M)
LOAD_LIMIT = 5e-12

# pump run
PUMP_PERIOD = 1.5e-9
PUMP_PULSE = 400e-12
UP_START = 0.2e-9
DN_START = 0.9e-9
# the pump's currents settle within 0.1% 12 ns after the supply ramp
PUMP_WARM_UP = 12e-9
# largest time step of the pump run, ps
PUMP_STEP = 10
POINT_SETTLE = 8
# park run: the buffer only answers a small load once it has settled on its level, and a
# forced voltage saturates it, so the path is read from current steps as the park bench does
PARK_TEST = 40e-6
PARK_SETTLE = 40e-9
PARK_DWELL = 15e-9
# 20 ps code steps stop ASAP7 on the time step in the bias at ff
CODE_EDGE = 200e-12

# divider run: the first fb edge, about 5 ns in, already has the settled delay, so fb is read
# from the second reference period on and 2.6 periods give two edges
DIVIDER_PERIODS = 2.6
DIVIDER_SETTLE = 0.5e-9 + 1 / F_REF

# PFD and charge run: pump settled with the PFD in reset, then (fb offset, periods) bursts,
# each read on its last period. The first period after a change of offset still reads the
# early charge 0.4% off (tt), which moves the event charge by a third, so the bursts stay
# as long as they were.
CHARGE_START = 12e-9
CHARGE_OFFSET = 30e-12
CHARGE_BURSTS = ((0.0, 3), (CHARGE_OFFSET, 2), (-CHARGE_OFFSET, 2))
CHARGE_CODE = 8
CHARGE_STEP = 2e-12
PFD_HOLD_LINE = "vhold vctrl1 0 {hold}"

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FitError(RuntimeError):
    pass


# extraction

def period(time_axis, wave, level, start=None, stop=None, least=3):
    """Mean period of the rising crossings of level between start and stop."""
    try:
        edges = measure.crossings(time_axis, wave, level)
    except measure.MeasureError as error:
        raise FitError(f"no period: {error}") from None
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least:
        raise FitError(f"{edges.size} rising edges in the window, {least} needed")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def current_from_charge(time_axis, current, start, stop):
    """Charge between start and stop divided by the time, signed as the record."""
    try:
        time_axis, current = measure._series(time_axis, current, least=2)
    except measure.MeasureError as error:
        raise FitError(f"no current: {error}") from None
    if not stop > start:
        raise FitError(f"empty interval {start:.4e} to {stop:.4e} s")
    if start < time_axis[0] or stop > time_axis[-1]:
        raise FitError(f"interval {start:.4e} to {stop:.4e} s lies outside the record")
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate(([start], time_axis[inside], [stop]))
    values = np.interp(points, time_axis, current)
    return float(np.trapezoid(values, points)) / (stop - start)


def spice_number(text, params):
    """A value such as 4k, 1.5e-12 or {40p*cap_scale}; names in braces come from params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        value = 1.0
        for factor in text[1:-1].split("*"):
            factor = factor.strip()
            if re.fullmatch(r"[A-Za-z_]\w*", factor):
                if factor not in params:
                    raise FitError(f"unknown parameter {factor} in {text}")
                value *= float(params[factor])
            else:
                value *= spice_number(factor, params)
        return value
    match = SPICE_NUMBER.match(text)
    if not match:
        raise FitError(f"not a value: {text!r}")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return float(mantissa) * SUFFIXES[key]
    if suffix and suffix not in ("ohm", "f", "h"):
        raise FitError(f"unknown unit suffix in {text!r}")
    return float(mantissa)


def element(line, params):
    """(kind, name, node_a, node_b, value) of a resistor or capacitor line."""
    words = line.split()
    if len(words) < 4 or words[0][0].upper() not in "RC":
        raise FitError(f"not a resistor or capacitor: {line!r}")
    for word in words[4:]:
        if not re.fullmatch(r"\w+=\S+", word):
            raise FitError(f"unexpected field {word!r} in {line!r}")
        if word.lower().startswith("m=") and word.lower() != "m=1":
            raise FitError(f"multiplier in {line!r}")
    value = spice_number(words[3], params)
    if not value > 0:
        raise FitError(f"value must be positive in {line!r}")
    return words[0][0].upper(), words[0], words[1], words[2], value


def filter_values(netlist_text, params, cell="lpf"):
    """R1, C1, C2, R3 and C3 of the filter, found by where each element sits.

    R1 runs from vctrl1 to the zero node and R3 from vctrl1 to vctrl. Every capacitor to
    ground at a node counts towards that node's capacitor, wire loads included.
    """
    lines = subckt_lines(netlist_text, cell)
    ports = lines[0].split()[2:]
    if len(ports) != 3:
        raise FitError(f"{cell} has ports {ports}, expected vctrl1, vctrl and ground")
    vctrl1, vctrl, ground = ports
    resistors, capacitors = [], []
    for line in lines[1:]:
        if not line.strip() or line.lstrip()[0] in "*.":
            continue
        kind, name, node_a, node_b, value = element(line, params)
        (resistors if kind == "R" else capacitors).append((name, node_a, node_b, value))

    def between(first, second):
        return [item for item in resistors if {item[1], item[2]} == {first, second}]

    series = between(vctrl1, vctrl)
    others = [item for item in resistors if item not in series]
    if len(series) != 1 or len(others) != 1 or vctrl1 not in others[0][1:3]:
        raise FitError(f"{cell} is not the third-order filter: resistors {resistors}")
    zero = others[0][2] if others[0][1] == vctrl1 else others[0][1]

    def to_ground(node):
        values = [item[3] for item in capacitors if {item[1], item[2]} == {node, ground}]
        if not values:
            raise FitError(f"no capacitor from {node} to {ground} in {cell}")
        return sum(values)

    stray = [item for item in capacitors if ground not in item[1:3]]
    if stray:
        raise FitError(f"floating capacitors in {cell}: {stray}")
    return {"r1": others[0][3], "c1": to_ground(zero), "c2": to_ground(vctrl1),
            "r3": series[0][3], "c3": to_ground(vctrl)}


def continued_lines(text):
    """Lines of a deck or netlist, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_lines(netlist_text, cell):
    """Lines of one subcircuit, continuations joined."""
    joined = continued_lines(netlist_text)
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            for end in range(index + 1, len(joined)):
                if joined[end].split()[:1] and joined[end].split()[0].lower() == ".ends":
                    return joined[index:end]
            raise FitError(f"{cell} has no .ends")
    raise FitError(f"no subcircuit {cell} in the netlist")


def vctrl_grid(window, parks, least=GRID_POINTS, fine_share=None):
    """The window's ends and the park levels, with points put into the widest gaps until
    no gap exceeds a quarter of the window and there are at least `least` points. With
    fine_share, no gap between the lowest and highest park level exceeds that share of the
    window either."""
    low, high = window
    if not high > low:
        raise FitError(f"bad window {window}")
    for level in parks:
        if not math.isfinite(level):
            raise FitError(f"park level {level} is not a number")
    points = sorted({float(low), float(high), *(float(level) for level in parks)})

    def limit(a, b):
        if fine_share and min(parks) - 1e-12 <= a and b <= max(parks) + 1e-12:
            return (high - low) / fine_share
        return (high - low) / 4

    while True:
        excess = [(b - a) - limit(a, b) for a, b in zip(points, points[1:])]
        widest = int(np.argmax(excess))
        if excess[widest] <= 1e-12 and len(points) >= least:
            return points
        if excess[widest] <= 1e-12:
            widest = int(np.argmax(np.diff(points)))
        points.insert(widest + 1, 0.5 * (points[widest] + points[widest + 1]))


def read_table(path):
    """Columns of a wrdata table by their vector names."""
    lines = Path(path).read_text().splitlines() if Path(path).exists() else []
    if len(lines) < 3:
        raise FitError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise FitError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    # wrdata of all vectors writes the scale again among them
    repeats = [index for index, name in enumerate(names) if name == "time" and index > 0]
    if repeats and all(np.array_equal(data[:, index], data[:, 0]) for index in repeats):
        keep_columns = [index for index in range(len(names)) if index not in repeats]
        names = [names[index] for index in keep_columns]
        data = data[:, keep_columns]
    if len(set(names)) != len(names) or names[0] != "time":
        raise FitError(f"{path}: columns {names}, expected time first and no name twice")
    table = {name: data[:, index] for index, name in enumerate(names)}
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {name: column[keep] for name, column in table.items()}


# decks

def deck_text(name, header, netlist, params=None):
    """benches/fit_<name>.sp on this run's header and cells, with params written after the
    deck so that they win over its defaults."""
    path = BENCHES / f"fit_{name}.sp"
    if not path.exists():
        raise FitError(f"no deck {path}")
    title, _, body = path.read_text().partition("\n")
    lines = [line for line in body.splitlines() if line.strip().lower() != ".end"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    return (f"* {title.lstrip('* ')}\n.include {header}\n.include {netlist}\n"
            + "\n".join(lines) + "\n.end\n")


def band_mask(bands):
    mask = 0
    for band in bands:
        if not 0 <= band < BANDS:
            raise FitError(f"no band {band}")
        mask |= 1 << band
    return mask


def ring_params(fine, coarse, bands, steps, fine_bands=None):
    """Parameters of the ring deck: the two level lists padded to the deck's length, and
    either a chosen fine set or the deck's own choice by reach."""
    params = {"bands": band_mask(bands), "steps": steps,
              "step_cycles": SETTLE_CYCLES + MEASURE_CYCLES,
              "fine_levels": len(fine), "coarse_levels": len(coarse),
              "reach_low": f"{OUTPUT_RANGE[0] * (1 - REACH_MARGIN):.6e}",
              "reach_high": f"{OUTPUT_RANGE[1] * (1 + REACH_MARGIN):.6e}"}
    for prefix, levels in (("f", fine), ("c", coarse)):
        if not 4 <= len(levels) <= DECK_LEVELS:
            raise FitError(f"the ring deck takes 4 to {DECK_LEVELS} levels, got {len(levels)}")
        padded = list(levels) + [levels[-1]] * (DECK_LEVELS - len(levels))
        params.update({f"{prefix}{index}": f"{level:.5f}" for index, level in enumerate(padded)})
    if fine_bands is None:
        params.update(choose=1, fine_bands=0)
    else:
        params.update(choose=0, fine_bands=band_mask(fine_bands))
    return params


def ring_levels(log, bands, fine, coarse):
    """{band: levels it ran} from the ring deck's log, one line for each band it ran."""
    found = {}
    for band, _, _, levels in RING_LINE.findall(log):
        band, levels = int(band), int(levels)
        if band in found:
            raise FitError(f"the ring run reported band {band} twice")
        if levels not in (len(fine), len(coarse)) or len(fine) == len(coarse):
            raise FitError(f"band {band} ran {levels} levels")
        found[band] = list(fine) if levels == len(fine) else list(coarse)
    missing = sorted(set(bands) - set(found))
    extra = sorted(set(found) - set(bands))
    if missing or extra:
        raise FitError(f"the ring run reported no line for bands {missing}, "
                       f"and lines for bands {extra} it was not given")
    return found


def in_reach(curve):
    """True when a band's curve over the window meets the output range, within the margin."""
    low, high = OUTPUT_RANGE
    return (curve[-1] >= low * (1 - REACH_MARGIN)) and (curve[0] <= high * (1 + REACH_MARGIN))


def on_grid(curve, points, grid):
    """A coarse band's curve at every point of the fine grid, through the model's own
    monotone cubic."""
    if not set(np.round(points, 9)) <= set(np.round(grid, 9)):
        raise FitError(f"the coarse levels {points} are not on the grid {grid}")
    return [Curve(points, curve)(level) for level in grid]


def read_staircase(table, points, vdd):
    """Dwell of a band's staircase and the settled level of each step, the first level held
    for two steps.

    The varactors' return current ripples vctrl at the ring's harmonics by tens of mV, more
    than half a small step, so vctrl is averaged over whole ring cycles first. Each step is
    where that average last rises through the halfway point to its level, and the dwell is
    fitted to all the steps.
    """
    levels = [points[0]] + list(points)
    if len(points) < 4 or np.any(np.diff(points) <= 0):
        raise FitError(f"the staircase needs four rising levels or more, got {points}")
    missing = [name for name in ("time", "v(ph0)", "v(vctrl)") if name not in table]
    if missing:
        raise FitError(f"the ring run wrote no {', '.join(missing)}")
    steps = np.arange(2, len(levels))
    try:
        edges = measure.crossings(table["time"], table["v(ph0)"], vdd / 2)
        middles, means = measure.cycle_means(table["time"], table["v(vctrl)"], edges,
                                             STEP_WINDOWS)
        rising = [measure.crossings(middles, means, 0.5 * (levels[step - 1] + levels[step]))
                  for step in steps]
    except measure.MeasureError as error:
        raise FitError(f"no cycle average of vctrl: {error}") from None
    for step, found in zip(steps, rising):
        if found.size == 0:
            raise FitError(f"vctrl never rises to its level of {levels[step]} V")
    times = np.array([found[-1] for found in rising])
    # the source's 20 ps ramp and its RC put each step some 30 ps late, so the delay is fitted too
    dwell, delay = (float(value) for value in np.polyfit(steps, times, 1))
    slip = np.abs(times - steps * dwell - delay)
    if not (dwell > 0 and 0 <= delay < dwell / 2) or np.any(slip > STEP_SLIP * dwell):
        raise FitError(f"steps at {times} s do not follow one dwell")

    settled = []
    tolerance = LEVEL_SHARE * float(np.min(np.diff(points)))
    for index, level in enumerate(points):
        step_start = (index + 1) * dwell
        start = step_start + SETTLE_CYCLES / (SETTLE_CYCLES + MEASURE_CYCLES) * dwell
        inside = edges[(edges >= start) & (edges <= step_start + dwell)]
        if inside.size < 2:
            raise FitError(f"no whole ring cycle on the settled step at {level} V")
        average = float(measure.cycle_means(table["time"], table["v(vctrl)"],
                                            inside[[0, -1]])[1][0])
        if abs(average - level) > tolerance:
            raise FitError(f"the step at {level} V settles at {average:.4f} V")
        settled.append(average)
    return dwell, settled


def step_length(table, points, vdd):
    return read_staircase(table, points, vdd)[0]


def ring_complete(table, points, vdd):
    """True when the staircase ran to its end."""
    try:
        dwell = step_length(table, points, vdd)
    except FitError:
        return False
    return table["time"][-1] >= 0.99 * (len(points) + 1) * dwell


def band_curve(table, points, band, vdd):
    """Ring frequency at each step of one band's staircase (the first step is doubled), from
    the last whole period of the step."""
    dwell = step_length(table, points, vdd)
    try:
        edges = measure.crossings(table["time"], table["v(ph0)"], vdd / 2)
    except measure.MeasureError as error:
        raise FitError(f"band {band}: no ring edges: {error}") from None
    frequencies = []
    for index in range(len(points)):
        step_start = (index + 1) * dwell
        start = step_start + SETTLE_CYCLES / (SETTLE_CYCLES + MEASURE_CYCLES) * dwell
        inside = edges[(edges >= start) & (edges <= step_start + dwell)]
        if inside.size < 2:
            raise FitError(f"band {band}: {inside.size} rising edges at {points[index]} V, "
                           f"2 needed")
        frequencies.append(1.0 / (inside[-1] - inside[-2]))
    return frequencies


def pump_plan(pump_points):
    """Slots of one pump period each: (code, vctrl1, measured)."""
    slots = []
    warm = int(round(PUMP_WARM_UP / PUMP_PERIOD))
    slots += [(8, pump_points[0], False)] * warm
    for level in pump_points:
        # Each point starts at the highest code and steps down, because the down current's
        # replica servo settles slowly at low currents: after a 0.18 V step at code 4 it still
        # read 14% low five periods later (ss).
        slots += [(PUMP_CODES[-1], level, False)] * POINT_SETTLE
        for code in reversed(PUMP_CODES):
            slots += [(code, level, False), (code, level, True)]
    return slots


def pwl(points, edge=20e-12):
    """PWL text from (time, value) pairs with steps of the given edge between levels."""
    text = [f"0 {points[0][1]}"]
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if value_b != value_a:
            text.append(f"{time_b:.6e} {value_a} {time_b + edge:.6e} {value_b}")
    return " ".join(text)


def pump_sources(slots, names):
    """The pump deck's code, enable and hold sources for the slots, with the vctrl1 level
    of each slot given by its name in names ({level: text})."""
    pulsed = len(slots) * PUMP_PERIOD
    times = [index * PUMP_PERIOD for index in range(len(slots))]
    lines = []
    for bit in range(4):
        levels = [(t, "{vdd}" if slot[0] >> bit & 1 else "0") for t, slot in zip(times, slots)]
        lines.append(f"vicp{bit} icp{bit} 0 pwl({pwl(levels, CODE_EDGE)})")
    lines.append(f"ven en 0 pwl({pwl([(0.0, '{vdd}'), (pulsed, '0')])})")
    hold = [(t, names[slot[1]]) for t, slot in zip(times, slots)]
    lines.append(f"vhold vctrl1 0 pwl({pwl(hold)})")
    return lines


PUMP_NAMES = ("{vlo}", "{vmid}", "{vhi}")


def pump_deck(header, netlist, pump_points):
    """The pump deck at the three vctrl1 levels, refused unless its sources follow
    pump_plan, since the currents are read by the plan's slots."""
    if len(pump_points) != len(PUMP_NAMES):
        raise FitError(f"the pump deck takes {len(PUMP_NAMES)} levels, got {pump_points}")
    names = dict(zip(pump_points, PUMP_NAMES))
    lines = [" ".join(line.split()) for line in
             continued_lines((BENCHES / "fit_pump.sp").read_text())]
    slots = pump_plan(pump_points)
    for source in pump_sources(slots, names):
        if source not in lines:
            raise FitError(f"the pump deck has no line {source[:40]}... of the plan")
    pulses = [line for line in lines if line.endswith(f"{{tper}} {len(slots)})")]
    run = f"tran 2p {len(slots) * PUMP_PERIOD:.6e} 0 {PUMP_STEP}p uic"
    if run not in lines or len(pulses) != 2:
        raise FitError(f"the pump deck's run or pulses do not last the plan's {len(slots)} "
                       f"periods")
    return deck_text("pump", header, netlist, {
        name.strip("{}"): f"{level:.5f}" for level, name in names.items()})


def pump_currents(table, slots, pump_points):
    """Up and down currents [code][point] in A, both positive for a working pump."""
    up = np.zeros((16, len(pump_points)))
    down = np.zeros((16, len(pump_points)))
    for index, (code, level, measured) in enumerate(slots):
        if not measured:
            continue
        start = index * PUMP_PERIOD
        point = pump_points.index(level)
        # the middle of each pulse, away from its edges
        up[code][point] = current_from_charge(
            table["time"], table["i(vhold)"], start + UP_START + 150e-12,
            start + UP_START + PUMP_PULSE - 50e-12)
        down[code][point] = -current_from_charge(
            table["time"], table["i(vhold)"], start + DN_START + 150e-12,
            start + DN_START + PUMP_PULSE - 50e-12)
    return up, down


def park_resistance(table):
    """Output resistance of the park path from the settled vctrl1 before, during and after
    the push; the mean of the two sides takes out a slow drift."""
    time_axis, vctrl1 = table["time"], table["v(vctrl1)"]
    if time_axis[-1] < PARK_SETTLE + 2 * PARK_DWELL - 1e-12:
        raise FitError(f"park run ends at {time_axis[-1]:.4e} s")

    def level(moment):
        return float(np.interp(moment, time_axis, vctrl1))

    before = level(PARK_SETTLE - 0.5e-9)
    pushed = level(PARK_SETTLE + PARK_DWELL - 0.5e-9)
    pulled = level(PARK_SETTLE + 2 * PARK_DWELL - 0.5e-9)
    resistance = (pushed - (before + pulled) / 2) / (1.5 * PARK_TEST)
    if not resistance > 0:
        raise FitError(f"park path reads {resistance:.3e} ohm")
    return resistance


def leak_deck(header, netlist, level):
    """The vctrl-net leakage bench's circuit, on this run's header and cells, at one level,
    followed by a small step of vctrl1 for the capacitance that the pump, the park buffer
    and the ring add to the filter's nodes. Its own control block runs three levels; the fit
    needs only vpark_mid."""
    title, _, body = LEAK_BENCH.read_text().partition("\n")
    circuit = body.split(".control")[0]
    if circuit.count(HOLD_LINE) != 1:
        raise FitError(f"the leakage bench has no line {HOLD_LINE!r}")
    step = LEAK_SETTLE + LEAK_AVERAGE
    stop = step + LOAD_DWELL
    circuit = circuit.replace(HOLD_LINE, f"Vhold vctrl1 0 pwl(0 {{hold}} {step:.4e} {{hold}} "
                                         f"{step + 20e-12:.4e} {{hold+{LOAD_STEP}}})")
    return f"""* {title.lstrip('* ')}, at {level:.4f} V, and the load on the filter
.include {header}
.include {netlist}
{circuit}
.control
alterparam hold = {level:.5f}
reset
tran 1p {stop:.4e} 0 {LEAK_STEP:.1e} uic
let half = v(vdd_ring)[0] / 2

* leakage over whole ring cycles
meas tran cycle_start when v(ph0)=$&half rise=LAST from={LEAK_SETTLE:.4e} to={LEAK_SETTLE + 1e-9:.4e}
meas tran cycle_end when v(ph0)=$&half rise=LAST from={step - 1e-9:.4e} to={step:.4e}
meas tran pump avg i(Vsense_pump) from=$&cycle_start to=$&cycle_end
meas tran park avg i(Vsense_park) from=$&cycle_start to=$&cycle_end
meas tran ring avg i(Vsense_ring) from=$&cycle_start to=$&cycle_end
meas tran vctrl_at find v(vctrl1) at={LEAK_SETTLE:.4e}
let pump_na = pump*1e9
let park_na = park*1e9
let ring_na = ring*1e9
let total_na = pump_na + park_na + ring_na
echo "at $&vctrl_at V: $&total_na nA in all, pump $&pump_na nA, park $&park_na nA, ring $&ring_na nA"

* charge after the step, over whole ring cycles, less the leakage
meas tran load_end when v(ph0)=$&half rise=LAST from={stop - 1e-9:.4e}
meas tran q_pump integ i(Vsense_pump) from=$&cycle_end to=$&load_end
meas tran q_park integ i(Vsense_park) from=$&cycle_end to=$&load_end
meas tran q_ring integ i(Vsense_ring) from=$&cycle_end to=$&load_end
let span = load_end - cycle_end
let vctrl1_ff = (q_pump + q_park - (pump + park) * span) / {LOAD_STEP} * 1e15
let vctrl_ff = (q_ring - ring * span) / {LOAD_STEP} * 1e15
echo "load: vctrl1 $&vctrl1_ff fF, vctrl $&vctrl_ff fF"
.endc
.end
"""


def leakage_at(log, level):
    """Current into the vctrl net at level, from the leakage run's sum of the blocks. The
    run counts current drawn from the net as positive."""
    found = LEAK_LINE.findall(log)
    if len(found) != 1:
        raise FitError(f"the leakage run printed {len(found)} points, one expected")
    at, total = (float(value) for value in found[0])
    if not (math.isfinite(at) and math.isfinite(total)):
        raise FitError(f"the leakage run printed {found[0]}")
    if abs(at - level) > 1e-3:
        raise FitError(f"the leakage run held {at} V, not {level} V")
    return -total * 1e-9


def net_loads(log):
    """Capacitance (F) that the pump and park buffer add at vctrl1 and the ring at vctrl."""
    found = LOAD_LINE.findall(log)
    if len(found) != 1:
        raise FitError(f"the leakage run printed {len(found)} load lines, one expected")
    loads = [float(value) * 1e-15 for value in found[0]]
    for value in loads:
        if not (math.isfinite(value) and 0 <= value < LOAD_LIMIT):
            raise FitError(f"load of {value} F on the filter's nodes is not credible")
    return tuple(loads)


def pfd_deck(header, netlist, park_mid):
    """PFD and pump at code 8 with vctrl1 held: ref and fb in phase, then fb lagging and
    leading by CHARGE_OFFSET, each for a burst of reference periods."""
    text = deck_text("pfd", header, netlist, {
        "f_ref": F_REF, "start": CHARGE_START, "offset": CHARGE_OFFSET, "tstep": CHARGE_STEP,
        **{f"burst{index}": cycles for index, (_, cycles) in enumerate(CHARGE_BURSTS)}})
    # The jitter estimate lifts the lines from xpfd to vhold into decks of its own, so the
    # hold level goes into the source line rather than a parameter.
    if text.count(PFD_HOLD_LINE) != 1:
        raise FitError(f"the PFD deck has no line {PFD_HOLD_LINE!r}")
    return text.replace(PFD_HOLD_LINE, f"vhold vctrl1 0 {park_mid:.5f}")


def burst_charges(table):
    """Charge into vctrl1 over the last reference period of each burst, centred on its
    ref edge, in C."""
    period = 1 / F_REF
    charges, first = [], 0
    for offset, cycles in CHARGE_BURSTS:
        edge = CHARGE_START + (first + cycles - 1) * period
        start, stop = edge - 0.5 * period, edge + 0.5 * period
        charges.append(current_from_charge(table["time"], table["i(vhold)"], start, stop)
                       * period)
        first += cycles
    return charges


def charge_fit(charges, offset, reset_width, up, down):
    """Pulse scales and event charge of the model from the charge per period at offsets of
    zero, +offset (fb late) and -offset (fb early), and the DC currents at the same point.

    The model delivers Q(dt) = s_up I_up (dt+ + t_r) - s_dn I_dn (dt- + t_r) + q_event.
    """
    in_phase, late, early = charges
    if not offset > 0:
        raise FitError(f"the charge offset must be positive, got {offset}")
    if not (up > 0 and down > 0):
        raise FitError(f"DC pump currents must be positive: up {up}, down {down}")
    scale_up = (late - in_phase) / offset / up
    scale_down = (in_phase - early) / offset / down
    low, high = PULSE_SCALE_RANGE
    if not (low <= scale_up <= high and low <= scale_down <= high):
        raise FitError(f"charge slopes of {scale_up:.3f} and {scale_down:.3f} times the DC "
                       f"currents: the charge run is broken")
    event = in_phase - (scale_up * up - scale_down * down) * reset_width
    return scale_up, scale_down, event


def reset_pulse(table, vdd, start):
    """Mean width of the spans where up and dn are both high, after start."""
    keep = table["time"] >= start
    both = np.minimum(table["v(up)"][keep], table["v(dn)"][keep])
    try:
        high, _ = measure.pulse_widths(table["time"][keep], both, vdd / 2)
    except measure.MeasureError as error:
        raise FitError(f"no reset pulse: {error}") from None
    return float(np.mean(high))


def feedback_timing(table, vdd, start):
    """Delay from the last ring edge before each fb edge to it, and the fb high time."""
    keep = table["time"] >= start
    time_axis = table["time"][keep]
    try:
        ring = measure.crossings(time_axis, table["v(ck)"][keep], vdd / 2)
        fb = measure.crossings(time_axis, table["v(fb)"][keep], vdd / 2)
        high, _ = measure.pulse_widths(time_axis, table["v(fb)"][keep], vdd / 2)
    except measure.MeasureError as error:
        raise FitError(f"no fb timing: {error}") from None
    fb = fb[fb > ring[0]]
    if fb.size < 2:
        raise FitError(f"{fb.size} fb edges after the first ring edge, 2 needed")
    cycles = np.round(np.diff(fb) / np.mean(np.diff(ring)))
    if np.any(cycles != N_TARGET):
        raise FitError(f"fb periods of {cycles} ring periods, not {N_TARGET}")
    delays = [edge - ring[ring < edge][-1] for edge in fb]
    return float(np.mean(delays)), float(np.mean(high))


# runs

class Runner:
    """Decks of one fit in one folder, two at a time, with the CPU each takes."""

    def __init__(self, run_dir, slots=2):
        self.run_dir = Path(run_dir)
        self.slots = slots
        self.cpu = {}

    def run(self, texts, lenient=()):
        """Run the decks; those named in lenient may abort an analysis, and their
        caller must check what they wrote."""
        pending = list(texts.items())
        running = {}
        failures = []
        while pending or running:
            while pending and len(running) < self.slots:
                name, text = pending.pop(0)
                process = self.start(name, text)
                running[process.pid] = (name, process)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            name, process = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu[name] = usage.ru_utime + usage.ru_stime
            log = (self.run_dir / f"{name}.log").read_text()
            try:
                if name not in lenient:
                    if process.returncode:
                        raise spice.SimulationError(f"{name} exited with {process.returncode}")
                    spice.check_log(log, self.run_dir / f"{name}.sp")
            except spice.SimulationError as error:
                failures.append(str(error))
        if failures:
            raise spice.SimulationError("; ".join(failures))

    def start(self, name, text):
        self.run_dir.mkdir(parents=True, exist_ok=True)
        spice.spiceinit(self.run_dir)
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(text.replace("$ROOT", str(spice.ROOT)))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.run_dir), OMP_NUM_THREADS="1")
        # the log goes to a file, so that a full pipe never stalls a run
        with open(self.run_dir / f"{name}.log", "w") as log:
            return subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.run_dir, env=env,
                                    stdout=log, stderr=subprocess.STDOUT)


def corner_scales(corner):
    """res_scale, cap_scale and wire_scale of the run: signoff's values where it sets them."""
    params = dict(spice.corners()[corner].get("params", {}))
    for name in list(params) + ["res_scale", "cap_scale", "wire_scale"]:
        for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
            if os.environ.get(key):
                params[name] = float(os.environ[key])
    return params


def measure_blocks(run_dir, corner=None):
    """Every LoopParams field, as a dict, from the block runs at one corner, and the CPU
    seconds they took."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.context(run_dir, corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    window = (WINDOW_MARGIN, vdd - WINDOW_MARGIN)
    runner = Runner(run_dir)
    wall = time.time()

    # park levels first: the ring and pump grids hold them
    runner.run({"bias": deck_text("bias", header, netlist)})
    bias = read_table(run_dir / "bias.dat")
    parks = [float(bias[f"v(vpark_{level})"][-1]) for level in ("lo", "mid", "hi")]
    if not parks[0] < parks[1] < parks[2]:
        raise FitError(f"park levels out of order: {parks}")
    points = vctrl_grid(window, parks, fine_share=FINE_SHARE)
    coarse = sorted({*window, *parks})
    pump_points = [float(point) for point in np.linspace(*window, PUMP_POINTS)]
    slots = pump_plan(pump_points)

    for path in run_dir.glob("ring_band*"):
        path.unlink()
    decks = {f"ring{index}": deck_text("ring", header, netlist,
                                       ring_params(points, coarse, group, steps))
             for index, (group, steps) in enumerate(zip(BAND_GROUPS, GROUP_STEPS))}
    decks = {"leak": leak_deck(header, netlist, parks[1]), **decks}
    decks["pump"] = pump_deck(header, netlist, pump_points)
    decks["pfd"] = pfd_deck(header, netlist, parks[1])
    decks["park"] = deck_text("park", header, netlist, {
        "park_mid": f"{parks[1]:.5f}", "settle": PARK_SETTLE, "dwell": PARK_DWELL,
        "test": PARK_TEST})
    decks["divider"] = deck_text("divider", header, netlist,
                                 {"f_ref": F_REF, "periods": DIVIDER_PERIODS})
    runner.run(decks, lenient=[f"ring{index}" for index in range(len(BAND_GROUPS))])

    levels = {}
    for index, group in enumerate(BAND_GROUPS):
        levels.update(ring_levels((run_dir / f"ring{index}.log").read_text(), group, points,
                                  coarse))
    tables = {}
    for band in range(BANDS):
        path = run_dir / f"ring_band{band}"
        table = read_table(path) if path.exists() else None
        if table is not None and ring_complete(table, levels[band], vdd):
            tables[band] = table
    failed = [band for band in range(BANDS) if band not in tables]
    if failed:
        fine_failed = [band for band in failed if levels[band] == points]
        runner.run({"ring_retry": deck_text("ring", header, netlist, ring_params(
            points, coarse, failed, RETRY_STEPS, fine_failed))}, lenient=["ring_retry"])
        retried = ring_levels((run_dir / "ring_retry.log").read_text(), failed, points, coarse)
        for band in failed:
            if retried[band] != levels[band]:
                raise FitError(f"band {band} ran other levels on the retry")
            path = run_dir / f"ring_band{band}"
            tables[band] = read_table(path) if path.exists() else None
            if tables[band] is None or not ring_complete(tables[band], levels[band], vdd):
                raise FitError(f"band {band} stopped short at both time steps")
    band_freq = []
    for band in range(BANDS):
        curve = band_curve(tables[band], levels[band], band, vdd)
        if np.any(np.diff(curve) <= 0):
            raise FitError(f"band {band} does not tune upwards: {curve}")
        if levels[band] != points:
            if in_reach(curve):
                raise FitError(f"band {band} ran the coarse levels but reaches the output "
                               f"range: {curve}")
            curve = on_grid(curve, levels[band], points)
        band_freq.append(curve)
    fine_bands = [band for band in range(BANDS) if levels[band] == points]

    pump = read_table(run_dir / "pump.dat")
    icp_up, icp_dn = pump_currents(pump, slots, pump_points)
    leak_log = (run_dir / "leak.log").read_text()
    leakage = leakage_at(leak_log, parks[1])
    vctrl1_load, vctrl_load = net_loads(leak_log)
    park_path = park_resistance(read_table(run_dir / "park.dat"))

    pfd = read_table(run_dir / "pfd.dat")
    in_phase_end = CHARGE_START + (CHARGE_BURSTS[0][1] - 0.5) / F_REF
    pulse = reset_pulse({name: column[pfd["time"] <= in_phase_end]
                         for name, column in pfd.items()}, vdd, CHARGE_START + 0.5 / F_REF)
    scale_up, scale_down, event_charge = charge_fit(
        burst_charges(pfd), CHARGE_OFFSET, pulse,
        Curve(pump_points, icp_up[CHARGE_CODE], hold=True)(parks[1]),
        Curve(pump_points, icp_dn[CHARGE_CODE], hold=True)(parks[1]))
    divider = read_table(run_dir / "divider.dat")
    fb_delay, fb_high = feedback_timing(divider, vdd, DIVIDER_SETTLE)

    filter_parts = filter_values(Path(netlist).read_text(), corner_scales(corner))
    cpu = sum(runner.cpu.values())
    log = [f"{name}: {seconds:.1f} s of CPU" for name, seconds in runner.cpu.items()]
    log.append(f"bands on the fine levels {points}: {fine_bands}")
    log.append(f"bands run again at the finer step: {failed}")
    log.append(f"fit at {corner}: {cpu:.1f} s of CPU, {time.time() - wall:.1f} s of wall time")
    (run_dir / "fit_summary.txt").write_text("\n".join(log) + "\n")
    return dict(
        corner=corner, vdd=vdd, f_ref=F_REF, window=window, vctrl_points=points,
        band_freq=band_freq, vpark_lo=parks[0], vpark_mid=parks[1], vpark_hi=parks[2],
        park_resistance=park_path, pump_vctrl=pump_points,
        icp_up=icp_up.tolist(), icp_dn=icp_dn.tolist(), reset_pulse=pulse,
        leakage=leakage, fb_delay=fb_delay, fb_high=fb_high, pulse_scale_up=scale_up,
        pulse_scale_down=scale_down, event_charge=event_charge, vctrl1_load=vctrl1_load,
        vctrl_load=vctrl_load, **filter_parts), cpu


def fit(run_dir, corner=None):
    """LoopParams of one corner from its own block runs in run_dir, also saved there as
    loop_params.json."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    fields, _ = measure_blocks(run_dir, corner)
    params = LoopParams(**fields)
    params.save(run_dir / "loop_params.json")
    return params


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / f"fit-{corner}")
    try:
        params = fit(run_dir, corner)
    except (FitError, spice.SimulationError, ValueError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    for key, value in vars(params).items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    print((Path(run_dir) / "fit_summary.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
