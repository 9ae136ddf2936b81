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


# settling run: edges from the stand-in's phase

def phase_record(error, cycles=200, n=lock.N_DIV, fb_delay=100e-12, frequency=lock.F_TARGET):
    """A settling-run record: reference, stand-in phase and frequency, with fb trailing the
    reference by error(t) at the PFD."""
    time_axis = np.arange(0.0, cycles * lock.T_REF, 4e-12)
    phase = n * (time_axis - error(time_axis) + fb_delay) / lock.T_REF
    return {
        "time": time_axis,
        "v(ref)": square(time_axis, time_axis / lock.T_REF),
        "v(xcore.phase)": phase,
        "v(xcore.fghz)": np.full(time_axis.size, frequency / 1e9),
        "v(vctrl)": np.full(time_axis.size, 0.3),
        "v(ctrl_lock)": np.where(time_axis > 0.5 * time_axis[-1], VDD, 0.0),
    }


def test_whole_crossings_of_a_ramp():
    time_axis = np.linspace(0.0, 1e-9, 101)
    edges = lock.whole_crossings(time_axis, 0.5 + 6.25e9 * time_axis)
    assert edges == pytest.approx((np.arange(1, 7) - 0.5) / 6.25e9, abs=1e-16)


def test_whole_crossings_refuses_a_falling_or_garbled_phase():
    time_axis = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(lock.LockError):
        lock.whole_crossings(time_axis, -6.25e9 * time_axis)
    bad = 6.25e9 * time_axis
    bad[50] = np.nan
    with pytest.raises(lock.LockError):
        lock.whole_crossings(time_axis, bad)
    with pytest.raises(lock.LockError):
        lock.whole_crossings(time_axis, bad[:-1])


def test_phase_edges_place_fb_after_the_count():
    time_axis = np.arange(0.0, 20e-9, 5e-12)
    frequency = 6.0e9
    data = {"time": time_axis, "v(xcore.phase)": frequency * time_axis,
            "v(xcore.fghz)": np.full(time_axis.size, frequency / 1e9)}
    ring, fb = lock.phase_edges(data, 100e-12, 20)
    assert ring[:3] == pytest.approx(np.arange(3) / frequency, abs=1e-15)
    assert fb[:3] == pytest.approx(np.arange(3) * 20 / frequency + 100e-12, abs=1e-15)
    assert np.all(np.diff(fb) == pytest.approx(20 / frequency))


def test_settling_record_reads_its_figures():
    data = phase_record(lambda t: 5e-12 + 40e-12 * np.exp(-t / 10e-9))
    figures = lock.judge_settling(data, VDD / 2, 0.0, 100e-12)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["spur_dbc"] < -60
    assert figures["vctrl_locked_v"] == pytest.approx(0.3)
    assert figures["ctrl_lock"] == 1


def test_settling_record_with_a_lead_and_the_wrong_delay():
    data = phase_record(lambda t: -5e-12 + 0 * t)
    assert lock.judge_settling(data, VDD / 2, 0.0, 100e-12)["static_phase_error_ps"] == \
        pytest.approx(5.0, abs=0.05)
    # the same record read with a delay 3 ps longer puts fb 3 ps later
    assert lock.judge_settling(data, VDD / 2, 0.0, 103e-12)["static_phase_error_ps"] == \
        pytest.approx(2.0, abs=0.05)


def test_settling_record_not_settled_reads_unlocked():
    data = phase_record(lambda t: 60e-12 * np.exp(-t / 300e-9))
    figures = lock.judge_settling(data, VDD / 2, 0.0, 100e-12)
    assert figures["locked"] == 0


def test_settling_spur_from_a_modulated_phase():
    data = phase_record(lambda t: 5e-12 + 0 * t)
    wobble = 0.2e-12 * np.sin(2 * np.pi * lock.F_REF * data["time"])
    data["v(xcore.phase)"] = data["v(xcore.phase)"] - lock.F_TARGET * wobble
    beta = 2 * np.pi * lock.F_TARGET * 0.2e-12
    figures = lock.judge_settling(data, VDD / 2, 0.0, 100e-12)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_settling_ripple_at_the_reference():
    data = phase_record(lambda t: 5e-12 + 0 * t)
    data["v(vctrl)"] = 0.3 + 0.8e-3 * np.sin(2 * np.pi * lock.F_REF * data["time"] + 1.0)
    figures = lock.judge_settling(data, VDD / 2, 0.0, 100e-12)
    assert figures["vctrl_ref_mv"] == pytest.approx(0.8, abs=0.02)
    assert figures["vctrl_locked_v"] == pytest.approx(0.3, abs=1e-4)


def test_spur_of_a_vctrl_tone():
    # 1 mV through 6.25 GHz/V is 6.25 MHz of deviation at 312.5 MHz: beta 0.02
    assert lock.tone_spur_dbc(1e-3, 6.25e9) == pytest.approx(-40.0, abs=1e-9)
    assert lock.tone_spur_dbc(2e-3, 6.25e9) == pytest.approx(-40.0 + 20 * np.log10(2), abs=1e-9)
    assert lock.tone_spur_dbc(0.0, 6.25e9) == float("-inf")
    for amplitude, kvco in ((-1e-3, 6.25e9), (1e-3, 0.0), (np.nan, 6.25e9)):
        with pytest.raises(lock.LockError):
            lock.tone_spur_dbc(amplitude, kvco)


def test_standins_follow_the_fit(tmp_path):

    params = LoopParams.nominal("tt")
    pairs = lock.tuning_table(params, 13)
    assert pairs[0][0] == 0.0 and pairs[-1][0] == pytest.approx(params.vdd)
    assert len(pairs) == round(params.vdd / lock.TUNING_SPACING) + 1
    for level, frequency in pairs[::97]:
        assert frequency * 1e9 == pytest.approx(params.frequency(13, level), rel=1e-7)
    text = lock.standins(params, 13, 20)
    assert "$" not in text and ".subckt pll_settle" in text
    assert f"/ 20\n" in text and f"{params.fb_delay * 1e9:.6f}" in text
    assert "cring" not in text
    params.vctrl_load = 15e-15
    assert "cring vctrl vss 1.5000e-14" in lock.standins(params, 13, 20)
    template = tmp_path / "template.sp"
    template.write_text("bfreq f 0 v = pwl(v(vctrl), $tuning) * $nokit_gain\n")
    with pytest.raises(lock.LockError):
        lock.standins(params, 13, 20, template)


def test_standins_refuse_a_curve_that_does_not_rise():
    params = LoopParams.nominal("tt")
    params.band_freq[13] = list(reversed(params.band_freq[13]))
    params = LoopParams(**{name: getattr(params, name) for name in vars(params)
                           if not name.startswith("_")})
    with pytest.raises(lock.LockError):
        lock.tuning_table(params, 13)


# transistor run: count and sign over ten cycles

def released_record(error, vctrl, n=lock.N_DIV, release=6 * lock.T_REF, cycles=18,
                    current=-2e-3):
    """A short transistor record with the PFD released at release."""
    time_axis = np.arange(0.0, cycles * lock.T_REF, STEP)
    after = np.clip(time_axis - release, 0.0, None)
    delayed = time_axis - error(after)
    return {
        "time": time_axis,
        "v(ref)": square(time_axis, time_axis / lock.T_REF),
        "v(fb)": square(time_axis, delayed / lock.T_REF),
        "v(xcore.ph0)": square(time_axis, n * delayed / lock.T_REF + 0.3),
        "i(vcore)": np.full(time_axis.size, current),
        "v(vctrl)": vctrl(after),
    }, release + 0.5 * lock.T_REF


def test_ten_cycles_of_a_correct_loop():
    data, t_release = released_record(lambda t: 60e-12 * np.exp(-t / 15e-9),
                                      lambda t: 0.3 + 0.02 * t / (t + 5e-9))
    checks, errors, fb_edges = lock.transistor_cycles(data, VDD / 2, t_release)
    assert checks["count_right"] == 1 and checks["ring_count_min"] == 20
    assert checks["vctrl_right"] == 1
    assert checks["power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-3)
    assert checks["vctrl_step_mv"] > 0
    assert len(errors) == lock.TRANSISTOR_CYCLES
    assert errors[0] == pytest.approx(60e-12 * np.exp(-lock.T_REF / 15e-9), abs=0.5e-12)
    assert np.all(np.diff(errors) < 0)


def test_ten_cycles_with_the_wrong_sign():
    data, t_release = released_record(lambda t: 60e-12 * np.exp(t / 15e-9),
                                      lambda t: 0.3 - 0.02 * t / (t + 5e-9))
    checks, _, _ = lock.transistor_cycles(data, VDD / 2, t_release)
    assert checks["count_right"] == 1
    assert checks["vctrl_right"] == 0


def test_vctrl_move_is_judged_against_the_target():
    # fb leads zero but lags a target of -80 ps, so vctrl must rise
    data, t_release = released_record(lambda t: -60e-12 + 0 * t,
                                      lambda t: 0.3 + 0.02 * t / (t + 5e-9))
    assert lock.transistor_cycles(data, VDD / 2, t_release)[0]["vctrl_right"] == 0
    assert lock.transistor_cycles(data, VDD / 2, t_release, target=-80e-12)[0]["vctrl_right"] == 1


def test_ten_cycles_with_the_wrong_count():
    data, t_release = released_record(lambda t: 60e-12 * np.exp(-t / 15e-9),
                                      lambda t: 0.3 + 0.02 * t / (t + 5e-9), n=21)
    checks, _, _ = lock.transistor_cycles(data, VDD / 2, t_release)
    assert checks["count_right"] == 0 and checks["ring_count_max"] == 21


def test_ten_cycles_need_the_whole_record():
    data, t_release = released_record(lambda t: 60e-12 * np.exp(-t / 15e-9),
                                      lambda t: 0.3 + 0 * t, cycles=12)
    with pytest.raises(lock.LockError):
        lock.transistor_cycles(data, VDD / 2, t_release)


def test_ripple_before_and_after_the_release():
    data, t_release = released_record(lambda t: 5e-12 + 0 * t, lambda t: 0.3 + 0 * t)
    after = np.clip(data["time"] - (t_release - 0.5 * lock.T_REF), 0.0, None)
    # ripple locked to the ring's phase as released_record draws it, and a reference tone
    # once the PFD is released
    phase = lock.N_DIV * (data["time"] - 5e-12 * (after > 0)) / lock.T_REF + 0.3
    data["v(vctrl)"] = (0.3 + 20e-3 * np.sin(6 * np.pi * phase) + 5e-3 * np.cos(2 * np.pi * phase)
                        + np.where(after > 0, 1.5e-3 * np.sin(2 * np.pi * lock.F_REF * after), 0.0))
    _, _, fb_edges = lock.transistor_cycles(data, VDD / 2, t_release)
    figures = lock.ripple_figures(data, VDD / 2, t_release, fb_edges[:lock.TRANSISTOR_CYCLES + 1])
    assert figures["free_vctrl_ring3_mv"] == pytest.approx(20.0, abs=0.2)
    assert figures["free_vctrl_ring1_mv"] == pytest.approx(5.0, abs=0.2)
    assert figures["free_vctrl_ring2_mv"] == pytest.approx(0.0, abs=0.2)
    assert figures["free_vctrl_ref_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["transistor_vctrl_ring3_mv"] == pytest.approx(20.0, abs=0.2)
    assert figures["transistor_vctrl_ref_mv"] == pytest.approx(1.5, abs=0.05)


def test_ripple_needs_the_free_running_periods():
    data, t_release = released_record(lambda t: 5e-12 + 0 * t, lambda t: 0.3 + 0 * t)
    _, _, fb_edges = lock.transistor_cycles(data, VDD / 2, t_release)
    with pytest.raises(lock.LockError):
        lock.ripple_figures(data, VDD / 2, 0.5 * lock.T_REF, fb_edges[:lock.TRANSISTOR_CYCLES + 1])


# correction against the open-loop ramp

CYCLES = np.arange(lock.TRANSISTOR_CYCLES)
TARGET = -3e-12
RAMP = 1.4e-12


def loop_record(tau, offset=lock.RELEASE_OFFSET, ramp=RAMP, target=TARGET):
    """Phase errors of a loop that pulls an offset back to target with the time constant tau
    (in cycles) while the ring's free-running error ramps on."""
    return target + offset * np.exp(-CYCLES / tau) + ramp * CYCLES * np.exp(-CYCLES / tau)


def test_open_loop_ramp_alone_fails():
    model = loop_record(6.0)
    # falling by 1.4 ps a cycle reads as a correction if the ramp is not taken off
    falling = TARGET + lock.RELEASE_OFFSET - 1.4e-12 * CYCLES
    judged = lock.correction_check(falling, model, -1.4e-12, TARGET)
    assert judged["correction_ps"] == pytest.approx(0.0, abs=1e-9)
    assert judged["correction_right"] == 0
    assert judged["offset_right"] == 1 and judged["drift_right"] == 1


def test_correcting_loop_passes():
    model = loop_record(6.0)
    judged = lock.correction_check(loop_record(5.0), model, RAMP, TARGET)
    assert judged["correction_right"] == 1 and judged["offset_right"] == 1
    assert judged["drift_right"] == 1
    assert judged["offset_ps"] == pytest.approx(20.0)
    assert judged["ramp_ps"] == pytest.approx(1.4)
    open_loop = TARGET + lock.RELEASE_OFFSET + RAMP * CYCLES[-1]
    assert judged["model_correction_ps"] == pytest.approx((open_loop - model[-1]) * 1e12)
    assert 0.9 < judged["correction_ratio"] < 1.2


def test_correction_of_a_lead_towards_the_target():
    model = loop_record(6.0, offset=-lock.RELEASE_OFFSET, ramp=-RAMP)
    judged = lock.correction_check(loop_record(6.0, offset=-lock.RELEASE_OFFSET, ramp=-RAMP),
                                   model, -RAMP, TARGET, offset=-lock.RELEASE_OFFSET)
    assert judged["correction_ratio"] == pytest.approx(1.0)
    assert judged["correction_right"] == 1 and judged["offset_right"] == 1
    # a record that runs away from the target corrects the wrong way
    away = TARGET - lock.RELEASE_OFFSET - 2e-12 * CYCLES
    judged = lock.correction_check(away, model, -RAMP, TARGET, offset=-lock.RELEASE_OFFSET)
    assert judged["correction_ratio"] < 0 and judged["correction_right"] == 0


def test_correction_size_both_ways():
    model = loop_record(6.0)
    weak = TARGET + lock.RELEASE_OFFSET + RAMP * CYCLES - 0.3 * (
        TARGET + lock.RELEASE_OFFSET + RAMP * CYCLES - model)
    strong = TARGET + lock.RELEASE_OFFSET + RAMP * CYCLES - 2.5 * (
        TARGET + lock.RELEASE_OFFSET + RAMP * CYCLES - model)
    assert lock.correction_check(weak, model, RAMP, TARGET)["correction_ratio"] == \
        pytest.approx(0.3)
    assert lock.correction_check(weak, model, RAMP, TARGET)["correction_right"] == 0
    assert lock.correction_check(strong, model, RAMP, TARGET)["correction_right"] == 0


def test_release_offset_is_checked():
    model = loop_record(6.0, offset=30e-12)
    judged = lock.correction_check(loop_record(6.0, offset=30e-12), model, RAMP, TARGET)
    assert judged["offset_ps"] == pytest.approx(30.0)
    assert judged["offset_right"] == 0 and judged["correction_right"] == 1


def test_worst_drift_in_both_orders():
    model = loop_record(6.0)
    for at, jump in ((2, 25e-12), (7, -25e-12)):
        errors = loop_record(6.0)
        errors[at:] += jump
        judged = lock.correction_check(errors, model, RAMP, TARGET)
        step = errors[at] - errors[at - 1] - RAMP
        assert judged["drift_worst_ps"] == pytest.approx(step * 1e12)
        assert judged["drift_right"] == 0


def test_correction_check_refuses_garbled_input():
    model = loop_record(6.0)
    errors = loop_record(5.0)
    with pytest.raises(lock.LockError):
        lock.correction_check(errors[:-1], model, RAMP, TARGET)
    with pytest.raises(lock.LockError):
        lock.correction_check(errors[:3], model[:3], RAMP, TARGET)
    bad = errors.copy()
    bad[4] = np.nan
    with pytest.raises(lock.LockError):
        lock.correction_check(bad, model, RAMP, TARGET)
    with pytest.raises(lock.LockError):
        lock.correction_check(errors, model, float("nan"), TARGET)
    # a model that does not move towards the target gives nothing to judge against
    with pytest.raises(lock.LockError):
        lock.correction_check(errors, TARGET + lock.RELEASE_OFFSET + RAMP * CYCLES, RAMP, TARGET)


def test_ten_cycles_with_a_missing_fb_edge_fail():
    data, t_release = released_record(lambda t: 20e-12 * np.exp(-t / 15e-9),
                                      lambda t: 0.3 + 0.02 * t / (t + 5e-9), cycles=20)
    # fb held low over one of its pulses: that period counts 40 ring cycles
    lost = (data["time"] > t_release + 4.3 * lock.T_REF) & (data["time"] < t_release + 5.1 * lock.T_REF)
    data["v(fb)"] = np.where(lost, 0.0, data["v(fb)"])
    checks, _, _ = lock.transistor_cycles(data, VDD / 2, t_release)
    assert checks["count_right"] == 0 and checks["ring_count_max"] == 40


# trim inside the run

LPF_CELL = (".subckt lpf vctrl1 vctrl vss\nC2 vctrl1 vss {0.8p*cap_scale} m=1\n"
            "R1 vctrl1 nz {2k*res_scale} m=1\nC1 nz vss {80p*cap_scale} m=1\n"
            "Cw2 nz vss {0.15f*cap_scale*wire_scale} m=1\nR3 vctrl1 vctrl {12k*res_scale} m=1\n"
            "C3 vctrl vss {0.2p*cap_scale} m=1\n.ends\n")


class Loads:
    vctrl1_load = 300e-15
    vctrl_load = 35e-15


def test_trim_capacitances_from_the_netlist_and_the_fitted_loads(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF_CELL)
    monkeypatch.setattr(lock.fit, "corner_scales",
                        lambda corner: {"cap_scale": 1.2, "res_scale": 1.2, "wire_scale": 2.0})
    capacitances = lock.trim_capacitances(netlist, Loads(), "ss")
    assert list(capacitances) == ["xcore.xlpf.nz", "vctrl", "xcore.vctrl1"]
    assert capacitances["xcore.xlpf.nz"] == pytest.approx(1.2 * (80e-12 + 0.3e-15))
    assert capacitances["xcore.vctrl1"] == pytest.approx(1.2 * 0.8e-12 + 300e-15)
    assert capacitances["vctrl"] == pytest.approx(1.2 * 0.2e-12 + 35e-15)


def test_trim_capacitances_refuse_another_filter(tmp_path, monkeypatch):
    monkeypatch.setattr(lock.fit, "corner_scales", lambda corner: {"cap_scale": 1.0,
                                                                   "res_scale": 1.0,
                                                                   "wire_scale": 1.0})
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF_CELL.replace("C3 vctrl vss", "R4 vctrl n4 1k\nC4 n4 vss 1p\nC3 vctrl vss"))
    with pytest.raises((lock.LockError, lock.fit.FitError)):
        lock.trim_capacitances(netlist, Loads(), "tt")
    netlist.write_text(LPF_CELL)
    bad = Loads()
    bad.vctrl_load = float("nan")
    with pytest.raises(lock.LockError):
        lock.trim_capacitances(netlist, bad, "tt")


def pulse_points(line, dv):
    """(time, current) of one altered trim source, with the script's amplitude filled in."""
    values = line.split("= [")[1].split("]")[0].split()
    return [(float(at), dv if value.startswith("$&") else float(value))
            for at, value in zip(values[::2], values[1::2])]


def test_trim_pulses_charge_each_node_by_its_capacitance():
    capacitances = {"xcore.xlpf.nz": 80e-12, "vctrl": 0.24e-12, "xcore.vctrl1": 1.1e-12}
    start = 60e-9
    lines = lock.trim_pulses(capacitances, start)
    assert len(lines) == 2 * len(capacitances)
    dv = -2.3e-3
    for index, capacitance in enumerate(capacitances.values()):
        let, alter = lines[2 * index], lines[2 * index + 1]
        assert let == (f"let trim_amp{index} = {capacitance:.6e} * trim_dv / "
                       f"{lock.TRIM_PULSE:.6e}")
        assert alter.startswith(f"alter @itrim{index}[pwl] = [ ")
        amplitude = capacitance * dv / lock.TRIM_PULSE
        points = pulse_points(alter, amplitude)
        times = [at for at, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times)
        # zero before the pulse and from its end on, so zero at the release
        assert points[0][1] == points[1][1] == points[-1][1] == 0
        assert points[1][0] == pytest.approx(start)
        assert points[-1][0] == pytest.approx(start + lock.TRIM_PULSE + lock.TRIM_EDGE)
        charge = np.trapezoid([value for _, value in points], times)
        assert charge == pytest.approx(capacitance * dv, rel=1e-6)
    with pytest.raises(lock.LockError):
        lock.trim_pulses({"vctrl": 0.0}, start)


def test_trim_sources_one_a_node_at_zero():
    lines = lock.trim_sources({"xcore.xlpf.nz": 80e-12, "vctrl": 0.24e-12})
    assert lines == ["itrim0 0 xcore.xlpf.nz pwl(0 0 1 0 2 0 3 0 4 0)",
                     "itrim1 0 vctrl pwl(0 0 1 0 2 0 3 0 4 0)"]


def test_measurements_follow_the_warm_up_one_trim_step_apart():
    assert lock.measure_stop(lock.WARM_UP, 1) == lock.WARM_UP
    step = lock.measure_stop(lock.WARM_UP, 3) - lock.measure_stop(lock.WARM_UP, 2)
    assert step == pytest.approx(lock.TRIM_LENGTH)
    # the next fb periods are read only after the pulse has ended and the ring settled
    assert step - (lock.FREE_PERIODS + 0.5) * lock.T_REF >= \
        lock.TRIM_DELAY + lock.TRIM_PULSE + lock.TRIM_EDGE + lock.TRIM_SETTLE - 1e-15


TRIM_LOG = """fb_period = 3.19088E-09
trim piece 1 shift 0 period 3.19088E-09 error 2.99222
Reducing trtol to 1 for xspice 'A' devices
trim piece 2 shift -0.00300077 period 3.19997E-09 error 0.00850807
release_time = 9.75021E-08
"""


def test_trim_record_reads_every_measurement():
    pieces = lock.trim_record(TRIM_LOG)
    assert [piece["piece"] for piece in pieces] == [1, 2]
    assert pieces[1]["shift"] == pytest.approx(-3.00077e-3)
    assert pieces[0]["period"] == pytest.approx(3.19088e-9)
    assert pieces[1]["error_mv"] == pytest.approx(0.00850807)


@pytest.mark.parametrize("log", [
    "",
    TRIM_LOG.replace("trim piece 2", "trim piece 3"),
    TRIM_LOG.replace("shift -0.00300077", "shift $&trim_shift"),
    TRIM_LOG.replace("error 0.00850807", "error"),
    TRIM_LOG.replace("period 3.19997E-09", "period -3.19997E-09"),
    TRIM_LOG.replace("error 2.99222", "error nan"),
])
def test_trim_record_refuses_a_garbled_log(log):
    with pytest.raises(lock.LockError):
        lock.trim_record(log)


def test_period_drift_of_a_ramping_ring():
    # each period 0.1 ps longer than the last: five periods move by 0.4 ps
    periods = lock.T_REF + 0.1e-12 * np.arange(6)
    edges = np.concatenate(([10e-9], 10e-9 + np.cumsum(periods)))
    kvco = 6e9
    expected = lock.N_DIV * 0.5e-12 / lock.T_REF ** 2 / kvco * 1e3
    drift = lock.period_drift_mv(edges, 9e-9, 40e-9, kvco)
    assert drift == pytest.approx(expected, rel=0.02)
    falling = np.concatenate(([10e-9], 10e-9 + np.cumsum(periods[::-1])))
    assert lock.period_drift_mv(falling, 9e-9, 40e-9, kvco) == pytest.approx(-expected, rel=0.02)
    steady = 10e-9 + lock.T_REF * np.arange(7)
    assert lock.period_drift_mv(steady, 9e-9, 40e-9, kvco) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(lock.LockError):
        lock.period_drift_mv(edges, 9e-9, 15e-9, kvco)
    with pytest.raises(lock.LockError):
        lock.period_drift_mv(edges, 9e-9, 40e-9, 0.0)


CAPACITANCES = {"xcore.xlpf.nz": 80e-12, "vctrl": 0.24e-12, "xcore.vctrl1": 1.1e-12}


def trim_bench(tmp_path):
    return lock.Bench("h", "b", "c", tmp_path, ["nz", "vctrl", "vctrl1"], CAPACITANCES)


class Trimmed:
    """simulate() stood in by a run whose measurements and fb edges are given."""

    def __init__(self, errors, drift=0.0, slope=None):
        self.errors, self.drift, self.slope = errors, drift, slope

    def __call__(self, bench, name, t_stop, preset, kvco, save, phase_step):
        pieces = [{"piece": index + 1, "shift": -1e-3 * index, "period": lock.T_REF,
                   "error_mv": error} for index, error in enumerate(self.errors)]
        found = {"fb_period": lock.T_REF, "free_hz": lock.F_TARGET,
                 "preset_error_mv": self.errors[-1]}
        if self.errors[-1] <= lock.TRIM_TOLERANCE * 1e3:
            found["release_time"] = lock.measure_stop(bench.warm_up, len(pieces)) + 2e-9
            found["run_end"] = t_stop + (len(pieces) - 1) * lock.TRIM_LENGTH
        if self.slope is not None:
            found["trim_slope"] = self.slope
        # fb edges whose period grows by drift (s) a period
        periods = lock.T_REF + self.drift * np.arange(60)
        edges = np.concatenate(([0.0], np.cumsum(periods)))
        time_axis = np.arange(0.0, edges[-1], 2e-12)
        phase = np.interp(time_axis, edges, np.arange(edges.size))
        data = {"time": time_axis,
                "v(fb)": 0.5 * VDD * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))}
        marks = {piece["piece"]: 80.0 + 30.0 * index for index, piece in enumerate(pieces)}
        return data, found, pieces, 200.0, marks


def trim_run(tmp_path, monkeypatch, fake):
    monkeypatch.setattr(lock, "simulate", fake)
    monkeypatch.setattr(lock, "check_bias", lambda data, warm_up: None)
    monkeypatch.setattr(lock, "check_codes", lambda data, band, code, warm_up, until: None)
    preset = {"xcore.xlpf.nz": 0.2660, "vctrl": 0.2658, "xcore.vctrl1": 0.2661}
    log = []
    run = lock.released_run(trim_bench(tmp_path), "transistor", 1e-7, preset, 5.75e9, [], 8, 5,
                            log)
    return run, log


def test_trim_inside_the_run_releases_from_its_last_measurement(tmp_path, monkeypatch):
    run, log = trim_run(tmp_path, monkeypatch, Trimmed([2.3, 0.6, 0.1]))
    assert run.pieces == 3
    assert run.warm_cpu == 80.0 and run.trim_cpu == run.measured_cpu == 140.0
    assert run.measured_at == pytest.approx(lock.WARM_UP + 2 * lock.TRIM_LENGTH)
    assert run.end == pytest.approx(1e-7 + 2 * lock.TRIM_LENGTH)
    # every node moves by the same shift, so their differences stay as they were
    assert run.preset == pytest.approx({"xcore.xlpf.nz": 0.2640, "vctrl": 0.2638,
                                        "xcore.vctrl1": 0.2641})
    lines = [line for line in log if " piece " in line]
    assert len(lines) == 3
    assert "0.600 mV from lock" in lines[1] and "after 30.0 s of CPU (trim step)" in lines[1]
    assert "after 80.0 s of CPU (warm-up)" in lines[0]


def test_trim_that_never_gets_there_fails(tmp_path, monkeypatch):
    with pytest.raises(lock.LockError, match="after 4 measurements"):
        trim_run(tmp_path, monkeypatch, Trimmed([2.3, 1.2, 0.9, 0.7]))
    with pytest.raises(lock.LockError, match="rises with vctrl"):
        trim_run(tmp_path, monkeypatch, Trimmed([2.3, 1.2], slope=1e-8))


def test_trim_with_a_drifting_ring_fails(tmp_path, monkeypatch):
    # 0.2 ps a period is 0.34 mV over the five periods at 5.75 GHz/V, 0.4 ps 0.68 mV
    trim_run(tmp_path, monkeypatch, Trimmed([0.1], drift=0.2e-12))
    with pytest.raises(lock.LockError, match="drifts"):
        trim_run(tmp_path, monkeypatch, Trimmed([0.1], drift=0.4e-12))
    with pytest.raises(lock.LockError, match="drifts"):
        trim_run(tmp_path, monkeypatch, Trimmed([0.1], drift=-0.4e-12))


def test_deck_presets_every_filter_node(tmp_path):
    bench = trim_bench(tmp_path)
    preset = {"xcore.xlpf.nz": 0.26601, "vctrl": 0.26582, "xcore.vctrl1": 0.26613}
    text = lock.deck(bench, 1e-7, preset, 5.7e9, ["v(fb)"], "piece", phase_step=17e-12)
    assert ".ic v(xcore.xlpf.nz)=0.266010 v(vctrl)=0.265820 v(xcore.vctrl1)=0.266130" in text
    assert f"let ref_edge = step_fb - {27e-12:.6e}" in text
    assert f"if preset_error_mv le {lock.TRIM_TOLERANCE * 1e3:.4f}" in text
    assert text.count("shell touch piece.piece") == lock.TRIM_PIECES
    assert text.count("alter @itrim0[pwl]") == lock.TRIM_PIECES - 1
    t_last = lock.measure_stop(lock.WARM_UP, lock.TRIM_PIECES) + 1e-7 - lock.WARM_UP
    assert f"tran {lock.STEP:.3e} {t_last:.6e} 0" in text
    # the first step from the fitted gain, the others by the secant
    assert text.count("let trim_slope = -fb_period * fb_period * 5.700000e+09 / 20") == 1
    assert text.count("let trim_slope = (fb_period - trim_last_period)") == lock.TRIM_PIECES - 2
    del preset["xcore.vctrl1"]
    with pytest.raises(lock.LockError):
        lock.deck(bench, 1e-7, preset, 5.7e9, ["v(fb)"], "piece")
    preset["xcore.vctrl1"] = 0.26613
    bench.capacitances = {"vctrl": 0.24e-12}
    with pytest.raises(lock.LockError):
        lock.deck(bench, 1e-7, preset, 5.7e9, ["v(fb)"], "piece")


# preset from the hold window

def test_hold_preset_averages_the_ring_ripple():
    time_axis = np.arange(0.0, 40e-9, 2e-12)
    ring_edges = np.arange(0.0, 40e-9, 1 / 6.25e9)
    phase = 6.25e9 * time_axis
    data = {"time": time_axis,
            "v(vctrl)": 0.2633 + 5e-3 * np.sin(2 * np.pi * 3 * phase),
            "v(xcore.xlpf.nz)": 0.2641 + 1e-3 * np.cos(2 * np.pi * phase)}
    preset = lock.hold_preset(data, ring_edges, ["vctrl", "xcore.xlpf.nz"], 5e-9, 35e-9)
    assert preset["vctrl"] == pytest.approx(0.2633, abs=2e-6)
    assert preset["xcore.xlpf.nz"] == pytest.approx(0.2641, abs=2e-6)
    # one sample would be off by up to the ripple's 5 mV
    with pytest.raises(lock.LockError):
        lock.hold_preset(data, ring_edges, ["vctrl", "xcore.vctrl1"], 5e-9, 35e-9)
    with pytest.raises(lock.LockError):
        lock.hold_preset(data, ring_edges, ["vctrl"], 5e-9, 5.1e-9)


def test_filter_nets_by_their_core_names():
    assert lock.filter_nets(["nz", "vctrl", "vctrl1"]) == ["xcore.xlpf.nz", "vctrl", "xcore.vctrl1"]
    assert lock.shifted(lock.flat_preset(["nz", "vctrl"], 0.25), 0.01) == \
        pytest.approx({"xcore.xlpf.nz": 0.26, "vctrl": 0.26})


# route

class Piece:
    def __init__(self, cpu, measured_cpu, measured_at=lock.WARM_UP,
                 end=lock.WARM_UP + 50e-9):
        self.cpu, self.measured_cpu = cpu, measured_cpu
        self.measured_at, self.end = measured_at, end


def test_route_from_the_timed_piece():
    t_whole = lock.WARM_UP + 1000e-9
    rate, whole, runs = lock.route(400.0, Piece(600.0, 450.0), t_whole)
    assert rate == pytest.approx(3.0)
    assert whole == pytest.approx(400.0 + 450.0 + 3000.0)
    assert runs == 2
    rate, whole, runs = lock.route(400.0, Piece(475.0, 450.0), t_whole)
    assert rate == pytest.approx(0.5)
    assert whole == pytest.approx(1350.0) and runs == 1
    # the rate counts from the last measurement, after the trim steps
    rate, _, _ = lock.route(400.0, Piece(475.0, 450.0, lock.WARM_UP + 25e-9), t_whole)
    assert rate == pytest.approx(1.0)
    # exactly at the limit the single run stays
    _, whole, runs = lock.route(lock.ROUTE_LIMIT - 950.0, Piece(475.0, 450.0), t_whole)
    assert whole == pytest.approx(lock.ROUTE_LIMIT) and runs == 1


def test_route_refuses_a_piece_it_cannot_read():
    t_whole = lock.WARM_UP + 1000e-9
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(600.0, None), t_whole)
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(400.0, 450.0), t_whole)
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(600.0, 450.0, end=lock.WARM_UP), t_whole)
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(600.0, 450.0), lock.WARM_UP)


def test_process_cpu_reads_this_process():
    import os
    import time

    spent = time.process_time()
    assert lock.process_cpu(os.getpid()) == pytest.approx(spent, abs=0.1)


# model started from the measured free-running frequency

def test_model_from_the_measured_frequency():
    params = LoopParams.nominal("tt")
    band = 13
    vctrl = params.lock_vctrl(band, lock.F_TARGET)
    fitted = lock.model_record(params, band, 8, vctrl, 0.5 * lock.T_REF, 60e-12, 20)
    same = lock.model_record(params, band, 8, vctrl, 0.5 * lock.T_REF, 60e-12, 20,
                             free_hz=params.frequency(band, vctrl))
    assert same == pytest.approx(fitted, abs=1e-15)
    # a ring 0.1% faster gets its next fb edge 3.2 ps earlier
    faster = lock.model_record(params, band, 8, vctrl, 0.5 * lock.T_REF, 60e-12, 20,
                               free_hz=1.001 * params.frequency(band, vctrl))
    assert faster[0] == pytest.approx(fitted[0], abs=1e-13)
    assert faster[1] - fitted[1] == pytest.approx(-3.2e-12, abs=0.3e-12)


def test_ten_cycles_refuse_a_record_with_nan():
    data, t_release = released_record(lambda t: 20e-12 * np.exp(-t / 15e-9),
                                      lambda t: 0.3 + 0.02 * t / (t + 5e-9))
    data["v(fb)"] = data["v(fb)"].copy()
    data["v(fb)"][data["time"].size // 2] = np.nan
    with pytest.raises((lock.LockError, ValueError)):
        lock.transistor_cycles(data, VDD / 2, t_release)


def code_record(switch, end=lock.WARM_UP + 1e-9):
    """Code nets that change from their reset values to band 8, code 5 at switch."""
    time_axis = np.arange(0.0, end, 0.1e-9)
    data = {"time": time_axis}
    after = time_axis >= switch
    for net, reset, preset in ([(f"band{bit}", 16 >> bit & 1, 8 >> bit & 1) for bit in range(5)]
                               + [(f"icp{bit}", 8 >> bit & 1, 5 >> bit & 1) for bit in range(4)]
                               + [(f"p{bit}", 4 >> bit & 1, 4 >> bit & 1) for bit in range(4)]):
        data[f"v({net})"] = VDD * np.where(after, preset, reset).astype(float)
    return data


def test_codes_must_hold_over_the_free_running_periods():
    window = lock.WARM_UP - (lock.FREE_PERIODS + 0.5) * lock.T_REF
    lock.check_codes(code_record(window - 3e-9), 8, 5)
    # codes that arrive inside the periods fb is read over would spoil the trim
    with pytest.raises(lock.LockError):
        lock.check_codes(code_record(window + 1e-9), 8, 5)
    with pytest.raises(lock.LockError):
        lock.check_codes(code_record(window - 3e-9), 9, 5)


def test_codes_must_hold_to_the_last_measurement():
    window = lock.WARM_UP - (lock.FREE_PERIODS + 0.5) * lock.T_REF
    until = lock.measure_stop(lock.WARM_UP, 3)
    record = code_record(window - 3e-9, until + 1e-9)
    lock.check_codes(record, 8, 5, lock.WARM_UP, until)
    record["v(icp0)"][record["time"] > until - 5e-9] = 0.0
    with pytest.raises(lock.LockError):
        lock.check_codes(record, 8, 5, lock.WARM_UP, until)
    # a record that ends before the last measurement is refused
    with pytest.raises(lock.LockError):
        lock.check_codes(code_record(window - 3e-9), 8, 5, lock.WARM_UP, until)


def _piece_log(stopped, released=False):
    lines = ["fb_period = 3.2e-09", "free_hz = 6.25e+09", "preset_error_mv = 0.1",
             "trim piece 1 shift 0 period 3.2e-09 error 0.1"]
    if released:
        lines += ["release_time = 5.8e-08", "run_end = 1e-07"]
    if stopped:
        lines.insert(0, "doAnalyses: TRAN:  Timestep too small; time = 8.99e-11")
    return "\n".join(lines) + "\n"


def _fake_pieces(monkeypatch, tmp_path, stops, released=False):
    steps = []

    def run_timed(run_dir, name, text):
        steps.append(float(text))
        stopped = len(steps) <= stops
        (tmp_path / f"{name}.log").write_text(_piece_log(stopped, released))
        (tmp_path / f"{name}.dat").write_text(
            "time v(fb)\n0 0\n%g 0.1\n%g 0.2\n" % (lock.WARM_UP / 2, lock.WARM_UP))
        return 0, 10.0, {1: 5.0}

    monkeypatch.setattr(lock, "deck", lambda bench, *args: f"{bench.step}")
    monkeypatch.setattr(lock, "run_timed", run_timed)
    return steps


def test_piece_stopped_on_the_time_step_runs_again_finer(monkeypatch, tmp_path):
    steps = _fake_pieces(monkeypatch, tmp_path, stops=1)
    bench = lock.Bench("", "", "", tmp_path, [], {}, step=3.2e-12)
    data, found, pieces, cpu, marks = lock.simulate(bench, "piece", 1e-7, 0.25, 5e9, [])
    assert steps == [3.2e-12, pytest.approx(3.2e-12 * lock.RETRY_STEP_SCALE, rel=1e-9)]
    assert cpu == 20.0 and found["fb_period"] == 3.2e-09
    # the stopped run's CPU counts towards every measurement of the one after it
    assert marks == {1: 15.0} and len(pieces) == 1


def test_piece_stopped_twice_on_the_time_step_fails(monkeypatch, tmp_path):
    steps = _fake_pieces(monkeypatch, tmp_path, stops=2)
    bench = lock.Bench("", "", "", tmp_path, [], {}, step=3.2e-12)
    with pytest.raises(lock.LockError):
        lock.simulate(bench, "piece", 1e-7, 0.25, 5e9, [])
    assert len(steps) == 2


def test_released_run_must_reach_its_end(monkeypatch, tmp_path):
    _fake_pieces(monkeypatch, tmp_path, stops=0, released=True)
    bench = lock.Bench("", "", "", tmp_path, [], {}, step=3.2e-12)
    # the waveform ends at the warm-up, short of run_end
    with pytest.raises(lock.LockError, match="stopped at"):
        lock.simulate(bench, "piece", 1e-7, 0.25, 5e9, [])
    # a run_end that does not follow from the run's length and measurements
    with pytest.raises(lock.LockError, match="run_end"):
        lock.simulate(bench, "piece", 2e-7, 0.25, 5e9, [])


def test_log_problems_keeps_ngspice_errors_and_skips_trim_lines():
    log = ("trim piece 1 shift 0 period 3.19e-09 error 2.3\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"
           "Error: no such vector\n")
    assert lock.log_problems(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                      "Error: no such vector"]
    assert lock.log_problems("trim piece 2 shift -0.002 period 3.2e-09 error 0.06\n") == []
