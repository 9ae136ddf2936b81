"""Closed-loop lock run of the whole PLL at one corner."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from vilka import measure, spice

ROOT = spice.ROOT
F_REF = 312.5e6
T_REF = 1.0 / F_REF
N_DIV = 20
F_TARGET = N_DIV * F_REF
STEP = 3.2e-12
PHASE_STEP = 60e-12
SETTLE_TOLERANCE = 2e-12
HOLD_CYCLES = 64
VCTRL_TOLERANCE = 5e-3
# every run starts from the .ic presets with the rest at zero, so the bias must start first
WARM_UP = 40e-9
TUNE_STEPS = 8
WINDOW = (0.15, 0.55)

BEHAVIOURAL = ROOT / "benches" / "dev" / "behavioural.sp"


class LockError(RuntimeError):
    pass


def subckt_blocks(text):
    """Split a netlist into {name: text} of its .subckt blocks and the rest."""
    blocks, rest, current, name = {}, [], None, None
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, current = words[1], [line]
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "".join(current)
                current = None
        else:
            rest.append(line)
    return blocks, "".join(rest)


def circuit(netlist, behavioural):
    """Leaf cells, levels and the core, with the named blocks swapped for stand-ins."""
    cells, _ = subckt_blocks(Path(netlist).read_text())
    stand_ins, _ = subckt_blocks(BEHAVIOURAL.read_text()) if behavioural else ({}, "")
    parts = []
    for name, text in cells.items():
        if name not in behavioural:
            parts.append(text)
    for level in ("ring", "divider"):
        if level not in behavioural:
            parts.append((ROOT / "spice" / f"{level}.sp").read_text())
    for name in behavioural:
        if name not in stand_ins:
            raise LockError(f"no behavioural stand-in for {name}")
        parts.append(stand_ins[name])
    parts.append((ROOT / "spice" / "pll_core.sp").read_text())
    return "\n".join(parts)


def bits(prefix, value, width):
    """Source levels for the bits of a code."""
    return {f"{prefix}{bit}": ("{vdd}" if (value >> bit) & 1 else 0) for bit in range(width)}


def lpf_nodes(netlist):
    """Every node of the filter cell, so that .ic can preset all of them."""
    cells, _ = subckt_blocks(Path(netlist).read_text())
    nodes = set()
    for line in cells["lpf"].splitlines()[1:]:
        words = line.split()
        if words and words[0][0] in "RrCc":
            nodes.update(words[1:3])
    nodes.discard("vss")
    return sorted(nodes)


def deck(header, body, settings, t_stop, t_release, ref_delay, vctrl, lpf, save, name,
         extra_ic=()):
    vdd = "{vdd}"
    sources = [f"vcore vdd_core 0 {vdd}"]
    for net, level in settings.items():
        sources.append(f"v{net} {net} 0 {level}")
    ic = [f"v(xcore.xlpf.{node})={vctrl:.5f}" for node in lpf if node not in ("vctrl1", "vctrl")]
    ic += [f"v(xcore.vctrl1)={vctrl:.5f}", f"v(vctrl)={vctrl:.5f}"]
    ic += list(extra_ic)
    saves = " ".join(save)
    if t_release is None:
        release = f"vrst rst 0 {vdd}"
    else:
        release = f"vrst rst 0 pwl(0 {vdd} {t_release:.6e} {vdd} {t_release + 20e-12:.6e} 0)"
    return f"""* VILKA lock run, {name}
.include {header}
{body}
{chr(10).join(sources)}
* reference through a source resistance with 20 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay:.4e} 20p 20p {T_REF / 2 - 20e-12:.4e} {T_REF:.4e})
rref refsrc ref 100
crefw ref 0 {{1f*cap_scale*wire_scale}}
* PFD held in reset until the release time
{release}
xcore ref rst en en_async band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 park_sel0 park_sel1 clk_out fb vctrl phase_ok ref_missing vdd_core 0 pll_core
cload clk_out 0 {{100f*cap_scale}}
.ic {" ".join(ic)}
.save {saves}
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.3e} {t_stop:.4e} 0 {STEP:.3e} uic
wrdata {name}.dat {saves}
.endc
.end
"""


def read_data(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise LockError(f"{path} holds no waveform")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise LockError(f"{path}: garbled waveform table")
    return {name: data[:, index] for index, name in enumerate(names)}


class Bench:
    """What every run of one lock bench shares: header, circuit, folder and presets."""

    def __init__(self, header, body, run_dir, lpf, extra_ic=()):
        self.header, self.body, self.run_dir = header, body, run_dir
        self.lpf, self.extra_ic = lpf, extra_ic


def simulate(bench, settings, name, t_stop, t_release, ref_delay, vctrl, save):
    run_dir = bench.run_dir
    text = deck(bench.header, bench.body, settings, t_stop, t_release, ref_delay, vctrl,
                bench.lpf, save, name, bench.extra_ic)
    before = os.times()
    wall = time.time()
    spice.run_text(text, run_dir, name)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    data = read_data(Path(run_dir) / f"{name}.dat")
    if data["time"][-1] < 0.99 * t_stop:
        raise LockError(f"{name} stopped at {data['time'][-1]:.3e} s of {t_stop:.3e} s")
    return data, time.time() - wall, cpu


def ring_frequency(data, t_from):
    time_axis = data["time"]
    keep = time_axis >= t_from
    edges = measure.crossings(time_axis[keep], data["v(xcore.ph0)"][keep], 0.5 * vdd_level())
    return measure.frequency(edges)


def vdd_level():
    return float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner_name()]["vdd"])


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def tune(bench, base):
    """Find a band and the vctrl at which the loaded ring runs at N times the reference."""
    save = ["v(xcore.ph0)", "v(fb)"]
    mid = 0.5 * (WINDOW[0] + WINDOW[1])
    best = None
    low, high = 0, 31
    while low <= high:
        band = (low + high) // 2
        settings = dict(base, **bits("band", band, 5))
        data, _, _ = simulate(bench, settings, f"tune_b{band}", 3e-9, None, 1e-9, mid, save)
        frequency = ring_frequency(data, 1e-9)
        if best is None or abs(frequency - F_TARGET) < abs(best[1] - F_TARGET):
            best = (band, frequency)
        if frequency > F_TARGET:
            low = band + 1
        else:
            high = band - 1
    band = best[0]
    settings = dict(base, **bits("band", band, 5))

    # secant steps on vctrl, since the tuning curve is far from straight
    points = [(mid, best[1])]
    vctrl = mid - 0.05 if best[1] > F_TARGET else mid + 0.05
    for step in range(TUNE_STEPS):
        data, _, _ = simulate(bench, settings, f"tune_v{step}", 3e-9, None, 1e-9, vctrl, save)
        points.append((vctrl, ring_frequency(data, 1e-9)))
        (v1, f1), (v2, f2) = points[-2:]
        kvco = (f2 - f1) / (v2 - v1)
        if kvco <= 0:
            raise LockError(f"tuning slope is {kvco:.3e} Hz/V, not positive")
        if abs(f2 - F_TARGET) < 0.5 * VCTRL_TOLERANCE * kvco:
            break
        vctrl = float(np.clip(v2 + (F_TARGET - f2) / kvco, *WINDOW))
    else:
        raise LockError(f"band {band}: no vctrl within {TUNE_STEPS} steps gives the target")
    return band, points[-1][0], kvco


def first_fb_edge(fb_edges):
    """The fb edge that meets the phase step, the first one after the warm-up."""
    late = fb_edges[fb_edges > WARM_UP + 2e-9]
    if len(late) < 2:
        raise LockError("fewer than two fb edges after the warm-up")
    return late[0]


def check_bias(data):
    """The bias must have started before the PFD is released."""
    time_axis, iref = data["time"], data["v(xcore.iref)"]
    late = iref[time_axis > time_axis[-1] - 5e-9]
    early = iref[(time_axis > WARM_UP - 10e-9) & (time_axis < WARM_UP - 5e-9)]
    if abs(late.mean() - early.mean()) > 0.01 * abs(late.mean()) + 1e-3:
        raise LockError(f"the bias is still moving at the end of the warm-up "
                        f"({early.mean():.4f} V to {late.mean():.4f} V on iref)")


def pump_code(kvco):
    """Code 8 (100 uA) at the plan's 2.5 GHz/V, scaled so Icp Kvco stays constant."""
    return int(min(15, max(4, round(8 * 2.5e9 / kvco))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock run")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by stand-ins (development only)")
    parser.add_argument("--settle-ns", type=float, default=500.0)
    parser.add_argument("--time-only", type=float, default=0.0,
                        help="simulate only this many ns of the main run and report the cost")
    args = parser.parse_args(argv)
    behavioural = [name for name in args.behavioural.split(",") if name]
    corner = corner_name()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"lock-{corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.context(run_dir, corner)
    if "ring" in behavioural:
        extra_ic = ["v(xcore.xring.phase)=0"]
    else:
        extra_ic = ["v(xcore.ph0)=0", f"v(xcore.ph1)={vdd_level()}", "v(xcore.ph2)=0"]
    bench = Bench(header, circuit(netlist, behavioural), run_dir, lpf_nodes(netlist), extra_ic)

    base = {"en": "{vdd}", "en_async": "{vdd}", "park_sel0": 0, "park_sel1": 0}
    base.update(bits("icp", 8, 4))
    base.update(bits("p", N_DIV - 16, 4))
    band, vctrl, kvco = tune(bench, base)
    code = pump_code(kvco)
    base.update(bits("band", band, 5))
    base.update(bits("icp", code, 4))
    log = [f"band {band}, vctrl {vctrl:.4f} V, kvco {kvco / 1e9:.3f} GHz/V, icp code {code}"]

    # pre-run with the PFD in reset: the free-running fb edges at the preset vctrl
    save = ["v(ref)", "v(fb)", "v(xcore.ph0)", "v(clk_out)", "i(vcore)", "v(vctrl)",
            "v(xcore.iref)"]
    level = 0.5 * vdd_level()
    for attempt in range(3):
        pre, _, _ = simulate(bench, base, "prerun", WARM_UP + 12e-9, None, 1e-9, vctrl, save)
        check_bias(pre)
        free = ring_frequency(pre, WARM_UP)
        error_mv = abs(free - F_TARGET) / kvco * 1e3
        log.append(f"free-running {free / 1e9:.4f} GHz at {vctrl:.4f} V, "
                   f"{error_mv:.2f} mV from lock")
        if error_mv <= VCTRL_TOLERANCE * 1e3:
            break
        vctrl += (F_TARGET - free) / kvco
    else:
        raise LockError(f"preset vctrl is {error_mv:.1f} mV from its locked value")
    first_fb = first_fb_edge(measure.crossings(pre["time"], pre["v(fb)"], level))
    t_release = first_fb - 0.5 * T_REF
    # the reference pulse source crosses half swing 10 ps after its delay, plus the RC of the input
    ref_delay = (first_fb - PHASE_STEP - 10e-12) % T_REF

    t_stop = first_fb + (args.time_only or args.settle_ns) * 1e-9 + HOLD_CYCLES * T_REF
    if args.time_only:
        t_stop = first_fb + args.time_only * 1e-9
    data, wall, cpu = simulate(bench, base, "lock", t_stop, t_release, ref_delay, vctrl, save)
    simulated_ns = t_stop * 1e9
    log.append(f"main run {simulated_ns:.1f} ns in {wall:.1f} s wall and {cpu:.1f} s of CPU, "
               f"{cpu / simulated_ns:.3f} CPU s per ns")
    (run_dir / "lock_summary.txt").write_text("\n".join(log) + "\n")
    for line in log:
        print(f"# {line}", file=sys.stderr)
    if args.time_only:
        return 0

    figures = judge(data, band, code, level)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def judge(data, band, code, level):
    time_axis = data["time"]
    ref_edges = measure.crossings(time_axis, data["v(ref)"], level)
    fb_edges = measure.crossings(time_axis, data["v(fb)"], level)
    ring_edges = measure.crossings(time_axis, data["v(xcore.ph0)"], level)
    out_edges = measure.crossings(time_axis, data["v(clk_out)"], level)
    # the run before the step is the warm-up with the PFD in reset
    ref_edges = ref_edges[ref_edges > first_fb_edge(fb_edges) - T_REF / 2]
    ref_edges, errors = measure.phase_error(ref_edges, fb_edges, return_times=True)
    try:
        settled = measure.hold_window(ref_edges, errors, SETTLE_TOLERANCE, HOLD_CYCLES)
    except measure.NotSettledError as error:
        print(f"# not settled: {error}", file=sys.stderr)
        return {"locked": 0}

    # The hold window is the run's last 64 cycles, all after the settle time. Taken right at
    # the settle time it still holds the last 2 ps of the transient, which is not lock.
    window = slice(len(errors) - HOLD_CYCLES, len(errors))
    settle_time = ref_edges[settled.start]
    hold_ref = ref_edges[window]
    hold_errors = errors[window]
    t_from, t_to = hold_ref[0], hold_ref[-1]
    hold_fb = fb_edges[(fb_edges >= t_from - T_REF / 2) & (fb_edges <= t_to + T_REF / 2)]
    hold_ring = ring_edges[(ring_edges >= hold_fb[0] - T_REF) & (ring_edges <= hold_fb[-1] + T_REF)]
    locked = measure.locked(hold_fb, hold_ring, N_DIV, hold_errors, SETTLE_TOLERANCE)
    hold_out = out_edges[(out_edges >= t_from) & (out_edges <= t_to)]
    keep = (time_axis >= t_from) & (time_axis <= t_to)
    current = -np.trapezoid(data["i(vcore)"][keep], time_axis[keep]) / (t_to - t_from)
    return {
        "locked": int(bool(locked)),
        "static_phase_error_ps": abs(measure.static_phase_error(hold_errors)) * 1e12,
        "spur_dbc": measure.spur_dbc(hold_out, F_REF),
        "power_mw": current * vdd_level() * 1e3,
        "settle_ns": (settle_time - ref_edges[0]) * 1e9,
        "band_code": band,
        "icp_code": code,
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LockError, spice.SimulationError, ValueError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        sys.exit(1)
