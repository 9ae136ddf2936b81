import numpy as np
import pytest

from vilka.benches import lock
from vilka.loop import LoopParams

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
        "v(vctrl)": np.full(time_axis.size, 0.3),
        "v(ctrl_lock)": np.where(time_axis > 0.5 * time_axis[-1], VDD, 0.0),
    }


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_settled_record_reads_its_figures():
    data = record(lambda t: 5e-12 + 40e-12 * np.exp(-t / 10e-9))
    figures = lock.judge(data, band=8, code=5, level=VDD / 2, t_release=0.0)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(5.0, abs=0.3)
    assert figures["power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-3)
    assert figures["spur_dbc"] < -60
    assert figures["vctrl_locked_v"] == pytest.approx(0.3)
    assert figures["ctrl_lock"] == 1


def test_lock_flag_low_at_the_end_reads_zero():
    data = record(lambda t: 5e-12 + 0 * t)
    data["v(ctrl_lock)"] = VDD - data["v(ctrl_lock)"]
    assert lock.judge(data, band=8, code=5, level=VDD / 2, t_release=0.0)["ctrl_lock"] == 0


def test_lead_reads_as_the_same_magnitude():
    data = record(lambda t: -5e-12 + 40e-12 * np.exp(-t / 10e-9))
    figures = lock.judge(data, band=8, code=5, level=VDD / 2, t_release=0.0)
    assert figures["static_phase_error_ps"] == pytest.approx(5.0, abs=0.3)


def test_decaying_record_is_not_read():
    data = record(lambda t: 60e-12 * np.exp(-t / 300e-9))
    assert lock.judge(data, band=8, code=5, level=VDD / 2, t_release=0.0) == {"locked": 0, "ctrl_lock": 1}


def test_wrong_division_is_not_locked():
    data = record(lambda t: 5e-12 + 0 * t, n=21)
    data["v(fb)"] = square(data["time"], data["time"] / lock.T_REF - 5e-12 / lock.T_REF)
    figures = lock.judge(data, band=8, code=5, level=VDD / 2, t_release=0.0)
    assert figures["locked"] == 0


def test_spur_of_a_modulated_output():
    data = record(lambda t: 5e-12 + 0 * t)
    wobble = data["time"] - 0.2e-12 * np.sin(2 * np.pi * lock.F_REF * data["time"])
    data["v(clk_out)"] = square(data["time"], lock.F_TARGET * wobble)
    figures = lock.judge(data, band=8, code=5, level=VDD / 2, t_release=0.0)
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


def test_equal_records_agree():
    errors = 60e-12 * np.exp(-np.arange(100) / 20.0)
    assert lock.model_error_pct(errors, errors.copy(), 60e-12) == 0.0


def test_record_off_by_a_known_amount():
    errors = 60e-12 * np.exp(-np.arange(100) / 20.0)
    model = errors.copy()
    model[30] += 9e-12
    assert lock.model_error_pct(errors, model, 60e-12) == pytest.approx(15.0)
    assert lock.model_error_pct(model, errors, 60e-12) == pytest.approx(15.0)
    assert lock.model_error_pct(errors, errors - 3e-12, 60e-12) == pytest.approx(5.0)


def test_unequal_or_garbled_records_fail():
    errors = np.linspace(60e-12, 0, 50)
    with pytest.raises(lock.LockError):
        lock.model_error_pct(errors, errors[:-1], 60e-12)
    bad = errors.copy()
    bad[7] = np.nan
    with pytest.raises(lock.LockError):
        lock.model_error_pct(errors, bad, 60e-12)
    with pytest.raises(lock.LockError):
        lock.model_error_pct([], [], 60e-12)
    with pytest.raises(lock.LockError):
        lock.model_error_pct(errors, errors, 0.0)


def test_model_record_starts_with_the_step():
    params = LoopParams.nominal("tt")
    band = 13
    vctrl = params.lock_vctrl(band, lock.F_TARGET)
    assert vctrl is not None
    lag = lock.model_record(params, band, 8, vctrl, 0.5 * lock.T_REF, 60e-12, 40)
    assert len(lag) == 40
    assert lag[0] == pytest.approx(60e-12, abs=1e-12)
    assert abs(lag[-1]) < 0.5 * abs(lag[0])
    lead = lock.model_record(params, band, 8, vctrl, 0.5 * lock.T_REF, -60e-12, 40)
    assert lead[0] == pytest.approx(-60e-12, abs=1e-12)


def test_garbled_waveform_table_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("time v(ref)\n0 0.1\n1e-12\n")
    with pytest.raises((lock.LockError, ValueError)):
        lock.read_data(path)


def test_table_preset_follows_the_controller_rules():
    params = LoopParams.nominal("tt")
    band, code, vctrl = lock.table_preset(params, 20, [160] * 32)
    target = 20 * params.f_ref
    low = int(128 * params.frequency(band, params.vpark_lo) / target)
    high = int(128 * params.frequency(band, params.vpark_hi) / target)
    assert low <= 125 and high >= 131
    assert params.frequency(band, vctrl) == pytest.approx(target, rel=1e-6)
    entries = [7 * (high - low)] * 32
    assert lock.table_preset(params, 20, entries)[1] == 7
    assert lock.table_preset(params, 20, [1] * 32)[1] == 4
    assert lock.table_preset(params, 20, [1000] * 32)[1] == 15


def test_table_preset_out_of_range_fails():
    with pytest.raises(lock.LockError):
        lock.table_preset(LoopParams.nominal("tt"), 40, [160] * 32)


def test_pump_table_entries(tmp_path):
    lines = [f"    5'd{band}: pump_table = 10'd{100 + band};" for band in range(32)]
    path = tmp_path / "pump_table.svh"
    path.write_text("\n".join(lines) + "\n")
    assert lock.pump_table_entries(path)[31] == 131
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(lock.LockError):
        lock.pump_table_entries(path)


def test_transistor_count_expands_instances():
    text = (".subckt inv a y vdd vss\nN1 y a vss vss nmos_lvt\nN2 y a vdd vdd pmos_lvt\n.ends\n"
            ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss\n+ inv\nC1 m vss 1f\n.ends\n"
            "xtop in out vdd 0 buf\nNextra out in 0 0 nmos_lvt\n")
    assert lock.transistor_count(text) == 5
    with pytest.raises(lock.LockError):
        lock.transistor_count(text + "xlost a b nokit_cell\n")


def test_settle_length_follows_the_model():
    params = LoopParams.nominal("tt")
    vctrl = params.lock_vctrl(13, lock.F_TARGET)
    fast, fast_model = lock.settle_length(params, 13, 15, vctrl)
    slow, slow_model = lock.settle_length(params, 13, 4, vctrl)
    assert slow_model > fast_model > 0
    assert lock.SETTLE_RANGE[0] <= fast <= slow <= lock.SETTLE_RANGE[1]


def test_settle_length_covers_the_filter_zero_tail():
    params = LoopParams.nominal("tt")
    vctrl = params.lock_vctrl(13, lock.F_TARGET)
    length, _ = lock.settle_length(params, 13, 15, vctrl)
    assert length >= 4.2 * params.r1 * params.c1
    slow = LoopParams.nominal("ss")
    vctrl = slow.lock_vctrl(13, lock.F_TARGET) or vctrl
    slow_length, _ = lock.settle_length(slow, 13, 15, vctrl)
    assert slow_length >= 4.2 * slow.r1 * slow.c1 > length * 1.2
