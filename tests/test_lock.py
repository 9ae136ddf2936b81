import numpy as np
import pytest

from vilka.benches import lock

VDD = 0.7
STEP = 1e-12


def square(time_axis, phase):
    """A clock with a few samples on each edge, rising where phase is a whole number."""
    return 0.5 * VDD * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))


def record(error, cycles=200, current=-2e-3, n=lock.N_DIV):
    """Reference, fb, ring and output waveforms with fb trailing by error(t)."""
    time_axis = np.arange(0.0, cycles * lock.T_REF, STEP)
    delayed = time_axis - error(time_axis)
    # fb leaves the retimer a fraction of a ring cycle after its ring edge
    ring = square(time_axis, n * delayed / lock.T_REF + 0.3)
    return {
        "time": time_axis,
        "v(ref)": square(time_axis, time_axis / lock.T_REF),
        "v(fb)": square(time_axis, delayed / lock.T_REF),
        "v(xcore.ph0)": ring,
        "v(clk_out)": ring,
        "i(vcore)": np.full(time_axis.size, current),
    }


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_settled_record_reads_its_figures():
    data = record(lambda t: 5e-12 + 40e-12 * np.exp(-t / 10e-9))
    figures = lock.judge(data, band=8, code=5, level=VDD / 2)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(5.0, abs=0.3)
    assert figures["power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-3)
    assert figures["spur_dbc"] < -60


def test_lead_reads_as_the_same_magnitude():
    data = record(lambda t: -5e-12 + 40e-12 * np.exp(-t / 10e-9))
    figures = lock.judge(data, band=8, code=5, level=VDD / 2)
    assert figures["static_phase_error_ps"] == pytest.approx(5.0, abs=0.3)


def test_decaying_record_is_not_read():
    data = record(lambda t: 60e-12 * np.exp(-t / 300e-9))
    assert lock.judge(data, band=8, code=5, level=VDD / 2) == {"locked": 0}


def test_wrong_division_is_not_locked():
    data = record(lambda t: 5e-12 + 0 * t, n=21)
    data["v(fb)"] = square(data["time"], data["time"] / lock.T_REF - 5e-12 / lock.T_REF)
    figures = lock.judge(data, band=8, code=5, level=VDD / 2)
    assert figures["locked"] == 0


def test_spur_of_a_modulated_output():
    data = record(lambda t: 5e-12 + 0 * t)
    wobble = data["time"] - 0.2e-12 * np.sin(2 * np.pi * lock.F_REF * data["time"])
    data["v(clk_out)"] = square(data["time"], lock.F_TARGET * wobble)
    figures = lock.judge(data, band=8, code=5, level=VDD / 2)
    beta = 2 * np.pi * lock.F_TARGET * 0.2e-12
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_subckt_blocks_and_filter_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* cells\n"
        ".subckt lpf vctrl1 vctrl vss\nR1 vctrl1 nz 4k\nC1 nz vss 40p\nR3 vctrl1 vctrl 12k\n.ends\n"
        ".subckt other a b\nR1 a b 1k\n.ends other\n")
    blocks, rest = lock.subckt_blocks(netlist.read_text())
    assert sorted(blocks) == ["lpf", "other"]
    assert rest == "* cells\n"
    assert lock.lpf_nodes(netlist) == ["nz", "vctrl", "vctrl1"]


def test_pump_code_follows_the_gain_both_ways():
    assert lock.pump_code(2.5e9) == 8
    assert lock.pump_code(5.0e9) == 4
    assert lock.pump_code(1.0e9) == 15
    assert lock.pump_code(20e9) == 4


def test_bits_of_a_code():
    assert lock.bits("p", 4, 4) == {"p0": 0, "p1": 0, "p2": "{vdd}", "p3": 0}
    assert lock.bits("band", 17, 5)["band0"] == "{vdd}"
    assert lock.bits("band", 17, 5)["band4"] == "{vdd}"
    assert lock.bits("band", 17, 5)["band1"] == 0


def test_garbled_waveform_table_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("time v(ref)\n0 0.1\n1e-12\n")
    with pytest.raises((lock.LockError, ValueError)):
        lock.read_data(path)
