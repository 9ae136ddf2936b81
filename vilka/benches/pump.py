"""Static phase error of the PFD and pump with threshold mismatch over fixed seeds."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from vilka import mismatch, spice

SEEDS = range(1, 31)
PERIOD = 3.2e-9
START = 1.0e-9
EDGE = 20e-12
CODE = 4
OFFSETS_PS = (-20.0, 0.0, 20.0)
CELLS = ("bias_beta", "pfd", "cp")

DECK = """* PFD and pump at code {code}: charge per reference cycle against the fb offset
.include {header}
.include {netlist}

* supply ramped from zero: the PFD's dynamic nodes leave no unique operating point
vsup vdd 0 pwl(0 0 0.3n {{vdd}})
vrst rst_src 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Rrst rst_src rst 100

* reference and feedback through a 100 ohm source, fb offset per cycle pair
vref ref_src 0 pulse(0 {{vdd}} {start} {edge} {edge} {high} {period})
Rref ref_src ref 100
vfb fb_src 0 pwl({fb_points})
Rfb fb_src fb 100
Cref ref 0 {{1f*cap_scale*wire_scale}}
Cfb fb 0 {{1f*cap_scale*wire_scale}}

xbias vdd iref vpark_lo vpark_mid vpark_hi vbn_cml vdd 0 bias_beta
xpfd ref fb rst up upb dn dnb phase_ok ref_missing vdd 0 pfd
xcp up upb dn dnb {bits} vdd 0 0 ref_missing iref vpark_lo vpark_mid vpark_hi vctrl1 vdd 0 cp
Cup up 0 {{1f*cap_scale*wire_scale}}
Cupb upb 0 {{1f*cap_scale*wire_scale}}
Cdn dn 0 {{1f*cap_scale*wire_scale}}
Cdnb dnb 0 {{1f*cap_scale*wire_scale}}
Cmissing ref_missing 0 {{1f*cap_scale*wire_scale}}
Cphase phase_ok 0 {{1f*cap_scale*wire_scale}}

* vctrl held at mid-window, its current integrated over whole cycles
vhold vctrl1 0 {{vdd/2}}
Cvctrl vctrl1 0 {{1f*cap_scale*wire_scale}}

.control
tran 1p {stop} 0 4p uic
{measures}
.endc
.end
"""


def cycle_plan(offsets_ps=OFFSETS_PS):
    """Offset of every cycle and the cycles measured: two warm-up cycles, then a
    settling cycle and a measured cycle at each offset."""
    offsets = [0.0, 0.0]
    measured = []
    for offset in offsets_ps:
        offsets += [offset, offset]
        measured.append(len(offsets) - 1)
    return offsets, measured


def fb_points(offsets_ps):
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets_ps):
        rise = START + cycle * PERIOD + offset * 1e-12
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def deck(header, netlist, offsets_ps, measured):
    bits = " ".join("vdd" if CODE >> bit & 1 else "0" for bit in range(4))
    measures = []
    for index, cycle in enumerate(measured):
        begin = START + cycle * PERIOD - PERIOD / 4
        measures.append(f"meas tran q{index} integ i(vhold) from={begin:.6e} "
                        f"to={begin + PERIOD:.6e} > /dev/null")
        measures.append(f'echo "charge{index} = $&q{index}"')
    stop = START + len(offsets_ps) * PERIOD
    return DECK.format(code=CODE, header=header, netlist=netlist, start=f"{START:.6e}",
                       edge=f"{EDGE:.6e}", high=f"{PERIOD / 2 - EDGE:.6e}",
                       period=f"{PERIOD:.6e}", fb_points=fb_points(offsets_ps), bits=bits,
                       stop=f"{stop:.6e}", measures="\n".join(measures))


def charges(log, count):
    found = spice.figures(log)
    names = [f"charge{index}" for index in range(count)]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError("no measured charge for " + ", ".join(missing))
    values = [found[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise spice.SimulationError(f"charge is not a number: {values}")
    return values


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


def run(run_dir):
    header, netlist = spice.context(run_dir, cells=list(CELLS))
    cells = subcircuits(Path(netlist).read_text(), CELLS)
    offsets, measured = cycle_plan()
    results = []
    for seed in SEEDS:
        seed_netlist = run_dir / f"cells_seed{seed}.spice"
        seed_netlist.write_text(mismatch.apply(cells, seed))
        text = deck(header, seed_netlist, offsets, measured)
        log = spice.run_text(text, run_dir, name=f"seed{seed}", timeout=600)
        results.append(zero_offset(OFFSETS_PS, charges(log, len(measured))))
    return results


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / f"pump-{corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        errors = run(run_dir)
        mean, sigma, worst = spread(errors)
    except (spice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    print(f"spe_mean_ps = {mean:.4g}")
    print(f"spe_sigma_ps = {sigma:.4g}")
    print(f"spe_3sigma_ps = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
