import math

import numpy as np
import pytest

from vilka import mismatch

NETLIST = """.subckt pair a b vdd vss
N1 a a vss vss nmos_lvt l=20n nfin=4
N2 b a vss vss nmos_lvt l=20n nfin=16
R1 vdd a {4k*res_scale}
.ends
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_known_seed_is_reproducible():
    first = mismatch.apply(NETLIST, 7)
    assert first == mismatch.apply(NETLIST, 7)
    assert first != mismatch.apply(NETLIST, 8)
    generator = np.random.default_rng(7)
    expected = [generator.normal(0, 0.015 / 2), generator.normal(0, 0.015 / 4)]
    assert offsets(first) == pytest.approx(expected, rel=1e-5)


def test_only_devices_change():
    text = mismatch.apply(NETLIST, 1)
    assert len(offsets(text)) == 2
    assert "R1 vdd a {4k*res_scale}" in text
    assert text.startswith(".subckt pair")


def test_sigma_over_many_devices():
    text = "".join(f"N{i} d g s b nmos_lvt l=20n nfin=1\n" for i in range(4000))
    values = np.array(offsets(mismatch.apply(text, 3)))
    assert values.std() == pytest.approx(0.015, rel=0.05)
    assert abs(values.mean()) < 0.001


def test_scales_with_inverse_root_of_fins():
    one = "".join(f"N{i} d g s b nmos_lvt l=20n nfin=1\n" for i in range(3000))
    many = one.replace("nfin=1", "nfin=16")
    ratio = np.std(offsets(mismatch.apply(one, 5))) / np.std(offsets(mismatch.apply(many, 5)))
    assert ratio == pytest.approx(4.0, rel=1e-9)
    assert mismatch.sigma(16) == pytest.approx(0.015 / math.sqrt(16))


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        mismatch.apply("N1 d g s b nmos_lvt l=20n\n", 1)


def test_applied_twice_fails():
    with pytest.raises(ValueError):
        mismatch.apply(mismatch.apply(NETLIST, 1), 2)
