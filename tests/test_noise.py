import math
from pathlib import Path

import numpy as np
import pytest

from vilka import fit, measure, noise

CASES = Path(__file__).resolve().parent / "cases"
KELVIN = 125 + 273.15
RAW = """Title: * test plot
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r.r1\tvoltage-density
\t3\tonoise_r.r1\tvoltage-density
Values:
 0\t1.0e6
\t5.0e-9
\t4.0e-9
\t3.0e-9

 1\t1.0e7
\t2.5e-9
\t2.0e-9
\t1.5e-9
"""


def near(expected, rel=1e-9):
    """pytest.approx with no absolute floor, which would pass any noise density."""
    return pytest.approx(expected, rel=rel, abs=0)


def run_deck(tmp_path, name, text):
    runner = fit.Runner(tmp_path / name, slots=1)
    runner.run({name: text})
    return runner.run_dir


# rawfiles

def test_read_raw_reads_every_point_and_names_repeats(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_r.r1", "onoise_r.r1#2"]
    assert vectors["frequency"].tolist() == [1e6, 1e7]
    assert vectors["onoise_r.r1#2"].tolist() == [3e-9, 1.5e-9]


@pytest.mark.parametrize("damage", [
    lambda text: text[:text.index(" 1\t1.0e7")],
    lambda text: text.replace("\t2.0e-9", "\t2.0e-9x"),
    lambda text: text.replace("\t2.0e-9", "\tnan"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace("\t3\tonoise_r.r1\tvoltage-density\n", ""),
])
def test_read_raw_refuses_cut_or_garbled_files(tmp_path, damage):
    path = tmp_path / "plot.raw"
    path.write_text(damage(RAW))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")


# per-device parts

def plot(**parts):
    frequency = np.array([1e6, 1e7, 1e8])
    vectors = {"frequency": frequency}
    for name, values in parts.items():
        vectors[f"onoise_{name.replace('__', '.')}"] = np.asarray(values, dtype=float)
    return vectors


def test_device_noise_splits_devices_and_their_flicker():
    white = 4e-24
    flicker = 2e-18 / np.array([1e6, 1e7, 1e8])
    vectors = plot(n__x1__m1=np.sqrt(white + flicker), n__x1__m1_1overf=np.sqrt(flicker),
                   n__x1__m1_id=np.sqrt(np.full(3, white)), r__r1=np.sqrt(np.full(3, 1e-24)))
    vectors["onoise_spectrum"] = np.sqrt(white + flicker + 1e-24)
    devices = noise.device_noise(vectors)
    assert sorted(devices) == ["n.x1.m1", "r.r1"]
    assert devices["n.x1.m1"][0] == near(white + flicker, rel=1e-12)
    assert devices["n.x1.m1"][1] == near(flicker, rel=1e-12)
    assert devices["r.r1"][1].tolist() == [0, 0, 0]
    found = noise.white_and_flicker(vectors, 1e8)
    assert found["n.x1.m1"] == near((white, 2e-18))
    assert found["r.r1"][0] == near(1e-24)


def test_device_noise_refuses_a_missing_device_or_a_plot_without_parts():
    vectors = plot(r__r1=np.full(3, 1e-12), r__r2=np.full(3, 1e-12))
    vectors["onoise_spectrum"] = np.full(3, math.sqrt(2) * 1e-12)
    noise.device_noise(vectors)
    del vectors["onoise_r.r2"]
    with pytest.raises(noise.NoiseError):
        noise.device_noise(vectors)
    with pytest.raises(noise.NoiseError):
        noise.device_noise({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(vectors, 1e9)


# .noise decks against known answers, at 125 C

def test_noise_deck_gives_kt_over_c_at_125_c(tmp_path):
    circuit = ".temp 125\n" + (CASES / "noise_rc.sp").read_text()
    deck = noise.noise_deck("kT/C", circuit, [{}], "dec 20 1e3 1e14", "rc", probes=["out"])
    run_dir = run_deck(tmp_path, "rc", deck)
    assert noise.analysis_temperatures((run_dir / "rc.log").read_text()) == [125.0]
    vectors = noise.read_raw(run_dir / "rc_0_0.raw")
    devices = noise.device_noise(vectors)
    assert list(devices) == ["r1"]
    variance = np.trapezoid(vectors["onoise_spectrum"] ** 2, vectors["frequency"])
    assert variance == near(noise.BOLTZMANN * KELVIN / 10e-15, rel=0.01)


def test_noise_deck_reads_the_current_into_a_held_node(tmp_path):
    circuit = ".temp 125\n" + (CASES / "noise_rc.sp").read_text()
    points = [{"out": 0.3}, {"out": -0.2}]
    deck = noise.noise_deck("held RC", circuit, points, "dec 1 1e6 1e9", "held", shorts=["out"])
    run_dir = run_deck(tmp_path, "held", deck)
    for point in range(2):
        found = noise.white_and_flicker(noise.read_raw(run_dir / f"held_{point}_0.raw"), 1e8)
        (white, flicker), = found.values()
        assert white == near(4 * noise.BOLTZMANN * KELVIN / 10e3, rel=0.005)
        assert flicker == 0


def test_noise_deck_needs_every_bias_voltage():
    with pytest.raises(noise.NoiseError):
        noise.noise_deck("held", "r1 a 0 1k", [{"a": 0.1}], "dec 1 1e6 1e9", "held",
                         shorts=["a"], holds=["b"])
    with pytest.raises(noise.NoiseError):
        noise.noise_deck("held", "r1 a 0 1k", [{}], "dec 1 1e6 1e9", "held")


# kicks

def test_kick_pwl_carries_the_charge():
    text = noise.kick_pwl([(1e-9, 2e-16), (2e-9, -1e-16)], 4e-12)
    values = np.array([float(word) for word in text[4:-1].split()]).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == near(1e-16)
    first = values[values[:, 0] <= 1e-9 + 4e-12]
    assert np.trapezoid(first[:, 1], first[:, 0]) == near(2e-16)
    assert values[:, 1].max() == near(2 * 2e-16 / 4e-12)
    with pytest.raises(noise.NoiseError):
        noise.kick_pwl([(1e-9, 1e-16), (1.002e-9, 1e-16)], 4e-12)
    with pytest.raises(noise.NoiseError):
        noise.kick_pwl([(1e-9, 1e-16)], 0)


def test_kick_train_steps_through_one_cycle():
    starts = noise.kick_train(1e-9, 100e-12, phases=4, lead_in=2, spacing=3)
    assert len(starts) == 6
    assert np.diff(starts) == near([325e-12] * 5)
    with pytest.raises(noise.NoiseError):
        noise.kick_train(1e-9, 100e-12, phases=1)


PERIOD = 100e-12
CHARGE = 1e-16


def train(isf, spacing=3, lead_in=0, tail=0.0, ratio=0.5, width=2e-12):
    """Reference and kicked rising edges of a clock whose edges move earlier by
    charge * (isf[k] + tail * (1 - ratio**(t / PERIOD))) at t after kick k, and the kick
    starts."""
    starts = noise.kick_train(2.3 * PERIOD, PERIOD, len(isf) - lead_in, lead_in, spacing)
    reference = 10e-12 + PERIOD * np.arange(int(starts[-1] / PERIOD) + spacing + 3)
    kicked = reference.copy()
    for start, value in zip(starts, isf):
        since = np.maximum(reference - start - width / 2, 0)
        kicked -= CHARGE * np.where(since > 0, value + tail * (1 - ratio ** (since / PERIOD)), 0)
    return reference, kicked, starts, width


def test_isf_from_kicks_finds_each_kick_with_its_sign_and_phase():
    isf = np.array([3e3, -1e3, 500.0, 6e3, -4e3, 0.0])
    reference, kicked, starts, width = train(isf)
    tau, found = noise.isf_from_kicks(reference, kicked, starts, width, CHARGE)
    built = np.concatenate(([0.0], np.cumsum(-CHARGE * isf)[:-1]))
    expected_tau = (np.array(starts) + width / 2 - 10e-12 - built) % PERIOD
    order = np.argsort(expected_tau)
    assert tau == pytest.approx(expected_tau[order], abs=1e-18)
    assert found == pytest.approx(isf[order], abs=1e-6)

    # edges later instead of earlier read as a negative sensitivity
    _, delayed = noise.isf_from_kicks(reference, 2 * reference - kicked, starts, width, CHARGE)
    assert delayed == pytest.approx(-isf[order], abs=1e-6)


def test_lead_in_kicks_build_up_a_tail_shared_by_every_kick():
    # a tail like the varactor gates' (0.8 a period), 24 phases after 8 lead-in kicks
    fast = np.linspace(1e3, 1.2e4, 32)
    reference, kicked, starts, width = train(fast, lead_in=8, tail=-2e3, ratio=0.8)
    _, found = noise.isf_from_kicks(reference, kicked, starts, width, CHARGE, lead_in=8)
    taus, steps = noise.kick_steps(reference, kicked, starts, width)
    error = found - (fast[8:] - 2e3)[np.argsort(taus[8:])]
    assert np.max(np.abs(error)) < 0.07 * 2e3
    assert abs(np.mean(error)) < 0.005 * 2e3
    assert -steps[0] / CHARGE - (fast[0] - 2e3) > 0.3 * 2e3


def test_kick_steps_refuse_lost_edges_short_trains_and_nan():
    reference, kicked, starts, width = train(np.array([1e3, 2e3, 3e3]))
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(reference, kicked[:-1], starts, width)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(reference, kicked, starts, width, end=starts[-1] + 1.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(reference[:2], kicked[:2], starts[:1], width)
    broken = kicked.copy()
    broken[4] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(reference, broken, starts, width)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(reference, kicked, starts, width, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(reference, kicked, starts, width, CHARGE, lead_in=3)


def test_fine_crossings_find_edges_to_a_small_part_of_a_step():
    time_axis = np.arange(0, 5e-9, 5e-12)
    wave = np.sin(2 * np.pi * 1e9 * time_axis)
    rising = noise.fine_crossings(time_axis, wave, 0.5)
    expected = (np.arange(rising.size) + 1 / 12) * 1e-9
    assert rising == pytest.approx(expected, abs=5e-16)
    falling = noise.fine_crossings(time_axis, wave, 0.5, edge="fall")
    assert falling == pytest.approx((np.arange(falling.size) + 5 / 12) * 1e-9, abs=5e-16)
    linear = measure.crossings(time_axis, wave, 0.5)
    assert np.max(np.abs(linear - expected)) > 20 * np.max(np.abs(rising - expected))
    wave[100] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.fine_crossings(time_axis, wave, 0.5)


def test_isf_of_a_lossless_tank_against_its_closed_form(tmp_path):
    capacitance, amplitude, frequency, charge = 1e-12, 1.0, 1e9, 1e-15
    period = 1 / frequency
    circuit = ".option method=trap\n" + (CASES / "noise_lc_tank.sp").read_text()
    step = period / noise.STEPS_PER_CYCLE
    width = noise.KICK_STEPS * step
    starts = noise.kick_train(1.5 * period, period, phases=20, spacing=3)
    stop = starts[-1] + 3.5 * period
    decks = {}
    for name, scale in (("reference", 0.0), ("kicked", 1.0)):
        source = noise.kick_source("tank", starts, width, [scale * charge] * len(starts))
        decks[name] = noise.transient_deck("tank", circuit, step, stop, f"{name}.dat",
                                           ["v(tank)"], {"tank": amplitude}, [source], uic=True)
    runner = fit.Runner(tmp_path, slots=2)
    runner.run(decks)
    edges = {}
    for name in decks:
        table = fit.read_table(tmp_path / f"{name}.dat")
        edges[name] = noise.fine_crossings(table["time"], table["v(tank)"], 0.0)
    tau, isf = noise.isf_from_kicks(edges["reference"], edges["kicked"], starts, width, charge)

    # v = V0 cos(wt): a charge q at tau after a rising zero crossing moves the later
    # crossings earlier by q cos(w tau) / (C V0 w)
    omega = 2 * np.pi * frequency
    peak = 1 / (capacitance * amplitude * omega)
    assert np.max(np.abs(isf - peak * np.cos(omega * tau))) < 0.03 * peak


# white and flicker noise through an impulse sensitivity

def test_diffusion_and_flicker_gain_of_a_constant_and_a_sine_isf():
    period = 1e-10
    tau = np.arange(64) * period / 64
    level, gain = 2e-24, 3e-18
    assert noise.diffusion(tau, np.full(64, 5e3), np.full(64, level), period) == near(
        0.5 * 25e6 * level)
    assert noise.flicker_gain(tau, np.full(64, 5e3), np.full(64, gain), period) == near(
        25e6 * gain)
    sine = 5e3 * np.sin(2 * np.pi * tau / period)
    assert noise.diffusion(tau, sine, np.full(64, level), period) == near(
        0.25 * 25e6 * level)
    assert noise.flicker_gain(tau, sine, np.full(64, gain), period) == pytest.approx(0, abs=1e-30)
    # flicker that follows the sine's positive half: <h sqrt(K)> = 5e3 sqrt(gain) / 2
    swing = gain * (1 + np.sin(2 * np.pi * tau / period)) ** 2
    assert noise.flicker_gain(tau, sine, swing, period) == near(25e6 * gain / 4)
    with pytest.raises(noise.NoiseError):
        noise.diffusion(tau[::-1], sine, np.full(64, level), period)


def test_free_running_phase_noise_and_its_corner():
    f0, spread, gain = 6e9, 6e-16, 1.2e-10
    corner = noise.flicker_corner(spread, gain)
    assert corner == near(1e5)
    white_only = noise.free_running_s_phi(1e7, f0, spread, 0.0)
    assert white_only == near(2 * f0**2 * spread / 1e14)
    assert noise.free_running_s_phi(corner, f0, spread, gain) == near(
        2 * noise.free_running_s_phi(corner, f0, spread, 0.0))
    assert noise.l_dbc(2.0) == pytest.approx(0.0, abs=1e-12)


def test_jitter_of_a_white_phase_noise_against_its_closed_form():
    frequency = np.geomspace(1e4, 1e9, 60)
    level = 1e-2
    low, high = noise.JITTER_BAND
    expected = math.sqrt(level * (1 / low - 1 / high)) / (2 * math.pi * 6.25e9)
    assert noise.jitter_rms(frequency, level / frequency**2, 6.25e9) == near(expected, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.jitter_rms(frequency[15:], level / frequency[15:] ** 2, 6.25e9)


# DC steps

def test_frequency_shift_of_a_train_and_its_settling():
    reference = np.arange(30) * 100e-12
    faster = np.arange(30) * 100e-12 / 1.002
    shift, settling = noise.frequency_shift(reference, faster)
    assert shift == near(0.002, rel=1e-6)
    assert settling < 1e-6
    slower, _ = noise.frequency_shift(reference, np.arange(30) * 100e-12 * 1.001)
    assert slower == near(-0.001 / 1.001, rel=1e-6)
    settling_train = reference - 0.2e-12 * (np.arange(30) - 10 * (1 - np.exp(-np.arange(30) / 5)))
    assert noise.frequency_shift(reference, settling_train)[1] > 0.1
    with pytest.raises(noise.NoiseError):
        noise.frequency_shift(reference, faster[:-1])
    with pytest.raises(noise.NoiseError):
        noise.frequency_shift(reference, reference)


# the ring's decks and record

def test_ring_circuit_takes_r3_and_the_capacitors_at_vctrl_from_the_filter():
    text = (CASES / "lpf_scaled.spice").read_text()
    assert noise.filter_tail(text) == ("{12k*res_scale}", ["0.2p", "{1f*cap_scale*wire_scale}"])
    circuit = noise.ring_circuit("header.spice", "cells.spice", 2, 0.2822, text)
    assert "vb1 b1 0 {vdd}" in circuit and "vb0 b0 0 0" in circuit and "vb4 b4 0 0" in circuit
    assert "rfilter vset vctrl {12k*res_scale}" in circuit
    with pytest.raises(noise.NoiseError):
        noise.ring_circuit("header.spice", "cells.spice", 32, 0.2822, text)
    with pytest.raises(noise.NoiseError):
        noise.filter_tail(text.replace("R3 vctrl vctrl1", "R3 vctrl nz"))


def test_ring_parts_by_device_name():
    assert noise.ring_part("n.xring.xstage1.ndn") == "inverters"
    assert noise.ring_part("n.xring.xstage2.nvar") == "varactors"
    assert noise.ring_part("r.xring.xstage0.rvu") == "gate_bias"
    assert noise.ring_part("n.xring.xstage0.ns4") == "bank_switches"
    assert noise.ring_part("rfilter") == "filter_r3"
    assert noise.ring_part("n.xgate.ni1p") == "ph0_loads"
    assert noise.ring_part("n.xbias.n1") == "other"
    assert list(noise.ring_nodes(2)) == ["ph0", "ph1", "ph2", *noise.RING_GATES]
    assert list(noise.ring_nodes(5, switches=True))[6:] == [
        "xring.xstage0.s0", "xring.xstage1.s0", "xring.xstage2.s0",
        "xring.xstage0.s2", "xring.xstage1.s2", "xring.xstage2.s2"]


def ring_record():
    parts = {"inverters": {"diffusion": 3e-16, "flicker": 1.5e-10},
             "filter_r3": {"diffusion": 1e-16, "flicker": 0.0}}
    return noise.RingNoise(band=2, vctrl=0.2822, temperature_c=125.0, f0=6.25e9,
                           diffusion=4e-16, flicker=1.5e-10,
                           flicker_corner=noise.flicker_corner(4e-16, 1.5e-10), parts=parts,
                           nodes={}, isf={}, kick_charge=2e-17, linearity={}, checks={},
                           cpu={"reference": 16.0})


def test_ring_record_round_trip_and_phase_noise_by_part():
    record = ring_record()
    again = noise.RingNoise.from_json(record.to_json())
    assert again == record
    frequency = np.array([1e5, 1e6, 1e7])
    assert record.s_phi(frequency) == near(
        record.s_phi(frequency, "inverters") + record.s_phi(frequency, "filter_r3"))
    assert record.s_phi(1e6, "filter_r3") == near(2 * 6.25e9**2 * 1e-16 / 1e12)
    with pytest.raises(noise.NoiseError):
        record.s_phi(1e6, "pump")


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"kick_charge"', '"charge"'),
    lambda text: text.replace('"diffusion": 1e-16', '"diffusion": -1e-16'),
    lambda text: text.replace('"f0": 6250000000.0', '"f0": NaN'),
])
def test_ring_record_refuses_garbled_text(damage):
    text = ring_record().to_json()
    with pytest.raises(noise.NoiseError):
        noise.RingNoise.from_json(damage(text))
