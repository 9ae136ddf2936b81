"""Jitter budget at a lock point: each noise source estimated and shaped to the output."""
import argparse
import inspect
import json
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from vilka import fit, loop, measure, noise, spice
from vilka.loop import LoopParams, ParameterError

RING_EDGE = 20e-12
SUPPLY_RAMP = 300e-12
CLOCK_START = 400e-12
RST_RELEASE = 0.9e-9
EDGE_START = 1.0e-9


class JitterError(ValueError):
    pass


# deck pieces

def band_sources(band):
    return "\n".join(f"vb{bit} b{bit} 0 {{{band >> bit & 1}*vdd}}" for bit in range(5))


def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "zero" for bit in range(4))


def pump_block(code, vctrl):
    """The PFD with the bias and the pump as its load, wired as in the fit's PFD deck, at
    another code and with vctrl1 held at vctrl."""
    text = fit.pfd_deck("header", "netlist", vctrl)
    start = text.index("\nxpfd ")
    end = text.index("\n", text.index("\nvhold ", start) + 1)
    block = text[start + 1:end]
    fitted = f"xcp up upb dn dnb {code_nodes(fit.CHARGE_CODE)} "
    if block.count(fitted) != 1:
        raise JitterError("the fit's PFD deck no longer wires the pump as expected")
    return block.replace(fitted, f"xcp up upb dn dnb {code_nodes(code)} ")


def driver(name, delay, period):
    """A pulse through 100 ohm and two inverters onto node name."""
    high = period / 2 - RING_EDGE
    return f"""v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.5e} {RING_EDGE:.1e} {RING_EDGE:.1e} {high:.5e} {period:.5e})
r{name} {name}_src {name}_in 100
n{name}_p1 {name}_inv {name}_in vdd vdd pmos_lvt l=20n nfin=2
n{name}_n1 {name}_inv {name}_in 0 0 nmos_lvt l=20n nfin=2
n{name}_p2 {name} {name}_inv vdd vdd pmos_lvt l=20n nfin=3
n{name}_n2 {name} {name}_inv 0 0 nmos_lvt l=20n nfin=3
c{name} {name} 0 {{1f*cap_scale*wire_scale}}"""


def kick_sources(kicks, width):
    """Current sources giving each node its kicks: kicks is {node: [(start, charge)]}."""
    return "\n".join(f"ikick{index} 0 {node} {noise.kick_pwl(times, width)}"
                     for index, (node, times) in enumerate(sorted(kicks.items())) if times)


def control(stop, save_from, step, raw, vectors):
    return f""".control
set filetype=ascii
tran 0.5p {stop:.5e} {save_from:.5e} {step:.4e}
write {raw} {' '.join(vectors)}
.endc
.end
"""


def retimer_deck(header, netlist, band, vctrl, f_ring, kicks, width, stop, save_from, step,
                 raw, vectors=("all",)):
    """ck_split, cell 1 and the retimer on a ring-like clock, fb loaded by the PFD's input."""
    high = 0.5 / f_ring - RING_EDGE
    return f"""* retimer edges at the ring frequency
.include {header}
.include {netlist}
vsup vdd 0 pwl(0 0 {SUPPLY_RAMP:.1e} {{vdd}})
vzero zero 0 0

* ring-like clock: a pulse through 100 ohm and two ring stages, ck loaded by a third
vclock clock_src 0 pulse(0 {{vdd}} {CLOCK_START:.1e} {RING_EDGE:.1e} {RING_EDGE:.1e} {high:.5e} {1 / f_ring:.5e})
rclock clock_src clock_in 100
vtune tune_src 0 {vctrl:.5f}
rtune tune_src vctrl 100
ctune vctrl 0 {{0.2p*cap_scale}}
{band_sources(band)}
xstage_a clock_in ring_a vctrl b0 b1 b2 b3 b4 vdd 0 ring_stage
xstage_b ring_a ck vctrl b0 b1 b2 b3 b4 vdd 0 ring_stage
xstage_c ck ring_c vctrl b0 b1 b2 b3 b4 vdd 0 ring_stage
cw_ring_a ring_a 0 {{1f*cap_scale*wire_scale}}
cw_ck ck 0 {{2f*cap_scale*wire_scale}}
cw_ring_c ring_c 0 {{1f*cap_scale*wire_scale}}
* the clock gate's input stage
ngate_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
ngate_n ckb ck 0 0 nmos_lvt l=20n nfin=2
cw_ckb ckb 0 {{0.15f*cap_scale*wire_scale}}

* front of the divider: cell 1 divides by two with its modulus input held active, so that
* mod1 and fb rise every second ring cycle
xsplit ck ckp ckn vdd 0 ck_split
xcell1 ckp ckn zero vdd zero out1 out1b mod1 mod1b vbn_cml vdd 0 cml_div23
xshift1p out1 out1b ck2p vbn_cml vdd 0 cml2cmos
xshift1n out1b out1 ck2n vbn_cml vdd 0 cml2cmos
xshift4 mod1 mod1b mod1c vbn_cml vdd 0 cml2cmos
xretime mod1c ckn fb vdd 0 retime_ff
cw_ckp ckp 0 {{1f*cap_scale*wire_scale}}
cw_ckn ckn 0 {{1f*cap_scale*wire_scale}}
cw_out1 out1 0 {{1f*cap_scale*wire_scale}}
cw_out1b out1b 0 {{1f*cap_scale*wire_scale}}
cw_ck2p ck2p 0 {{1f*cap_scale*wire_scale}}
cw_ck2n ck2n 0 {{1f*cap_scale*wire_scale}}
cw_mod1 mod1 0 {{1f*cap_scale*wire_scale}}
cw_mod1b mod1b 0 {{1f*cap_scale*wire_scale}}
cw_mod1c mod1c 0 {{1f*cap_scale*wire_scale}}
cw_vbn vbn_cml 0 {{1f*cap_scale*wire_scale}}

* the PFD's fb input as the PFD draws it: four fins of each type and the slow copy's RC
nload_p fb_copy fb vdd vdd pmos_lvt l=20n nfin=4
nload_n fb_copy fb 0 0 nmos_lvt l=20n nfin=4
rload fb fb_slow {{30k*res_scale}}
cload fb_slow 0 {{4f*cap_scale}}
cw_fb fb 0 {{1.15f*cap_scale*wire_scale}}
cw_fb_copy fb_copy 0 {{0.15f*cap_scale*wire_scale}}
cw_fb_slow fb_slow 0 {{0.15f*cap_scale*wire_scale}}

{kick_sources(kicks, width)}
{control(stop, save_from, step, raw, vectors)}"""


def pfd_edge_deck(header, netlist, code, vctrl, period, kicks, width, stop, save_from, step,
                  raw, vectors=("all",)):
    """The PFD with ref and fb in step every period, the pump as its load."""
    return f"""* PFD edges with ref and fb in step
.include {header}
.include {netlist}
vsup vdd 0 pwl(0 0 {SUPPLY_RAMP:.1e} {{vdd}})
vzero zero 0 0
vrst rst_src 0 pwl(0 {{vdd}} {RST_RELEASE:.4e} {{vdd}} {RST_RELEASE + RING_EDGE:.4e} 0)
rrst rst_src rst 100

* ref and fb from the same kind of source, so that their edges coincide
{driver("ref", EDGE_START, period)}
{driver("fb", EDGE_START, period)}
{pump_block(code, vctrl)}

{kick_sources(kicks, width)}
{control(stop, save_from, step, raw, vectors)}"""


# charge kicks around an edge

class Group(NamedTuple):
    """Nodes kicked for one output edge: the output crosses vdd/2 on edge ("rise" or
    "fall") after the input does on its own edge."""
    name: str
    output: str
    edge: str
    input: str
    input_edge: str
    nodes: tuple


# Nodes whose kicks at ss carried under 2% of the edge variance are left out: the
# retimer's x and y, which are held or float while fb rises, and the flops' arm nodes.
RETIMER = Group("retimer", "fb", "rise", "ck", "fall",
                ("xsplit.y", "ckn", "xretime.c", "xretime.fbn", "fb"))
PFD_DOWN = Group("pfd_down", "dn", "rise", "fb", "rise",
                 ("xpfd.dn_state_b", "xpfd.dn_mid", "xpfd.dn_i", "dnb", "xpfd.dn_hold", "dn"))
PFD_UP = Group("pfd_up", "upb", "fall", "ref", "rise",
               ("xpfd.up_state_b", "xpfd.up_mid", "xpfd.up_i", "upb"))


def vector(vectors, node):
    name = f"v({node})"
    if name not in vectors:
        raise JitterError(f"the run wrote no {name}")
    return vectors[name]


def output_edges(vectors, group, vdd):
    try:
        return noise.fine_crossings(vectors["time"], vector(vectors, group.output), vdd / 2,
                                    group.edge)
    except noise.NoiseError as error:
        raise JitterError(f"{group.name}: no {group.output} edges: {error}") from None


def kick_plan(points, baseline_every):
    """Edges of a kick run: points is {group: [(node, tau), ...]}, and the groups share
    edges, one kick each. Every baseline_every-th edge, the first and the last carry no
    kick."""
    if baseline_every < 2:
        raise JitterError("baseline_every must be 2 or more")
    count = max(len(items) for items in points.values())
    plan = [{}]
    for index in range(count):
        if len(plan) % baseline_every == 0:
            plan.append({})
        plan.append({group: items[index] for group, items in points.items()
                     if index < len(items)})
    plan.append({})
    return plan


def kicks_of(plan, first_edges, period, charge, width):
    """{node: [(start, charge)]} for the plan, edge k of a group at first_edges[group] +
    k period, each kick centred on its tau."""
    kicks = {}
    for index, edge in enumerate(plan):
        for group, (node, tau) in edge.items():
            centre = first_edges[group] + index * period + tau
            kicks.setdefault(node, []).append((centre - 0.5 * width, charge))
    return kicks


def sensitivities(crossings, plan, first_edge, period, group, charge):
    """{node: (tau, h)} of one group from the output crossings of a kick run, h in s/C and
    positive where a positive charge makes the edge late. Each kicked edge is compared
    with the straight line through its unkicked neighbours, so that a slow drift of the run
    does not read as a shift."""
    crossings = np.asarray(crossings, dtype=float)
    measured = []
    for index in range(len(plan)):
        expected = first_edge + index * period
        near = crossings[np.abs(crossings - expected) < period / 4]
        if near.size != 1:
            raise JitterError(f"{group}: {near.size} output edges near {expected:.4e} s")
        measured.append(near[0])
    measured = np.array(measured)
    quiet = [index for index, edge in enumerate(plan) if group not in edge]
    if len(quiet) < 2:
        raise JitterError(f"{group}: fewer than two unkicked edges")
    baseline = np.interp(np.arange(len(plan)), quiet, measured[quiet])
    found = {}
    for index, edge in enumerate(plan):
        if group in edge:
            node, tau = edge[group]
            expected = first_edge + index * period
            found.setdefault(node, []).append((tau + expected - baseline[index],
                                               (measured[index] - baseline[index]) / charge))
    return {node: tuple(np.array(column) for column in zip(*sorted(items)))
            for node, items in found.items()}


# bias points held for .noise

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def circuit_lines(text):
    """The deck's element lines without the control block, the .end and its sources, and
    the nodes that the sources drove."""
    kept, driven, inside = [], set(), False
    for line in joined_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        if inside:
            inside = word != ".endc"
            continue
        if word == ".end":
            continue
        if word[:1] in ("v", "i"):
            if word[:1] == "v":
                driven.update(node.lower() for node in line.split()[1:3])
            continue
        kept.append(line)
    driven.discard("0")
    return kept, driven


def node_voltages(vectors, moment):
    """{node: voltage} of every circuit node at moment, from a transient plot."""
    time_axis = vectors["time"]
    if not time_axis[0] <= moment <= time_axis[-1]:
        raise JitterError(f"{moment:.4e} s lies outside the saved span "
                          f"{time_axis[0]:.4e} to {time_axis[-1]:.4e} s")
    return {name[2:-1]: float(np.interp(moment, time_axis, values))
            for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name}


def held_deck(text, voltages, weights, sweep, raw):
    """The deck's circuit with every node held by a DC source at its voltage, for .noise.
    The output is the sum of the hold currents of the nodes in weights ({node: weight}),
    read by noiseless H sources, so that each transistor's own noise current shows with
    the difference of its drain and source weights."""
    circuit, driven = circuit_lines(text)
    missing = sorted((set(weights) | driven) - set(voltages))
    if missing:
        raise JitterError(f"no bias voltage for {missing}")
    holds, names = [], {}
    for index, (node, level) in enumerate(sorted(voltages.items())):
        names[node] = f"vh{index}"
        holds.append(f"vh{index} {node} 0 dc {level:.9g}")
    readout, upper = [], "noise_out"
    for index, (node, weight) in enumerate(sorted(weights.items())):
        lower = "0" if index == len(weights) - 1 else f"noise_sum{index}"
        readout.append(f"hsense{index} {upper} {lower} {names[node]} {weight:g}")
        upper = lower
    return "\n".join(circuit + ["", "* bias point"] + holds + ["", "* readout"] + readout + [
        "vnoise noise_in 0 dc 0 ac 1",
        ".control",
        f"noise v(noise_out) vnoise {sweep} 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write {raw} all",
        ".endc",
        ".end", ""])


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise JitterError(f"expected one {old!r} in the deck")
    return text.replace(old, new)


# pump, PFD and bias noise into vctrl1

PUMP_EDGE = fit.CHARGE_START + 2 / fit.F_REF
# window points as fractions of the time both switches are on (midpoint rule)
WINDOW_POINTS = (0.1, 0.3, 0.5, 0.7, 0.9)
PUMP_SWEEP = "dec 5 1e4 1e9"
BLOCKS = {"xcp": "pump", "xpfd": "pfd", "xbias": "bias"}


def pump_deck(header, netlist, code, vctrl):
    """The fit's PFD deck at the pump code, run to just after the third in-phase edge,
    writing every node from just before it."""
    text = fit.pfd_deck(header, netlist, vctrl)
    text = replace_once(text, f"xcp up upb dn dnb {code_nodes(fit.CHARGE_CODE)} ",
                        f"xcp up upb dn dnb {code_nodes(code)} ")
    tran = re.search(r"^tran .*$", text, re.M)
    if not tran or len(re.findall(r"^tran ", text, re.M)) != 1:
        raise JitterError("the fit's PFD deck has no single tran line")
    text = text.replace(tran.group(0), f"tran 1p {PUMP_EDGE + 0.25e-9:.5e} "
                                       f"{PUMP_EDGE - 0.05e-9:.5e} {fit.CHARGE_STEP:.1e} uic")
    return replace_once(text, "wrdata pfd.dat v(up) v(dn) i(vhold)",
                        "set filetype=ascii\nwrite pump.raw all")


def on_window(vectors, vdd):
    """Start and end of the span where the up switch's gate (upb) is low and the down
    switch's (dn) high."""
    time_axis = vectors["time"]
    both = np.minimum(vdd - vector(vectors, "upb"), vector(vectors, "dn"))
    try:
        starts = measure.crossings(time_axis, both, vdd / 2, "rise")
        ends = measure.crossings(time_axis, both, vdd / 2, "fall")
    except measure.MeasureError as error:
        raise JitterError(f"no on window: {error}") from None
    if starts.size != 1 or ends.size != 1 or not ends[0] > starts[0]:
        raise JitterError(f"expected one on window, found {starts.size} starts and "
                          f"{ends.size} ends")
    return float(starts[0]), float(ends[0])


def block_of(device):
    """The block of a device from its flattened name (n.xcp.n15 is in xcp)."""
    parts = device.split(".")
    instance = parts[1] if len(parts) >= 3 else None
    return BLOCKS.get(instance, "other")


class PumpNoise(NamedTuple):
    """Current noise into vctrl1 of each block while both switches are on: the white level
    (one-sided A^2/Hz) and the flicker coefficient K (A^2, flicker = K / f), with the on
    fraction that scales them."""
    white: dict
    flicker: dict
    on_fraction: float
    window: tuple

    def effective(self, block, frequency):
        """Mean noise current of a block over the reference period. The white part adds its
        own charge error to each pulse, so it scales with the on fraction, and a slow flicker
        error is the same in every pulse, so it scales with the square."""
        if block not in self.white or block not in self.flicker:
            raise JitterError(f"no pump noise for the block {block!r}")
        white, flicker = self.white[block], self.flicker[block]
        if not (0 < self.on_fraction < 1 and all(math.isfinite(value) and value >= 0
                                                 for value in (white, flicker))):
            raise JitterError(f"garbled pump noise for the block {block!r}")
        frequency = np.asarray(frequency, dtype=float)
        return self.on_fraction * white + self.on_fraction**2 * flicker / frequency


def pump_noise(run_dir, params, code, vctrl, runner):
    """Noise current into vctrl1 from the pump, PFD and bias in lock at the pump code, from
    .noise at WINDOW_POINTS of the on window of a transient with ref and fb in step.

    The white level is read at the reference frequency. Below about 1 MHz the held window
    shows more, because the dummy branch's node floats while both switches are on and the
    pump's servo integrates its noise, which the running pump does not do."""
    run_dir = Path(run_dir)
    header, netlist = spice.context(run_dir, params.corner)
    text = pump_deck(header, netlist, code, vctrl)
    runner.run({"pump": text})
    vectors = noise.read_raw(run_dir / "pump.raw")
    start, end = on_window(vectors, params.vdd)

    # vctrl1 and the nodes that sources drove are AC grounds, every other node is free
    circuit, driven = circuit_lines(text)
    points = [node_voltages(vectors, start + fraction * (end - start))
              for fraction in WINDOW_POINTS]
    shorts = ["vctrl1"] + sorted(driven - {"vctrl1"})
    holds = sorted(set(points[0]) - set(shorts))
    runner.run({"pump_noise": noise.noise_deck(
        "pump, PFD and bias held in the on window", "\n".join(circuit), points, PUMP_SWEEP,
        "pump_noise", shorts, holds)})

    white, flicker = window_average(
        [noise.read_raw(run_dir / f"pump_noise_{index}_0.raw") for index in range(len(points))],
        params.f_ref)
    return PumpNoise(white, flicker, params.reset_pulse * params.f_ref, (start, end))


def window_average(plots, f_white):
    """White level at f_white and flicker coefficient of each block over the noise plots of
    the window points. White noise adds as power over the window, and a device's flicker as
    amplitude, since it does not change within the window."""
    if not plots:
        raise JitterError("no noise plots of the window")
    white, root_flicker = {}, {}
    for plot in plots:
        for device, (level, coefficient) in noise.white_and_flicker(plot, f_white).items():
            white.setdefault(device, []).append(level)
            root_flicker.setdefault(device, []).append(math.sqrt(coefficient))
    if any(len(values) != len(plots) for values in white.values()):
        raise JitterError("the window points hold different devices")
    white_parts = dict.fromkeys(list(BLOCKS.values()) + ["other"], 0.0)
    flicker_parts = dict(white_parts)
    for device in white:
        block = block_of(device)
        white_parts[block] += float(np.mean(white[device]))
        flicker_parts[block] += float(np.mean(root_flicker[device]))**2
    return white_parts, flicker_parts


# device noise at the kicked nodes

def device_terminals(text, netlist_text):
    """{device: (drain, source)} of every transistor of the deck, top level and one level
    down, under the names ngspice gives them in a noise plot (n.xretime.n8)."""
    subckts = {}
    terminals = {}
    for line in joined_lines(text):
        words = line.lower().split()
        if not words or words[0][0] not in "nx":
            continue
        if words[0][0] == "n":
            terminals[words[0]] = (words[1], words[3])
            continue
        cell = words[-1]
        if cell not in subckts:
            try:
                subckts[cell] = fit.subckt_lines(netlist_text, cell)
            except fit.FitError as error:
                raise JitterError(str(error)) from None
        body = subckts[cell]
        ports = body[0].lower().split()[2:]
        if len(ports) != len(words) - 2:
            raise JitterError(f"{words[0]} has {len(words) - 2} nodes for {len(ports)} ports")
        mapping = dict(zip(ports, words[1:-1]))

        def flat(node):
            return mapping.get(node, "0" if node == "0" else f"{words[0]}.{node}")
        for inner in body[1:]:
            fields = inner.lower().split()
            if fields and fields[0][0] == "n":
                terminals[f"n.{words[0]}.{fields[0]}"] = (flat(fields[1]), flat(fields[3]))
    return terminals


def kicked_noise(plot, weights, terminals):
    """{device: white PSD (one-sided A^2/Hz)} of the transistors with a drain or source on a
    kicked node, from a noise plot whose output is the sum of each kicked node's hold
    current times its weight. With every node held, a transistor's own noise current leaves
    by its drain and source holds, so its part of the plot is its PSD times the square of
    the difference of the two weights."""
    parts = noise.device_noise(plot)
    found = {}
    for device, (drain, source) in terminals.items():
        gain = weights.get(drain, 0.0) - weights.get(source, 0.0)
        if drain not in weights and source not in weights:
            continue
        if device not in parts:
            raise JitterError(f"the noise plot has no part for {device}")
        if gain == 0:
            raise JitterError(f"{device} sits between nodes of equal weight")
        total, flicker = parts[device]
        found[device] = (total[-1] - flicker[-1]) / gain**2
    return found


# edge jitter of the retimer and the PFD

# A kick of 5 aC moves an edge by up to 0.3 ps, against a floor of about 15 fs from the
# run's own steps; four times the charge moved the edge jitter at ss by under 3%.
KICK_CHARGE = 5e-18
KICK_WIDTH = 2e-12
KICK_SPACING = 5e-12
# A node is kicked where it moves faster than ACTIVE_SLEW (of vdd per ps), from
# KICK_MARGIN before that up to the output edge. Over a dense survey at ss these windows
# kept 95 to 97% of the variance with a third of the kicks.
ACTIVE_SLEW = 0.005
KICK_MARGIN = 12e-12
INPUT_LEAD = 15e-12
BASELINE_EVERY = 6
BIAS_STEP = 2.5e-12
INTEGRATION_STEP = 0.5e-12
STEPS_PER_CYCLE = 200
PRE_EDGES = 3
# the saved span of a pre-run holds two periods, and its reference edge has LOOKBACK before it
PRE_SAVE = 0.65e-9
LOOKBACK = 0.2e-9
EDGE_SWEEP = "lin 1 1e9 1e9"
# the ring stages' coupling nodes settle with about 0.6 ns, and fb drifts by under 0.1 ps
# a cycle after 3.5 ns
WARM_UP = {"retimer": 3.5e-9, "pfd": 2.0e-9}
EDGE_GROUPS = {"retimer": (RETIMER,), "pfd": (PFD_DOWN, PFD_UP)}


def edge_decks(header, netlist, band, code, vctrl, f_ring):
    """{deck: function(name, kicks, stop, save_from, vectors) giving its text}."""
    period = 2 / f_ring
    step = 1 / (STEPS_PER_CYCLE * f_ring)

    def retimer(name, kicks, stop, save_from, vectors):
        return retimer_deck(header, netlist, band, vctrl, f_ring, kicks, KICK_WIDTH, stop,
                            save_from, step, f"{name}.raw", vectors)

    def pfd(name, kicks, stop, save_from, vectors):
        return pfd_edge_deck(header, netlist, code, vctrl, period, kicks, KICK_WIDTH, stop,
                             save_from, step, f"{name}.raw", vectors)
    return {"retimer": retimer, "pfd": pfd}


def reference_edge(vectors, group, vdd):
    """The last output edge of a pre-run with its whole kick span saved, and the input
    edge that triggers it."""
    time_axis = vectors["time"]
    edges = output_edges(vectors, group, vdd)
    edges = edges[edges - time_axis[0] > LOOKBACK]
    if edges.size == 0:
        raise JitterError(f"{group.name}: no output edge in the saved span")
    try:
        inputs = measure.crossings(time_axis, vector(vectors, group.input), vdd / 2,
                                   group.input_edge)
    except measure.MeasureError as error:
        raise JitterError(f"{group.name}: no input edges: {error}") from None
    inputs = inputs[inputs < edges[-1]]
    if inputs.size == 0:
        raise JitterError(f"{group.name}: no input edge before the output edge")
    return float(edges[-1]), float(inputs[-1])


def kick_windows(vectors, group, vdd, edge, trigger):
    """{node: (start, stop)} of the kicks, relative to the output edge."""
    time_axis = vectors["time"] - edge
    inside = (time_axis >= trigger - edge - INPUT_LEAD) & (time_axis <= 0)
    windows = {}
    for node in group.nodes:
        slew = np.abs(np.gradient(vector(vectors, node)[inside], time_axis[inside]))
        active = time_axis[inside][slew > ACTIVE_SLEW * vdd / 1e-12]
        if active.size == 0:
            raise JitterError(f"{group.name}: {node} does not move before the output edge")
        windows[node] = (float(active[0]) - KICK_MARGIN, float(min(active[-1], 0.0)))
    return windows


def kick_points(windows):
    points = []
    for node, (start, stop) in windows.items():
        count = int(math.ceil((stop - start) / KICK_SPACING)) + 1
        points += [(node, float(tau)) for tau in np.linspace(start, stop, count)]
    return points


class EdgeJitter(NamedTuple):
    """Time jitter (s rms) of each group's output edge, with the parts of each block and
    device, and the sensitivities behind them."""
    sigma: dict
    blocks: dict
    devices: dict
    sensitivities: dict
    kicks: dict


def edge_jitter(run_dir, params, band, code, vctrl, n, runner):
    """Edge jitter of the retimer (fb) and of the PFD's up and down switch drives, from the
    sensitivity to charge kicks on the path's nodes and the white noise of its devices at
    the bias points of a quiet edge: sigma^2 = sum over devices of the integral of
    (h_drain - h_source)^2 S / 2."""
    run_dir = Path(run_dir)
    header, netlist = spice.context(run_dir, params.corner)
    f_ring = n * params.f_ref
    period = 2 / f_ring
    builders = edge_decks(header, netlist, band, code, vctrl, f_ring)
    stops = {name: WARM_UP[name] + PRE_EDGES * period for name in builders}
    texts = {name: build(f"{name}_pre", {}, stops[name], stops[name] - PRE_SAVE, ("all",))
             for name, build in builders.items()}
    runner.run({f"{name}_pre": text for name, text in texts.items()})

    plans, firsts, references, grids, weights, noise_decks = {}, {}, {}, {}, {}, {}
    for name, groups in EDGE_GROUPS.items():
        vectors = noise.read_raw(run_dir / f"{name}_pre.raw")
        points, bias_span = {}, []
        for group in groups:
            edge, trigger = reference_edge(vectors, group, params.vdd)
            windows = kick_windows(vectors, group, params.vdd, edge, trigger)
            points[group.name] = kick_points(windows)
            references[group.name] = edge
            firsts[group.name] = edge + math.ceil((WARM_UP[name] - edge) / period) * period
            bias_span += [edge + start for start, _ in windows.values()] + [edge]
        plans[name] = kick_plan(points, BASELINE_EVERY)
        grids[name] = np.arange(min(bias_span), max(bias_span) + 0.5 * BIAS_STEP, BIAS_STEP)
        nodes = [node for group in groups for node in group.nodes]
        weights[name] = {node: float(index + 1) for index, node in enumerate(nodes)}
        for index, moment in enumerate(grids[name]):
            noise_decks[f"{name}_bias{index}"] = held_deck(
                texts[name], node_voltages(vectors, moment), weights[name], EDGE_SWEEP,
                f"{name}_bias{index}.raw")

    mains = {}
    for name, groups in EDGE_GROUPS.items():
        kicks = kicks_of(plans[name], firsts, period, KICK_CHARGE, KICK_WIDTH)
        starts = [firsts[group.name] for group in groups]
        stop = max(starts) + (len(plans[name]) - 0.5) * period
        outputs = [f"v({group.output})" for group in groups]
        mains[f"{name}_kicks"] = builders[name](f"{name}_kicks", kicks, stop,
                                                min(starts) - 0.5 * period, outputs)
    runner.run({**mains, **noise_decks})

    sigma, blocks, devices, found, counts = {}, {}, {}, {}, {}
    netlist_text = Path(netlist).read_text()
    for name, groups in EDGE_GROUPS.items():
        terminals = device_terminals(texts[name], netlist_text)
        white = [kicked_noise(noise.read_raw(run_dir / f"{name}_bias{index}.raw"),
                              weights[name], terminals) for index in range(grids[name].size)]
        vectors = noise.read_raw(run_dir / f"{name}_kicks.raw")
        for group in groups:
            found[group.name] = sensitivities(
                output_edges(vectors, group, params.vdd), plans[name], firsts[group.name],
                period, group.name, KICK_CHARGE)
            counts[group.name] = sum(len(tau) for tau, _ in found[group.name].values())
            parts = edge_parts(grids[name] - references[group.name], found[group.name], white,
                               terminals, group.nodes)
            devices[group.name] = parts
            sigma[group.name] = math.sqrt(sum(parts.values()))
            blocks[group.name] = {}
            for device, variance in parts.items():
                block = device.split(".")[1] if device.count(".") >= 2 else device
                blocks[group.name][block] = blocks[group.name].get(block, 0.0) + variance
    return EdgeJitter(sigma, blocks, devices, found, counts)


def edge_parts(tau, sensitivity, white, terminals, nodes):
    """{device: variance (s^2)} of the devices on the kicked nodes. The ISF of each node is
    taken as zero outside its kicks, and white is [{device: PSD}] at tau."""
    fine = np.arange(tau[0], tau[-1] + 0.5 * INTEGRATION_STEP, INTEGRATION_STEP)

    def isf(node):
        if node not in sensitivity:
            return np.zeros_like(fine)
        points, values = sensitivity[node]
        return np.interp(fine, points, values, left=0.0, right=0.0)

    parts = {}
    for device, (drain, source) in terminals.items():
        if drain not in nodes and source not in nodes:
            continue
        psd = np.interp(fine, tau, [point[device] for point in white])
        parts[device] = noise.edge_variance(fine, isf(drain) - isf(source), psd)
    return parts


# filter resistors

def filter_transfer(frequency, filter, resistor):
    """V/A from a current across R1 or R3 (resistor "r1" or "r3") to vctrl, by a nodal
    solve of vctrl1, the R1 C1 node and vctrl."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if not min(filter.r1, filter.c1, filter.c2, filter.r3, filter.c3) > 0:
        raise JitterError(f"the nodal solve needs the whole third-order filter: {filter}")
    g1, g3 = 1.0 / filter.r1, 1.0 / filter.r3
    injection = {"r1": np.array([1.0, -1.0, 0.0]), "r3": np.array([1.0, 0.0, -1.0])}
    if resistor not in injection:
        raise JitterError(f"no resistor {resistor!r} in the filter")
    found = np.empty(frequency.size, dtype=complex)
    for index, value in enumerate(frequency):
        s = 2j * math.pi * value
        admittance = np.array([[g1 + g3 + s * filter.c2, -g1, -g3],
                               [-g1, g1 + s * filter.c1, 0.0],
                               [-g3, 0.0, g3 + s * filter.c3]])
        found[index] = np.linalg.solve(admittance, injection[resistor])[2]
    return found


def resistor_noise(frequency, filter, resistor, temperature):
    """One-sided PSD (V^2/Hz) at vctrl of the thermal noise 4kT/R across R1 or R3, open
    loop, at temperature in C."""
    resistance = {"r1": filter.r1, "r3": filter.r3}.get(resistor)
    if resistance is None:
        raise JitterError(f"no resistor {resistor!r} in the filter")
    current = 4 * noise.BOLTZMANN * noise.kelvin(temperature) / resistance
    return current * np.abs(filter_transfer(frequency, filter, resistor))**2


# the budget

# Reference phase noise is not simulated: the budget assumes this floor, flat over the band.
# The ring deck feeds vctrl through R3, so the ring result holds R3 as a part of its own.
# The budget counts R3 through the loop instead.
LOOP_PARTS = ("filter_r3",)
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_FREQUENCY = fit.F_REF
BUDGET_GRID = (1e4, 1e9)
POINTS_PER_DECADE = 20
ESTIMATE = ("An estimate: device noise from .noise at held bias points and impulse "
            "sensitivities from charge kicks in transients, shaped by the fitted sampled loop "
            "model, with the reference floor assumed.")


def ring_parts(ring, frequency):
    """{part: S_phi} of the ring on the grid, from its parts when it has them. A ring whose
    s_phi takes a part gives each part's S_phi by name; otherwise its parts are arrays on
    the grid or functions of frequency, or a function giving such a mapping."""
    parts = getattr(ring, "parts", None)
    if parts is None:
        return {}
    if callable(parts):
        parts = parts(frequency)
    if not isinstance(parts, dict):
        raise JitterError("the ring's parts are not a mapping")
    by_name = "part" in inspect.signature(ring.s_phi).parameters
    found = {}
    for name, part in parts.items():
        if by_name:
            values = ring.s_phi(frequency, part=name)
        else:
            values = part(frequency) if callable(part) else part
        values = np.asarray(values, dtype=float)
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise JitterError(f"the ring's part {name} is not a finite array on the grid")
        found[name] = values
    return found


class Budget(NamedTuple):
    corner: str
    f0: float
    n: int
    band: int
    code: int
    vctrl: float
    bandwidth: float
    frequency: np.ndarray
    sources: dict
    free_running: dict
    jitter: dict

    @property
    def total(self):
        return math.sqrt(sum(value**2 for value in self.jitter.values()))

    def to_json(self, path=None):
        record = {
            "corner": self.corner, "f0_hz": self.f0, "n": self.n, "band": self.band,
            "code": self.code, "vctrl": self.vctrl, "bandwidth_hz": self.bandwidth,
            "frequency_hz": self.frequency.tolist(),
            "sources": {name: values.tolist() for name, values in self.sources.items()},
            "free_running": {name: values.tolist() for name, values in self.free_running.items()},
            "jitter_ps": {name: value * 1e12 for name, value in self.jitter.items()},
            "total_jitter_ps": self.total * 1e12,
            "band_hz": list(noise.JITTER_BAND),
            "estimate": ESTIMATE}
        text = json.dumps(record, indent=1) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text


def budget_grid():
    decades = math.log10(BUDGET_GRID[1] / BUDGET_GRID[0])
    return np.geomspace(*BUDGET_GRID, int(round(decades * POINTS_PER_DECADE)) + 1)


class Transfers(NamedTuple):
    """Squared magnitudes from each kind of source to the output phase."""
    rejection: np.ndarray
    input_phase: np.ndarray
    pump: np.ndarray
    tuning: np.ndarray


def transfers(frequency, icp, kvco, n, filter, t_ref=None):
    """The ring through 1 - G/(1 + L), reference and PFD-input phase through N G/(1 + L),
    pump current (A) through (2 pi N / Icp) G/(1 + L), and vctrl (V) through
    (2 pi Kvco / s)(1 - G/(1 + L)). G is the continuous loop, the charge of each cycle
    spread over the period, and L the sampled loop at z = exp(s T_ref), which corrects the
    phase once a reference cycle. Without t_ref, L is G."""
    if not (icp > 0 and kvco > 0 and n > 0):
        raise JitterError(f"Icp {icp:.3g} A, Kvco {kvco:.3g} Hz/V and N {n} must be positive")
    gain = loop.open_loop(frequency, icp, kvco, n, filter)
    sampled = gain if t_ref is None else loop.SampledLoop(icp, kvco, n, filter,
                                                            t_ref).open_loop(frequency)
    closed = np.abs(gain / (1 + sampled))**2
    rejection = np.abs(1 - gain / (1 + sampled))**2
    return Transfers(rejection, n**2 * closed, (2 * math.pi * n / icp)**2 * closed,
                     (kvco / np.asarray(frequency, dtype=float))**2 * rejection)


def time_jitter_phase(sigma, f_ref):
    """One-sided S_phi (rad^2/Hz, of the reference) of white time jitter sigma (s rms)
    sampled once a reference cycle."""
    return (2 * math.pi * f_ref)**2 * 2 * sigma**2 / f_ref


def ring_own(ring, frequency):
    """The ring's free-running S_phi without the parts that the budget counts through the
    loop (LOOP_PARTS), with its own parts by name."""
    total = np.asarray(ring.s_phi(frequency), dtype=float)
    if total.shape != frequency.shape or not np.all(np.isfinite(total)):
        raise JitterError("the ring's S_phi is not a finite array on the grid")
    parts = ring_parts(ring, frequency)
    for name in LOOP_PARTS:
        if name in parts:
            total = total - parts.pop(name)
    if np.any(total < 0):
        raise JitterError("the ring's parts exceed its total")
    return total, parts


def shaped_sources(frequency, params, band, code, vctrl, n, ring, pump, edges, temperature):
    """{source: S_phi at the output (one-sided rad^2/Hz)}."""
    gains = transfers(frequency, params.pump_current(code, vctrl), params.kvco(band, vctrl),
                      n, params.filter, params.t_ref)
    ring_total, _ = ring_own(ring, frequency)
    sources = {"ring": ring_total * gains.rejection,
               "reference": 2 * 10**(REFERENCE_FLOOR_DBC / 10) * gains.input_phase}
    for name, sigma in edges.items():
        if not (math.isfinite(sigma) and sigma >= 0):
            raise JitterError(f"edge jitter of {name} is {sigma!r}")
        sources[name] = time_jitter_phase(sigma, params.f_ref) * gains.input_phase
    for block in ("pump", "pfd", "bias"):
        sources[block] = pump.effective(block, frequency) * gains.pump
    for resistor in ("r1", "r3"):
        sources[resistor] = (resistor_noise(frequency, params.filter, resistor, temperature)
                             * gains.tuning)
    return sources


def integrate(frequency, sources, f0):
    """{source: jitter (s rms)} over the jitter band."""
    return {name: noise.jitter_rms(frequency, values, f0) for name, values in sources.items()}


def budget(params, band, code, vctrl, n, ring, pump, edges, corner=None):
    """The jitter budget at a lock point. edges is {source: white time jitter (s rms) at the
    PFD input, once a reference cycle}."""
    corner = corner or params.corner
    temperature = spice.corners()[corner]["temp"]
    frequency = budget_grid()
    sources = shaped_sources(frequency, params, band, code, vctrl, n, ring, pump, edges,
                             temperature)
    own, parts = ring_own(ring, frequency)
    free_running = {"total": own, **parts}
    bandwidth = loop.SampledLoop(params.pump_current(code, vctrl), params.kvco(band, vctrl), n,
                                 params.filter, params.t_ref).bandwidth()
    f0 = n * params.f_ref
    return Budget(corner, f0, n, band, code, vctrl, bandwidth, frequency, sources,
                  free_running, integrate(frequency, sources, f0))


# runs

def run(run_dir, params, band, code, vctrl, n, ring, corner=None):
    """Budget, pump noise, edge jitter and the CPU seconds of each deck at one lock point."""
    corner = corner or params.corner
    if corner != params.corner:
        raise JitterError(f"the loop parameters were fitted at {params.corner}, not {corner}")
    runner = fit.Runner(run_dir)
    pump = pump_noise(run_dir, params, code, vctrl, runner)
    edges = edge_jitter(run_dir, params, band, code, vctrl, n, runner)
    times = {"retimer": edges.sigma["retimer"],
             "pfd_edges": math.hypot(edges.sigma["pfd_up"], edges.sigma["pfd_down"])}
    result = budget(params, band, code, vctrl, n, ring, pump, times, corner)
    return result, pump, edges, dict(runner.cpu)


def readout(result, pump, edges, ring_note):
    """Comment lines of the budget, each naming where its figure comes from."""
    ps = {name: value * 1e12 for name, value in result.jitter.items()}
    fs = {name: value * 1e15 for name, value in edges.sigma.items()}
    flicker = {block: coefficient / 1e6 for block, coefficient in pump.flicker.items()}
    split = ", ".join(f"{block} {math.sqrt(variance) * 1e15:.1f} fs"
                      for block, variance in sorted(edges.blocks.get("retimer", {}).items()))
    lines = [
        f"jitter budget at {result.corner}, N={result.n}, band {result.band}, code "
        f"{result.code}, vctrl {result.vctrl:.4f} V, {result.f0 / 1e9:.3g} GHz, loop "
        f"bandwidth {result.bandwidth / 1e6:.2f} MHz; every source is shaped by the fitted "
        f"sampled loop model, and every figure is an estimate, integrated from "
        f"{noise.JITTER_BAND[0] / 1e3:.0f} kHz to {noise.JITTER_BAND[1] / 1e6:.0f} MHz",
        f"ring ({ring_note}) through 1 - G/(1+L): {ps['ring']:.4f} ps rms, estimate",
        f"reference, assumed floor of {REFERENCE_FLOOR_DBC:.0f} dBc/Hz at "
        f"{REFERENCE_FREQUENCY / 1e6:.1f} MHz, flat (an assumption, not simulated): "
        f"{ps['reference']:.4f} ps rms, estimate",
        f"ck_split and retimer (schematic, ISF and .noise): {fs['retimer']:.1f} fs per fb "
        f"edge ({split}), {ps['retimer']:.4f} ps rms, estimate",
        f"PFD edges (schematic, ISF and .noise): {fs['pfd_up']:.1f} fs on upb, "
        f"{fs['pfd_down']:.1f} fs on dn, {ps['pfd_edges']:.4f} ps rms, estimate",
        f"on fraction {pump.on_fraction:.4f} (fitted reset pulse over the reference period), "
        f"both switches on for {(pump.window[1] - pump.window[0]) * 1e12:.1f} ps in the "
        f"held-vctrl1 run"]
    lines.append(f"the run's ref and fb drivers, left out of the budget: white "
                 f"{pump.white['other']:.3g} A^2/Hz while on")
    for block in ("pump", "pfd", "bias"):
        lines.append(
            f"{block} current noise while on (schematic, .noise): white "
            f"{pump.white[block]:.3g} A^2/Hz, flicker {flicker[block]:.3g} A^2/Hz at 1 MHz; "
            f"{ps[block]:.4f} ps rms, estimate")
    for resistor in ("r1", "r3"):
        lines.append(f"{resistor.upper()} thermal noise (filter values of the fit): "
                     f"{ps[resistor]:.4f} ps rms, estimate")
    lines.append(f"total, root sum of squares, with the reference floor assumed: "
                 f"{result.total * 1e12:.4f} ps rms, estimate")
    return ["# " + line for line in lines]


def ring_note(ring):
    """The ring line's source, for the readout."""
    level = noise.l_dbc(ring_own(ring, np.array([1e6]))[0][0])
    return (f"schematic, ISF and .noise at band {ring.band}, {ring.f0 / 1e9:.4f} GHz, "
            f"free running {float(level):.1f} dBc/Hz at 1 MHz, 1/f^3 corner "
            f"{ring.flicker_corner / 1e3:.0f} kHz, without its R3 part")


def estimate(run_dir, params, band, code, vctrl, n, corner=None):
    """The whole estimate at a lock point: the ring's free-running noise, the other sources
    and the budget. Returns the budget, the readout lines and the CPU seconds of each deck."""
    corner = corner or params.corner
    run_dir = Path(run_dir).resolve()
    header, netlist = spice.context(run_dir, corner)
    temperature = spice.corners()[corner]["temp"]
    ring = noise.ring_noise(run_dir / "ring", header, netlist, band, vctrl, temperature)
    (run_dir / "ring_noise.json").write_text(ring.to_json())
    result, pump, edges, cpu = run(run_dir / "sources", params, band, code, vctrl, n, ring, corner)
    cpu = {**{f"ring {name}": seconds for name, seconds in ring.cpu.items()}, **cpu}
    return result, readout(result, pump, edges, ring_note(ring)), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter budget at a lock point")
    parser.add_argument("--params", required=True, help="loop_params.json of the corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--run-dir", required=True)
    args = parser.parse_args(argv)
    try:
        params = LoopParams.load(args.params)
        result, lines, cpu = estimate(args.run_dir, params, args.band, args.code, args.vctrl,
                                      args.n)
    except (JitterError, ParameterError, spice.SimulationError, noise.NoiseError,
            fit.FitError) as error:
        print(f"jitter budget failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"# CPU: {sum(cpu.values()):.1f} s in {len(cpu)} decks")
    result.to_json(Path(args.run_dir) / "jitter.json")
    print(f"jitter_ps = {result.total * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
