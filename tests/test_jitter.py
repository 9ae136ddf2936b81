import json
import math
from pathlib import Path

import numpy as np
import pytest

from vilka import fit, jitter, loop, noise, spice
from vilka.loop import Filter, LoopParams

CASES = Path(__file__).resolve().parent / "cases"
KT = noise.BOLTZMANN * noise.kelvin(27.0)
N = 20
F_REF = 312.5e6


def approx(expected, **tolerance):
    """pytest.approx without its 1e-12 absolute floor, under which any noise density or
    jitter in seconds would pass."""
    if "abs" not in tolerance:
        tolerance = {"abs": 0, "rel": 1e-6, **tolerance}
    return pytest.approx(expected, **tolerance)


class SlopeRing:
    """Free-running phase noise with a 1/f^2 slope: L(f) = l_dbc at offset."""

    def __init__(self, l_dbc=-90.0, offset=1e6):
        self.l_dbc = l_dbc
        self.offset = offset

    def s_phi(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return 2 * 10**(self.l_dbc / 10) * (self.offset / frequency)**2


@pytest.fixture(scope="module")
def params():
    return LoopParams.nominal("ss")


def lock_point(params):
    band = 12
    vctrl = params.lock_vctrl(band, N * params.f_ref)
    return band, 8, vctrl


# transfer functions

def test_second_order_loop_against_its_closed_form():
    icp, kvco, r1, c1 = 100e-6, 2.5e9, 4e3, 40e-12
    frequency = np.geomspace(1e4, 1e9, 300)
    gains = jitter.transfers(frequency, icp, kvco, N, Filter(r1, c1))
    omega = math.sqrt(icp * kvco / (N * c1))
    damping = 0.5 * r1 * math.sqrt(icp * kvco * c1 / N)
    s = 2j * np.pi * frequency
    denominator = s**2 + 2 * damping * omega * s + omega**2
    closed = np.abs((2 * damping * omega * s + omega**2) / denominator)**2
    assert gains.rejection == approx(np.abs(s**2 / denominator)**2, rel=1e-9)
    assert gains.input_phase == approx(N**2 * closed, rel=1e-9)
    assert gains.pump == approx((2 * np.pi * N / icp)**2 * closed, rel=1e-9)
    assert gains.tuning == approx((kvco / frequency)**2 * np.abs(s**2 / denominator)**2,
                                         rel=1e-9)


def test_sampled_transfers_against_the_charge_pump_closed_form():
    # R1 and C1 alone (C2 and C3 a thousandth of a period): the sampled loop is
    # L(z) = (Icp Kvco T / N)(R1 / (z - 1) + T z / (C1 (z - 1)^2)) and the continuous one
    # G(s) = (2 zeta omega s + omega^2) / s^2
    icp, kvco, r1, c1, t_ref = 100e-6, 2.5e9, 4e3, 40e-12, 1 / F_REF
    bare = Filter(r1, c1, 1e-16, 10.0, 1e-17)
    frequency = np.geomspace(1e4, 1.5e8, 200)
    gains = jitter.transfers(frequency, icp, kvco, N, bare, t_ref)
    omega = math.sqrt(icp * kvco / (N * c1))
    damping = 0.5 * r1 * math.sqrt(icp * kvco * c1 / N)
    s = 2j * np.pi * frequency
    z = np.exp(s * t_ref)
    continuous = (2 * damping * omega * s + omega**2) / s**2
    sampled = icp * kvco * t_ref / N * (r1 / (z - 1) + t_ref * z / (c1 * (z - 1)**2))
    closed = np.abs(continuous / (1 + sampled))**2
    rejection = np.abs(1 - continuous / (1 + sampled))**2
    assert gains.input_phase == approx(N**2 * closed, rel=5e-3)
    assert gains.pump == approx((2 * np.pi * N / icp)**2 * closed, rel=5e-3)
    # Far below the bandwidth 1 - G/(1 + L) is a small difference of two large terms,
    # which the thousandth of a period left in C2 moves, so it is compared from 1 MHz up.
    above = frequency > 1e6
    assert gains.rejection[above] == approx(rejection[above], rel=5e-3)
    assert gains.tuning[above] == approx((kvco / frequency[above])**2 * rejection[above],
                                         rel=5e-3)
    assert np.all(gains.rejection[~above] < 1e-2)

    # the same as the continuous loop far below the bandwidth, and apart near it
    plain = jitter.transfers(frequency, icp, kvco, N, bare)
    assert gains.input_phase[:20] == approx(plain.input_phase[:20], rel=2e-3)
    near = np.argmin(np.abs(frequency - 8e6))
    assert abs(gains.input_phase[near] / plain.input_phase[near] - 1) > 0.05


def test_budget_reports_the_sampled_bandwidth(params):
    band, code, vctrl = lock_point(params)
    result, _ = budget_of(params)
    sampled = loop.SampledLoop(params.pump_current(code, vctrl), params.kvco(band, vctrl), N,
                               params.filter, params.t_ref)
    assert result.bandwidth == approx(sampled.bandwidth(), rel=1e-9)
    doubled = loop.SampledLoop(2 * params.pump_current(code, vctrl), params.kvco(band, vctrl),
                               N, params.filter, params.t_ref)
    assert not result.bandwidth == approx(doubled.bandwidth(), rel=0.1)


def test_transfers_refuse_a_dead_loop():
    with pytest.raises(jitter.JitterError):
        jitter.transfers([1e6], 0.0, 2.5e9, N, Filter(4e3, 40e-12))
    with pytest.raises(jitter.JitterError):
        jitter.transfers([1e6], 100e-6, -1e9, N, Filter(4e3, 40e-12))


def test_resistor_noise_at_dc_and_high_frequency(params):
    filter = params.filter
    total = filter.c1 + filter.c2 + filter.c3
    low = jitter.resistor_noise([1.0], filter, "r1", 27.0)[0]
    assert low == approx(4 * KT * filter.r1 * (filter.c1 / total)**2, rel=1e-6)
    low = jitter.resistor_noise([1.0], filter, "r3", 27.0)[0]
    assert low == approx(4 * KT * filter.r3 * ((filter.c1 + filter.c2) / total)**2,
                                rel=1e-6)

    # far above every corner, C2 takes the current and R3 C3 divides it once more
    high = 1e12
    omega = 2 * np.pi * high
    asymptote = 1 / (omega**2 * filter.c2 * filter.r3 * filter.c3)**2
    assert jitter.resistor_noise([high], filter, "r1", 27.0)[0] == approx(
        4 * KT / filter.r1 * asymptote, rel=1e-3)


def test_resistor_noise_follows_temperature_and_refuses_a_missing_part(params):
    cold = jitter.resistor_noise([1e6], params.filter, "r3", 27.0)[0]
    hot = jitter.resistor_noise([1e6], params.filter, "r3", 125.0)[0]
    assert hot / cold == approx(noise.kelvin(125.0) / noise.kelvin(27.0), rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.resistor_noise([1e6], params.filter, "r2", 27.0)
    with pytest.raises(jitter.JitterError):
        jitter.resistor_noise([1e6], Filter(4e3, 40e-12), "r1", 27.0)


# sources at the output

class FlatPump:
    """A pump with white noise only, for checking its shaping."""
    frequency = np.array([1e3, 1e10])

    def __init__(self, white):
        self.white = white

    def effective(self, block, frequency):
        return np.full(np.shape(frequency), self.white if block == "pump" else 0.0)


def test_pump_noise_in_band_is_two_pi_n_over_icp_squared(params):
    band, code, vctrl = lock_point(params)
    frequency = np.array([1e4, 3e4])
    sources = jitter.shaped_sources(frequency, params, band, code, vctrl, N,
                                    SlopeRing(), FlatPump(1e-24), {}, 27.0)
    icp = params.pump_current(code, vctrl)
    assert sources["pump"] == approx((2 * np.pi * N / icp)**2 * 1e-24, rel=5e-3)
    # the same check with Icp or N off by two misses by four
    assert not sources["pump"][0] == approx((np.pi * N / icp)**2 * 1e-24, rel=0.5)
    assert not sources["pump"][0] == approx((4 * np.pi * N / icp)**2 * 1e-24, rel=0.5)
    floor = 2 * 10**(jitter.REFERENCE_FLOOR_DBC / 10)
    assert sources["reference"] == approx(N**2 * floor, rel=5e-3)


def test_time_jitter_holds_its_variance_up_to_half_the_sampling_rate():
    sigma = 0.3e-12
    level = jitter.time_jitter_phase(sigma, F_REF) / (2 * np.pi * F_REF)**2
    assert level * F_REF / 2 == approx(sigma**2, rel=1e-12)


def test_flat_floor_integrates_to_its_closed_form():
    frequency = jitter.budget_grid()
    f0 = N * F_REF
    floor = 1e-13
    low, high = noise.JITTER_BAND
    found = jitter.integrate(frequency, {"floor": np.full(frequency.size, floor)}, f0)
    assert found["floor"] == approx(math.sqrt(floor * (high - low)) / (2 * np.pi * f0),
                                           rel=1e-6)


def test_white_time_jitter_at_the_input_gives_its_closed_form_in_band():
    # a time jitter sigma once a reference cycle passed with |N H| = N over the band keeps
    # 2 sigma^2 (f2 - f1) / f_ref of time variance at the output
    sigma = 0.4e-12
    frequency = jitter.budget_grid()
    level = jitter.time_jitter_phase(sigma, F_REF) * N**2
    found = jitter.integrate(frequency, {"edge": np.full(frequency.size, level)}, N * F_REF)
    low, high = noise.JITTER_BAND
    assert found["edge"] == approx(math.sqrt(2 * sigma**2 * (high - low) / F_REF),
                                          rel=1e-6)


def test_total_is_the_same_in_either_order_and_matches_the_summed_spectrum(params):
    band, code, vctrl = lock_point(params)
    frequency = jitter.budget_grid()
    sources = jitter.shaped_sources(frequency, params, band, code, vctrl, N,
                                    SlopeRing(), FlatPump(1e-23),
                                    {"retimer": 0.2e-12, "pfd_edges": 0.5e-12}, 125.0)
    forward = jitter.integrate(frequency, sources, N * F_REF)
    backward = jitter.integrate(frequency, dict(reversed(list(sources.items()))), N * F_REF)
    assert list(forward) != list(backward)

    def total(jitters):
        return jitter.Budget("ss", N * F_REF, N, band, code, vctrl, 1e7, frequency, sources,
                             {}, jitters).total
    assert total(forward) == approx(total(backward), rel=1e-12)
    summed = sum(sources.values())
    assert total(forward) == approx(noise.jitter_rms(frequency, summed, N * F_REF),
                                           rel=1e-3)
    assert total(forward) > max(forward.values())


def test_budget_refuses_a_garbled_ring_or_edge(params):
    band, code, vctrl = lock_point(params)
    frequency = jitter.budget_grid()

    class Short:
        def s_phi(self, frequency):
            return np.ones(3)

    class Broken:
        def s_phi(self, frequency):
            return np.full(np.shape(frequency), np.nan)

    for ring in (Short(), Broken()):
        with pytest.raises(jitter.JitterError):
            jitter.shaped_sources(frequency, params, band, code, vctrl, N, ring,
                                  FlatPump(1e-24), {}, 27.0)
    with pytest.raises(jitter.JitterError):
        jitter.shaped_sources(frequency, params, band, code, vctrl, N, SlopeRing(),
                              FlatPump(1e-24), {"retimer": float("nan")}, 27.0)


def test_ring_parts_as_arrays_or_functions_and_garbled_parts():
    frequency = np.array([1e5, 1e6])

    class Ring(SlopeRing):
        parts = {"white": np.array([1.0, 2.0]), "flicker": lambda f: 1e6 / np.asarray(f)}

    found = jitter.ring_parts(Ring(), frequency)
    assert found["white"].tolist() == [1.0, 2.0]
    assert found["flicker"].tolist() == [10.0, 1.0]
    assert jitter.ring_parts(SlopeRing(), frequency) == {}

    class Garbled(SlopeRing):
        parts = {"white": np.array([1.0])}

    with pytest.raises(jitter.JitterError):
        jitter.ring_parts(Garbled(), frequency)


def test_ring_parts_by_name_from_a_ring_result():
    class Result:
        parts = {"inverters": {"diffusion": 2.0, "flicker": 0.0},
                 "varactors": {"diffusion": 1.0, "flicker": 0.0}}

        def s_phi(self, frequency, part=None):
            scale = 3.0 if part is None else self.parts[part]["diffusion"]
            return scale / np.asarray(frequency)**2

    frequency = np.array([1e5, 1e6])
    found = jitter.ring_parts(Result(), frequency)
    assert found["inverters"] == approx(2.0 / frequency**2)
    assert found["varactors"] == approx(1.0 / frequency**2)
    result, _ = budget_of(LoopParams.nominal("ss"), Result())
    assert set(result.free_running) == {"total", "inverters", "varactors"}


def test_stand_in_ring_level():
    ring = SlopeRing(-90.0, 1e6)
    assert noise.l_dbc(ring.s_phi([1e6, 1e7])) == approx([-90.0, -110.0])


# pump noise over the window

def noise_plot(frequency, devices):
    """A noise1 plot of {device: (total, flicker)} PSDs."""
    plot = {"frequency": np.asarray(frequency, dtype=float)}
    total = 0.0
    for device, (psd, flicker) in devices.items():
        plot[f"onoise_{device}"] = np.sqrt(psd)
        plot[f"onoise_{device}_1overf"] = np.sqrt(flicker)
        total = total + psd
    plot["onoise_spectrum"] = np.sqrt(total)
    return plot


def test_window_average_adds_white_as_power_and_flicker_as_amplitude():
    frequency = np.array([1e4, F_REF])

    def point(white, coefficient):
        flicker = coefficient / frequency
        return noise_plot(frequency, {"n.xcp.n1": (white + flicker, flicker),
                                      "n.xbias.n1": (np.full(2, 5.0), np.zeros(2))})
    for plots in ([point(1.0, 1e4), point(3.0, 9e4)], [point(3.0, 9e4), point(1.0, 1e4)]):
        white, flicker = jitter.window_average(plots, F_REF)
        assert white["pump"] == approx(2.0)
        assert white["bias"] == approx(5.0)
        assert flicker["pump"] == approx(4e4)
        assert white["pfd"] == 0.0 and flicker["bias"] == 0.0


def test_window_average_refuses_garbled_plots():
    frequency = np.array([1e4, F_REF])
    good = noise_plot(frequency, {"n.xcp.n1": (np.ones(2), np.zeros(2))})
    fewer = noise_plot(frequency, {"n.xbias.n1": (np.ones(2), np.zeros(2))})
    short = noise_plot(frequency[:1], {"n.xcp.n1": (np.ones(1), np.zeros(1))})
    for plots in ([], [good, fewer], [good, short], [{"frequency": frequency}]):
        with pytest.raises((jitter.JitterError, noise.NoiseError)):
            jitter.window_average(plots, F_REF)


def test_pump_effective_scales_white_by_the_on_fraction_and_flicker_by_its_square():
    pump = jitter.PumpNoise({"pump": 4.0}, {"pump": 1e8}, 0.1, (0.0, 1.0))
    assert pump.effective("pump", [1e6]) == approx([0.4 + 1.0])
    with pytest.raises(jitter.JitterError):
        pump.effective("bias", [1e6])
    for garbled in (pump._replace(white={"pump": -1.0}), pump._replace(on_fraction=1.5),
                    pump._replace(flicker={"pump": float("nan")})):
        with pytest.raises(jitter.JitterError):
            garbled.effective("pump", [1e6])


def test_on_window_of_the_switch_drives():
    vdd = 0.7
    time_axis = np.arange(0, 200e-12, 1e-12)
    upb = np.where((time_axis > 50e-12) & (time_axis < 140e-12), 0.0, vdd)
    dn = np.where((time_axis > 60e-12) & (time_axis < 150e-12), vdd, 0.0)
    vectors = {"time": time_axis, "v(upb)": upb, "v(dn)": dn}
    start, end = jitter.on_window(vectors, vdd)
    assert start == approx(60.5e-12, abs=0.6e-12)
    assert end == approx(139.5e-12, abs=0.6e-12)
    with pytest.raises(jitter.JitterError):
        jitter.on_window({**vectors, "v(dn)": np.zeros_like(dn)}, vdd)
    with pytest.raises(jitter.JitterError):
        jitter.on_window({"time": time_axis, "v(dn)": dn}, vdd)


def test_pump_deck_follows_the_fit_deck_or_fails(monkeypatch):
    text = jitter.pump_deck("header.spice", "cells.spice", 6, 0.28)
    assert "xcp up upb dn dnb zero vdd vdd zero " in text
    assert "write pump.raw all" in text and "wrdata" not in text
    monkeypatch.setattr(fit, "pfd_deck", lambda *args: "* nothing\n.end\n")
    with pytest.raises(jitter.JitterError):
        jitter.pump_deck("header.spice", "cells.spice", 6, 0.28)


# bias points and device noise

def test_bias_point_held_with_free_nodes_gives_resistor_noise(tmp_path):
    # the pump's way: mid read, the source's node an AC ground, far free above 10 kHz
    circuit, driven = jitter.circuit_lines((CASES / "jitter_hold.sp").read_text())
    assert driven == {"top"} and not any(line.startswith("vtop") for line in circuit)
    point = {"top": 1.0, "mid": 0.5, "far": 0.5}
    deck = noise.noise_deck("held", "\n".join(circuit), [point], "dec 1 1e4 1e10", "hold",
                            ["mid", "top"], ["far"])
    spice.run_text(deck, tmp_path, name="hold")
    psd = noise.read_raw(tmp_path / "hold_0_0.raw")["onoise_spectrum"]**2
    assert psd[0] == approx(2 * 4 * KT / 10e3, rel=1e-3)
    assert psd[-1] == approx(3 * 4 * KT / 10e3, rel=1e-3)


def test_bias_point_with_every_node_held_gives_each_resistor_its_own_noise(tmp_path):
    text = (CASES / "jitter_hold.sp").read_text()
    deck = jitter.held_deck(text, {"top": 1.0, "mid": 0.5, "far": 0.5}, {"mid": 1.0, "far": 3.0},
                            "dec 1 1e4 1e10", "hold.raw")
    assert "vtop" not in deck and "r_top top mid 10k" in deck
    spice.run_text(deck, tmp_path, name="hold")
    parts = noise.device_noise(noise.read_raw(tmp_path / "hold.raw"))
    # r_far lies between the weights 1 and 3, the others between 1 and a rail
    expected = {"r_top": 1.0, "r_bottom": 1.0, "r_far": 4.0}
    for resistor, gain in expected.items():
        assert parts[resistor][0] == approx(gain * 4 * KT / 10e3, rel=1e-3)
    with pytest.raises(jitter.JitterError):
        jitter.held_deck(text, {"mid": 0.5, "far": 0.5}, {"mid": 1.0}, "dec 1 1e4 1e9",
                         "hold.raw")


def test_node_voltages_inside_the_saved_span_only():
    vectors = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 2.0]),
               "v(n.x1.n1#di)": np.array([5.0, 5.0]), "i(vsup)": np.array([1.0, 1.0])}
    assert jitter.node_voltages(vectors, 0.25) == {"a": 0.5}
    with pytest.raises(jitter.JitterError):
        jitter.node_voltages(vectors, 1.5)


NETLIST = """.subckt stack a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a mid vss nmos_lvt l=20n nfin=2
N3 mid a vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_device_terminals_flatten_one_level():
    deck = "* deck\nxs in out vdd 0 stack\nntop out in 0 0 nmos_lvt l=20n nfin=1\n"
    terminals = jitter.device_terminals(deck, NETLIST)
    assert terminals == {"n.xs.n1": ("out", "vdd"), "n.xs.n2": ("out", "xs.mid"),
                         "n.xs.n3": ("xs.mid", "0"), "ntop": ("out", "0")}
    with pytest.raises(jitter.JitterError):
        jitter.device_terminals("xs in out vdd 0 other\n", NETLIST)
    with pytest.raises(jitter.JitterError):
        jitter.device_terminals("xs in out 0 stack\n", NETLIST)


def test_kicked_noise_undoes_the_weights():
    terminals = {"n.xs.n1": ("out", "vdd"), "n.xs.n2": ("out", "xs.mid"),
                 "n.xs.n3": ("xs.mid", "0"), "nfar": ("far", "0")}
    weights = {"out": 3.0, "xs.mid": 1.0}
    own = {"n.xs.n1": 1e-24, "n.xs.n2": 2e-24, "n.xs.n3": 3e-24}
    gains = {"n.xs.n1": 9.0, "n.xs.n2": 4.0, "n.xs.n3": 1.0}
    plot = noise_plot([1e9], {device: (np.array([psd * gains[device]]), np.zeros(1))
                              for device, psd in own.items()})
    assert jitter.kicked_noise(plot, weights, terminals) == approx(own, rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.kicked_noise(plot, {"out": 1.0, "xs.mid": 1.0}, terminals)
    with pytest.raises(jitter.JitterError):
        jitter.kicked_noise(plot, weights, {**terminals, "n.xs.n4": ("out", "0")})


# kicks and sensitivities

def test_kick_plan_puts_baselines_between_and_around_the_kicks():
    plan = jitter.kick_plan({"a": [("x", 1), ("x", 2), ("y", 3)], "b": [("z", 4)]}, 3)
    assert plan == [{}, {"a": ("x", 1), "b": ("z", 4)}, {"a": ("x", 2)}, {},
                    {"a": ("y", 3)}, {}]
    with pytest.raises(jitter.JitterError):
        jitter.kick_plan({"a": [("x", 1)]}, 1)


def test_sensitivities_take_out_a_drift():
    plan = [{}, {"g": ("x", -5e-12)}, {"g": ("y", -2e-12)}, {}, {"g": ("x", -1e-12)}, {}]
    period = 320e-12
    drift = 0.05e-12
    shifts = {1: -0.2e-12, 2: 0.1e-12, 4: -0.4e-12}
    crossings = [10e-9 + index * (period + drift) + shifts.get(index, 0.0)
                 for index in range(len(plan))]
    found = jitter.sensitivities(crossings, plan, 10e-9, period, "g", 1e-17)
    assert found["x"][1] == approx([-2e4, -4e4], rel=1e-6)
    assert found["y"][1] == approx([1e4], rel=1e-6)
    # tau is taken from the unkicked line, which runs late by the drift
    assert found["x"][0] == approx([-5e-12 - drift, -1e-12 - 4 * drift], rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.sensitivities(crossings[:-1], plan, 10e-9, period, "g", 1e-17)
    with pytest.raises(jitter.JitterError):
        jitter.sensitivities(crossings, [{"g": ("x", 0.0)}] * 6, 10e-9, period, "g", 1e-17)


def test_kick_on_a_linear_ramp_moves_its_crossing_by_q_over_c_slope(tmp_path):
    """The ISF step on a known case: a kick before the crossing moves it by -q / (C slope),
    one after it does not move it."""
    # the kick moves the crossing by 5 ps, far above the few fs that ngspice's steps add
    period, charge, width = 1e-9, 1e-16, 2e-12
    current = 20e-6
    taus = [-300e-12, -100e-12, -20e-12, 20e-12, 100e-12]
    group = jitter.Group("ramp", "ramp", "rise", "ramp", "rise", ("ramp",))
    plan = jitter.kick_plan({"ramp": [("ramp", tau) for tau in taus]}, 3)
    first = 250e-12 + period
    kicks = jitter.kicks_of(plan, {"ramp": first}, period, charge, width)
    # each kick is taken back after its crossing, so that the ramp keeps its level
    kicks["ramp"] += [(first + index * period + 400e-12, -charge)
                      for index, edge in enumerate(plan) if edge]
    (tmp_path / "kicks.spice").write_text(jitter.kick_sources(kicks, width) + "\n")
    spice.run_text((CASES / "jitter_ramp.sp").read_text(), tmp_path, name="ramp")
    vectors = noise.read_raw(tmp_path / "ramp.raw")
    found = jitter.sensitivities(jitter.output_edges(vectors, group, 1.0), plan, first, period,
                                 "ramp", charge)
    tau, isf = found["ramp"]
    # the ramp crosses about a picosecond after the planned edge, and tau follows it
    assert tau - np.array(taus) == approx(np.full(5, tau[0] - taus[0]), abs=0.05e-12)
    assert abs(tau[0] - taus[0]) < 2e-12
    assert isf[:3] == approx([-1 / current] * 3, rel=0.01)
    assert isf[3:] == approx([0.0, 0.0], abs=0.01 / current)


def test_reference_edge_and_kick_windows_from_a_pre_run():
    vdd = 1.0
    time_axis = np.arange(0, 1.3e-9, 0.5e-12)
    period = 320e-12
    phase = time_axis % period
    vectors = {"time": time_axis,
               "v(ck)": np.clip((phase - 100e-12) / 20e-12, 0, 1) * vdd,
               "v(mid)": np.clip((phase - 120e-12) / 20e-12, 0, 1) * vdd,
               "v(out)": np.clip((phase - 140e-12) / 20e-12, 0, 1) * vdd,
               "v(still)": np.full(time_axis.size, 0.3)}
    group = jitter.Group("g", "out", "rise", "ck", "rise", ("mid", "out"))
    edge, trigger = jitter.reference_edge(vectors, group, vdd)
    assert edge == approx(3 * period + 150e-12, abs=0.1e-12)
    assert trigger == approx(3 * period + 110e-12, abs=0.1e-12)
    windows = jitter.kick_windows(vectors, group, vdd, edge, trigger)
    assert windows["mid"] == approx((-30e-12 - jitter.KICK_MARGIN, -10e-12), abs=1e-12)
    assert windows["out"] == approx((-10e-12 - jitter.KICK_MARGIN, 0.0), abs=1e-12)
    span = 10e-12 + jitter.KICK_MARGIN
    steps = math.ceil(span / jitter.KICK_SPACING - 1e-6)
    points = jitter.kick_points(windows)
    assert [tau for node, tau in points if node == "out"] == approx(
        np.linspace(-span, 0.0, steps + 1), abs=1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.kick_windows(vectors, group._replace(nodes=("still",)), vdd, edge, trigger)
    with pytest.raises(jitter.JitterError):
        jitter.reference_edge({**vectors, "v(out)": np.zeros(time_axis.size)}, group, vdd)


def test_edge_parts_integrate_the_isf_difference():
    tau = np.arange(-20e-12, 0.1e-12, 2.5e-12)
    sensitivity = {"a": (np.array([-10e-12, 0.0]), np.array([-5e4, -5e4])),
                   "b": (np.array([-10e-12, 0.0]), np.array([-5e4, -5e4]))}
    terminals = {"n1": ("a", "0"), "n2": ("a", "b"), "n3": ("c", "vdd")}
    white = [{"n1": 1e-23, "n2": 1e-23, "n3": 1e-23} for _ in tau]
    parts = jitter.edge_parts(tau, sensitivity, white, terminals, ("a", "b"))
    assert set(parts) == {"n1", "n2"}
    assert parts["n1"] == approx(0.5 * 5e4**2 * 1e-23 * 10e-12, rel=0.03)
    assert parts["n2"] == approx(0.0, abs=1e-40)


# the result

def budget_of(params, ring=None):
    band, code, vctrl = lock_point(params)
    pump = jitter.PumpNoise({"pump": 1e-22, "pfd": 1e-23, "bias": 1e-23, "other": 0.0},
                            {"pump": 1e-16, "pfd": 1e-16, "bias": 1e-17, "other": 0.0}, 0.02,
                            (0.0, 5e-11))
    result = jitter.budget(params, band, code, vctrl, N, ring or SlopeRing(), pump,
                           {"retimer": 0.2e-12, "pfd_edges": 0.5e-12}, "ss")
    return result, pump


def test_json_schema(params):
    result, _ = budget_of(params)
    record = json.loads(result.to_json())
    assert set(record) == {"corner", "f0_hz", "n", "band", "code", "vctrl", "bandwidth_hz",
                           "frequency_hz", "sources", "free_running", "jitter_ps",
                           "total_jitter_ps", "band_hz", "estimate"}
    assert record["corner"] == "ss" and record["n"] == N and record["band_hz"] == [1e5, 156e6]
    assert set(record["sources"]) == {"ring", "reference", "retimer", "pfd_edges", "pump",
                                      "pfd", "bias", "r1", "r3"}
    assert set(record["jitter_ps"]) == set(record["sources"])
    assert all(len(values) == len(record["frequency_hz"])
               for values in [*record["sources"].values(), *record["free_running"].values()])
    assert record["total_jitter_ps"] == approx(
        math.sqrt(sum(value**2 for value in record["jitter_ps"].values())))
    assert "estimate" in record["estimate"]


def test_readout_calls_the_reference_an_assumption(params):
    result, pump = budget_of(params)
    edges = jitter.EdgeJitter({"retimer": 0.2e-12, "pfd_up": 0.3e-12, "pfd_down": 0.4e-12},
                              {"retimer": {"xsplit": 1e-26, "xretime": 3e-26}}, {}, {}, {})
    lines = jitter.readout(result, pump, edges, "stand-in")
    assert all(line.startswith("# ") for line in lines)
    assert "xretime 173.2 fs, xsplit 100.0 fs" in lines[3]
    assert all("estimate" in line for line in lines if "ps rms" in line)
    assert all("assum" in line for line in lines
               if line.startswith("# reference") or line.startswith("# total"))


def test_run_refuses_parameters_of_another_corner(params, tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.run(tmp_path, params, 12, 8, 0.3, N, SlopeRing(), corner="tt")


def test_ring_part_counted_through_the_loop_is_taken_out():
    class Result:
        parts = {"inverters": {"diffusion": 2.0}, "filter_r3": {"diffusion": 1.0}}

        def s_phi(self, frequency, part=None):
            scale = 3.0 if part is None else self.parts[part]["diffusion"]
            return scale / np.asarray(frequency)**2

    frequency = np.array([1e5, 1e6])
    total, parts = jitter.ring_own(Result(), frequency)
    assert total == approx(2.0 / frequency**2, rel=1e-12)
    assert set(parts) == {"inverters"}

    class Overdrawn(Result):
        parts = {"inverters": {"diffusion": 2.0}, "filter_r3": {"diffusion": 4.0}}

    with pytest.raises(jitter.JitterError):
        jitter.ring_own(Overdrawn(), frequency)
