"""Static phase error of the PFD and pump over the locking window, every code and 30 seeds."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from vilka import mismatch, spice

SEEDS = range(1, 31)
CODES = range(4, 16)
POINTS = ("vpark_lo", "vpark_mid", "vpark_hi")
PERIOD = 3.2e-9
START = 1.0e-9
EDGE = 20e-12

# The servo brings the dummy node from 0 V to its level in 7 cycles (offset within
# 0.001 ps, ss, seed 1), so the sweep warms up for 8. A seeded run starts that node at the
# sweep's level for its setting, and 4 cycles then agreed with 20 to 0.002 ps, so 5 do.
WARMUP = 8
SEED_WARMUP = 5

# Offsets 1 or 3 cycles after a code change agree to 0.02 ps (tt sweep), so codes settle short.
SETTLE_CODE = 1
SETTLE_POINT = 10
OFFSETS_PS = (-20.0, 20.0)
CHANGE_AHEAD = PERIOD / 4 - 50e-12
WORST_COUNT = 1
CELLS = ("bias_beta", "pfd", "cp")

DECK = """* PFD and pump: charge per reference cycle against the fb offset
.include {header}
.include {netlist}

* supply ramped from zero: the PFD's dynamic nodes leave no unique operating point
vsup vdd 0 pwl(0 0 0.3n {{vdd}})
vrst rst_src 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Rrst rst_src rst 100
Crst rst 0 {{1f*cap_scale*wire_scale}}

* reference and feedback through a 100 ohm source, fb offset per cycle
vref ref_src 0 pulse(0 {{vdd}} {start} {edge} {edge} {high} {period})
Rref ref_src ref 100
vfb fb_src 0 pwl({fb_points})
Rfb fb_src fb 100
Cref ref 0 {{1f*cap_scale*wire_scale}}
Cfb fb 0 {{1f*cap_scale*wire_scale}}

* pump code, changed after the measured window of the cycle before
{code_sources}
{preset}
xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 vdd 0 0 ref_missing iref vpark_lo vpark_mid vpark_hi vctrl1 vdd 0 cp
Cup up 0 {{1f*cap_scale*wire_scale}}
Cupb upb 0 {{1f*cap_scale*wire_scale}}
Cdn dn 0 {{1f*cap_scale*wire_scale}}
Cdnb dnb 0 {{1f*cap_scale*wire_scale}}
Cmissing ref_missing 0 {{1f*cap_scale*wire_scale}}
Cphase phase_ok 0 {{1f*cap_scale*wire_scale}}

* vctrl1 held at the park level of each cycle, read by name from the bias, and its
* current integrated over whole cycles
{level_sources}
Bhold hold 0 v=v(vpark_lo)*v(pick_vpark_lo)+v(vpark_mid)*v(pick_vpark_mid)+v(vpark_hi)*v(pick_vpark_hi)
vhold vctrl1 hold 0
Cvctrl vctrl1 0 {{1f*cap_scale*wire_scale}}
Clo vpark_lo 0 {{1f*cap_scale*wire_scale}}
Cmid vpark_mid 0 {{1f*cap_scale*wire_scale}}
Chi vpark_hi 0 {{1f*cap_scale*wire_scale}}

.control
tran 1p {stop} 0 4p uic
meas tran supply find v(vdd) at={pulse_at} > /dev/null
let half = supply/2
let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2
meas tran pulse_start when both=$&half rise=1 from={pulse_from} > /dev/null
meas tran pulse_end when both=$&half fall=1 from={pulse_from} > /dev/null
let value = (pulse_end - pulse_start)*1e12
echo "reset_pulse = $&value"
{measures}
.endc
.end
"""


def plan(configs, warmup=WARMUP, offsets_ps=OFFSETS_PS):
    """Cycles (offset ps, point, code) and the measured ones (config, offset, cycle).

    The first setting gets the warm-up cycles and every later one its settle cycles, all
    at zero offset, and then one measured cycle at each offset. A new level needs more
    settling than a new code, since the servo slews the dummy node after it."""
    if not configs:
        raise ValueError("no pump setting to measure")
    cycles = []
    measured = []
    for index, (point, code) in enumerate(configs):
        if point not in POINTS or code not in CODES:
            raise ValueError(f"no such park level or code: {point}, {code}")
        if index == 0:
            settle = warmup
        elif point == configs[index - 1][0]:
            settle = SETTLE_CODE
        else:
            settle = SETTLE_POINT
        cycles += [(0.0, point, code)] * settle
        for offset in offsets_ps:
            measured.append((index, offset, len(cycles)))
            cycles.append((offset, point, code))
    return cycles, measured


def edge_time(cycle):
    return START + cycle * PERIOD


def fb_points(offsets_ps):
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets_ps):
        rise = edge_time(cycle) + offset * 1e-12
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def step_points(values):
    """PWL of a value that changes just after the measured window of the cycle before."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            change = edge_time(cycle) - CHANGE_AHEAD
            points += [(change, values[cycle - 1]), (change + 50e-12, values[cycle])]
    return " ".join(f"{time:.6e} {{{value}}}" for time, value in points)


def level_sources(points):
    lines = []
    for name in POINTS:
        levels = ["1" if point == name else "0" for point in points]
        lines.append(f"vpick_{name} pick_{name} 0 pwl({step_points(levels)})")
    return "\n".join(lines)


def code_sources(codes):
    lines = []
    for bit in range(4):
        levels = ["vdd" if code >> bit & 1 else "0" for code in codes]
        lines.append(f"vicp{bit} icp{bit} 0 pwl({step_points(levels)})")
    return "\n".join(lines)


def deck(header, netlist, cycles, measured, pulse_cycle, preset=None):
    """The deck, with the reset pulse read on the zero-offset cycle pulse_cycle, the dummy
    node read at the end of each setting, and that node started at preset volts if given."""
    if not 0 <= pulse_cycle < len(cycles) or cycles[pulse_cycle][0] != 0.0:
        raise ValueError(f"cycle {pulse_cycle} is not a zero-offset cycle of the run")
    if preset is not None and not (math.isfinite(preset) and 0 < preset < 1):
        raise ValueError(f"dummy preset must be a level between 0 and 1 V: {preset}")
    offsets = [offset for offset, _, _ in cycles]
    measures = []
    for index, (_, _, cycle) in enumerate(measured):
        begin = edge_time(cycle) - PERIOD / 4
        measures.append(f"meas tran q{index} integ i(vhold) from={begin:.6e} "
                        f"to={begin + PERIOD:.6e} > /dev/null")
        measures.append(f'echo "charge{index} = $&q{index}"')
    ends = {}
    for config, _, cycle in measured:
        ends[config] = edge_time(cycle) + 3 * PERIOD / 4
    for config in sorted(ends):
        measures.append(f"meas tran d{config} find v(xcp.dummy) at={ends[config]:.6e} > /dev/null")
        measures.append(f'echo "dummy{config} = $&d{config}"')
    pulse_from = edge_time(pulse_cycle) - PERIOD / 4
    preset_line = "" if preset is None else f"* dummy node preset\n.ic v(xcp.dummy)={preset:.6g}\n"
    return DECK.format(header=header, netlist=netlist, start=f"{START:.6e}",
                       edge=f"{EDGE:.6e}", high=f"{PERIOD / 2 - EDGE:.6e}",
                       period=f"{PERIOD:.6e}", fb_points=fb_points(offsets),
                       code_sources=code_sources([code for _, _, code in cycles]),
                       level_sources=level_sources([point for _, point, _ in cycles]),
                       preset=preset_line,
                       stop=f"{edge_time(len(cycles)):.6e}", pulse_at=f"{pulse_from:.6e}",
                       pulse_from=f"{pulse_from:.6e}", measures="\n".join(measures))


def series(log, name, count):
    """The figures name0 to name<count - 1> of a log, all present and finite."""
    found = spice.figures(log)
    names = [f"{name}{index}" for index in range(count)]
    missing = [item for item in names if item not in found]
    if missing:
        raise spice.SimulationError(f"no measured {name} for " + ", ".join(missing))
    values = [found[item] for item in names]
    if not all(math.isfinite(value) for value in values):
        raise spice.SimulationError(f"{name} is not a number: {values}")
    return values


def charges(log, count):
    return series(log, "charge", count)


def dummy_levels(log, count):
    """Dummy node level (V) at the end of each setting."""
    values = series(log, "dummy", count)
    if not all(0 < value < 1 for value in values):
        raise spice.SimulationError(f"dummy node outside 0 to 1 V: {values}")
    return values


def reset_pulse(log):
    value = spice.figures(log).get("reset_pulse")
    if value is None or not math.isfinite(value) or not value > 0:
        raise spice.SimulationError(f"no reset pulse measured ({value})")
    return value


def zero_offset(offsets_ps, charge):
    """Offset (ps) at which the straight line through (offset, charge) crosses zero."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if offsets_ps.shape != charge.shape or offsets_ps.size < 2:
        raise ValueError("need matching offsets and charges, two or more")
    if not (np.all(np.isfinite(offsets_ps)) and np.all(np.isfinite(charge))):
        raise ValueError("offsets and charges must be finite")
    slope, intercept = np.polyfit(offsets_ps, charge, 1)
    if not slope > 0:
        raise ValueError(f"charge does not rise with the fb lag (slope {slope:.3g} C/ps)")
    return -intercept / slope


def offsets_by_config(measured, charge, count):
    """Zero-charge offset of each setting from its measured cycles."""
    result = []
    for index in range(count):
        rows = [(offset, value) for (config, offset, _), value in zip(measured, charge)
                if config == index]
        result.append(zero_offset([offset for offset, _ in rows], [value for _, value in rows]))
    return result


def worst(configs, errors, count=WORST_COUNT):
    """The count settings of largest |offset|, worst first."""
    if len(configs) != len(errors) or not configs:
        raise ValueError("need one offset for each setting")
    order = sorted(range(len(configs)), key=lambda index: -abs(errors[index]))
    return [configs[index] for index in order[:count]]


def spread(values):
    """Mean, sample sigma and |mean| + 3 sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def subcircuits(text, names):
    """The named .subckt blocks of a netlist, in the order given."""
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    missing = [name for name in names if name not in blocks]
    if missing:
        raise spice.SimulationError("netlist has no subcircuit " + ", ".join(missing))
    return "\n".join("\n".join(blocks[name]) for name in names) + "\n"


def measure(header, netlist, configs, run_dir, name, warmup, preset=None):
    """Offset of each setting, the reset pulse and the dummy level of each setting."""
    cycles, measured = plan(configs, warmup=warmup)
    log = spice.run_text(deck(header, netlist, cycles, measured, warmup - 1, preset),
                         run_dir, name=name)
    errors = offsets_by_config(measured, charges(log, len(measured)), len(configs))
    return errors, reset_pulse(log), dummy_levels(log, len(configs))


def seed_count(environ=os.environ):
    """Seeds to run: all of them unless the row's pump_seeds parameter asks for fewer."""
    text = environ.get("SIGNOFF_PUMP_SEEDS")
    if text is None:
        return len(SEEDS)
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"pump_seeds is not a number: {text!r}") from None
    if value != int(value) or not 0 <= value <= len(SEEDS):
        raise ValueError(f"pump_seeds must be a whole number from 0 to {len(SEEDS)}: {text}")
    return int(value)


def run(run_dir, seeds=SEEDS):
    header, netlist = spice.context(run_dir, cells=list(CELLS))
    cells = subcircuits(Path(netlist).read_text(), CELLS)

    # every point and code without mismatch
    sweep = [(point, code) for point in POINTS for code in CODES]
    errors, pulse, levels = measure(header, netlist, sweep, run_dir, "sweep", WARMUP)
    for (point, code), error in zip(sweep, errors):
        print(f"offset at {point}, code {code}: {error:.3f} ps")
    chosen = worst(sweep, errors)
    preset = levels[sweep.index(chosen[0])]
    print(f"dummy node at {chosen[0][0]}, code {chosen[0][1]}: {preset:.4f} V")

    # the worst setting over the seeds
    seeded = []
    pulses = []
    for seed in seeds:
        seed_netlist = run_dir / f"cells_seed{seed}.spice"
        seed_netlist.write_text(mismatch.apply(cells, seed))
        seed_errors, seed_pulse, _ = measure(header, seed_netlist, chosen, run_dir,
                                             f"seed{seed}", SEED_WARMUP, preset)
        seeded.append(seed_errors)
        pulses.append(seed_pulse)
    return sweep, errors, pulse, chosen, np.array(seeded), pulses


def main():
    start = spice.cpu_seconds()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / f"pump-{corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        seeds = SEEDS[:seed_count()]
        sweep, errors, pulse, chosen, seeded, pulses = run(run_dir, seeds)
        figures = [spread(seeded[:, index]) for index in range(len(chosen))] if seeds else []
    except (spice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    # without seeds only the nominal sweep is judged (the doubled-wire rows)
    print(f"spe_sweep_worst_ps = {max(abs(error) for error in errors):.4g}")
    print(f"reset_pulse_nominal_ps = {pulse:.4g}")
    if not seeds:
        print(f"cpu_s = {spice.cpu_seconds() - start:.4g}")
        return 0
    for (point, code), (mean, sigma, total) in zip(chosen, figures):
        print(f"over the seeds at {point}, code {code}: mean {mean:.3f} ps, "
              f"sigma {sigma:.3f} ps, |mean| + 3 sigma {total:.3f} ps")
    index = max(range(len(chosen)), key=lambda item: figures[item][2])
    mean, sigma, total = figures[index]
    point, code = chosen[index]
    print(f"spe_worst_code = {code}")
    print(f"spe_worst_level = {POINTS.index(point)}")
    print(f"spe_mean_ps = {mean:.4g}")
    print(f"spe_sigma_ps = {sigma:.4g}")
    print(f"spe_3sigma_ps = {total:.4g}")
    print(f"reset_pulse_min_ps = {min(pulses):.4g}")
    print(f"reset_pulse_max_ps = {max(pulses):.4g}")
    print(f"cpu_s = {spice.cpu_seconds() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
