import math

import numpy as np
import pytest

from vilka import measure
from vilka.measure import MeasureError, NotSettledError

F_REF = 312.5e6
F_RING = 6.25e9
N = 20
T_REF = 1 / F_REF
T_RING = 1 / F_RING
PS = 1e-12


# waveforms

def sine(frequency, duration, step, phase=0.3):
    t = np.arange(0, duration, step)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def square(period, duty, rise, cycles, step, delay):
    """Trapezoid clock from 0 to 1, high for duty of the period at the 0.5 level."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(phase / rise + 0.5, 0, 1)
    v = np.minimum(v, np.clip((high - phase) / rise + 0.5, 0, 1))
    v = np.maximum(v, np.clip((phase - period) / rise + 0.5, 0, 1))
    return t, v


def ring_and_fb(cycles, delay=15 * PS, extra=None):
    """Ring edges and fb edges launched delay after every n-th ring edge."""
    ring = np.arange((cycles + 2) * N) * T_RING + 7 * PS
    launch = np.arange(1, cycles + 1) * N
    if extra is not None:
        launch[extra:] += 1
    return ring[launch] + delay, ring


def decay(amplitude, tau, duration, final=0.0):
    times = np.arange(0, duration, T_REF)
    return times, final + amplitude * np.exp(-times / tau)


GARBLED = [
    pytest.param(None, id="missing"),
    pytest.param([], id="empty"),
    pytest.param([0.0, float("nan"), 2.0, 3.0], id="nan"),
    pytest.param([0.0, 1.0], id="short-or-mismatched"),
    pytest.param([0.0, 2.0, 1.0, 3.0], id="non-increasing"),
    pytest.param([[0.0, 1.0], [2.0, 3.0]], id="two-dimensional"),
    pytest.param(["a", "b", "c", "d"], id="text"),
]


# crossings

def test_sine_frequency_and_edges():
    t, v = sine(1e9, 20e-9, 10 * PS)
    rises = measure.crossings(t, v, 0.0)
    falls = measure.crossings(t, v, 0.0, edge="fall")

    assert measure.frequency(rises) == pytest.approx(1e9, rel=1e-6)
    assert measure.frequency(falls) == pytest.approx(1e9, rel=1e-6)

    first_rise = (1 - 0.3 / (2 * np.pi)) * 1e-9
    assert rises[0] == pytest.approx(first_rise, abs=1e-3 * PS)
    assert falls[0] == pytest.approx(first_rise - 0.5e-9, abs=1e-3 * PS)
    assert np.allclose(measure.periods(rises), 1e-9, rtol=0, atol=1e-3 * PS)


def test_falling_ramp_is_not_a_rise():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.3).size == 0
    assert measure.crossings(t, v, 0.3, edge="fall") == pytest.approx([1.7])
    assert measure.crossings(t, v[::-1], 0.3) == pytest.approx([1.3])


def test_sample_on_level_gives_one_edge():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, edge="fall") == pytest.approx([3.0])


def test_unknown_edge_refused():
    t, v = sine(1e9, 5e-9, 10 * PS)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, edge="rising")


@pytest.mark.parametrize("bad", GARBLED)
def test_crossings_refuse_garbled_time(bad):
    with pytest.raises(ValueError):
        measure.crossings(bad, [0.0, 1.0, 0.0], 0.5)


@pytest.mark.parametrize("bad", [None, [], [0.0, float("nan"), 1.0], [0.0, 1.0]])
def test_crossings_refuse_garbled_values(bad):
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], bad, 0.5)


@pytest.mark.parametrize("level", [None, float("nan"), "mid"])
def test_crossings_refuse_bad_level(level):
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], level)


# periods and frequency

def test_periods_and_frequency_known():
    edges = np.array([0.0, 150.0, 350.0, 600.0]) * PS
    assert measure.periods(edges) == pytest.approx(np.array([150.0, 200.0, 250.0]) * PS, abs=1e-6 * PS)
    assert measure.frequency(edges) == pytest.approx(3 / (600 * PS))


EDGES_GARBLED = [case for case in GARBLED if case.id != "short-or-mismatched"]


@pytest.mark.parametrize("bad", EDGES_GARBLED + [pytest.param([1.0], id="one-edge")])
def test_periods_refuse_garbled(bad):
    with pytest.raises(ValueError):
        measure.periods(bad)
    with pytest.raises(ValueError):
        measure.frequency(bad)


# cycle means

def test_cycle_means_of_a_locked_ripple_and_a_ramp():
    # the cycles shorten by half over the record, and the ripple follows their phase
    edges = np.cumsum(np.linspace(200 * PS, 100 * PS, 40))
    t = np.arange(edges[0], edges[-1] + PS, 0.5 * PS)
    phase = np.interp(t, edges, np.arange(edges.size))
    ripple = 0.2 + 0.03 * np.sin(2 * np.pi * phase) + 0.03 * np.cos(6 * np.pi * phase)
    middles, means = measure.cycle_means(t, ripple, edges)
    assert middles == pytest.approx(0.5 * (edges[1:] + edges[:-1]))
    assert means == pytest.approx(0.2, abs=1e-5)
    # windows across two cycles of unequal length keep a small part of the ripple
    middles, means = measure.cycle_means(t, ripple, edges, per_cycle=8)
    assert middles.size == 8 * (edges.size - 1) - 7
    assert means == pytest.approx(0.2, abs=5e-4)
    middles, means = measure.cycle_means(t, 3.0 * t, edges, per_cycle=4)
    assert means == pytest.approx(3.0 * middles, rel=1e-3)


def test_cycle_means_refuse_garbled():
    t = np.arange(0, 1e-9, PS)
    v = np.sin(2 * np.pi * t / (100 * PS))
    edges = np.arange(1, 9) * 100 * PS
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(t, v, np.append(edges, 2e-9))
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(t, v, edges[::-1])
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(t, np.where(t > 5e-10, np.nan, v), edges)
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(t[:-1], v, edges)
    for per_cycle in (0, 2.0, None):
        with pytest.raises(measure.MeasureError):
            measure.cycle_means(t, v, edges, per_cycle)


# pulse widths

def test_square_wave_30_percent_duty():
    period = 1e-9
    t, v = square(period, 0.3, 20 * PS, 12, 1 * PS, delay=0.37e-9)
    high, low = measure.pulse_widths(t, v, 0.5)

    assert high.size == 12 and low.size == 11
    assert np.allclose(high, 0.3 * period, rtol=0, atol=0.01 * PS)
    assert np.allclose(low, 0.7 * period, rtol=0, atol=0.01 * PS)
    duty = high.mean() / (high.mean() + low.mean())
    assert duty == pytest.approx(0.3, abs=1e-4)


def test_partial_pulses_left_out():
    t = np.arange(8.0)
    v = np.array([1, 1, 0, 0, 1, 1, 1, 0], dtype=float)
    high, low = measure.pulse_widths(t, v, 0.5)
    assert high == pytest.approx([3.0])
    assert low == pytest.approx([2.0])


def test_pulse_widths_need_complete_pulses():
    with pytest.raises(MeasureError):
        measure.pulse_widths([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.pulse_widths([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], 0.5)


@pytest.mark.parametrize("bad", GARBLED)
def test_pulse_widths_refuse_garbled(bad):
    with pytest.raises(ValueError):
        measure.pulse_widths(bad, [0.0, 1.0, 0.0], 0.5)


# phase error

def test_lag_is_positive_and_lead_negative():
    ref = np.arange(20) * T_REF
    assert np.allclose(measure.phase_error(ref, ref + 12 * PS), 12 * PS, rtol=0, atol=1e-3 * PS)
    assert np.allclose(measure.phase_error(ref, ref - 7 * PS), -7 * PS, rtol=0, atol=1e-3 * PS)
    assert measure.phase_error(ref, ref + 12 * PS).size == 20


def test_trains_starting_at_different_times():
    ref = np.arange(40) * T_REF + 100 * PS
    fb = ref[5:] + 9 * PS
    times, errors = measure.phase_error(ref, fb, return_times=True)
    assert np.allclose(errors, 9 * PS, rtol=0, atol=1e-3 * PS)
    assert np.array_equal(times, ref[5:])

    times, errors = measure.phase_error(ref[10:], fb, return_times=True)
    assert np.allclose(errors, 9 * PS, rtol=0, atol=1e-3 * PS)
    assert np.array_equal(times, ref[10:])

    errors = measure.phase_error(ref[:30], fb)
    assert errors.size == 25
    assert np.allclose(errors, 9 * PS, rtol=0, atol=1e-3 * PS)


def test_nearest_edge_is_paired():
    ref = np.arange(10) * T_REF
    fb = np.arange(10) * T_REF - 0.4 * T_REF
    assert np.allclose(measure.phase_error(ref, fb), -0.4 * T_REF, rtol=0, atol=1e-3 * PS)
    fb = np.arange(10) * T_REF + 0.4 * T_REF
    assert np.allclose(measure.phase_error(ref, fb), 0.4 * T_REF, rtol=0, atol=1e-3 * PS)


def test_single_fb_edge():
    ref = np.arange(10) * T_REF
    times, errors = measure.phase_error(ref, [ref[3] + 5 * PS], return_times=True)
    assert np.array_equal(times, ref[3:4])
    assert np.allclose(errors, 5 * PS, rtol=0, atol=1e-3 * PS)


def test_phase_error_refuses_disjoint_and_garbled():
    ref = np.arange(10) * T_REF
    with pytest.raises(MeasureError):
        measure.phase_error(ref, ref + 100 * T_REF)
    with pytest.raises(ValueError):
        measure.phase_error(ref, [])
    with pytest.raises(ValueError):
        measure.phase_error(None, ref)
    with pytest.raises(ValueError):
        measure.phase_error(ref[::-1], ref)
    with pytest.raises(ValueError):
        measure.phase_error(ref, np.where(ref > 5 * T_REF, np.nan, ref))


def test_static_phase_error_is_mean():
    errors = np.array([3.0, 5.0, -2.0, 14.0]) * PS
    assert measure.static_phase_error(errors) == pytest.approx(5 * PS, abs=1e-6 * PS)
    for bad in (None, [], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            measure.static_phase_error(bad)


# reference spur

def pm_edges(beta, f_spur, cycles, phase=0.7, offset=0.0):
    """Rising edges of sin(2 pi f0 t + beta sin(2 pi f_spur t + phase)), by fixed-point iteration."""
    k = np.arange(int(cycles * F_RING / F_REF))
    t = k / F_RING + offset
    for _ in range(20):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * f_spur * t + phase)) / F_RING + offset
    return t


def test_spur_of_sampled_pm_clock():
    beta = 2 * 10 ** (-40 / 20)
    t = np.arange(0, 64 * T_REF, 2 * PS)
    v = np.sin(2 * np.pi * F_RING * t + beta * np.sin(2 * np.pi * F_REF * t + 0.4) + 0.1)
    edges = measure.crossings(t, v, 0.0)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("dbc", [-32.0, -46.0, -60.0])
def test_spur_known_levels(dbc):
    edges = pm_edges(2 * 10 ** (dbc / 20), F_REF, 40.37, offset=13 * PS)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(dbc, abs=0.1)


def test_spur_elsewhere_is_not_read():
    edges = pm_edges(2 * 10 ** (-40 / 20), 2 * F_REF, 64)
    assert measure.spur_dbc(edges, F_REF) < -80
    assert measure.spur_dbc(pm_edges(0.0, F_REF, 64), F_REF) < -150


def test_spur_refuses_bad_input():
    edges = pm_edges(0.02, F_REF, 64)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges, 0.6 * F_RING)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges[:30], F_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.delete(edges, 500), F_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.sort(np.append(edges, edges[500] + 0.5 * T_RING)), F_REF)
    for f_ref in (None, 0.0, -F_REF, float("nan")):
        with pytest.raises(ValueError):
            measure.spur_dbc(edges, f_ref)
    for bad in (None, [], edges[:5], np.where(edges > 1e-9, np.nan, edges), edges[::-1]):
        with pytest.raises(ValueError):
            measure.spur_dbc(bad, F_REF)


# tones

def test_tone_amplitudes_of_known_tones():
    f_ref, f_ring = 312.5e6, 6.25e9

    def vctrl(t):
        return (0.28 + 2e5 * t + 1.5e-3 * np.sin(2 * np.pi * f_ref * t + 0.3)
                + 20e-3 * np.cos(2 * np.pi * 3 * f_ring * t) + 4e-3 * np.sin(2 * np.pi * f_ring * t))

    t = np.arange(0, 32e-9, 3.2 * PS)
    tones = [f_ref, 2 * f_ref, f_ring, 3 * f_ring]
    found = measure.tone_amplitudes(t, vctrl(t), tones, 3.2e-9, 28.8e-9)
    assert found == pytest.approx([1.5e-3, 0.0, 4e-3, 20e-3], abs=5e-5)
    # a span that is not a whole number of cycles still reads the reference tone
    found = measure.tone_amplitudes(t, vctrl(t), [f_ref, 3 * f_ring], 3.3e-9, 29.0e-9)
    assert found == pytest.approx([1.5e-3, 20e-3], abs=1e-4)
    # uneven time steps, as the simulator takes them
    uneven = np.cumsum(np.random.default_rng(5).uniform(0.5, 3.5, 15500)) * PS
    found = measure.tone_amplitudes(uneven, vctrl(uneven), tones, 3.2e-9, 28.8e-9)
    assert found == pytest.approx([1.5e-3, 0.0, 4e-3, 20e-3], abs=5e-5)


def test_tone_amplitudes_refuse_garbled():
    t = np.arange(0, 10e-9, 3.2 * PS)
    v = np.sin(2 * np.pi * 312.5e6 * t)
    for frequencies in ([], [-1e9], [np.nan]):
        with pytest.raises(measure.MeasureError):
            measure.tone_amplitudes(t, v, frequencies, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t, v, [312.5e6], 1e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t, v, [312.5e6], 1e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t, v, [100e9], 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(t, np.where(t > 5e-9, np.nan, v), [312.5e6], 1e-9, 9e-9)


# settling and hold window

def test_settle_time_of_exponential():
    tau = 50e-9
    times, errors = decay(100 * PS, tau, 700e-9, final=8 * PS)
    expected = tau * math.log(100 / 2)
    settled = measure.settle_time(times, errors, 2 * PS)
    assert expected <= settled < expected + T_REF

    expected = tau * math.log(100 / 4)
    settled = measure.settle_time(times, errors, 4 * PS)
    assert expected <= settled < expected + T_REF

    settled = measure.settle_time(times, -errors, 2 * PS)
    assert tau * math.log(50) <= settled < tau * math.log(50) + T_REF


def test_settle_waits_for_last_excursion():
    times = np.arange(200) * T_REF
    errors = np.zeros(200)
    errors[60] = 3 * PS
    errors[20] = -5 * PS
    assert measure.settle_time(times, errors, 2 * PS) == pytest.approx(times[61], abs=1e-3 * PS)


@pytest.mark.parametrize("tau, duration", [(100e-9, 300e-9), (150e-9, 600e-9)])
def test_still_moving_record_is_not_settled(tau, duration):
    times, errors = decay(100 * PS, tau, duration)
    with pytest.raises(NotSettledError):
        measure.settle_time(times, errors, 2 * PS)
    with pytest.raises(NotSettledError):
        measure.hold_window(times, errors, 2 * PS, 64)
    with pytest.raises(ValueError):
        measure.settle_time(times, errors, 2 * PS)


def test_record_ending_outside_is_not_settled():
    times = np.arange(100) * T_REF
    errors = np.zeros(100)
    errors[-3] = 5 * PS
    with pytest.raises(NotSettledError):
        measure.settle_time(times, errors, 2 * PS)


def test_hold_window_of_64_cycles():
    tau = 50e-9
    times, errors = decay(100 * PS, tau, 700e-9, final=-3 * PS)
    window = measure.hold_window(times, errors, 2 * PS, 64)
    start = int(np.searchsorted(times, tau * math.log(50)))

    assert window == slice(start, start + 64)
    held = errors[window]
    assert held.size == 64
    assert np.all(np.abs(held + 3 * PS) <= 2 * PS)
    assert abs(errors[start - 1] + 3 * PS) > 2 * PS


def test_hold_window_needs_enough_cycles():
    times, errors = decay(100 * PS, 50e-9, 400e-9)
    settled = measure.settle_time(times, errors, 2 * PS)
    left = int(np.sum(times >= settled))
    assert measure.hold_window(times, errors, 2 * PS, left) == slice(times.size - left, times.size)
    with pytest.raises(NotSettledError):
        measure.hold_window(times, errors, 2 * PS, left + 1)


def test_settling_refuses_garbled():
    times, errors = decay(100 * PS, 50e-9, 700e-9)
    with pytest.raises(ValueError):
        measure.settle_time(times, errors[:-1], 2 * PS)
    with pytest.raises(ValueError):
        measure.settle_time(times[::-1], errors, 2 * PS)
    with pytest.raises(ValueError):
        measure.settle_time(times, np.where(times > 100e-9, np.nan, errors), 2 * PS)
    with pytest.raises(ValueError):
        measure.settle_time([], [], 2 * PS)
    for tol in (None, 0.0, -1 * PS, float("nan")):
        with pytest.raises(ValueError):
            measure.settle_time(times, errors, tol)
    for cycles in (0, 64.0, None):
        with pytest.raises(ValueError):
            measure.hold_window(times, errors, 2 * PS, cycles)


# lock

def test_locked_case():
    fb, ring = ring_and_fb(64)
    errors = 4 * PS + 0.8 * PS * np.sin(np.arange(64))
    assert np.all(measure.ring_counts(fb, ring) == N)
    assert measure.locked(fb, ring, N, errors, 2 * PS)


@pytest.mark.parametrize("extra", [1, 63])
def test_one_long_fb_period_is_not_locked(extra):
    fb, ring = ring_and_fb(64, extra=extra)
    counts = measure.ring_counts(fb, ring)
    assert counts[extra - 1] == N + 1
    assert np.sum(counts != N) == 1
    assert not measure.locked(fb, ring, N, np.zeros(64), 2 * PS)
    assert measure.locked(fb, ring, N + 1, np.zeros(64), 2 * PS) is False


@pytest.mark.parametrize("where", [0, -1])
def test_one_wide_error_is_not_locked(where):
    fb, ring = ring_and_fb(64)
    errors = np.full(64, 5 * PS)
    errors[where] = 7.2 * PS
    assert not measure.locked(fb, ring, N, errors, 2 * PS)
    errors[where] = 6.9 * PS
    assert measure.locked(fb, ring, N, errors, 2 * PS)


def test_locked_refuses_garbled():
    fb, ring = ring_and_fb(64)
    errors = np.zeros(64)
    with pytest.raises(MeasureError):
        measure.locked(fb, ring[N + 5:], N, errors, 2 * PS)
    with pytest.raises(ValueError):
        measure.locked(fb[:1], ring, N, errors, 2 * PS)
    with pytest.raises(ValueError):
        measure.locked(fb[::-1], ring, N, errors, 2 * PS)
    with pytest.raises(ValueError):
        measure.locked(fb, ring, N, [], 2 * PS)
    with pytest.raises(ValueError):
        measure.locked(fb, ring, N, np.full(64, np.nan), 2 * PS)
    for n in (0, 20.0, None, True):
        with pytest.raises(ValueError):
            measure.locked(fb, ring, n, errors, 2 * PS)


# band overlap

def test_band_overlap_known_and_both_orders():
    f_min = np.array([7.0, 6.5, 6.0])
    small_first = np.array([8.0, 7.0 * 1.032, 6.5 * 1.05])
    small_last = np.array([8.0, 7.0 * 1.05, 6.5 * 1.032])
    assert measure.band_overlap_pct(f_min, small_first) == pytest.approx(3.2)
    assert measure.band_overlap_pct(f_min, small_last) == pytest.approx(3.2)


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap_pct([7.0, 6.5], [7.5, 6.93]) == pytest.approx(-1.0)


def test_band_overlap_refuses_garbled():
    f_min = [7.0, 6.5, 6.0]
    f_max = [8.0, 7.3, 6.8]
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(f_max, f_min)
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(f_min[::-1], f_max[::-1])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(f_min, f_max[:2])
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([7.0], [7.5])
    with pytest.raises(ValueError):
        measure.band_overlap_pct(None, f_max)
    with pytest.raises(ValueError):
        measure.band_overlap_pct([7.0, float("nan"), 6.0], f_max)
    with pytest.raises(ValueError):
        measure.band_overlap_pct([7.0, 6.5, -6.0], f_max)
