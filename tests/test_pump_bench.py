import math

import numpy as np
import pytest

from vilka import spice
from vilka.benches import pump


def test_zero_offset_known_line():
    offsets = [-20.0, 0.0, 20.0]
    charge = [50e-18 * (offset - 7.0) for offset in offsets]
    assert pump.zero_offset(offsets, charge) == pytest.approx(7.0)
    assert pump.zero_offset(offsets[::-1], charge[::-1]) == pytest.approx(7.0)


def test_zero_offset_negative_error():
    offsets = [-20.0, 0.0, 20.0]
    charge = [55e-18 * (offset + 4.5) for offset in offsets]
    assert pump.zero_offset(offsets, charge) == pytest.approx(-4.5)


def test_zero_offset_refuses_falling_charge():
    offsets = [-20.0, 0.0, 20.0]
    with pytest.raises(ValueError):
        pump.zero_offset(offsets, [-50e-18 * offset for offset in offsets])


@pytest.mark.parametrize("charge", [[1e-15, 2e-15], [1e-15, math.nan, 2e-15]])
def test_zero_offset_refuses_bad_input(charge):
    with pytest.raises(ValueError):
        pump.zero_offset([-20.0, 0.0, 20.0], charge)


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


def test_fb_edges_follow_offsets():
    offsets, measured = pump.cycle_plan((-20.0, 0.0, 20.0))
    assert offsets == [0.0, 0.0, -20.0, -20.0, 0.0, 0.0, 20.0, 20.0]
    assert measured == [3, 5, 7]
    words = pump.fb_points(offsets).split()
    rises = [float(words[index]) for index in range(2, len(words), 8)]
    expected = [pump.START + cycle * pump.PERIOD + offset * 1e-12
                for cycle, offset in enumerate(offsets)]
    assert rises == pytest.approx(expected, abs=1e-16)
    assert rises[7] - rises[3] == pytest.approx(4 * pump.PERIOD + 40e-12)


def test_deck_sets_code_four():
    text = pump.deck("header.spice", "cells.spice", *pump.cycle_plan())
    line = next(row for row in text.splitlines() if row.startswith("xcp "))
    assert line.split()[5:9] == ["0", "0", "vdd", "0"]
    assert text.count("integ i(vhold)") == 3


def test_subcircuits_in_order_and_missing():
    text = ".subckt b x\nN1 x x 0 0 nmos_lvt nfin=1\n.ends\n.subckt a y\n.ends\n"
    assert pump.subcircuits(text, ["a", "b"]).splitlines()[0] == ".subckt a y"
    with pytest.raises(spice.SimulationError):
        pump.subcircuits(text, ["a", "c"])
