import math
import re

import numpy as np
import pytest

from vilka import spice
from vilka.benches import pump


def test_zero_offset_known_line():
    offsets = [-20.0, 20.0]
    charge = [50e-18 * (offset - 7.0) for offset in offsets]
    assert pump.zero_offset(offsets, charge) == pytest.approx(7.0, abs=1e-9, rel=0)
    assert pump.zero_offset(offsets[::-1], charge[::-1]) == pytest.approx(7.0, abs=1e-9, rel=0)


def test_zero_offset_negative_error():
    offsets = [-20.0, 0.0, 20.0]
    charge = [55e-18 * (offset + 4.5) for offset in offsets]
    assert pump.zero_offset(offsets, charge) == pytest.approx(-4.5, abs=1e-9, rel=0)


def test_zero_offset_refuses_falling_charge():
    offsets = [-20.0, 20.0]
    with pytest.raises(ValueError):
        pump.zero_offset(offsets, [-50e-18 * offset for offset in offsets])


@pytest.mark.parametrize("charge", [[1e-15], [1e-15, math.nan]])
def test_zero_offset_refuses_bad_input(charge):
    with pytest.raises(ValueError):
        pump.zero_offset([-20.0, 20.0], charge)


def test_spread_known_values():
    values = [1.0, 3.0, 2.0, 6.0]
    mean, sigma, worst = pump.spread(values)
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert worst == pytest.approx(3.0 + 3 * sigma)
    assert pump.spread(values[::-1]) == pytest.approx((mean, sigma, worst))


def test_spread_uses_magnitude_of_mean():
    mean, sigma, worst = pump.spread([-4.0, -6.0])
    assert mean == pytest.approx(-5.0)
    assert worst == pytest.approx(5.0 + 3 * math.sqrt(2.0))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.inf]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(ValueError):
        pump.spread(values)


def test_charges_read_from_log():
    log = "charge0 = -1.2e-15\nnoise\ncharge1 = 3e-16\ncharge2 = 1.5e-15\n"
    assert pump.charges(log, 3) == pytest.approx([-1.2e-15, 3e-16, 1.5e-15])


@pytest.mark.parametrize("log", ["charge0 = 1e-15\ncharge2 = 2e-15\n",
                                 "charge0 = 1e-15\ncharge1 = nan\ncharge2 = 2e-15\n", ""])
def test_charges_missing_or_garbled(log):
    with pytest.raises(spice.SimulationError):
        pump.charges(log, 3)


def test_reset_pulse_read_from_log():
    assert pump.reset_pulse("x\nreset_pulse = 41.5\n") == pytest.approx(41.5)


@pytest.mark.parametrize("log", ["", "reset_pulse = nan\n", "reset_pulse = -3\n"])
def test_reset_pulse_missing_or_garbled(log):
    with pytest.raises(spice.SimulationError):
        pump.reset_pulse(log)


def test_plan_warm_up_and_settling():
    configs = [("vpark_mid", 4), ("vpark_mid", 15), ("vpark_hi", 15)]
    cycles, measured = pump.plan(configs)
    first = pump.WARMUP
    second = first + 2 + pump.SETTLE_CODE
    third = second + 2 + pump.SETTLE_POINT
    assert [cycle for _, _, cycle in measured] == [first, first + 1, second, second + 1,
                                                  third, third + 1]
    assert [config for config, _, _ in measured] == [0, 0, 1, 1, 2, 2]
    assert [offset for _, offset, _ in measured] == [-20.0, 20.0] * 3
    assert len(cycles) == third + 2
    assert all(offset == 0.0 for offset, _, _ in cycles[:first])
    assert cycles[second - 1] == (0.0, "vpark_mid", 15)
    assert cycles[third] == (-20.0, "vpark_hi", 15)


@pytest.mark.parametrize("configs", [[], [("vpark_top", 4)], [("vpark_lo", 3)]])
def test_plan_refuses_unknown_settings(configs):
    with pytest.raises(ValueError):
        pump.plan(configs)


def test_fb_edges_follow_offsets():
    offsets = [0.0, 0.0, -20.0, 20.0]
    words = pump.fb_points(offsets).split()
    rises = [float(words[index]) for index in range(2, len(words), 8)]
    expected = [pump.START + cycle * pump.PERIOD + offset * 1e-12
                for cycle, offset in enumerate(offsets)]
    assert rises == pytest.approx(expected, abs=1e-16, rel=0)
    assert rises[3] - rises[2] == pytest.approx(pump.PERIOD + 40e-12, abs=1e-16, rel=0)


def test_steps_fall_between_measured_windows():
    points = pump.step_points(["0", "0", "vdd", "vdd", "0"]).split()
    times = [float(word) for word in points[0::2]]
    assert points[1::2] == ["{0}", "{0}", "{vdd}", "{vdd}", "{0}"]
    for change, cycle in ((times[1], 2), (times[3], 4)):
        window_end = pump.edge_time(cycle - 1) - pump.PERIOD / 4 + pump.PERIOD
        assert window_end < change < pump.edge_time(cycle) - 0.5e-9


def test_code_and_level_sources():
    codes = pump.code_sources([4, 4, 15])
    assert "vicp2 icp2 0 pwl(0.000000e+00 {vdd})" in codes
    assert "vicp0 icp0 0 pwl(0.000000e+00 {0} " in codes
    assert codes.count("{vdd})") == 4
    levels = pump.level_sources(["vpark_lo", "vpark_hi"]).splitlines()
    assert levels[0].startswith("vpick_vpark_lo pick_vpark_lo 0 pwl(0.000000e+00 {1}")
    assert levels[1] == "vpick_vpark_mid pick_vpark_mid 0 pwl(0.000000e+00 {0})"
    assert levels[2].endswith("{1})")


def test_offsets_by_config_in_any_order():
    measured = [(0, -20.0, 20), (0, 20.0, 21), (1, -20.0, 25), (1, 20.0, 26)]
    charge = [50e-18 * (-20.0 - 3.0), 50e-18 * (20.0 - 3.0),
              60e-18 * (-20.0 + 8.0), 60e-18 * (20.0 + 8.0)]
    errors = pump.offsets_by_config(measured, charge, 2)
    assert errors == pytest.approx([3.0, -8.0], abs=1e-9, rel=0)
    errors = pump.offsets_by_config(measured[::-1], charge[::-1], 2)
    assert errors == pytest.approx([3.0, -8.0], abs=1e-9, rel=0)


def test_worst_by_magnitude_both_orders():
    configs = [("vpark_lo", 4), ("vpark_mid", 4), ("vpark_hi", 4)]
    errors = [2.0, -5.0, 4.0]
    assert pump.worst(configs, errors, 2) == [("vpark_mid", 4), ("vpark_hi", 4)]
    assert pump.worst(configs[::-1], errors[::-1], 2) == [("vpark_mid", 4), ("vpark_hi", 4)]
    with pytest.raises(ValueError):
        pump.worst(configs, errors[:2])


def test_seeds_run_at_the_single_worst_setting():
    assert pump.WORST_COUNT == 1
    configs = [("vpark_lo", 4), ("vpark_lo", 5), ("vpark_hi", 4)]
    errors = [6.2, 4.8, -6.3]
    assert pump.worst(configs, errors) == [("vpark_hi", 4)]
    assert pump.worst(configs[::-1], errors[::-1]) == [("vpark_hi", 4)]
    errors = [6.3, 4.8, -6.2]
    assert pump.worst(configs, errors) == [("vpark_lo", 4)]
    assert pump.worst(configs[::-1], errors[::-1]) == [("vpark_lo", 4)]


def test_deck_measures_each_cycle():
    cycles, measured = pump.plan([("vpark_lo", 4), ("vpark_hi", 9)])
    text = pump.deck("header.spice", "cells.spice", cycles, measured, pump.WARMUP - 1)
    assert text.count("integ i(vhold)") == 4
    assert re.search(r"^Bhold hold 0 v=v\(vpark_lo\)\*v\(pick_vpark_lo\)", text, re.M)
    stop = float(re.search(r"tran 1p (\S+)", text).group(1))
    assert stop == pytest.approx(pump.edge_time(len(cycles)), abs=1e-15, rel=0)
    assert ".ic" not in text


def test_deck_reads_the_dummy_node_after_each_setting():
    cycles, measured = pump.plan([("vpark_lo", 4), ("vpark_hi", 9)])
    text = pump.deck("header.spice", "cells.spice", cycles, measured, pump.WARMUP - 1)
    times = [float(value) for value in
             re.findall(r"find v\(xcp\.dummy\) at=(\S+)", text)]
    last = [measured[1][2], measured[3][2]]
    expected = [pump.edge_time(cycle) + 0.75 * pump.PERIOD for cycle in last]
    assert times == pytest.approx(expected, abs=1e-15, rel=0)
    change = pump.edge_time(last[0] + 1) - pump.CHANGE_AHEAD
    assert times[0] < change


def test_deck_presets_the_dummy_node():
    cycles, measured = pump.plan([("vpark_lo", 4)], warmup=pump.SEED_WARMUP)
    text = pump.deck("header.spice", "cells.spice", cycles, measured, pump.SEED_WARMUP - 1,
                     preset=0.1744)
    assert re.search(r"^\.ic v\(xcp\.dummy\)=0\.1744$", text, re.M)
    for preset in (math.nan, -0.1, 1.5):
        with pytest.raises(ValueError):
            pump.deck("header.spice", "cells.spice", cycles, measured,
                      pump.SEED_WARMUP - 1, preset=preset)


def test_seeds_warm_up_shorter_than_the_sweep():
    assert 0 < pump.SEED_WARMUP < pump.WARMUP
    cycles, measured = pump.plan([("vpark_lo", 4)], warmup=pump.SEED_WARMUP)
    assert len(cycles) == pump.SEED_WARMUP + 2
    assert [cycle for _, _, cycle in measured] == [pump.SEED_WARMUP, pump.SEED_WARMUP + 1]


def test_dummy_levels_read_from_log():
    log = "dummy1 = 0.2712\ndummy0 = 0.1744\n"
    assert pump.dummy_levels(log, 2) == pytest.approx([0.1744, 0.2712])


@pytest.mark.parametrize("log", ["dummy0 = 0.17\n", "dummy0 = 0.17\ndummy1 = nan\n",
                                 "dummy0 = 0.17\ndummy1 = -0.02\n",
                                 "dummy0 = 1.4\ndummy1 = 0.2\n"])
def test_dummy_levels_missing_or_garbled(log):
    with pytest.raises(spice.SimulationError):
        pump.dummy_levels(log, 2)


def test_reset_pulse_read_on_the_last_warm_up_cycle():
    cycles, measured = pump.plan([("vpark_lo", 4), ("vpark_hi", 9)], warmup=pump.WARMUP)
    text = pump.deck("header.spice", "cells.spice", cycles, measured, pump.WARMUP - 1)
    start = float(re.search(r"pulse_start when both=\S+ rise=1 from=(\S+)", text).group(1))
    expected = pump.edge_time(pump.WARMUP - 1) - pump.PERIOD / 4
    assert start == pytest.approx(expected, abs=1e-15, rel=0)
    assert start < pump.edge_time(measured[0][2]) - pump.PERIOD / 2


@pytest.mark.parametrize("cycle", [-1, 12, 13, 100])
def test_reset_pulse_refuses_a_measured_or_missing_cycle(cycle):
    cycles, measured = pump.plan([("vpark_lo", 4)], warmup=12)
    assert [index for _, _, index in measured] == [12, 13]
    with pytest.raises(ValueError):
        pump.deck("header.spice", "cells.spice", cycles, measured, cycle)


def test_subcircuits_in_order_and_missing():
    text = ".subckt b x\nN1 x x 0 0 nmos_lvt nfin=1\n.ends\n.subckt a y\n.ends\n"
    assert pump.subcircuits(text, ["a", "b"]).splitlines()[0] == ".subckt a y"
    with pytest.raises(spice.SimulationError):
        pump.subcircuits(text, ["a", "c"])


def test_seed_count_default_and_set():
    assert pump.seed_count({}) == 30
    assert pump.seed_count({"SIGNOFF_PUMP_SEEDS": "0"}) == 0
    assert pump.seed_count({"SIGNOFF_PUMP_SEEDS": "12.0"}) == 12


@pytest.mark.parametrize("text", ["", "ten", "2.5", "-1", "31"])
def test_seed_count_refuses_bad_values(text):
    with pytest.raises(ValueError):
        pump.seed_count({"SIGNOFF_PUMP_SEEDS": text})


def test_seeds_start_from_the_worst_settings_dummy_level(monkeypatch, tmp_path):
    calls = []

    def fake_measure(header, netlist, configs, run_dir, name, warmup, preset=None):
        calls.append((name, list(configs), warmup, preset))
        if name == "sweep":
            errors = [0.1 * index for index in range(len(configs))]
            errors[5] = -9.0
            levels = [0.15 + 0.001 * index for index in range(len(configs))]
            return errors, 40.0, levels
        return [3.0], 41.0, [0.2]

    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a\nN1 a a 0 0 nmos_lvt nfin=2\n.ends\n"
                               for name in pump.CELLS))
    monkeypatch.setattr(pump, "measure", fake_measure)
    monkeypatch.setattr(pump.spice, "context",
                        lambda run_dir, cells=None: (tmp_path / "header.spice", netlist))
    sweep, errors, pulse, chosen, seeded, pulses = pump.run(tmp_path, seeds=range(1, 3))
    assert chosen == [("vpark_lo", 9)]
    assert [name for name, _, _, _ in calls] == ["sweep", "seed1", "seed2"]
    for _, configs, warmup, preset in calls[1:]:
        assert configs == [("vpark_lo", 9)]
        assert warmup == pump.SEED_WARMUP
        assert preset == pytest.approx(0.155, abs=1e-12, rel=0)
    assert calls[0][2] == pump.WARMUP and calls[0][3] is None
    assert seeded.shape == (2, 1)
