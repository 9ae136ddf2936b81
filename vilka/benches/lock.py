"""Closed-loop lock runs at one corner: the settling run on fitted stand-ins for the ring and
divider, ten reference cycles of the whole transistor deck, and the loop model against both."""
import argparse
import math
import os
import re
import string
import sys
import time
from pathlib import Path

import numpy as np

from vilka import cosim, fit, measure, spice
from vilka.benches import logic
from vilka.loop import EdgeModel, LoopParams

ROOT = spice.ROOT
F_REF = 312.5e6
T_REF = 1.0 / F_REF
N_DIV = 20
F_TARGET = N_DIV * F_REF
# The whole deck's step must not divide the 160 ps ring period at lock: at 3.2 ps the ring
# was pulled onto the time grid and read exactly 3200.00 ps a divided period.
STEP = 3.1e-12
RETRY_STEP_SCALE = 0.78
PHASE_STEP = 60e-12
SETTLE_TOLERANCE = 2e-12
HOLD_CYCLES = 64
# Every run starts from the .ic presets with the rest at zero. The warm-up lets the bias
# start and the controller take its codes, which it drives from 28.8 ns (27.6 to 29.8 ns
# with the reference's phase against pclk). fb is measured over its last periods, from
# 6.4 ns after the codes.
WARM_UP = 56e-9
# The settling run keeps the warm-up its figures were set with, so that its release and
# hold window stay where they were.
SETTLING_WARM_UP = 72e-9
FREE_PERIODS = 6
RELEASE_MARGIN = 1e-9
# the controller's lock flag rises about 650 ns after its reset with an ideal loop
LOCK_FLAG_TIME = 720e-9
# A run releases only when its free-running error is within TRIM_TOLERANCE (vctrl
# equivalent through the fitted Kvco). Otherwise every filter node is moved by the secant
# step inside the same run and fb is measured again, TRIM_PIECES measurements at most.
TRIM_TOLERANCE = 0.5e-3
TRIM_PIECES = 4
# Each node's trim source gives it its own capacitance times the step over one pulse, so
# the whole filter moves together and its resistors carry no current. The next
# measurement starts TRIM_SETTLE after the pulse. A measurement whose fb period moves by
# more than the tolerance over its own periods cannot show the error to that tolerance.
TRIM_DELAY = 0.1e-9
TRIM_PULSE = 1e-9
TRIM_EDGE = 20e-12
TRIM_SETTLE = 1e-9
TRIM_LENGTH = TRIM_DELAY + TRIM_PULSE + TRIM_EDGE + TRIM_SETTLE + (FREE_PERIODS + 0.5) * T_REF
TRIM_DRIFT = TRIM_TOLERANCE
# The settling run settles for 2.5 times the model's settle time, and for 4.2 R1 C1 at
# least. The loop leaves a tail with the time constant of the filter's zero, 236 ns at ss,
# which needs about 950 ns there to fall within the hold window's tolerance.
SETTLE_MARGIN = 2.5
SETTLE_ZERO_TIMES = 4.2
SETTLE_RANGE = (300e-9, 1100e-9)
MODEL_CYCLES = 400

# two-run route
ROUTE_LIMIT = 30 * 60
TRANSISTOR_CYCLES = 10
SIGN_CYCLES = 3
# The ten cycles start from the settling run's mean phase error plus this offset. After
# the last cycle the error must have moved towards that mean, beyond the free-running
# ramp, by a share of the model's move within CORRECTION_RANGE.
RELEASE_OFFSET = 20e-12
OFFSET_TOLERANCE = 5e-12
CORRECTION_RANGE = (0.5, 2.0)
# The settling run has no ring waveform, so its step is set by the transistor cells alone.
# Its steps stay at the maximum through the PFD's edges. At 10 ps the pump's first down
# pulse after the release stopped the run on the time step (node ng of the bias), and at
# 5 and 4 ps the PFD stopped it at ff on a falling fb edge after the release, so 3 ps.
SETTLING_STEP = 3e-12
TUNING_SPACING = 1e-3
RING_HARMONICS = (1, 2, 3)
FB_RAMP = 20e-12
POLL = 0.2

BEHAVIOURAL = ROOT / "benches" / "dev" / "behavioural.sp"
STANDINS = ROOT / "spice" / "lock_standins.sp"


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


def tuning_table(params, band, spacing=TUNING_SPACING):
    """pwl pairs (vctrl in V, frequency in GHz) of one band's fitted curve from 0 V to vdd."""
    points = np.linspace(0.0, params.vdd, int(round(params.vdd / spacing)) + 1)
    frequencies = [params.frequency(band, level) / 1e9 for level in points]
    if np.any(np.diff(frequencies) <= 0):
        raise LockError(f"band {band} does not tune upwards over 0 V to {params.vdd} V")
    return list(zip(points.tolist(), frequencies))


def standins(params, band, n, template=STANDINS):
    """The settling run's core, its ring and divider filled in from the fit."""
    pairs = tuning_table(params, band)
    # fits from before the load measurement carry no ring load
    load = params.vctrl_load
    ring_load = f"cring vctrl vss {load:.4e}" if load > 0 else "* none in this fit"
    rows = [", ".join(f"{level:.4f}, {frequency:.7f}" for level, frequency in pairs[at:at + 6])
            for at in range(0, len(pairs), 6)]
    fields = {
        "band": band, "corner": params.corner, "spacing_mv": f"{TUNING_SPACING * 1e3:g}",
        "tuning": ",\n+ ".join(rows), "divide": n,
        "fb_delay_ps": f"{params.fb_delay * 1e12:.2f}",
        "fb_delay_ns": f"{params.fb_delay * 1e9:.6f}",
        "ramp": f"{FB_RAMP * params.f_ref:.6f}", "high": f"{params.fb_high * params.f_ref:.6f}",
        "ring_load": ring_load,
    }
    try:
        return string.Template(Path(template).read_text()).substitute(fields)
    except KeyError as error:
        raise LockError(f"{template}: no value for {error}") from None
    except ValueError as error:
        raise LockError(f"{template}: {error}") from None


def settling_circuit(netlist, params, band, n=N_DIV):
    """The transistor cells the settling run keeps, and its core with the stand-ins."""
    cells, _ = subckt_blocks(Path(netlist).read_text())
    kept = ("bias_beta", "pfd", "cp", "park_buf", "lpf")
    missing = [name for name in kept if name not in cells]
    if missing:
        raise LockError(f"the netlist holds no {', '.join(missing)}")
    return "\n".join([cells[name] for name in kept] + [standins(params, band, n)])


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


def filter_nets(lpf):
    """The filter's nodes by the names the core deck knows them: its ports by the nets they
    meet, the rest inside the filter instance."""
    ports = {"vctrl1": "xcore.vctrl1", "vctrl": "vctrl"}
    return [ports.get(node, f"xcore.xlpf.{node}") for node in lpf]


def flat_preset(lpf, vctrl):
    """Every filter node at one level."""
    return {net: float(vctrl) for net in filter_nets(lpf)}


def shifted(preset, delta):
    return {net: level + delta for net, level in preset.items()}


def trim_capacitances(netlist, params, corner):
    """Capacitance that each filter node's trim source charges, by the node's core name: the
    filter cell's own capacitors from the netlist, with the fitted loads of the pump and
    park buffer at vctrl1 and of the ring at vctrl."""
    values = fit.filter_values(Path(netlist).read_text(), fit.corner_scales(corner))
    lpf = lpf_nodes(netlist)
    zero = [node for node in lpf if node not in ("vctrl1", "vctrl")]
    if sorted(lpf) != sorted(zero + ["vctrl1", "vctrl"]) or len(zero) != 1:
        raise LockError(f"the filter's nodes {lpf} are not vctrl1, vctrl and one zero node")
    loads = (params.vctrl1_load, params.vctrl_load)
    if not all(math.isfinite(load) and load >= 0 for load in loads):
        raise LockError(f"fitted loads {loads} F on vctrl1 and vctrl")
    by_node = {zero[0]: values["c1"], "vctrl1": values["c2"] + params.vctrl1_load,
               "vctrl": values["c3"] + params.vctrl_load}
    return {net: by_node[node] for node, net in zip(lpf, filter_nets(lpf))}


def trim_sources(capacitances):
    """One current source a filter node, zero until a trim step sets its pulse."""
    return [f"itrim{index} 0 {net} pwl(0 0 1 0 2 0 3 0 4 0)"
            for index, net in enumerate(capacitances)]


def trim_pulses(capacitances, start):
    """Control lines that give every filter node its capacitance times trim_dv as one
    current pulse from start, each source back at zero TRIM_EDGE after the pulse."""
    times = [start, start + TRIM_EDGE, start + TRIM_PULSE, start + TRIM_PULSE + TRIM_EDGE]
    lines = []
    for index, capacitance in enumerate(capacitances.values()):
        if not (math.isfinite(capacitance) and capacitance > 0):
            raise LockError(f"trim capacitance {capacitance} F")
        amplitude = f"$&trim_amp{index}"
        points = [("0", "0"), (f"{times[0]:.6e}", "0"), (f"{times[1]:.6e}", amplitude),
                  (f"{times[2]:.6e}", amplitude), (f"{times[3]:.6e}", "0")]
        lines.append(f"let trim_amp{index} = {capacitance:.6e} * trim_dv / {TRIM_PULSE:.6e}")
        lines.append(f"alter @itrim{index}[pwl] = [ "
                     + " ".join(f"{at} {value}" for at, value in points) + " ]")
    return lines


def measure_stop(warm_up, piece):
    """Time of a piece's measurement: the end of the warm-up, then one trim step each."""
    return warm_up + (piece - 1) * TRIM_LENGTH


def piece_script(bench, name, piece, kvco, tolerance, phase_step, t_after, level, high):
    """Control lines of one measurement: fb over the last FREE_PERIODS, then the release
    when within tolerance, or the secant trim step and a run on to the next measurement."""
    vdd = vdd_level()
    stop = measure_stop(bench.warm_up, piece)
    lines = [
        f"* measurement {piece}",
        f"shell touch {name}.piece{piece}",
        f"meas tran fb_last when v(fb)={level:.4f} rise=last",
        f"meas tran fb_first when v(fb)={level:.4f} rise=1 "
        f"td={stop - (FREE_PERIODS + 0.5) * T_REF:.6e}",
        f"let cycles = floor((fb_last - fb_first) / {T_REF:.6e} + 0.5)",
        "let fb_period = (fb_last - fb_first) / cycles",
        f"let free_hz = {N_DIV} / fb_period",
        f"let preset_error_mv = abs(free_hz - {F_TARGET:.6e}) / {kvco:.6e} * 1e3",
        'echo "fb_period = $&fb_period"',
        'echo "free_hz = $&free_hz"',
        'echo "preset_error_mv = $&preset_error_mv"',
        f'echo "trim piece {piece} shift $&trim_shift period $&fb_period '
        f'error $&preset_error_mv"',
        f"if preset_error_mv le {tolerance * 1e3:.4f}",
        f"  let ahead = ceil(({stop + RELEASE_MARGIN + T_REF / 2:.6e} - fb_last) / fb_period)",
        "  let step_fb = fb_last + ahead * fb_period",
        f"  let release = step_fb - {T_REF / 2:.6e}",
        "  let release_end = release + 20e-12",
        "  * the source crosses half swing 10 ps after its delay, plus the RC of the input",
        f"  let ref_edge = step_fb - {phase_step + 10e-12:.6e}",
        f"  let ref_delay = ref_edge - {T_REF:.6e} * floor(ref_edge / {T_REF:.6e})",
        '  echo "release_time = $&release"',
        f'  echo "run_end = {stop + t_after:.6e}"',
        f"  alter @vrefsrc[pulse] = [ 0 {vdd} $&ref_delay 20p 20p {high} {T_REF:.4e} ]",
        f"  alter @vrst[pwl] = [ 0 {vdd} $&release {vdd} $&release_end 0 ]",
        "  delete all",
        f"  stop when time > {stop + t_after:.6e}",
        "  resume",
        "  let trimming = 0",
        "else",
    ]
    if piece == TRIM_PIECES:
        return lines + ["  let trimming = 0", "end"]
    if piece == 1:
        lines.append(f"  let trim_slope = -fb_period * fb_period * {kvco:.6e} / {N_DIV}")
    else:
        lines.append("  let trim_slope = (fb_period - trim_last_period) / "
                     "(trim_shift - trim_last_shift)")
    lines += [
        "  if trim_slope ge 0",
        '    echo "trim_slope = $&trim_slope"',
        "    let trimming = 0",
        "  else",
        f"    let trim_dv = ({T_REF:.6e} - fb_period) / trim_slope",
        "    let trim_last_period = fb_period",
        "    let trim_last_shift = trim_shift",
        "    let trim_shift = trim_shift + trim_dv",
    ]
    lines += ["    " + line for line in trim_pulses(bench.capacitances, stop + TRIM_DELAY)]
    lines += [
        "    delete all",
        f"    stop when time > {measure_stop(bench.warm_up, piece + 1):.6e}",
        "    resume",
        "  end",
        "end",
    ]
    return lines


def deck(bench, t_stop, preset, kvco, save, name, phase_step=PHASE_STEP,
         tolerance=TRIM_TOLERANCE):
    """The core (whole, or the settling run's with its stand-ins), free-running from the
    filter preset with the PFD in reset until the warm-up ends. There the run measures fb,
    and if it is within tolerance (vctrl equivalent) of the target it moves the reference so
    that it leads the next fb edge by phase_step, releases the PFD half a reference period
    before that edge and runs on to t_stop. Otherwise it trims every filter node by a secant
    step and measures again, and a release after trim steps runs on as far past its
    measurement as t_stop lies past the warm-up."""
    vdd = vdd_level()
    level = 0.5 * vdd
    missing = [net for net in filter_nets(bench.lpf) if net not in preset]
    missing += [f"the trim source of {net}" for net in filter_nets(bench.lpf)
                if net not in bench.capacitances]
    if missing:
        raise LockError(f"no preset for {', '.join(missing)}")
    if not t_stop > bench.warm_up:
        raise LockError(f"a run of {t_stop:.3e} s ends within its warm-up")
    ic = [f"v({net})={preset[net]:.6f}" for net in filter_nets(bench.lpf)]
    ic += list(bench.extra_ic)
    saves = " ".join(save)
    high = f"{T_REF / 2 - 20e-12:.4e}"
    t_after = t_stop - bench.warm_up
    t_last = measure_stop(bench.warm_up, TRIM_PIECES) + t_after
    script = []
    for piece in range(1, TRIM_PIECES + 1):
        lines = piece_script(bench, name, piece, kvco, tolerance, phase_step, t_after, level,
                             high)
        if piece > 1:
            lines = ["if trimming gt 0"] + ["  " + line for line in lines] + ["end"]
        script += lines + [""]
    sources = "\n".join(trim_sources(bench.capacitances))
    controls = "\n".join(script)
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
* reference through a source resistance with 20 ps edges, moved at the release
vrefsrc refsrc 0 pulse(0 {vdd} 0 20p 20p {high} {T_REF:.4e})
rref refsrc ref 100
crefw ref 0 {{1f*cap_scale*wire_scale}}
* PFD held in reset until the release
vrst rst 0 pwl(0 {vdd} 1 {vdd} 1.00000002 0)
xcore ref rst en en_async band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 park_sel0 park_sel1 clk_out fb vctrl phase_ok ref_missing vdd_core 0 {bench.core}
cload clk_out 0 {{100f*cap_scale}}
* trim sources, a bench instrument like the presets: zero but for the trim steps' pulses
{sources}
.ic {" ".join(ic)}
.save {saves}
.control
set wr_singlescale
set wr_vecnames
stop when time > {bench.warm_up:.6e}
tran {bench.step:.3e} {t_last:.6e} 0 {bench.step:.3e} uic
let trimming = 1
let trim_shift = 0

{controls}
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
    """What every run of one lock bench shares: header, circuit, controller, folder, presets,
    the capacitance behind each filter node's trim source, warm-up and step."""

    def __init__(self, header, body, controller, run_dir, lpf, capacitances, extra_ic=(),
                 core="pll_core", warm_up=WARM_UP, step=STEP):
        self.header, self.body, self.controller = header, body, controller
        self.run_dir, self.lpf, self.capacitances = run_dir, lpf, capacitances
        self.extra_ic, self.core, self.warm_up, self.step = extra_ic, core, warm_up, step

    def finer(self, scale):
        return Bench(self.header, self.body, self.controller, self.run_dir, self.lpf,
                     self.capacitances, self.extra_ic, self.core, self.warm_up,
                     self.step * scale)


def process_cpu(pid):
    """User and system CPU of a running process in seconds, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run_timed(run_dir, name, text):
    """Run one lock deck. Returns its exit code, its CPU in all and {piece: CPU} at each
    measurement, read when the deck marks that point with a file."""
    runner = fit.Runner(run_dir, slots=1)
    marks = {piece: Path(run_dir) / f"{name}.piece{piece}" for piece in range(1, TRIM_PIECES + 1)}
    for mark in marks.values():
        mark.unlink(missing_ok=True)
    process = runner.start(name, text)
    seen = {}
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        for piece, mark in marks.items():
            if piece not in seen and mark.exists():
                try:
                    seen[piece] = process_cpu(process.pid)
                except (OSError, IndexError, ValueError):
                    pass
        time.sleep(POLL)
    cpu = usage.ru_utime + usage.ru_stime
    for piece, mark in marks.items():
        if piece not in seen and mark.exists():
            seen[piece] = cpu
    return os.waitstatus_to_exitcode(status), cpu, seen


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PIECE_LINE = re.compile(rf"^trim piece (\d+) shift (\S+) period (\S+) error (\S+)\s*$")


def trim_record(log):
    """The measurements a lock run printed, in order: piece number, the filter's shift from
    its preset (V), the free-running fb period (s) and the error (mV)."""
    pieces = []
    for line in log.splitlines():
        if not line.startswith("trim piece"):
            continue
        match = PIECE_LINE.match(line)
        if not match or not all(re.fullmatch(NUMBER, word) for word in match.groups()[1:]):
            raise LockError(f"garbled trim line: {line.strip()}")
        piece, shift, period, error = (int(match.group(1)),
                                       *(float(word) for word in match.groups()[1:]))
        if piece != len(pieces) + 1:
            raise LockError(f"trim piece {piece} follows {len(pieces)} pieces")
        if not (math.isfinite(shift) and abs(shift) < 0.1 and 0 < period < 2 * T_REF
                and 0 <= error < 1e3):
            raise LockError(f"trim piece {piece}: shift {shift} V, period {period} s, "
                            f"error {error} mV")
        pieces.append({"piece": piece, "shift": shift, "period": period, "error_mv": error})
    if not pieces:
        raise LockError("the run printed no trim measurement")
    return pieces


def log_problems(log):
    return [line for line in log.splitlines()
            if spice.PROBLEM.search(line) and not line.startswith("trim piece")]


def simulate(bench, name, t_stop, preset, kvco, save, phase_step=PHASE_STEP, retry=True):
    """Run the lock deck; it stops after its last measurement when vctrl stays off. Returns
    the waveforms, the log's figures, the trim measurements, the CPU in all and the CPU at
    each measurement."""
    text = deck(bench, t_stop, preset, kvco, save, name, phase_step)
    code, cpu, marks = run_timed(bench.run_dir, name, text)
    log = (Path(bench.run_dir) / f"{name}.log").read_text()

    # At ff the whole deck can stop on the time step within its first 100 ps for some
    # presets (0.7 mV apart was enough); a finer step gets through the start.
    if retry and re.search(r"timestep too small", log, re.I):
        finer = bench.finer(RETRY_STEP_SCALE)
        print(f"# {name}: stopped on the time step, run again at "
              f"{finer.step * 1e12:.2f} ps", file=sys.stderr)
        data, found, pieces, retry_cpu, marks = simulate(finer, name, t_stop, preset, kvco,
                                                         save, phase_step, retry=False)
        return data, found, pieces, cpu + retry_cpu, {piece: cpu + seconds
                                                     for piece, seconds in marks.items()}
    # A released run ends on its stop at run_end, with the analysis paused, so ngspice
    # prints no count of data rows; the waveform's end is checked instead.
    bad = log_problems(log)
    if code or bad:
        raise LockError(f"{name}: ngspice exited with {code}; " + "; ".join(bad[:5]))
    found = spice.figures(log)
    for key in ("fb_period", "free_hz", "preset_error_mv"):
        if key not in found:
            raise LockError(f"{name} measured no {key} at the end of the warm-up")
    pieces = trim_record(log)
    missing = [piece["piece"] for piece in pieces if piece["piece"] not in marks]
    if missing:
        raise LockError(f"{name} never marked its measurement {missing[0]}")
    data = read_data(Path(bench.run_dir) / f"{name}.dat")
    if "release_time" in found:
        end = found.get("run_end", math.nan)
        expected = t_stop + (len(pieces) - 1) * TRIM_LENGTH
        if not abs(end - expected) < 1e-12:
            raise LockError(f"{name} printed run_end {end}, {expected:.6e} s expected")
    else:
        end = measure_stop(bench.warm_up, len(pieces))
    if data["time"][-1] < end - 2 * bench.step:
        raise LockError(f"{name} stopped at {data['time'][-1]:.4e} s of {end:.4e} s")
    return data, found, pieces, cpu, marks


def vdd_level():
    return float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner_name()]["vdd"])


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def check_bias(data, warm_up=WARM_UP):
    """The bias must have started before the PFD is released."""
    time_axis, iref = data["time"], data["v(xcore.iref)"]
    late = iref[(time_axis > warm_up - 5e-9) & (time_axis <= warm_up)]
    early = iref[(time_axis > warm_up - 10e-9) & (time_axis <= warm_up - 5e-9)]
    if abs(late.mean() - early.mean()) > 0.01 * abs(late.mean()) + 1e-3:
        raise LockError(f"the bias is still moving at the end of the warm-up "
                        f"({early.mean():.4f} V to {late.mean():.4f} V on iref)")


def check_codes(data, band, code, warm_up=WARM_UP, until=None):
    """The controller must drive the preset codes from 2 ns before the free-running fb
    periods of the warm-up to the end of the last measurement (by default the warm-up's)."""
    level = 0.5 * vdd_level()
    start = warm_up - (FREE_PERIODS + 0.5) * T_REF - 2e-9
    stop = (warm_up if until is None else until) - 1e-9
    window = (data["time"] >= start) & (data["time"] <= stop)
    if not np.any(window) or data["time"][-1] < stop:
        raise LockError(f"no record from {start:.4e} s to {stop:.4e} s")
    expected = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    expected.update({f"icp{bit}": code >> bit & 1 for bit in range(4)})
    expected.update({f"p{bit}": (N_DIV - 16) >> bit & 1 for bit in range(4)})
    wrong = [net for net, bit in expected.items()
             if np.any((data[f"v({net})"][window] > level) != bool(bit))]
    if wrong:
        raise LockError(f"the controller does not drive the preset on {', '.join(wrong)} "
                        f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")


def period_drift_mv(fb_edges, start, stop, kvco):
    """How far the fb period moves over the edges between start and stop, by a straight
    line through the single periods, as a vctrl move through kvco in mV."""
    edges = np.asarray(fb_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4 or not np.all(np.isfinite(edges)) or not kvco > 0:
        raise LockError(f"{edges.size} fb edges from {start:.4e} to {stop:.4e} s through "
                        f"{kvco} Hz/V, 4 needed")
    periods = np.diff(edges)
    slope = np.polyfit(np.arange(periods.size), periods, 1)[0]
    moved = slope * (periods.size - 1)
    mean = float(np.mean(periods))
    return float(N_DIV * moved / mean ** 2 / kvco * 1e3)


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


def model_record(params, band, code, vctrl, first_fb, step, cycles, free_hz=None):
    """Phase errors of the model from the release, with the first fb edge first_fb after it
    and the reference leading it by step.

    With free_hz the model's ring starts at that measured free-running frequency. The
    fitted curve is shifted by a constant so that it passes through the measured point,
    and keeps its own slope. Without the shift a fit error of 0.1% alone puts a phase ramp
    of several ps a cycle on the model that the run does not have.
    """
    fitted = params.frequency(band, vctrl)
    offset = 0.0 if free_hz is None else free_hz - fitted
    if not fitted + offset > 0:
        raise LockError(f"free-running frequency {free_hz} Hz is not positive")

    def shifted(band_code, level):
        return params.frequency(band_code, level) + offset

    ring_phase = 1.0 - (fitted + offset) * (first_fb - params.fb_delay) / N_DIV
    ref_phase = (1.0 - (first_fb - step) / params.t_ref) % 1.0
    if not 0.0 <= ring_phase < 1.0:
        raise LockError(f"the model cannot start {first_fb * 1e12:.1f} ps before its fb edge")
    model = EdgeModel(params, n=N_DIV, band=band, vctrl=vctrl, ring_phase=ring_phase,
                      ref_phase=ref_phase, icp_code=code, pump_en=True, pfd_rst=False, park=0,
                      band_freq_override=shifted)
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


class Released:
    """A lock run that reached its release: waveforms, log figures, its filter preset with
    the trim's shift, the number of measurements it took, the time of the last, and its CPU
    in all, at the end of the warm-up and at the last measurement."""

    def __init__(self, data, found, cpu, warm_cpu, measured_cpu, measured_at, end, preset,
                 pieces):
        self.data, self.found, self.cpu, self.warm_cpu = data, found, cpu, warm_cpu
        self.measured_cpu, self.measured_at, self.end = measured_cpu, measured_at, end
        self.preset, self.pieces = preset, pieces

    @property
    def t_release(self):
        return self.found["release_time"]

    @property
    def trim_cpu(self):
        return self.measured_cpu


def released_run(bench, name, t_stop, preset, kvco, save, band, code, log,
                 phase_step=PHASE_STEP):
    """One run from the filter preset, trimmed inside the run until its free-running error
    is within TRIM_TOLERANCE, then released and run on. Every measurement is logged with
    its CPU, and its fb periods must not drift."""
    data, found, pieces, cpu, marks = simulate(bench, name, t_stop, preset, kvco, save,
                                               phase_step)
    level = 0.5 * vdd_level()
    fb_edges = measure.crossings(data["time"], data["v(fb)"], level)
    before = 0.0
    for piece in pieces:
        number = piece["piece"]
        stop = measure_stop(bench.warm_up, number)
        drift = period_drift_mv(fb_edges, stop - (FREE_PERIODS + 0.5) * T_REF, stop, kvco)
        spent = marks[number] - before
        before = marks[number]
        log.append(f"{name} piece {number}: vctrl preset {preset['vctrl'] + piece['shift']:.5f}"
                   f" V, fb period {piece['period'] * 1e12:.2f} ps against "
                   f"{T_REF * 1e12:.2f} ps, free-running {N_DIV / piece['period'] / 1e9:.5f} "
                   f"GHz, {piece['error_mv']:.3f} mV from lock, drift {drift:+.3f} mV, "
                   f"measured at {stop * 1e9:.1f} ns after {spent:.1f} s of CPU"
                   + (" (warm-up)" if number == 1 else " (trim step)"))
        if abs(drift) > TRIM_DRIFT * 1e3:
            raise LockError(f"{name}: the fb period drifts by {drift:.3f} mV over measurement "
                            f"{number}, {TRIM_DRIFT * 1e3:g} mV allowed")
    check_bias(data, bench.warm_up)
    measured_at = measure_stop(bench.warm_up, len(pieces))
    check_codes(data, band, code, bench.warm_up, measured_at)
    if "release_time" not in found:
        if "trim_slope" in found:
            raise LockError(f"{name}: the fb period rises with vctrl "
                            f"({found['trim_slope']:.3e} s/V)")
        raise LockError(f"{name}: free-running error {pieces[-1]['error_mv']:.3f} mV after "
                        f"{len(pieces)} measurements, {TRIM_TOLERANCE * 1e3:g} mV needed")
    log.append(f"{name}: trimmed to {pieces[-1]['error_mv']:.3f} mV in {len(pieces)} "
               f"measurement(s), {TRIM_TOLERANCE * 1e3:g} mV allowed")
    return Released(data, found, cpu, marks[1], marks[len(pieces)], measured_at,
                    found["run_end"], shifted(preset, pieces[-1]["shift"]), len(pieces))


def route(setup_cpu, piece, t_whole, warm_up=WARM_UP):
    """CPU per simulated ns of the timed piece after its last measurement, the estimated CPU
    of the whole bench with one transistor run of t_whole, and the number of runs that
    follow."""
    if not piece.end > piece.measured_at or not t_whole > warm_up:
        raise LockError(f"runs to {piece.end:.3e} s and {t_whole:.3e} s end within the "
                        f"warm-up or the trim")
    if piece.measured_cpu is None or not 0 <= piece.measured_cpu <= piece.cpu:
        raise LockError(f"measured CPU {piece.measured_cpu} s does not fit the run's "
                        f"{piece.cpu} s")
    rate = (piece.cpu - piece.measured_cpu) / ((piece.end - piece.measured_at) * 1e9)
    whole = setup_cpu + piece.measured_cpu + rate * (t_whole - warm_up) * 1e9
    return rate, whole, 1 if whole <= ROUTE_LIMIT else 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock runs")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks of the whole deck replaced by stand-ins "
                             "(development only)")
    parser.add_argument("--settle-ns", type=float,
                        help="settling part of the settling run (default: from the model)")
    parser.add_argument("--table-preset", action="store_true",
                        help="band and code by the controller's rules on the fitted curves, "
                             "in place of a cold start of the controller (development only)")
    parser.add_argument("--params", help="fitted parameters to use in place of a fit "
                                         "(development only)")
    parser.add_argument("--settling-only", action="store_true",
                        help="stop after the settling run (development only)")
    parser.add_argument("--full", action="store_true",
                        help="after the ten cycles, run the whole deck through the settling "
                             "run's step, settle and hold window (outside CI)")
    args = parser.parse_args(argv)
    behavioural = [name for name in args.behavioural.split(",") if name]
    corner = corner_name()
    folder = f"lock-full-{corner}" if args.full else f"lock-{corner}"
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / folder)
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = []
    cpu = {}
    started = spice.cpu_seconds()

    # model parameters and the controller's own choice on them
    if args.params:
        params_path = Path(args.params).resolve()
        params = LoopParams.load(params_path)
        log.append(f"parameters from {params_path}, not fitted in this run")
    else:
        params = fit.fit(run_dir / "fit", corner)
        params_path = run_dir / "fit" / "loop_params.json"
    cpu["fit"] = spice.cpu_seconds() - started
    if args.table_preset:
        band, code, vctrl = table_preset(params, N_DIV, pump_table_entries())
        log.append(f"table preset on the fitted curves: band {band}, icp code {code}, "
                   f"vctrl {vctrl:.4f} V")
    else:
        choice = logic.cold_start(params_path, N_DIV, 0.0, run_dir / "cold_start")
        if choice["lock_us"] is None or choice["cal_fail"]:
            raise LockError(f"the controller does not lock on the fitted model: {choice}")
        band, code, vctrl = choice["band"], choice["icp"], choice["vctrl_locked"]
        log.append(f"cold start on the model: band {band}, icp code {code}, vctrl {vctrl:.4f} V, "
                   f"lock flag at {choice['lock_us']:.3f} us")

    header, netlist = spice.context(run_dir, corner)
    if "ring" in behavioural:
        ring_ic = ["v(xcore.xring.phase)=0"]
    else:
        ring_ic = ["v(xcore.ph0)=0", f"v(xcore.ph1)={vdd_level()}", "v(xcore.ph2)=0"]
    shared_object = cosim.build(run_dir / "cosim")
    controller = cosim.deck_lines(shared_object, band, code, N_DIV)
    lpf = lpf_nodes(netlist)
    nets = filter_nets(lpf)
    capacitances = trim_capacitances(netlist, params, corner)
    log.append("trim capacitances: " + ", ".join(f"{net} {value * 1e12:.4f} pF"
                                                for net, value in capacitances.items()))
    whole = Bench(header, circuit(netlist, behavioural), controller, run_dir, lpf, capacitances,
                  ring_ic)
    settling = Bench(header, settling_circuit(netlist, params, band), controller, run_dir, lpf,
                     capacitances, ["v(xcore.phase)=0"], core="pll_settle",
                     warm_up=SETTLING_WARM_UP, step=SETTLING_STEP)
    setup_cpu = spice.cpu_seconds() - started
    cpu["cold_start_and_build"] = setup_cpu - cpu["fit"]
    kvco = params.kvco(band, vctrl)
    sizes = {run: transistor_count(deck(bench, 2 * bench.warm_up, flat_preset(lpf, vctrl), kvco,
                                        ["v(fb)"], "count"))
             for run, bench in (("settling", settling), ("transistor", whole))}
    log.append(f"settling run deck holds {sizes['settling']} transistors, the whole deck "
               f"{sizes['transistor']}")

    if args.settle_ns:
        settle = args.settle_ns * 1e-9
    else:
        settle, model_settle = settle_length(params, band, code, vctrl)
        log.append(f"model settles in {model_settle * 1e9:.1f} ns")
    t_settled = max(SETTLING_WARM_UP + RELEASE_MARGIN + T_REF + settle + HOLD_CYCLES * T_REF,
                    LOCK_FLAG_TIME)
    t_full = max(WARM_UP + RELEASE_MARGIN + T_REF + settle + HOLD_CYCLES * T_REF,
                 LOCK_FLAG_TIME)
    t_piece = WARM_UP + RELEASE_MARGIN + (TRANSISTOR_CYCLES + 2) * T_REF
    codes = [f"v(band{bit})" for bit in range(5)] + [f"v(icp{bit})" for bit in range(4)]
    codes += [f"v(p{bit})" for bit in range(4)]
    shared = ["v(ref)", "v(fb)", "v(vctrl)", "v(xcore.iref)", "v(ctrl_lock)"] + codes
    settling_save = shared + ["v(xcore.phase)", "v(xcore.fghz)"]
    settling_save += [f"v({net})" for net in nets if net != "vctrl"]
    whole_save = shared + ["v(xcore.ph0)", "v(clk_out)", "i(vcore)"]
    level = 0.5 * vdd_level()

    # settling run on the stand-ins
    mark = spice.cpu_seconds()
    settled = released_run(settling, "settling", t_settled, flat_preset(lpf, vctrl), kvco,
                           settling_save, band, code, log)
    cpu["settling"] = spice.cpu_seconds() - mark
    log.append(f"settling run {settled.end * 1e9:.1f} ns in {settled.cpu:.1f} s of CPU, "
               f"{settled.cpu / (settled.end * 1e9):.3f} CPU s per ns, "
               f"{settled.warm_cpu:.1f} s of it in the {SETTLING_WARM_UP * 1e9:.0f} ns warm-up")
    settling_figures = judge_settling(settled.data, level, settled.t_release, params.fb_delay)
    ref_edges = measure.crossings(settled.data["time"], settled.data["v(ref)"], level)
    ring_edges, fb_edges = phase_edges(settled.data, params.fb_delay, N_DIV)
    ref_edges = ref_edges[ref_edges > settled.t_release]
    fb_edges = fb_edges[fb_edges > settled.t_release]
    settling_errors = measure.phase_error(ref_edges, fb_edges)
    released = cycle_mean(settled.data["time"], settled.data["v(vctrl)"], ring_edges,
                          settled.t_release - T_REF, settled.t_release)
    settling_model = model_record(params, band, code, released,
                                  fb_edges[0] - settled.t_release, settling_errors[0],
                                  len(settling_errors), free_hz=settled.found["free_hz"])
    np.savetxt(run_dir / "phase_error_ps.txt",
               np.column_stack((settling_errors, settling_model)) * 1e12, fmt="%.4f",
               header="settling model")
    figures = {f"settling_{key}": value for key, value in settling_figures.items()}
    figures["model_error_settling_pct"] = model_error_pct(settling_errors, settling_model,
                                                          settling_errors[0])
    figures["settling_phase_step_ps"] = settling_errors[0] * 1e12
    figures["settling_cpu_s"] = cpu["settling"]
    if args.settling_only:
        finish(run_dir, log, figures, cpu, started)
        return 0
    if "hold_from_ns" not in settling_figures:
        raise LockError("the settling run did not settle, so it gives no preset")

    # ten reference cycles of the whole deck, trimmed from the settling run's hold window
    # and released at a known offset from its mean phase error; this is also the timed
    # piece of the route
    hold = (settling_figures["hold_from_ns"] * 1e-9, settling_figures["hold_to_ns"] * 1e-9)
    preset = hold_preset(settled.data, ring_edges, nets, *hold)
    log.append("filter preset from the settling run's hold window: "
               + ", ".join(f"{net} {level_v:.5f} V" for net, level_v in preset.items()))
    target = settling_figures["mean_phase_error_ps"] * 1e-12
    kvco_preset = params.kvco(band, preset["vctrl"])
    mark = spice.cpu_seconds()
    piece = released_run(whole, "transistor", t_piece, preset, kvco_preset, whole_save, band,
                         code, log, target + RELEASE_OFFSET)
    spent = spice.cpu_seconds() - mark
    cpu["warm_up_and_trim"] = piece.trim_cpu
    cpu["ten_cycles"] = spent - piece.trim_cpu
    rate, one_run, runs = route(setup_cpu, piece, t_full)
    log.append(f"whole deck warm-up {WARM_UP * 1e9:.0f} ns in {piece.warm_cpu:.1f} s of CPU "
               f"(codes from reset, bias start), trim steps {piece.trim_cpu - piece.warm_cpu:.1f}"
               f" s to the last measurement at {piece.measured_at * 1e9:.1f} ns")
    log.append(f"transistor run {piece.end * 1e9:.1f} ns in {piece.cpu:.1f} s of CPU, "
               f"{piece.trim_cpu:.1f} s of it in the warm-up and trim, {rate:.3f} CPU s per ns "
               f"after it")
    log.append(f"one whole transistor run of {t_full * 1e9:.1f} ns would take the bench "
               f"{one_run / 60:.1f} minutes of CPU, so the route takes {runs} run(s)")
    figures.update({"route_runs": runs, "one_run_estimate_min": one_run / 60,
                    "transistor_cpu_s_per_ns": rate, "transistor_cpu_s": spent,
                    "transistor_warm_up_ns": WARM_UP * 1e9,
                    "transistor_warm_up_cpu_s": piece.warm_cpu,
                    "transistor_trim_cpu_s": piece.trim_cpu - piece.warm_cpu,
                    "transistor_trim_pieces": piece.pieces,
                    "transistor_trim_mv": piece.found["preset_error_mv"]})
    figures.update(two_run_figures(settling_figures, piece, params, band, code, level,
                                   run_dir, log, target))
    figures["model_error_pct"] = max(figures["model_error_pct"],
                                     figures["model_error_settling_pct"])

    if args.full:
        mark = spice.cpu_seconds()
        one = released_run(whole, "full", t_full, piece.preset, kvco_preset, whole_save,
                           band, code, log)
        cpu["full_run"] = spice.cpu_seconds() - mark
        log.append(f"whole deck through settling {one.end * 1e9:.1f} ns in {one.cpu:.1f} s "
                   f"of CPU, {(one.cpu - one.measured_cpu) / ((one.end - one.measured_at) * 1e9):.3f}"
                   f" CPU s per ns after the last measurement")
        full = one_run_figures(one, params, band, code, level, run_dir)
        figures.update({f"full_{key}": value for key, value in full.items()})
        figures["full_cpu_s"] = cpu["full_run"]
        log.append("full_* figures come from the whole transistor deck through settling")

    figures["kvco_ghz_per_v"] = params.kvco(band, vctrl) / 1e9
    figures["band_code"] = band
    figures["icp_code"] = code
    figures["vctrl_preset_v"] = vctrl
    figures["vctrl_release_v"] = released
    finish(run_dir, log, figures, cpu, started)
    return 0


def two_run_figures(settling_figures, piece, params, band, code, level, run_dir, log, target):
    """The rows' figures from the settling run and the transistor run's ten cycles."""
    checks, errors, fb_edges = transistor_cycles(piece.data, level, piece.t_release, target)
    released = released_vctrl(piece.data, level, piece.t_release)
    first_fb = fb_edges[0] - piece.t_release
    free_hz = piece.found["free_hz"]
    # the model corrects towards its own zero, so it is run on the offset and moved to target
    model = target + model_record(params, band, code, released, first_fb, errors[0] - target,
                                  len(errors), free_hz=free_hz)
    ramp = piece.found["fb_period"] - T_REF
    judged = correction_check(errors, model, ramp, target)
    open_loop = errors[0] + ramp * np.arange(errors.size)
    np.savetxt(run_dir / "transistor_phase_error_ps.txt",
               np.column_stack((errors, model)) * 1e12, fmt="%.4f", header="transistors model")
    np.savetxt(run_dir / "transistor_open_loop_ps.txt", open_loop * 1e12, fmt="%.4f",
               header="open_loop")
    log.append("ten cycles (whole deck), phase error against the model and the open-loop "
               "ramp in ps: " + "; ".join(f"{e * 1e12:.2f} {m * 1e12:.2f} {o * 1e12:.2f}"
                                          for e, m, o in zip(errors, model, open_loop)))
    log.append(f"ten cycles (whole deck): released {judged['offset_ps']:.2f} ps from the "
               f"settling run's mean {target * 1e12:.2f} ps, open-loop ramp "
               f"{judged['ramp_ps']:.3f} ps a cycle, correction beyond the ramp "
               f"{judged['correction_ps']:.2f} ps against the model's "
               f"{judged['model_correction_ps']:.2f} ps (ratio {judged['correction_ratio']:.3f},"
               f" {CORRECTION_RANGE[0]:g} to {CORRECTION_RANGE[1]:g} needed)")
    figures = {key: settling_figures[key] for key in
               ("locked", "static_phase_error_ps", "spur_dbc", "settle_ns", "vctrl_locked_v",
                "ctrl_lock") if key in settling_figures}
    checks.update(judged)
    passed = all(checks[key] for key in ("count_right", "vctrl_right", "offset_right",
                                         "drift_right", "correction_right"))
    figures["locked"] = int(settling_figures["locked"] and passed)
    figures["model_error_transistor_pct"] = model_error_pct(errors, model, abs(errors[0] - target))
    figures["model_error_pct"] = figures["model_error_transistor_pct"]
    figures["transistor_phase_step_ps"] = errors[0] * 1e12
    figures["transistor_vctrl_release_v"] = released
    figures["transistor_free_ghz"] = free_hz / 1e9
    figures["transistor_fitted_ghz"] = params.frequency(band, released) / 1e9
    for key, value in checks.items():
        figures["power_mw" if key == "power_mw" else f"transistor_{key}"] = value
    figures.update(ripple_figures(piece.data, level, piece.t_release,
                                  fb_edges[:TRANSISTOR_CYCLES + 1]))
    if "vctrl_ref_mv" in settling_figures:
        figures["vctrl_ref_mv"] = settling_figures["vctrl_ref_mv"]
        kvco = params.kvco(band, settling_figures["vctrl_locked_v"])
        figures["vctrl_ref_spur_dbc"] = tone_spur_dbc(settling_figures["vctrl_ref_mv"] * 1e-3,
                                                      kvco)
    log.append("locked, static_phase_error_ps, spur_dbc, settle_ns, vctrl_locked_v and "
               "ctrl_lock come from the settling run (ring and divider fitted stand-ins), the "
               "spur from the stand-in's phase; locked also needs the whole deck's count, "
               "release offset, drift and correction against the open-loop ramp in its ten "
               "cycles; power_mw comes from the whole deck's ten cycles")
    return figures


def one_run_figures(one, params, band, code, level, run_dir):
    """Figures of one whole transistor run through settling, with the model against it."""
    figures = judge(one.data, band, code, level, one.t_release)
    _, fb_edges, errors = transistor_record(one.data, level, one.t_release)
    released = released_vctrl(one.data, level, one.t_release)
    model = model_record(params, band, code, released, fb_edges[0] - one.t_release, errors[0],
                         len(errors), free_hz=one.found["free_hz"])
    figures["model_error_pct"] = model_error_pct(errors, model, errors[0])
    figures["phase_step_ps"] = errors[0] * 1e12
    figures["vctrl_release_v"] = released
    figures["free_ghz"] = one.found["free_hz"] / 1e9
    figures["trim_mv"] = one.found["preset_error_mv"]
    np.savetxt(run_dir / "full_phase_error_ps.txt", np.column_stack((errors, model)) * 1e12,
               fmt="%.4f", header="transistors model")
    return figures


def finish(run_dir, log, figures, cpu, started):
    figures["cpu_s"] = spice.cpu_seconds() - started
    for name, seconds in cpu.items():
        log.append(f"{name}: {seconds:.1f} s of CPU")
    (run_dir / "lock_summary.txt").write_text("\n".join(log) + "\n")
    for line in log:
        print(f"# {line}", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def transistor_record(data, level, t_release):
    """Reference and fb edges after the release, and the phase error at each reference edge."""
    time_axis = data["time"]
    ref_edges = measure.crossings(time_axis, data["v(ref)"], level)
    fb_edges = measure.crossings(time_axis, data["v(fb)"], level)
    ref_edges = ref_edges[ref_edges > t_release]
    fb_edges = fb_edges[fb_edges > t_release]
    return ref_edges, fb_edges, measure.phase_error(ref_edges, fb_edges)


def whole_crossings(time_axis, value):
    """Times where a rising record passes each whole number, interpolated linearly."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != value.shape or time_axis.size < 2:
        raise LockError(f"records of {time_axis.shape} and {value.shape} points")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(value))):
        raise LockError("a record holds NaN or infinite values")
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time_axis) > 0))
    time_axis, value = time_axis[keep], value[keep]
    if np.any(np.diff(value) <= 0):
        raise LockError("the phase does not rise at every time point")
    wholes = np.arange(math.ceil(value[0]), math.floor(value[-1]) + 1)
    return np.interp(wholes, value, time_axis)


def phase_edges(data, fb_delay, n):
    """Ring and fb edges of the settling run from the stand-in's phase: a ring edge at each
    whole cycle, an fb edge fb_delay after each whole multiple of n cycles."""
    phase = data["v(xcore.phase)"]
    ring = whole_crossings(data["time"], phase)
    count = (phase - data["v(xcore.fghz)"] * 1e9 * fb_delay) / n
    return ring, whole_crossings(data["time"], count)


def hold_figures(ref_edges, fb_edges, ring_edges, out_edges, t_release):
    """Lock figures in the hold window, the run's last HOLD_CYCLES reference cycles, with
    the window's ends; None when the run has not settled before that window."""
    ref_edges = ref_edges[ref_edges > t_release]
    ref_edges, errors = measure.phase_error(ref_edges, fb_edges[fb_edges > t_release],
                                            return_times=True)
    try:
        settled = measure.hold_window(ref_edges, errors, SETTLE_TOLERANCE, HOLD_CYCLES)
    except measure.NotSettledError as error:
        print(f"# not settled: {error}", file=sys.stderr)
        return None

    # The hold window is the run's last 64 cycles, all after the settle time. Taken right at
    # the settle time it still holds the last 2 ps of the transient, which is not lock.
    window = slice(len(errors) - HOLD_CYCLES, len(errors))
    hold_ref = ref_edges[window]
    hold_errors = errors[window]
    t_from, t_to = hold_ref[0], hold_ref[-1]
    hold_fb = fb_edges[(fb_edges >= t_from - T_REF / 2) & (fb_edges <= t_to + T_REF / 2)]
    hold_ring = ring_edges[(ring_edges >= hold_fb[0] - T_REF) & (ring_edges <= hold_fb[-1] + T_REF)]
    locked = measure.locked(hold_fb, hold_ring, N_DIV, hold_errors, SETTLE_TOLERANCE)
    hold_out = out_edges[(out_edges >= t_from) & (out_edges <= t_to)]
    figures = {
        "locked": int(bool(locked)),
        "static_phase_error_ps": abs(measure.static_phase_error(hold_errors)) * 1e12,
        "mean_phase_error_ps": measure.static_phase_error(hold_errors) * 1e12,
        "spur_dbc": measure.spur_dbc(hold_out, F_REF),
        "settle_ns": (ref_edges[settled.start] - ref_edges[0]) * 1e9,
    }
    return figures, t_from, t_to


def window_mean(time_axis, values, start, stop):
    """Time-weighted mean of a record between start and stop."""
    if not stop > start or start < time_axis[0] or stop > time_axis[-1]:
        raise LockError(f"no record from {start:.4e} s to {stop:.4e} s")
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate(([start], time_axis[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time_axis, values), points) / (stop - start))


def judge(data, band, code, level, t_release):
    """Figures of a whole transistor run from its hold window."""
    time_axis = data["time"]
    fb_edges = measure.crossings(time_axis, data["v(fb)"], level)
    ring_edges = measure.crossings(time_axis, data["v(xcore.ph0)"], level)
    out_edges = measure.crossings(time_axis, data["v(clk_out)"], level)
    ref_edges = measure.crossings(time_axis, data["v(ref)"], level)
    held = hold_figures(ref_edges, fb_edges, ring_edges, out_edges, t_release)
    if held is None:
        return {"locked": 0, "ctrl_lock": int(data["v(ctrl_lock)"][-1] > level)}
    figures, t_from, t_to = held
    current = -window_mean(time_axis, data["i(vcore)"], t_from, t_to)
    flag = data["v(ctrl_lock)"][np.searchsorted(time_axis, t_to)]
    figures.update({
        "power_mw": current * vdd_level() * 1e3,
        "band_code": band,
        "icp_code": code,
        "vctrl_locked_v": window_mean(time_axis, data["v(vctrl)"], t_from, t_to),
        "ctrl_lock": int(flag > level),
    })
    return figures


def judge_settling(data, level, t_release, fb_delay):
    """Figures of the settling run from its hold window, with the ring and fb edges taken
    from the stand-in's phase. The spur is that of the stand-in's phase, so it holds the
    ripple on vctrl through the fitted tuning curve and nothing of the ring itself."""
    time_axis = data["time"]
    ring_edges, fb_edges = phase_edges(data, fb_delay, N_DIV)
    ref_edges = measure.crossings(time_axis, data["v(ref)"], level)
    held = hold_figures(ref_edges, fb_edges, ring_edges, ring_edges, t_release)
    if held is None:
        return {"locked": 0, "ctrl_lock": int(data["v(ctrl_lock)"][-1] > level),
                "vctrl_locked_v": float(data["v(vctrl)"][-1])}
    figures, t_from, t_to = held
    flag = data["v(ctrl_lock)"][np.searchsorted(time_axis, t_to)]
    figures.update({
        "vctrl_locked_v": window_mean(time_axis, data["v(vctrl)"], t_from, t_to),
        "ctrl_lock": int(flag > level),
        "vctrl_ref_mv": vctrl_tones(data, ref_edges, t_from, t_to, (1,))[0],
        "hold_from_ns": t_from * 1e9,
        "hold_to_ns": t_to * 1e9,
    })
    return figures


def cycle_mean(time_axis, values, edges, start, stop):
    """Mean of a record over the whole cycles of edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise LockError(f"{inside.size} edges from {start:.4e} to {stop:.4e} s, 2 needed")
    try:
        _, means = measure.cycle_means(time_axis, values, inside)
    except measure.MeasureError as error:
        raise LockError(f"no cycle mean from {start:.4e} to {stop:.4e} s: {error}") from None
    return float(np.mean(means))


def hold_preset(data, ring_edges, nets, start, stop):
    """Every filter node's level in the hold window, each a mean over whole ring cycles,
    since the nodes carry the ring's ripple."""
    preset = {}
    for net in nets:
        key = f"v({net})"
        if key not in data:
            raise LockError(f"the settling run saved no {key}")
        preset[net] = cycle_mean(data["time"], data[key], ring_edges, start, stop)
    return preset


def vctrl_tones(data, edges, start, stop, harmonics):
    """vctrl's content between start and stop in mV peak, at harmonics of the clock whose
    rising edges are given, its frequency read from those edges."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    try:
        clock = measure.frequency(inside)
        tones = [harmonic * clock for harmonic in harmonics]
        return measure.tone_amplitudes(data["time"], data["v(vctrl)"], tones, start, stop) * 1e3
    except measure.MeasureError as error:
        raise LockError(f"no vctrl content from {start:.4e} to {stop:.4e} s: {error}") from None


def tone_spur_dbc(amplitude, kvco, f_tone=F_REF):
    """Sideband of the ring's frequency modulation by a vctrl tone of amplitude (V peak)."""
    if not (amplitude >= 0 and kvco > 0):
        raise LockError(f"a tone of {amplitude} V through {kvco} Hz/V")
    if amplitude == 0:
        return float("-inf")
    return 20 * math.log10(kvco * amplitude / f_tone / 2)


def ripple_figures(data, level, t_release, fb_edges):
    """vctrl's content in the transistor run: at the divided clock and the ring's harmonics
    over the last free-running fb periods of the warm-up, with the PFD in reset, and at the
    reference and the ring's harmonics over the fb periods after the release."""
    time_axis = data["time"]
    ring_edges = measure.crossings(time_axis, data["v(xcore.ph0)"], level)
    free_fb = measure.crossings(time_axis, data["v(fb)"], level)
    free_fb = free_fb[(free_fb > t_release - (FREE_PERIODS + 0.5) * T_REF) & (free_fb <= t_release)]
    if free_fb.size < 2:
        raise LockError(f"{free_fb.size} free-running fb edges before the release")
    figures = {}
    for name, start, stop in (("free", free_fb[0], free_fb[-1]),
                              ("transistor", fb_edges[0], fb_edges[-1])):
        ref_edges = free_fb if name == "free" else measure.crossings(time_axis, data["v(ref)"],
                                                                     level)
        figures[f"{name}_vctrl_ref_mv"] = vctrl_tones(data, ref_edges, start, stop, (1,))[0]
        ring = vctrl_tones(data, ring_edges, start, stop, RING_HARMONICS)
        for harmonic, amplitude in zip(RING_HARMONICS, ring):
            figures[f"{name}_vctrl_ring{harmonic}_mv"] = amplitude
    return figures


def correction_check(errors, model, ramp, target, offset=RELEASE_OFFSET):
    """Judge the phase errors of the cycles after the release against the open-loop ramp.

    Without the loop the error would grow by the free-running ramp (fb period minus T_REF)
    every cycle. The loop's correction is what the record has moved towards target beyond
    that ramp, and it must reach a share of the model's correction within CORRECTION_RANGE
    by the last cycle, with the model's own correction towards target. The first error must
    lie within OFFSET_TOLERANCE of target plus offset, and no cycle may move the error,
    the ramp taken off, by more than the release offset."""
    errors = np.asarray(errors, dtype=float)
    model = np.asarray(model, dtype=float)
    if errors.ndim != 1 or errors.size < SIGN_CYCLES + 1 or model.shape != errors.shape:
        raise LockError(f"records of {errors.shape} and {model.shape} cycles, "
                        f"{SIGN_CYCLES + 1} or more of each needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(model)) and math.isfinite(ramp)
            and math.isfinite(target) and math.isfinite(offset) and offset != 0):
        raise LockError("a phase error, the ramp, the target or the offset is not a number")
    toward = math.copysign(1.0, errors[0] - target)
    open_loop = errors[0] + ramp * np.arange(errors.size)
    measured = toward * (open_loop - errors)
    predicted = toward * (open_loop - model)
    if not predicted[-1] > 0:
        raise LockError(f"the model corrects {predicted[-1] * 1e12:.2f} ps, not towards the "
                        f"mean phase error")
    ratio = measured[-1] / predicted[-1]
    drift = np.diff(errors) - ramp
    worst = int(np.argmax(np.abs(drift)))
    return {
        "offset_ps": (errors[0] - target) * 1e12,
        "offset_right": int(abs(errors[0] - target - offset) <= OFFSET_TOLERANCE),
        "ramp_ps": ramp * 1e12,
        "drift_worst_ps": drift[worst] * 1e12,
        "drift_right": int(abs(drift[worst]) <= abs(offset)),
        "correction_ps": measured[-1] * 1e12,
        "model_correction_ps": predicted[-1] * 1e12,
        "correction_ratio": ratio,
        "correction_right": int(CORRECTION_RANGE[0] <= ratio <= CORRECTION_RANGE[1]),
    }


def ring_cycles(fb_edges, ring_edges, periods):
    """Ring periods in each of the first fb periods."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < periods + 1:
        raise LockError(f"{fb_edges.size} fb edges, {periods + 1} needed")
    try:
        return measure.ring_counts(fb_edges[:periods + 1], ring_edges)
    except measure.MeasureError as error:
        raise LockError(f"no ring count: {error}") from None


def released_vctrl(data, level, t_release):
    """vctrl over the whole ring cycles of the reference period before the release."""
    ring_edges = measure.crossings(data["time"], data["v(xcore.ph0)"], level)
    return cycle_mean(data["time"], data["v(vctrl)"], ring_edges, t_release - T_REF, t_release)


def transistor_cycles(data, level, t_release, target=0.0, cycles=TRANSISTOR_CYCLES):
    """Count, phase errors, supply power and vctrl's move over the first reference cycles
    after the release of the transistor run. vctrl must move so as to speed the ring up
    while fb lags target and slow it down while fb leads."""
    time_axis = data["time"]
    ref_edges, fb_edges, _ = transistor_record(data, level, t_release)
    ref_edges, errors = measure.phase_error(ref_edges, fb_edges, return_times=True)
    if errors.size < cycles:
        raise LockError(f"{errors.size} reference cycles after the release, {cycles} needed")
    if not np.all(np.isfinite(errors[:cycles])):
        raise LockError("a phase error is not a number")
    ring_edges = measure.crossings(time_axis, data["v(xcore.ph0)"], level)
    counts = ring_cycles(fb_edges, ring_edges, cycles)
    vctrl = data["v(vctrl)"]
    before = cycle_mean(time_axis, vctrl, ring_edges, t_release - T_REF, t_release)
    after = cycle_mean(time_axis, vctrl, ring_edges, ref_edges[0], ref_edges[SIGN_CYCLES])
    current = -window_mean(time_axis, data["i(vcore)"], fb_edges[0], fb_edges[cycles])
    return {
        "count_right": int(bool(np.all(counts == N_DIV))),
        "vctrl_right": int(np.sign(errors[0] - target) * (after - before) > 0),
        "ring_count_min": int(counts.min()),
        "ring_count_max": int(counts.max()),
        "power_mw": current * vdd_level() * 1e3,
        "vctrl_step_mv": (after - before) * 1e3,
    }, errors[:cycles], fb_edges


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        sys.exit(1)
