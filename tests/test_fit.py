import dataclasses
from pathlib import Path

import numpy as np
import pytest

from vilka import fit

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
SCALES = {"res_scale": 1.2, "cap_scale": 0.8, "wire_scale": 1.0}


def clock(time_axis, period, delay=0.0, duty=0.5):
    """A clock with sloped edges, rising at delay + k period."""
    phase = ((time_axis - delay) / period) % 1.0
    high = np.clip(np.minimum(phase, duty - phase) * period / 5e-12 + 0.5, 0, 1)
    return VDD * high


# period

def test_period_of_a_clock():
    time_axis = np.arange(0, 2e-9, 1e-12)
    assert fit.period(time_axis, clock(time_axis, 160e-12, 7e-12), VDD / 2) == pytest.approx(
        160e-12, rel=1e-4)


def test_period_of_an_inverted_clock_and_a_window():
    time_axis = np.arange(0, 4e-9, 1e-12)
    wave = VDD - clock(time_axis, 200e-12)
    assert fit.period(time_axis, wave, VDD / 2) == pytest.approx(200e-12, rel=1e-4)
    slow = np.where(time_axis < 2e-9, clock(time_axis, 100e-12), clock(time_axis, 250e-12))
    assert fit.period(time_axis, slow, VDD / 2, start=2.2e-9) == pytest.approx(250e-12, rel=1e-3)
    assert fit.period(time_axis, slow, VDD / 2, stop=1.9e-9) == pytest.approx(100e-12, rel=1e-3)


def test_period_needs_edges():
    time_axis = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.period(time_axis, np.full(time_axis.size, 0.1), VDD / 2)
    with pytest.raises(fit.FitError):
        fit.period(time_axis, clock(time_axis, 400e-12), VDD / 2)


def test_period_of_garbled_records_fails():
    time_axis = np.arange(0, 2e-9, 1e-12)
    wave = clock(time_axis, 100e-12)
    wave[500] = np.nan
    with pytest.raises(fit.FitError):
        fit.period(time_axis, wave, VDD / 2)
    with pytest.raises(fit.FitError):
        fit.period(time_axis[::-1], clock(time_axis, 100e-12), VDD / 2)
    with pytest.raises(fit.FitError):
        fit.period(time_axis[:-1], clock(time_axis, 100e-12), VDD / 2)


# current from a charge

def pulse(time_axis, start, width, level):
    return np.where((time_axis >= start) & (time_axis < start + width), level, 0.0)


def test_current_of_a_pulse_both_signs():
    time_axis = np.arange(0, 2e-9, 1e-12)
    up = pulse(time_axis, 0.5e-9, 0.4e-9, 100e-6)
    assert fit.current_from_charge(time_axis, up, 0.6e-9, 0.8e-9) == pytest.approx(100e-6)
    assert fit.current_from_charge(time_axis, -up, 0.6e-9, 0.8e-9) == pytest.approx(-100e-6)
    # half the interval outside the pulse halves the current
    assert fit.current_from_charge(time_axis, up, 0.7e-9, 1.1e-9) == pytest.approx(
        50e-6, rel=1e-2)


def test_current_between_samples():
    time_axis = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 10e-6, 20e-6])
    assert fit.current_from_charge(time_axis, ramp, 0.5e-9, 1.5e-9) == pytest.approx(10e-6)


def test_current_of_garbled_records_fails():
    time_axis = np.arange(0, 2e-9, 1e-12)
    current = pulse(time_axis, 0.5e-9, 0.4e-9, 100e-6)
    with pytest.raises(fit.FitError):
        fit.current_from_charge(time_axis, current, 0.8e-9, 0.6e-9)
    with pytest.raises(fit.FitError):
        fit.current_from_charge(time_axis, current, 1.5e-9, 2.5e-9)
    current[10] = np.inf
    with pytest.raises(fit.FitError):
        fit.current_from_charge(time_axis, current, 0.6e-9, 0.8e-9)
    with pytest.raises(fit.FitError):
        fit.current_from_charge(time_axis, current[:5], 0.6e-9, 0.8e-9)


# R and C from the netlist

def test_values_with_suffixes_and_scales():
    assert fit.spice_number("4k", {}) == pytest.approx(4e3)
    assert fit.spice_number("1.5Meg", {}) == pytest.approx(1.5e6)
    assert fit.spice_number("0.15f", {}) == pytest.approx(0.15e-15)
    assert fit.spice_number("2e-12", {}) == pytest.approx(2e-12)
    assert fit.spice_number("100ohm", {}) == pytest.approx(100)
    assert fit.spice_number("{40p*cap_scale}", SCALES) == pytest.approx(32e-12)
    assert fit.spice_number("{1f*cap_scale*wire_scale}", {"cap_scale": 1.2,
                                                          "wire_scale": 2.0}) == pytest.approx(2.4e-15)


def test_garbled_values_fail():
    for text in ("k4", "4 k", "{40p*}", "{4k+res_scale}", "4q", ""):
        with pytest.raises(fit.FitError):
            fit.spice_number(text, SCALES)
    with pytest.raises(fit.FitError):
        fit.spice_number("{40p*nokit_scale}", SCALES)


def test_element_lines():
    assert fit.element("R1 vctrl1 nz {4k*res_scale} m=1", SCALES) == (
        "R", "R1", "vctrl1", "nz", pytest.approx(4.8e3))
    assert fit.element("c3 vctrl vss 0.2p", SCALES)[4] == pytest.approx(0.2e-12)
    for line in ("R1 vctrl1 nz {4k*res_scale} m=2", "R1 vctrl1 nz", "R1 a b -4k",
                 "N1 a b c d nmos_lvt", "C1 a b 1p junk"):
        with pytest.raises(fit.FitError):
            fit.element(line, SCALES)


def test_filter_values_read_by_topology():
    values = fit.filter_values((CASES / "lpf_scaled.spice").read_text(), SCALES)
    assert values["r1"] == pytest.approx(4.8e3)
    assert values["r3"] == pytest.approx(14.4e3)
    assert values["c1"] == pytest.approx((40 + 0.15e-3) * 0.8e-12)
    assert values["c2"] == pytest.approx((0.8 + 1e-3) * 0.8e-12)
    # C3 has a fixed value in the case, only its wire load scales
    assert values["c3"] == pytest.approx(0.2e-12 + 0.8e-15)


def test_filter_with_a_part_missing_fails():
    text = (CASES / "lpf_scaled.spice").read_text()
    with pytest.raises(fit.FitError):
        fit.filter_values(text.replace("R3 vctrl vctrl1", "R3 vctrl nx"), SCALES)
    with pytest.raises(fit.FitError):
        fit.filter_values(text.replace("C1 nz vss", "C1 nz vctrl"), SCALES)
    with pytest.raises(fit.FitError):
        fit.filter_values(text.replace(".subckt lpf", ".subckt lpf2"), SCALES)
    with pytest.raises(fit.FitError):
        fit.filter_values(text.replace("{4k*res_scale}", "{4k*res_scal}"), SCALES)


# grids, pulses and fb timing

def test_grid_holds_the_park_levels():
    points = fit.vctrl_grid((0.15, 0.55), (0.18, 0.352, 0.38))
    assert points == pytest.approx([0.15, 0.18, 0.266, 0.352, 0.38, 0.465, 0.55])
    assert fit.vctrl_grid((0.15, 0.55), (0.15, 0.35, 0.55)) == pytest.approx(
        [0.15, 0.25, 0.35, 0.45, 0.55])
    with pytest.raises(fit.FitError):
        fit.vctrl_grid((0.55, 0.15), (0.18, 0.35, 0.38))


def test_fine_grid_inside_the_locking_window():
    points = fit.vctrl_grid((0.15, 0.55), (0.18, 0.27, 0.36), fine_share=8)
    assert points == pytest.approx([0.15, 0.18, 0.225, 0.27, 0.315, 0.36, 0.455, 0.55])
    assert fit.vctrl_grid((0.15, 0.55), (0.18, 0.27, 0.36)) == pytest.approx(
        [0.15, 0.18, 0.27, 0.36, 0.455, 0.55])


def test_reset_pulse_of_overlapping_up_and_dn():
    time_axis = np.arange(0, 10e-9, 1e-12)
    up = clock(time_axis, 3.2e-9, 1.0e-9, duty=60e-12 / 3.2e-9)
    down = clock(time_axis, 3.2e-9, 1.02e-9, duty=40e-12 / 3.2e-9)
    table = {"time": time_axis, "v(up)": up, "v(dn)": down}
    assert fit.reset_pulse(table, VDD, 0.0) == pytest.approx(40e-12, abs=1e-12)
    swapped = {"time": time_axis, "v(up)": down, "v(dn)": up}
    assert fit.reset_pulse(swapped, VDD, 0.0) == pytest.approx(40e-12, abs=1e-12)
    with pytest.raises(fit.FitError):
        fit.reset_pulse({"time": time_axis, "v(up)": up, "v(dn)": 0 * up}, VDD, 0.0)


def fb_table(ratio, delay=100e-12, high=160e-12):
    ring_period = 1 / (fit.N_TARGET * fit.F_REF)
    time_axis = np.arange(0, 20e-9, 1e-12)
    fb_period = ratio * ring_period
    return {"time": time_axis, "v(ck)": clock(time_axis, ring_period, 0.2e-9),
            "v(fb)": clock(time_axis, fb_period, 0.2e-9 + 3 * ring_period + delay,
                           duty=high / fb_period)}


def test_fb_timing():
    delay, high = fit.feedback_timing(fb_table(fit.N_TARGET), VDD, 2e-9)
    assert delay == pytest.approx(100e-12, abs=1e-12)
    assert high == pytest.approx(160e-12, abs=1e-12)
    delay, _ = fit.feedback_timing(fb_table(fit.N_TARGET, delay=30e-12), VDD, 2e-9)
    assert delay == pytest.approx(30e-12, abs=1e-12)


def test_fb_timing_refuses_a_wrong_ratio():
    with pytest.raises(fit.FitError):
        fit.feedback_timing(fb_table(fit.N_TARGET + 1), VDD, 2e-9)


def test_pump_currents_from_a_synthetic_record():
    points = [0.15, 0.35, 0.55]
    slots = fit.pump_plan(points)
    time_axis = np.arange(0, len(slots) * fit.PUMP_PERIOD, 2e-12)
    current = np.zeros(time_axis.size)
    for index, (code, level, _) in enumerate(slots):
        start = index * fit.PUMP_PERIOD
        up = 12.5e-6 * code * (1 + level)
        current += pulse(time_axis, start + fit.UP_START, fit.PUMP_PULSE, up)
        current -= pulse(time_axis, start + fit.DN_START, fit.PUMP_PULSE, 12.5e-6 * code)
    up, down = fit.pump_currents({"time": time_axis, "i(vhold)": current}, slots, points)
    assert up[8][2] == pytest.approx(100e-6 * 1.55, rel=1e-3)
    assert up[4][0] == pytest.approx(50e-6 * 1.15, rel=1e-3)
    assert down[15][1] == pytest.approx(187.5e-6, rel=1e-3)
    assert up[3][0] == 0 and down[0][2] == 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text("time v(ph0)\n0 0.1\n1e-12\n2e-12 0.3\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path)
    # a name twice, or the scale not first
    for text in ("time v(ph0) v(ph0)\n0 0.1 0.1\n1e-12 0.2 0.2\n",
                 "v(ph0) time\n0.1 0\n0.2 1e-12\n"):
        path.write_text(text)
        with pytest.raises(fit.FitError):
            fit.read_table(path)
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "missing.dat")


def test_scale_written_again_by_wrdata_all(tmp_path):
    path = tmp_path / "warm.dat"
    path.write_text("time v(ph0) time\n0 0.1 0\n1e-12 0.2 1e-12\n2e-12 0.3 2e-12\n")
    table = fit.read_table(path)
    assert list(table) == ["time", "v(ph0)"]
    assert table["v(ph0)"][2] == 0.3
    # a second time column that differs is garbled
    path.write_text("time v(ph0) time\n0 0.1 0\n1e-12 0.2 3e-12\n2e-12 0.3 2e-12\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path)


LEAK_LOG = """* leakage at vpark_mid
at 0.27 V: 1.5 nA in all, pump 0.2 nA, park 0.2 nA, ring 1.1 nA
"""


def test_leakage_is_the_current_into_the_net():
    # the run counts current drawn from the net as positive
    assert fit.leakage_at(LEAK_LOG, 0.27) == pytest.approx(-1.5e-9)
    assert fit.leakage_at(LEAK_LOG.replace("1.5 nA in all", "-3.0 nA in all"), 0.27) == (
        pytest.approx(3.0e-9))


def test_leakage_from_a_garbled_log_fails():
    with pytest.raises(fit.FitError):
        fit.leakage_at("vctrl_leak_na = 2.5\n", 0.27)
    with pytest.raises(fit.FitError):
        fit.leakage_at(LEAK_LOG, 0.35)
    with pytest.raises(fit.FitError):
        fit.leakage_at(LEAK_LOG + LEAK_LOG, 0.27)
    with pytest.raises(fit.FitError):
        fit.leakage_at(LEAK_LOG.replace("1.5 nA", "nan nA"), 0.27)


def test_leakage_deck_holds_one_level():
    text = fit.leak_deck("header.spice", "cells.spice", 0.2712)
    assert text.count(".control") == 1 and text.count("\ntran ") == 1
    assert "alterparam hold = 0.27120" in text
    assert "foreach" not in text
    assert fit.HOLD_LINE not in text and "{hold+0.02}" in text


def test_leakage_deck_needs_the_hold_source(tmp_path, monkeypatch):
    bench = tmp_path / "vctrl_leak.sp"
    bench.write_text(fit.LEAK_BENCH.read_text().replace(fit.HOLD_LINE, "Vhold vctrl1 0 0.3"))
    monkeypatch.setattr(fit, "LEAK_BENCH", bench)
    with pytest.raises(fit.FitError):
        fit.leak_deck("header.spice", "cells.spice", 0.27)


def test_net_loads_from_the_log():
    log = LEAK_LOG + "load: vctrl1 301.5 fF, vctrl 18.7 fF\n"
    assert fit.net_loads(log) == pytest.approx((301.5e-15, 18.7e-15))
    swapped = LEAK_LOG + "load: vctrl1 18.7 fF, vctrl 301.5 fF\n"
    assert fit.net_loads(swapped) == pytest.approx((18.7e-15, 301.5e-15))


@pytest.mark.parametrize("line", ["", "load: vctrl1 nan fF, vctrl 18.7 fF\n",
                                  "load: vctrl1 -40 fF, vctrl 18.7 fF\n",
                                  "load: vctrl1 9000 fF, vctrl 18.7 fF\n",
                                  "load: vctrl1 301.5 fF\n",
                                  "load: vctrl1 1 fF, vctrl 1 fF\nload: vctrl1 1 fF, vctrl 1 fF\n"])
def test_garbled_net_loads_fail(line):
    with pytest.raises(fit.FitError):
        fit.net_loads(LEAK_LOG + line)



# decks from benches/

def test_deck_text_puts_the_parameters_after_the_deck():
    text = fit.deck_text("park", "header.spice", "cells.spice", {"park_mid": "0.27100"})
    lines = text.splitlines()
    assert lines[0].startswith("* VILKA park path")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[-2:] == [".param park_mid=0.27100", ".end"]
    assert text.count(".end\n") == 1 and text.index(".endc") < text.index("park_mid=0.27100")


def test_pfd_deck_holds_vctrl1_at_a_number():
    text = fit.pfd_deck("header.spice", "cells.spice", 0.2712)
    block = text[text.index("\nxpfd "):]
    assert "\nvhold vctrl1 0 0.27120\n" in block and "{hold}" not in text
    assert len([line for line in text.splitlines() if line.startswith("tran ")]) == 1


def test_missing_deck_fails():
    with pytest.raises(fit.FitError):
        fit.deck_text("nokit", "header.spice", "cells.spice")


@pytest.mark.parametrize("name", ["ring", "pump", "pfd", "park", "divider", "bias"])
def test_every_deck_has_a_title_and_its_table(name):
    text = (fit.BENCHES / f"fit_{name}.sp").read_text()
    assert text.startswith("* VILKA ")
    assert ".control" in text and text.rstrip().endswith(".end")
    assert "wrdata " in text


def test_pump_deck_follows_the_plan(tmp_path, monkeypatch):
    text = fit.pump_deck("header.spice", "cells.spice", [0.15, 0.35, 0.55])
    assert text.splitlines()[-4:] == [".param vlo=0.15000", ".param vmid=0.35000",
                                      ".param vhi=0.55000", ".end"]
    slots = fit.pump_plan([0.15, 0.35, 0.55])
    assert f"tran 2p {len(slots) * fit.PUMP_PERIOD:.6e} 0 10p uic" in text
    # a deck whose code steps no longer follow the plan is refused
    monkeypatch.setattr(fit, "POINT_SETTLE", fit.POINT_SETTLE - 1)
    with pytest.raises(fit.FitError):
        fit.pump_deck("header.spice", "cells.spice", [0.15, 0.35, 0.55])
    with pytest.raises(fit.FitError):
        fit.pump_deck("header.spice", "cells.spice", [0.15, 0.55])


def test_ring_parameters_pad_both_lists():
    fine = [0.15, 0.18, 0.225, 0.27, 0.315, 0.36, 0.455, 0.55]
    coarse = [0.15, 0.18, 0.27, 0.36, 0.55]
    params = fit.ring_params(fine, coarse, [0, 3, 31], 60)
    assert params["bands"] == 1 | 8 | 1 << 31 and params["choose"] == 1
    assert params["fine_levels"] == 8 and params["coarse_levels"] == 5
    assert params["f6"] == "0.45500" and params["f11"] == "0.55000"
    assert params["c2"] == "0.27000" and params["c11"] == "0.55000"
    assert params["steps"] == 60
    chosen = fit.ring_params(fine, coarse, [4, 5], 120, fine_bands=[5])
    assert chosen["choose"] == 0 and chosen["fine_bands"] == 32
    with pytest.raises(fit.FitError):
        fit.ring_params(fine * 2, coarse, [0], 60)
    with pytest.raises(fit.FitError):
        fit.ring_params(fine, coarse[:3], [0], 60)
    with pytest.raises(fit.FitError):
        fit.ring_params(fine, coarse, [32], 60)


FINE = [0.15, 0.18, 0.225, 0.27, 0.315, 0.36, 0.455, 0.55]
COARSE = [0.15, 0.18, 0.27, 0.36, 0.55]


RING_BANDS = [1, 2, 3, 16, 17, 18]


def test_ring_levels_from_the_log():
    levels = fit.ring_levels((CASES / "fit_ring.log").read_text(), RING_BANDS, FINE, COARSE)
    assert levels == {1: COARSE, 2: FINE, 3: FINE, 16: FINE, 17: FINE, 18: COARSE}


@pytest.mark.parametrize("change", [
    lambda log: log.replace("band 16:", "band 3:"),
    lambda log: log.replace("levels 5", "levels 6"),
    lambda log: log.replace("band 17: probe", "band 17 probe"),
    lambda log: log.replace("band 2: probe 1.41142E-10 s", "band 2: probe s"),
    lambda log: log + "band 19: probe 1e-10 s, top 1e-10 s, levels 5\n",
    lambda log: ""])
def test_garbled_ring_log_fails(change):
    log = (CASES / "fit_ring.log").read_text()
    assert change(log) != log
    with pytest.raises(fit.FitError):
        fit.ring_levels(change(log), RING_BANDS, FINE, COARSE)


def test_reach_of_a_band():
    assert fit.in_reach([4.0e9, 5.0e9])
    assert fit.in_reach([7.6e9, 9.0e9])
    assert not fit.in_reach([3.0e9, 4.8e9])
    assert not fit.in_reach([7.8e9, 9.0e9])
    # the first and the last value are the window ends, in that order
    assert not fit.in_reach([9.0e9, 4.0e9])


def test_coarse_band_on_the_fine_grid():
    curve = [5.0e9 + 4e9 * (level - 0.15) for level in COARSE]
    filled = fit.on_grid(curve, COARSE, FINE)
    assert filled == pytest.approx([5.0e9 + 4e9 * (level - 0.15) for level in FINE], rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.on_grid(curve, [0.15, 0.19, 0.27, 0.36, 0.55], FINE)


# ring staircase

def staircase(points, dwell, period_at, step=1e-12, stop_steps=None, levels=None, ripple=()):
    """ph0 and vctrl of a ring whose period follows vctrl, the first level held twice, with
    a ripple of (harmonic, amplitude, angle) terms locked to the ring's phase."""
    levels = levels or [points[0]] + list(points)
    steps = stop_steps or len(levels)
    time_axis = np.arange(0, steps * dwell, step)
    index = np.minimum((time_axis // dwell).astype(int), len(levels) - 1)
    vctrl = np.asarray(levels)[index]
    ramp = np.clip((time_axis - index * dwell) / 20e-12, 0, 1)
    previous = np.asarray(levels)[np.maximum(index - 1, 0)]
    vctrl = previous + (vctrl - previous) * ramp
    phase = np.cumsum(step / np.array([period_at(level) for level in vctrl]))
    for harmonic, amplitude, angle in ripple:
        vctrl = vctrl + amplitude * np.sin(2 * np.pi * harmonic * phase + angle)
    return {"time": time_axis, "v(ph0)": VDD * (0.5 + 0.5 * np.sin(2 * np.pi * phase)),
            "v(vctrl)": vctrl}


STEPS = [0.15, 0.2, 0.3, 0.4, 0.55]
# the varactors' return current, as the wider ring puts it on vctrl
RIPPLE = ((1, 0.03, 0.4), (2, 0.03, 2.1), (3, 0.03, 4.4))


def ring_period(level):
    return 1 / (5e9 + 4e9 * (level - 0.15))


def test_band_curve_reads_each_step():
    table = staircase(STEPS, 1.0e-9, ring_period)
    assert fit.step_length(table, STEPS, VDD) == pytest.approx(1.0e-9, abs=20e-12)
    assert fit.ring_complete(table, STEPS, VDD)
    curve = fit.band_curve(table, STEPS, 7, VDD)
    assert curve == pytest.approx([1 / ring_period(level) for level in STEPS], rel=2e-3)


def test_staircase_read_through_ripple():
    table = staircase(STEPS, 1.0e-9, ring_period, ripple=RIPPLE)
    # the ripple alone crosses halfway to the second level within the first dwell
    assert fit.measure.crossings(table["time"], table["v(vctrl)"], 0.175)[0] < 1.0e-9
    dwell, levels = fit.read_staircase(table, STEPS, VDD)
    assert dwell == pytest.approx(1.0e-9, abs=2e-12)
    assert levels == pytest.approx(STEPS, abs=1e-3)
    assert fit.ring_complete(table, STEPS, VDD)
    curve = fit.band_curve(table, STEPS, 7, VDD)
    assert curve == pytest.approx([1 / ring_period(level) for level in STEPS], rel=2e-3)


def test_staircase_dwell_follows_the_record():
    table = staircase(STEPS, 1.5e-9, ring_period, ripple=RIPPLE)
    assert fit.step_length(table, STEPS, VDD) == pytest.approx(1.5e-9, abs=2e-12)


@pytest.mark.parametrize("levels", [[0.15, 0.15, 0.2, 0.2, 0.4, 0.55],
                                    [0.15, 0.15, 0.2, 0.3, 0.4, 0.4],
                                    [0.15, 0.15, 0.2, 0.3, 0.37, 0.55]])
def test_staircase_with_a_missing_or_wrong_step_fails(levels):
    table = staircase(STEPS, 1.0e-9, ring_period, levels=levels, ripple=RIPPLE)
    with pytest.raises(fit.FitError):
        fit.read_staircase(table, STEPS, VDD)
    assert not fit.ring_complete(table, STEPS, VDD)
    with pytest.raises(fit.FitError):
        fit.band_curve(table, STEPS, 7, VDD)


def test_short_or_flat_staircase_fails():
    short = staircase(STEPS, 1.0e-9, ring_period, stop_steps=4)
    assert not fit.ring_complete(short, STEPS, VDD)
    flat = dict(short, **{"v(vctrl)": np.full(short["time"].size, 0.15)})
    assert not fit.ring_complete(flat, STEPS, VDD)
    with pytest.raises(fit.FitError):
        fit.band_curve(flat, STEPS, 7, VDD)


def garbled_staircases():
    table = staircase(STEPS, 1.0e-9, ring_period, ripple=RIPPLE)
    holed = dict(table, **{"v(vctrl)": np.where(table["time"] > 3e-9, np.nan, table["v(vctrl)"])})
    reversed_time = dict(table, time=table["time"][::-1])
    cut = dict(table, **{"v(vctrl)": table["v(vctrl)"][:-10]})
    still = dict(table, **{"v(ph0)": np.zeros(table["time"].size)})
    unnamed = {"time": table["time"], "v(ph0)": table["v(ph0)"]}
    return [(holed, STEPS), (reversed_time, STEPS), (cut, STEPS), (still, STEPS),
            (unnamed, STEPS), (table, STEPS[::-1]), (table, STEPS[:3])]


@pytest.mark.parametrize("table, points", garbled_staircases())
def test_garbled_staircase_fails(table, points):
    with pytest.raises(fit.FitError):
        fit.read_staircase(table, points, VDD)
    assert not fit.ring_complete(table, points, VDD)


# charge per event

def test_charge_fit_recovers_scales_and_event_charge():
    up, down, width, offset = 100e-6, 90e-6, 40e-12, 30e-12
    scale_up, scale_down, event = 1.05, 1.2, -0.3e-15

    def charge(dt):
        return (scale_up * up * (max(dt, 0) + width) - scale_down * down * (max(-dt, 0) + width)
                + event)

    found = fit.charge_fit([charge(0), charge(offset), charge(-offset)], offset, width, up, down)
    assert found == pytest.approx((scale_up, scale_down, event), rel=1e-9, abs=1e-21)
    # the late and early charges swapped give negative slopes, which must fail
    with pytest.raises(fit.FitError):
        fit.charge_fit([charge(0), charge(-offset), charge(offset)], offset, width, up, down)
    # a slope of twice the DC current points at a broken run
    with pytest.raises(fit.FitError):
        fit.charge_fit([charge(0), charge(0) + 2.2 * up * offset, charge(-offset)], offset,
                       width, up, down)
    with pytest.raises(fit.FitError):
        fit.charge_fit([charge(0), charge(offset), charge(-offset)], offset, width, 0.0, down)


def test_burst_charges_from_a_synthetic_record():
    period = 1 / fit.F_REF
    time_axis = np.arange(0, fit.CHARGE_START + 8 * period, 1e-12)
    current = np.zeros(time_axis.size)
    first = 0
    expected = []
    for index, (offset, cycles) in enumerate(fit.CHARGE_BURSTS):
        level = (index + 1) * 10e-6
        for cycle in range(cycles):
            edge = fit.CHARGE_START + (first + cycle) * period
            current += pulse(time_axis, edge, 100e-12, level)
        expected.append(level * 100e-12)
        first += cycles
    charges = fit.burst_charges({"time": time_axis, "i(vhold)": current})
    assert charges == pytest.approx(expected, rel=2e-2)
    with pytest.raises(fit.FitError):
        fit.burst_charges({"time": time_axis[: time_axis.size // 2],
                           "i(vhold)": current[: time_axis.size // 2]})


def park_record(resistance, current=fit.PARK_TEST, drift=0.0, length=None):
    """vctrl1 of the park run for a resistive path with a linear drift per second."""
    length = length or fit.PARK_SETTLE + 2 * fit.PARK_DWELL
    time_axis = np.linspace(0.0, length, 2001)
    push = (time_axis >= fit.PARK_SETTLE) & (time_axis < fit.PARK_SETTLE + fit.PARK_DWELL)
    pull = time_axis >= fit.PARK_SETTLE + fit.PARK_DWELL
    vctrl1 = 0.27 + drift * time_axis + resistance * current * (push.astype(float) - pull)
    return {"time": time_axis, "v(vctrl1)": vctrl1}


def test_park_resistance_known_value():
    assert fit.park_resistance(park_record(10.0)) == pytest.approx(10.0, rel=0.02)
    assert fit.park_resistance(park_record(4000.0)) == pytest.approx(4000.0, rel=0.02)


def test_park_resistance_ignores_a_linear_drift():
    assert fit.park_resistance(park_record(10.0, drift=2e4)) == pytest.approx(10.0, rel=0.02)


def test_park_resistance_refuses_a_path_that_pushes_the_wrong_way():
    with pytest.raises(fit.FitError):
        fit.park_resistance(park_record(10.0, current=-fit.PARK_TEST))


def test_park_resistance_refuses_a_short_run():
    with pytest.raises(fit.FitError):
        fit.park_resistance(park_record(10.0, length=fit.PARK_SETTLE + fit.PARK_DWELL))


# every bench fits for itself

def fake_fields():
    params = fit.LoopParams.nominal("tt")
    return {field.name: getattr(params, field.name) for field in dataclasses.fields(params)}


def test_each_fit_runs_its_own_decks(monkeypatch, tmp_path):
    calls = []

    def fake_measure(run_dir, corner=None):
        calls.append((Path(run_dir), corner))
        return fake_fields(), 1.0

    monkeypatch.setattr(fit, "measure_blocks", fake_measure)
    first = fit.fit(tmp_path / "model", "tt")
    second = fit.fit(tmp_path / "lock", "tt")
    assert calls == [(tmp_path / "model", "tt"), (tmp_path / "lock", "tt")]
    assert second == first
    for name in ("model", "lock"):
        assert fit.LoopParams.load(tmp_path / name / "loop_params.json") == first


def test_failed_fit_saves_nothing(monkeypatch, tmp_path):
    def failing(run_dir, corner=None):
        raise fit.FitError("no ring edge")

    monkeypatch.setattr(fit, "measure_blocks", failing)
    with pytest.raises(fit.FitError):
        fit.fit(tmp_path / "model", "tt")
    assert not (tmp_path / "model" / "loop_params.json").exists()
