"""Closed-loop lock run of the whole PLL at one corner, compared with the loop model."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from vilka import cosim, fit, measure, spice
from vilka.benches import logic
from vilka.loop import EdgeModel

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
# Every run starts from the .ic presets with the rest at zero. The warm-up lets the bias
# start and the controller write its presets over APB, which drive the codes from about
# 155 ns, and fb is measured over its last periods.
WARM_UP = 180e-9
FREE_PERIODS = 6
RELEASE_MARGIN = 1e-9
# the controller's lock flag rises about 650 ns after its reset with an ideal loop
LOCK_FLAG_TIME = 720e-9
PRESET_STEPS = 3
# The run settles for 2.5 times the model's settle time, and for 4.2 R1 C1 at least. The
# transistors overshoot further than the model (twice as far at ss) and leave a tail with
# the time constant of the filter's zero, 236 ns at ss, which needs about 950 ns there to
# fall within the hold window's tolerance.
SETTLE_MARGIN = 2.5
SETTLE_ZERO_TIMES = 4.2
SETTLE_RANGE = (300e-9, 1100e-9)
MODEL_CYCLES = 400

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


def transistor_count(text):
    """Transistors of a flat deck text, each subcircuit instance expanded."""
    blocks, top = subckt_blocks(re.sub(r"\n\+", " ", text))
    counts = {}

    def count(lines):
        total = 0
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                name = next((word for word in reversed(words) if word in blocks), None)
                if name is None:
                    raise LockError(f"instance of an unknown subcircuit: {line.strip()}")
                total += block(name)
        return total

    def block(name):
        if name not in counts:
            counts[name] = count(blocks[name].splitlines()[1:])
        return counts[name]

    return count(top.splitlines())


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


def deck(bench, t_stop, vctrl, kvco, save, name):
    """The whole core, free-running with the PFD in reset until the warm-up ends. There the
    run measures fb, and if vctrl is within VCTRL_TOLERANCE of the target it moves the
    reference so that it leads the next fb edge by PHASE_STEP, releases the PFD half a
    reference period before that edge and runs on to t_stop."""
    vdd = vdd_level()
    level = 0.5 * vdd
    ic = [f"v(xcore.xlpf.{node})={vctrl:.5f}" for node in bench.lpf
          if node not in ("vctrl1", "vctrl")]
    ic += [f"v(xcore.vctrl1)={vctrl:.5f}", f"v(vctrl)={vctrl:.5f}"]
    ic += list(bench.extra_ic)
    saves = " ".join(save)
    high = f"{T_REF / 2 - 20e-12:.4e}"
    return f"""* VILKA lock run, {name}
.include {bench.header}
{bench.body}
vcore vdd_core 0 {{vdd}}
ven en 0 {{vdd}}
ven_async en_async 0 {{vdd}}
vpark0 park_sel0 0 0
vpark1 park_sel1 0 0
* controller with the preset codes: band, icp and p
{bench.controller}
* reference through a source resistance with 20 ps edges, moved at the end of the warm-up
vrefsrc refsrc 0 pulse(0 {vdd} 0 20p 20p {high} {T_REF:.4e})
rref refsrc ref 100
crefw ref 0 {{1f*cap_scale*wire_scale}}
* PFD held in reset until the release
vrst rst 0 pwl(0 {vdd} 1 {vdd} 1.00000002 0)
xcore ref rst en en_async band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 park_sel0 park_sel1 clk_out fb vctrl phase_ok ref_missing vdd_core 0 pll_core
cload clk_out 0 {{100f*cap_scale}}
.ic {" ".join(ic)}
.save {saves}
.control
set wr_singlescale
set wr_vecnames
stop when time > {WARM_UP:.6e}
tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e} uic

* free-running fb over the last periods of the warm-up
meas tran fb_last when v(fb)={level:.4f} rise=last
meas tran fb_first when v(fb)={level:.4f} rise=1 td={WARM_UP - (FREE_PERIODS + 0.5) * T_REF:.6e}
let cycles = floor((fb_last - fb_first) / {T_REF:.6e} + 0.5)
let fb_period = (fb_last - fb_first) / cycles
let free_hz = {N_DIV} / fb_period
let preset_error_mv = abs(free_hz - {F_TARGET:.6e}) / {kvco:.6e} * 1e3
echo "free_hz = $&free_hz"
echo "preset_error_mv = $&preset_error_mv"

if preset_error_mv le {VCTRL_TOLERANCE * 1e3:.3f}
  let ahead = ceil(({WARM_UP + RELEASE_MARGIN + T_REF / 2:.6e} - fb_last) / fb_period)
  let step_fb = fb_last + ahead * fb_period
  let release = step_fb - {T_REF / 2:.6e}
  let release_end = release + 20e-12
  * the source crosses half swing 10 ps after its delay, plus the RC of the input
  let ref_edge = step_fb - {PHASE_STEP + 10e-12:.6e}
  let ref_delay = ref_edge - {T_REF:.6e} * floor(ref_edge / {T_REF:.6e})
  echo "release_time = $&release"
  alter @vrefsrc[pulse] = [ 0 {vdd} $&ref_delay 20p 20p {high} {T_REF:.4e} ]
  alter @vrst[pwl] = [ 0 {vdd} $&release {vdd} $&release_end 0 ]
  delete all
  resume
end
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
    """What every run of one lock bench shares: header, circuit, controller, folder, presets."""

    def __init__(self, header, body, controller, run_dir, lpf, extra_ic=()):
        self.header, self.body, self.controller = header, body, controller
        self.run_dir, self.lpf, self.extra_ic = run_dir, lpf, extra_ic


def simulate(bench, name, t_stop, vctrl, kvco, save):
    """Run the lock deck; it stops at the end of the warm-up when vctrl is off."""
    text = deck(bench, t_stop, vctrl, kvco, save, name)
    runner = fit.Runner(bench.run_dir, slots=1)
    wall = time.time()
    runner.run({name: text}, lenient=[name])
    log = (Path(bench.run_dir) / f"{name}.log").read_text()
    found = spice.figures(log)
    for key in ("free_hz", "preset_error_mv"):
        if key not in found:
            raise LockError(f"{name} measured no {key} at the end of the warm-up")
    released = "release_time" in found
    if released:
        spice.check_log(log, name)
    else:
        bad = [line for line in log.splitlines()
               if re.search(r"\berror\b|failed|aborted|timestep too small|singular matrix",
                            line, re.I)]
        if bad:
            raise LockError(f"{name}: " + "; ".join(bad[:5]))
    data = read_data(Path(bench.run_dir) / f"{name}.dat")
    end = t_stop if released else WARM_UP
    if data["time"][-1] < 0.99 * end:
        raise LockError(f"{name} stopped at {data['time'][-1]:.3e} s of {end:.3e} s")
    return data, found, time.time() - wall, runner.cpu[name]


def vdd_level():
    return float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner_name()]["vdd"])


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def check_bias(data):
    """The bias must have started before the PFD is released."""
    time_axis, iref = data["time"], data["v(xcore.iref)"]
    late = iref[(time_axis > WARM_UP - 5e-9) & (time_axis <= WARM_UP)]
    early = iref[(time_axis > WARM_UP - 10e-9) & (time_axis <= WARM_UP - 5e-9)]
    if abs(late.mean() - early.mean()) > 0.01 * abs(late.mean()) + 1e-3:
        raise LockError(f"the bias is still moving at the end of the warm-up "
                        f"({early.mean():.4f} V to {late.mean():.4f} V on iref)")


def check_codes(data, band, code):
    """The controller must drive the preset codes before the warm-up ends."""
    level = 0.5 * vdd_level()
    at = np.searchsorted(data["time"], WARM_UP - 1e-9)
    expected = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    expected.update({f"icp{bit}": code >> bit & 1 for bit in range(4)})
    expected.update({f"p{bit}": (N_DIV - 16) >> bit & 1 for bit in range(4)})
    wrong = [net for net, bit in expected.items()
             if int(data[f"v({net})"][at] > level) != bit]
    if wrong:
        raise LockError(f"the controller does not drive the preset on {', '.join(wrong)} "
                        f"by the end of the warm-up")


def model_error_pct(transistor, model, step):
    """Largest difference of two phase-error records, as a share of the step in %."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size == 0:
        raise LockError(f"records of {transistor.shape} and {model.shape} cycles differ")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise LockError("a phase-error record holds NaN or infinite values")
    if not step > 0:
        raise LockError(f"the phase step must be positive, got {step}")
    return float(np.max(np.abs(transistor - model)) / step * 100)


def model_record(params, band, code, vctrl, first_fb, step, cycles):
    """Phase errors of the model from the release, with the first fb edge first_fb after it
    and the reference leading it by step."""
    frequency = params.frequency(band, vctrl)
    ring_phase = 1.0 - frequency * (first_fb - params.fb_delay) / N_DIV
    ref_phase = (1.0 - (first_fb - step) / params.t_ref) % 1.0
    if not 0.0 <= ring_phase < 1.0:
        raise LockError(f"the model cannot start {first_fb * 1e12:.1f} ps before its fb edge")
    model = EdgeModel(params, n=N_DIV, band=band, vctrl=vctrl, ring_phase=ring_phase,
                      ref_phase=ref_phase, icp_code=code, pump_en=True, pfd_rst=False, park=0)
    ref_edges, fb_edges = [], []
    while len(ref_edges) < cycles + 2:
        moment, name, level = model.next_event()
        if level == 1 and name == "ref":
            ref_edges.append(moment)
        elif level == 1 and name == "fb":
            fb_edges.append(moment)
    return measure.phase_error(ref_edges, fb_edges)[:cycles]


def settle_length(params, band, code, vctrl):
    """Settling part of the main run from the model's settle time after the same step."""
    errors = model_record(params, band, code, vctrl, 0.5 * T_REF, PHASE_STEP, MODEL_CYCLES)
    settle = measure.settle_time(np.arange(errors.size) * T_REF, errors, SETTLE_TOLERANCE)
    length = max(SETTLE_MARGIN * settle, SETTLE_ZERO_TIMES * params.r1 * params.c1)
    return float(np.clip(length, *SETTLE_RANGE)), settle


def pump_table_entries(path=ROOT / "rtl" / "pump_table.svh"):
    """The 32 entries of the controller's pump table."""
    entries = dict(re.findall(r"5'd(\d+):\s*pump_table\s*=\s*10'd(\d+);", Path(path).read_text()))
    if sorted(int(band) for band in entries) != list(range(32)):
        raise LockError(f"{path} does not hold 32 pump table entries")
    return [int(entries[str(band)]) for band in range(32)]


def table_preset(params, n, entries):
    """Band, icp code and lock vctrl by the controller's own rules worked on the fitted
    curves: the binary search at vpark_mid, the bracket test with one neighbour retry, and
    the pump table scaled by the bracket's count difference."""
    target = n * params.f_ref

    def count(band, level, cycles):
        return math.floor(cycles * params.frequency(band, level) / target)

    band = 0
    for bit in reversed(range(5)):
        if count(band | 1 << bit, params.vpark_mid, 64) >= 64:
            band |= 1 << bit
    for attempt in range(2):
        low = count(band, params.vpark_lo, 128)
        high = count(band, params.vpark_hi, 128)
        margin_low = 1 if band == 31 else 3
        margin_high = 1 if band == 0 else 3
        if low <= 128 - margin_low and high >= 128 + margin_high:
            code = min(15, max(4, math.floor(entries[band] / (high - low) + 0.5)))
            return band, code, params.lock_vctrl(band, target)
        band = band - 1 if high < 128 + margin_high else band + 1
        if not 0 <= band <= 31:
            break
    raise LockError("no band brackets the target on the fitted curves")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock run")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by stand-ins (development only)")
    parser.add_argument("--settle-ns", type=float,
                        help="settling part of the main run (default: from the model)")
    parser.add_argument("--time-only", type=float, default=0.0,
                        help="simulate only this many ns of the main run and report the cost")
    parser.add_argument("--table-preset", action="store_true",
                        help="band and code by the controller's rules on the fitted curves, "
                             "in place of a cold start of the controller (development only)")
    args = parser.parse_args(argv)
    behavioural = [name for name in args.behavioural.split(",") if name]
    corner = corner_name()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"lock-{corner}")
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # model parameters and the controller's own choice on them
    params = fit.fit(run_dir / "fit", corner)
    params_path = run_dir / "fit" / "loop_params.json"
    if args.table_preset:
        band, code, vctrl = table_preset(params, N_DIV, pump_table_entries())
        log = [f"table preset on the fitted curves: band {band}, icp code {code}, "
               f"vctrl {vctrl:.4f} V"]
    else:
        choice = logic.cold_start(params_path, N_DIV, 0.0, run_dir / "cold_start")
        if choice["lock_us"] is None or choice["cal_fail"]:
            raise LockError(f"the controller does not lock on the fitted model: {choice}")
        band, code, vctrl = choice["band"], choice["icp"], choice["vctrl_locked"]
        log = [f"cold start on the model: band {band}, icp code {code}, vctrl {vctrl:.4f} V, "
               f"lock flag at {choice['lock_us']:.3f} us"]

    header, netlist = spice.context(run_dir, corner)
    if "ring" in behavioural:
        extra_ic = ["v(xcore.xring.phase)=0"]
    else:
        extra_ic = ["v(xcore.ph0)=0", f"v(xcore.ph1)={vdd_level()}", "v(xcore.ph2)=0"]
    shared_object = cosim.build(run_dir / "cosim")
    controller = cosim.deck_lines(shared_object, band, code, N_DIV)
    bench = Bench(header, circuit(netlist, behavioural), controller, run_dir, lpf_nodes(netlist),
                  extra_ic)
    kvco = params.kvco(band, vctrl)
    size = transistor_count(deck(bench, WARM_UP, vctrl, kvco, ["v(fb)"], "count"))
    log.append(f"deck holds {size} transistors")

    if args.settle_ns:
        settle = args.settle_ns * 1e-9
    else:
        settle, model_settle = settle_length(params, band, code, vctrl)
        log.append(f"model settles in {model_settle * 1e9:.1f} ns")
    t_start = WARM_UP + RELEASE_MARGIN + T_REF
    t_stop = max(t_start + settle + HOLD_CYCLES * T_REF, LOCK_FLAG_TIME)
    if args.time_only:
        t_stop = t_start + args.time_only * 1e-9
    save = ["v(ref)", "v(fb)", "v(xcore.ph0)", "v(clk_out)", "i(vcore)", "v(vctrl)",
            "v(xcore.iref)", "v(ctrl_lock)"]
    save += [f"v(band{bit})" for bit in range(5)] + [f"v(icp{bit})" for bit in range(4)]
    save += [f"v(p{bit})" for bit in range(4)]

    # The run stops at the end of the warm-up when the free-running ring is more than
    # VCTRL_TOLERANCE from the target, and runs again from a vctrl corrected by secant steps.
    points = []
    for attempt in range(PRESET_STEPS):
        data, found, wall, cpu = simulate(bench, f"lock{attempt}", t_stop, vctrl, kvco, save)
        free = found["free_hz"]
        log.append(f"free-running {free / 1e9:.4f} GHz at {vctrl:.4f} V, "
                   f"{found['preset_error_mv']:.2f} mV from lock")
        check_bias(data)
        check_codes(data, band, code)
        if "release_time" in found:
            # the plots read the released run as lock.dat
            (run_dir / f"lock{attempt}.dat").replace(run_dir / "lock.dat")
            break
        points.append((vctrl, free))
        if len(points) > 1 and points[-1][1] != points[-2][1]:
            (v1, f1), (v2, f2) = points[-2:]
            kvco = (f2 - f1) / (v2 - v1)
        if not kvco > 0:
            raise LockError(f"tuning slope is {kvco:.3e} Hz/V, not positive")
        vctrl += (F_TARGET - free) / kvco
    else:
        raise LockError(f"preset vctrl is {found['preset_error_mv']:.1f} mV from its locked value")
    t_release = found["release_time"]
    simulated_ns = t_stop * 1e9
    log.append(f"main run {simulated_ns:.1f} ns in {wall:.1f} s wall and {cpu:.1f} s of CPU, "
               f"{cpu / simulated_ns:.3f} CPU s per ns")
    (run_dir / "lock_summary.txt").write_text("\n".join(log) + "\n")
    for line in log:
        print(f"# {line}", file=sys.stderr)
    if args.time_only:
        return 0

    level = 0.5 * vdd_level()
    figures = judge(data, band, code, level, t_release)
    ref_edges, fb_edges, errors = transistor_record(data, level, t_release)
    step = errors[0]
    released_vctrl = float(np.interp(t_release, data["time"], data["v(vctrl)"]))
    model = model_record(params, band, code, released_vctrl, fb_edges[0] - t_release, step,
                         len(errors))
    figures["model_error_pct"] = model_error_pct(errors, model, step)
    np.savetxt(run_dir / "phase_error_ps.txt", np.column_stack((errors, model)) * 1e12,
               fmt="%.4f", header="transistors model")
    figures["phase_step_ps"] = step * 1e12
    figures["kvco_ghz_per_v"] = params.kvco(band, vctrl) / 1e9
    figures["vctrl_preset_v"] = vctrl
    figures["vctrl_release_v"] = released_vctrl
    figures["cpu_s"] = spice.cpu_seconds()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def transistor_record(data, level, t_release):
    """Reference and fb edges after the release, and the phase error at each reference edge."""
    time_axis = data["time"]
    ref_edges = measure.crossings(time_axis, data["v(ref)"], level)
    fb_edges = measure.crossings(time_axis, data["v(fb)"], level)
    ref_edges = ref_edges[ref_edges > t_release]
    fb_edges = fb_edges[fb_edges > t_release]
    return ref_edges, fb_edges, measure.phase_error(ref_edges, fb_edges)


def judge(data, band, code, level, t_release):
    time_axis = data["time"]
    fb_edges = measure.crossings(time_axis, data["v(fb)"], level)
    ring_edges = measure.crossings(time_axis, data["v(xcore.ph0)"], level)
    out_edges = measure.crossings(time_axis, data["v(clk_out)"], level)
    ref_edges = measure.crossings(time_axis, data["v(ref)"], level)
    ref_edges = ref_edges[ref_edges > t_release]
    ref_edges, errors = measure.phase_error(ref_edges, fb_edges[fb_edges > t_release],
                                            return_times=True)
    try:
        settled = measure.hold_window(ref_edges, errors, SETTLE_TOLERANCE, HOLD_CYCLES)
    except measure.NotSettledError as error:
        print(f"# not settled: {error}", file=sys.stderr)
        return {"locked": 0, "ctrl_lock": int(data["v(ctrl_lock)"][-1] > level)}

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
    flag = data["v(ctrl_lock)"][np.searchsorted(time_axis, t_to)]
    return {
        "locked": int(bool(locked)),
        "static_phase_error_ps": abs(measure.static_phase_error(hold_errors)) * 1e12,
        "spur_dbc": measure.spur_dbc(hold_out, F_REF),
        "power_mw": current * vdd_level() * 1e3,
        "settle_ns": (settle_time - ref_edges[0]) * 1e9,
        "band_code": band,
        "icp_code": code,
        "vctrl_locked_v": float(np.mean(data["v(vctrl)"][keep])),
        "ctrl_lock": int(flag > level),
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        sys.exit(1)
