import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from vilka import loop
from vilka.loop import EdgeModel, Filter, LoopParams, ParameterError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
N = 20
BAND = 12


@pytest.fixture(scope="module")
def params():
    return LoopParams.nominal()


def locked_vctrl(params, band=BAND, n=N):
    return params.lock_vctrl(band, n * params.f_ref)


# continuous loop

def second_order(icp, kvco, n, r1, c1):
    """Natural frequency, damping, -3 dB bandwidth (Hz) and peaking (dB) of the type-II
    loop with C1 only."""
    omega = math.sqrt(icp * kvco / (n * c1))
    damping = 0.5 * r1 * math.sqrt(icp * kvco * c1 / n)
    a = 1 + 2 * damping**2
    bandwidth = omega * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * damping**2) - 1) / (4 * damping**2)
    peak = (1 + 4 * damping**2 * x) / ((1 - x)**2 + 4 * damping**2 * x)
    return omega, damping, bandwidth, 10 * math.log10(peak)


@pytest.mark.parametrize("icp, kvco", [(100e-6, 2.5e9), (50e-6, 2.5e9), (100e-6, 5e9),
                                       (30e-6, 1e9)])
def test_second_order_loop_matches_the_hand_formula(icp, kvco):
    filter = Filter(r1=4e3, c1=40e-12)
    _, _, bandwidth, peaking = second_order(icp, kvco, N, 4e3, 40e-12)
    assert loop.bandwidth_hz(icp, kvco, N, filter) == pytest.approx(bandwidth, rel=1e-3)
    assert loop.peaking_db(icp, kvco, N, filter) == pytest.approx(peaking, abs=2e-3)


def test_second_order_bandwidth_follows_loop_gain():
    filter = Filter(r1=4e3, c1=40e-12)
    nominal = loop.bandwidth_hz(100e-6, 2.5e9, N, filter)
    assert loop.bandwidth_hz(200e-6, 2.5e9, N, filter) > 1.5 * nominal
    assert loop.bandwidth_hz(100e-6, 1.25e9, N, filter) < nominal / 1.5


def test_third_order_filter_against_hand_value():
    # at 10 MHz: Y = j 50.27 uS + (247.55 + j 24.63) uS + (1.853 + j 12.29) uS,
    # |Z1| = 3785 ohm, times |1 / (1 + j 0.1508)| = 0.9888 to vctrl
    filter = Filter(4e3, 40e-12, 0.8e-12, 12e3, 0.2e-12)
    assert abs(loop.transimpedance(10e6, filter)) == pytest.approx(3742.6, rel=2e-3)


def test_third_order_loop_against_hand_value():
    # |G| = Icp Kvco |Z| / (2 pi f N) = 100 uA 2.5 GHz/V 3742.6 ohm / (62.83 M 20) = 0.7446,
    # phase -0.4859 - pi/2 = -2.0567 rad, so |1 + G| = |0.6528 - j 0.6587| = 0.9274 and
    # |G / (1 + G)| = 0.8029
    filter = Filter(4e3, 40e-12, 0.8e-12, 12e3, 0.2e-12)
    gain = loop.open_loop(10e6, 100e-6, 2.5e9, N, filter)
    assert abs(gain) == pytest.approx(0.7446, rel=2e-3)
    assert np.angle(gain) == pytest.approx(-2.0567, abs=2e-3)
    closed = loop.closed_loop(10e6, 100e-6, 2.5e9, N, filter)
    assert abs(closed) == pytest.approx(0.8029, rel=2e-3)
    bandwidth = loop.bandwidth_hz(100e-6, 2.5e9, N, filter)
    level = abs(loop.closed_loop(bandwidth, 100e-6, 2.5e9, N, filter))
    assert level == pytest.approx(1 / math.sqrt(2), rel=1e-4)


# sampled loop

T_REF = 3.2e-9
# C2 and C3 small enough that the filter is R1 and C1 alone within 1e-3 of a period
BARE = Filter(r1=4e3, c1=40e-12, c2=1e-16, r3=10.0, c3=1e-17)


def phase_margin_deg(icp, kvco, n, r1, c1):
    """180 degrees plus the phase of Icp Kvco (1 + s R1 C1) / (N C1 s^2) where its
    magnitude is 1."""
    k, tau = icp * kvco / (n * c1), r1 * c1
    unity = math.sqrt(0.5 * (k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)))
    return math.degrees(math.atan(unity * tau))


@pytest.mark.parametrize("icp, kvco", [(5e-6, 2.5e9), (2e-6, 1e9), (10e-6, 0.5e9)])
def test_sampled_loop_meets_the_continuous_one_far_below_the_reference(icp, kvco):
    _, _, bandwidth, peaking = second_order(icp, kvco, N, 4e3, 40e-12)
    assert bandwidth < 2e6
    figures = loop.sampled_figures(icp, kvco, N, BARE, T_REF)
    assert figures.bandwidth == pytest.approx(bandwidth, rel=0.01)
    assert figures.peaking == pytest.approx(peaking, abs=0.02)
    assert figures.phase_margin == pytest.approx(phase_margin_deg(icp, kvco, N, 4e3, 40e-12),
                                                 abs=1.0)


def test_sampled_loop_against_the_charge_pump_closed_form():
    # With R1 and C1 alone the charge Icp e moves the ring by Kvco R1 Icp e over the next
    # period and leaves Icp e / C1 on vctrl, so L(z) = (Icp Kvco T / N)
    # (R1 / (z - 1) + T z / (C1 (z - 1)^2)).
    icp, kvco = 100e-6, 2.5e9
    frequency = np.array([1e5, 3e6, 12e6, 40e6, 150e6])
    z = np.exp(2j * np.pi * frequency * T_REF)
    expected = icp * kvco * T_REF / N * (4e3 / (z - 1) + T_REF * z / (40e-12 * (z - 1)**2))
    sampled = loop.SampledLoop(icp, kvco, N, BARE, T_REF)
    assert sampled.open_loop(frequency) == pytest.approx(expected, rel=2e-3)
    # With the charge landing on C1 at once, the sampling costs about half a period of
    # delay: 6.8 degrees at 12 MHz against pi f T = 6.9 degrees.
    continuous = loop.open_loop(12e6, icp, kvco, N, BARE)
    assert math.degrees(np.angle(expected[2] / continuous)) == pytest.approx(-6.84, abs=0.05)


def test_sampled_bandwidth_follows_the_pump_current():
    filter = Filter(2e3, 80e-12, 1.0e-12, 12e3, 0.25e-12)
    nominal = loop.sampled_figures(60e-6, 5e9, N, filter, T_REF)
    doubled = loop.sampled_figures(120e-6, 5e9, N, filter, T_REF)
    assert 6e6 < nominal.bandwidth < 24e6
    assert doubled.bandwidth > 1.3 * nominal.bandwidth
    assert doubled.unity_gain > 1.3 * nominal.unity_gain
    half = loop.sampled_figures(30e-6, 5e9, N, filter, T_REF)
    assert half.bandwidth < nominal.bandwidth / 1.3


@pytest.mark.parametrize("icp", [100e-6, 400e-6])
def test_sampled_phase_margin_is_the_zero_less_half_a_period(icp):
    # on R1 and C1 alone: atan(2 pi fu R1 C1) less 180 fu T_ref degrees, fu the sampled
    # loop's own unity-gain frequency (8.1 and 32.8 MHz)
    figures = loop.sampled_figures(icp, 2.5e9, N, BARE, T_REF)
    unity = figures.unity_gain
    zero = math.degrees(math.atan(2 * math.pi * unity * 4e3 * 40e-12))
    assert figures.phase_margin == pytest.approx(zero - 180 * unity * T_REF, abs=0.3)
    assert zero - figures.phase_margin > 4


@pytest.mark.parametrize("icp, kvco, n, filter, t_ref", [
    (100e-6, 2.5e9, N, Filter(4e3, 40e-12, -1e-12, 12e3, 0.2e-12), T_REF),
    (100e-6, 2.5e9, N, Filter(4e3, 40e-12, 1e-12, 12e3, 0.0), T_REF),
    (100e-6, 2.5e9, N, Filter(4e3, float("nan"), 1e-12, 12e3, 0.2e-12), T_REF),
    (float("nan"), 2.5e9, N, BARE, T_REF),
    (100e-6, -2.5e9, N, BARE, T_REF),
    (100e-6, 2.5e9, 0, BARE, T_REF),
    (100e-6, 2.5e9, N, BARE, float("inf")),
    (100e-6, 2.5e9, N, BARE, "3.2n"),
])
def test_garbled_sampled_loop_fails(icp, kvco, n, filter, t_ref):
    with pytest.raises(ParameterError):
        loop.SampledLoop(icp, kvco, n, filter, t_ref)


def test_sampled_loop_with_no_unity_gain_below_half_the_reference_fails():
    with pytest.raises(ValueError):
        loop.sampled_figures(100e-3, 5e9, N, BARE, T_REF)


# parameters

def test_parameters_round_trip(params, tmp_path):
    path = tmp_path / "params.json"
    params.save(path)
    again = LoopParams.load(path)
    assert again == params
    assert again.frequency(BAND, 0.3) == params.frequency(BAND, 0.3)


def test_nominal_parameters_follow_the_plan(params):
    vctrl = locked_vctrl(params)
    assert params.vpark_lo < vctrl < params.vpark_hi
    # the bracket's D about 20, so code 8 with a table entry of 160
    counts = [128 * params.frequency(BAND, level) / (N * params.f_ref)
              for level in (params.vpark_lo, params.vpark_hi)]
    assert counts[1] - counts[0] == pytest.approx(20, abs=1.5)
    assert params.frequency(31, params.window[0]) == pytest.approx(2.9e9, rel=1e-6)
    assert params.frequency(0, params.window[1]) == pytest.approx(11.5e9, rel=1e-6)
    assert params.pump_current(8, 0.3) == pytest.approx(100e-6, rel=1e-9)


def test_tuning_curve_slope_is_its_derivative(params):
    for vctrl in (0.16, 0.21, 0.28, 0.37, 0.5):
        h = 1e-6
        numeric = (params.frequency(BAND, vctrl + h) - params.frequency(BAND, vctrl - h)) / (2 * h)
        assert params.kvco(BAND, vctrl) == pytest.approx(numeric, rel=1e-4)


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"r1"', '"r_one"'),
    lambda text: json.dumps(dict(json.loads(text), band_freq=json.loads(text)["band_freq"][:31])),
    lambda text: json.dumps(dict(json.loads(text), c1="40p")),
    lambda text: json.dumps(dict(json.loads(text), vctrl_points=json.loads(text)["vctrl_points"][::-1])),
    lambda text: json.dumps(dict(json.loads(text), vpark_mid=0.3)),
    lambda text: "[]",
])
def test_garbled_parameters_fail(params, tmp_path, garble):
    path = tmp_path / "params.json"
    params.save(path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ParameterError):
        LoopParams.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        LoopParams.load(tmp_path / "none.json")


# edge-by-edge model

def step_run(params, step, band=BAND, code=4, duration=2e-6):
    """Locked loop whose reference steps later by step at t = 0."""
    vctrl = locked_vctrl(params, band)
    ring_phase = (params.fb_delay + step) / params.t_ref % 1.0
    model = EdgeModel(params, n=N, band=band, vctrl=vctrl, ring_phase=ring_phase,
                      icp_code=code, pump_en=True)
    while model.time < duration:
        model.next_event()
    times = np.array([time for time, _ in model.error_record])
    errors = np.array([error for _, error in model.error_record])
    return vctrl, times, errors


@pytest.fixture(scope="module")
def fitted():
    """Parameters of a fit at ss: band 2 and code 4 lock N = 20 there."""
    return LoopParams.load(CASES / "loop_params_ss.json")


@pytest.mark.parametrize("step", [5 * PS, -3 * PS])
@pytest.mark.parametrize("which, band, code", [("nominal", BAND, 4), ("nominal", BAND, 8),
                                               ("fitted", 2, 4)])
def test_edge_model_follows_the_sampled_loop_on_a_small_step(request, step, which, band, code):
    params = request.getfixturevalue("params" if which == "nominal" else "fitted")
    _, _, still = step_run(params, 0.0, band, code)
    vctrl, times, errors = step_run(params, step, band, code)
    assert errors[0] == pytest.approx(-step, abs=0.01 * PS, rel=0)
    count = min(len(errors), len(still))
    # the fitted pump leaves a static error of its own, which the linear loop has not
    moved = errors[:count] - still[:count]
    icp = params.pump_current(code, vctrl)
    kvco = params.kvco(band, vctrl)
    sampled = loop.SampledLoop(icp, kvco, N, params.filter, params.t_ref)

    # within 3% of the step at every reference edge, and a loop of twice the pump current
    # is far outside that
    assert np.max(np.abs(moved - sampled.step_response(count, step))) < 0.03 * abs(step)
    doubled = loop.SampledLoop(2 * icp, kvco, N, params.filter, params.t_ref)
    assert np.max(np.abs(moved - doubled.step_response(count, step))) > 0.15 * abs(step)
    assert abs(moved[-1]) < 0.02 * abs(step)


def test_phase_ok_low_for_a_large_error_either_way(params):
    for offset in (300 * PS, -300 * PS):
        ring_phase = (params.fb_delay + offset) / params.t_ref % 1.0
        model = EdgeModel(params, n=N, band=BAND, vctrl=locked_vctrl(params),
                          ring_phase=ring_phase, icp_code=8, pump_en=False)
        levels = []
        while model.time < 20e-9:
            time, name, level = model.next_event()
            if name == "phase_ok":
                levels.append(level)
        assert levels and levels[-1] == 0


def test_phase_ok_stays_high_in_lock(params):
    model = EdgeModel(params, n=N, band=BAND, vctrl=locked_vctrl(params),
                      ring_phase=(params.fb_delay + 2 * PS) / params.t_ref, icp_code=8,
                      pump_en=True)
    while model.time < 50e-9:
        time, name, level = model.next_event()
        assert name != "phase_ok"
    assert model.phase_ok == 1


def test_reference_stop_raises_ref_missing_and_holds_vctrl(params):
    model = EdgeModel(params, n=N, band=BAND, vctrl=locked_vctrl(params),
                      ring_phase=params.fb_delay / params.t_ref, icp_code=8, pump_en=True)
    while model.time < 20e-9:
        model.next_event()
    model.set_controls(model.time, ref_on=False)
    stop = model.time
    while True:
        time, name, level = model.next_event()
        assert name != "ref" or level == 0
        if name == "ref_missing":
            break
    assert level == 1
    # second fb edge after the stop, so within two divided cycles
    assert time - stop < 2.2 * params.t_ref
    # the dn pulse before ref_missing leaves vctrl within 20 mV, and then it holds
    while model.time < time + 150e-9:
        model.next_event()
    assert model.ref_missing == 1
    settled = model.vctrl
    assert abs(settled - locked_vctrl(params)) < 20e-3
    while model.time < time + 250e-9:
        model.next_event()
    assert abs(model.vctrl - settled) < 0.5e-3

    model.set_controls(model.time, ref_on=True)
    while True:
        time, name, level = model.next_event()
        if name == "ref_missing":
            break
    assert level == 0


def test_late_control_rolls_back_the_last_event(params):
    model = EdgeModel(params, n=N, band=BAND, vctrl=locked_vctrl(params), icp_code=8)
    first = model.next_event()
    peeked = model.peek_event()
    second = model.next_event()
    assert peeked == second
    model.set_controls(0.5 * (first[0] + second[0]), ref_on=False)
    assert model.time == pytest.approx(0.5 * (first[0] + second[0]), abs=1e-18)
    with pytest.raises(ValueError):
        model.set_controls(first[0] - 1e-9, ref_on=True)


def test_park_pulls_vctrl_to_its_level(params):
    model = EdgeModel(params, n=N, band=BAND, vctrl=params.vpark_hi, park=1)
    model.set_controls(30e-9)
    assert model.vctrl1 == pytest.approx(params.vpark_lo, abs=10e-3)
    model.set_controls(1e-6)
    assert model.vctrl == pytest.approx(params.vpark_lo, abs=1e-3)


def test_frequency_override_and_scale_set_the_divided_rate(params):
    model = EdgeModel(params, n=16, band=3, icp_code=8, ref_on=False,
                      band_freq_override=lambda band, vctrl: 5e9, freq_scale=1.2)
    rises = []
    while len(rises) < 4:
        time, name, level = model.next_event()
        if name == "fb" and level == 1:
            rises.append(time)
    assert np.diff(rises) == pytest.approx(16 / 6e9, rel=1e-9)


# charge per PFD event

def charged_params(params, **fields):
    return dataclasses.replace(params, **fields)


def filter_charge(model):
    """Charge held on the filter's capacitors."""
    vctrl1, zero, vctrl = model._filter.nodes(model._modes)
    capacitors = model.params.filter
    return capacitors.c2 * vctrl1 + capacitors.c1 * zero + capacitors.c3 * vctrl


def charge_of_one_event(params, offset, code=8):
    """Charge the model pumps in the first reference period, fb late by offset."""
    vctrl = locked_vctrl(params)
    frequency = params.frequency(BAND, vctrl)
    first_fb = 0.5 * params.t_ref
    ring_phase = 1.0 - frequency * (first_fb - params.fb_delay) / N
    ref_phase = (1.0 - (first_fb - offset) / params.t_ref) % 1.0
    model = EdgeModel(params, n=N, band=BAND, vctrl=vctrl, ring_phase=ring_phase,
                      ref_phase=ref_phase, icp_code=code, pump_en=True)
    before = filter_charge(model)
    model.set_controls(first_fb + 0.4e-9)
    assert len(model.error_record) == 1
    return filter_charge(model) - before


@pytest.mark.parametrize("offset", [30 * PS, -20 * PS])
def test_event_charge_and_pulse_scales_set_the_charge(params, offset):
    charged = charged_params(params, pulse_scale_up=1.1, pulse_scale_down=0.8,
                             event_charge=-0.2e-15)
    current = 100e-6
    width = params.reset_pulse
    expected = (1.1 * current * (max(offset, 0) + width)
                - 0.8 * current * (max(-offset, 0) + width) - 0.2e-15)
    assert charge_of_one_event(charged, offset) == pytest.approx(expected, rel=1e-3, abs=1e-19)
    # the plain model gives the DC currents alone
    plain = current * (max(offset, 0) - max(-offset, 0))
    assert charge_of_one_event(params, offset) == pytest.approx(plain, rel=1e-3, abs=1e-19)


def test_pulse_scales_set_the_pump_currents(params):
    charged = charged_params(params, pulse_scale_up=1.25, pulse_scale_down=0.5)
    assert charged.pump_up(8, 0.3) == pytest.approx(125e-6, rel=1e-9)
    assert charged.pump_down(8, 0.3) == pytest.approx(50e-6, rel=1e-9)
    assert charged.pump_current(8, 0.3) == pytest.approx(87.5e-6, rel=1e-9)


def test_parameter_file_from_before_the_charge_fields_loads(params, tmp_path):
    path = tmp_path / "params.json"
    params.save(path)
    record = json.loads(path.read_text())
    for name in ("pulse_scale_up", "pulse_scale_down", "event_charge", "vctrl1_load",
                 "vctrl_load"):
        del record[name]
    path.write_text(json.dumps(record))
    again = LoopParams.load(path)
    assert (again.pulse_scale_up, again.pulse_scale_down, again.event_charge) == (1.0, 1.0, 0.0)
    assert again.filter == params.filter


def test_net_loads_add_to_the_filter_capacitors(params):
    loaded = charged_params(params, vctrl1_load=0.3e-12, vctrl_load=20e-15)
    assert loaded.filter.c2 == pytest.approx(params.c2 + 0.3e-12, rel=1e-12)
    assert loaded.filter.c3 == pytest.approx(params.c3 + 20e-15, rel=1e-12)
    assert (loaded.filter.r1, loaded.filter.c1, loaded.filter.r3) == (params.r1, params.c1,
                                                                       params.r3)
    # the C1 node stays where the filter cell puts it
    assert loaded.c2 == params.c2 and loaded.c3 == params.c3


def test_net_load_holds_part_of_the_same_charge(params):
    base = charge_of_one_event(params, 30 * PS)
    loaded = charged_params(params, vctrl1_load=0.8e-12)
    # the charge into the filter is the same, it only sits on other capacitors
    assert charge_of_one_event(loaded, 30 * PS) == pytest.approx(base, rel=1e-3)


@pytest.mark.parametrize("fields", [{"vctrl1_load": -1e-15}, {"vctrl_load": float("inf")},
                                    {"pulse_scale_up": 0.0}, {"pulse_scale_down": -1.0},
                                    {"pulse_scale_up": 2.5}, {"event_charge": float("nan")},
                                    {"event_charge": "0.1f"}, {"pulse_scale_down": True}])
def test_bad_charge_fields_fail(params, fields):
    with pytest.raises(ParameterError):
        charged_params(params, **fields)
