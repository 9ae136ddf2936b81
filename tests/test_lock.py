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


# trim pieces

def test_trim_step_from_the_fitted_gain_then_the_secant():
    kvco = 6e9
    period = lock.T_REF * (1 + 1e-3)
    first = lock.trim_step([(0.3, period)], kvco)
    # 0.1% slow is 6.25 MHz, about 1.04 mV at 6 GHz/V
    assert first == pytest.approx(lock.F_TARGET * 1e-3 / kvco, rel=0.01)
    # a secant that says the slope is half the fitted one doubles the move
    slope = -period ** 2 * kvco / lock.N_DIV / 2
    second = lock.trim_step([(0.3, period), (0.301, period + slope * 1e-3)], kvco)
    assert second == pytest.approx((lock.T_REF - period - slope * 1e-3) / slope)
    with pytest.raises(lock.LockError):
        lock.trim_step([(0.3, period), (0.301, period + 1e-15)], kvco)
    with pytest.raises(lock.LockError):
        lock.trim_step([], kvco)


class Trimmed:
    """simulate() stood in by a ring whose fb period follows vctrl through a curved gain."""

    def __init__(self, lock_level, gain, tolerance=lock.TRIM_TOLERANCE):
        self.lock_level, self.gain, self.tolerance, self.calls = lock_level, gain, tolerance, []

    def __call__(self, bench, name, t_stop, preset, kvco, save, phase_step):
        level = preset["vctrl"]
        self.calls.append(dict(preset))
        offset = level - self.lock_level
        free = lock.F_TARGET + self.gain * offset * (1 - 3 * offset)
        error = abs(free - lock.F_TARGET) / kvco
        found = {"fb_period": lock.N_DIV / free, "free_hz": free, "preset_error_mv": error * 1e3}
        if error <= self.tolerance:
            found["release_time"] = lock.WARM_UP + 2e-9
        return {}, found, 100.0, 80.0


def trim_bench(tmp_path):
    return lock.Bench("h", "b", "c", tmp_path, ["nz", "vctrl", "vctrl1"])


def test_trim_pieces_reach_the_tolerance(tmp_path, monkeypatch):
    fake = Trimmed(0.2630, 5.0e9)
    monkeypatch.setattr(lock, "simulate", fake)
    monkeypatch.setattr(lock, "check_bias", lambda data: None)
    monkeypatch.setattr(lock, "check_codes", lambda data, band, code: None)
    (tmp_path / "transistor1.dat").write_text("")
    preset = {"xcore.xlpf.nz": 0.2660, "vctrl": 0.2658, "xcore.vctrl1": 0.2661}
    log = []
    # the fitted gain is 15% off, so the first move falls short
    run = lock.released_run(trim_bench(tmp_path), "transistor", 1e-7, preset, 5.75e9, [],
                            8, 5, log)
    assert run.pieces == len(fake.calls) <= lock.TRIM_PIECES
    assert run.found["preset_error_mv"] <= lock.TRIM_TOLERANCE * 1e3
    assert run.trim_cpu == pytest.approx(100.0 * (run.pieces - 1) + 80.0)
    # every node moves with vctrl, so their differences stay as the settling run left them
    for call in fake.calls:
        assert call["xcore.xlpf.nz"] - call["vctrl"] == pytest.approx(0.0002)
        assert call["xcore.vctrl1"] - call["vctrl"] == pytest.approx(0.0003)
    assert len([line for line in log if " piece " in line]) == run.pieces


def test_trim_pieces_stop_at_their_count(tmp_path, monkeypatch):
    fake = Trimmed(0.2630, 5.0e9, tolerance=0.0)
    monkeypatch.setattr(lock, "simulate", fake)
    monkeypatch.setattr(lock, "check_bias", lambda data: None)
    monkeypatch.setattr(lock, "check_codes", lambda data, band, code: None)
    preset = {"xcore.xlpf.nz": 0.2660, "vctrl": 0.2658, "xcore.vctrl1": 0.2661}
    with pytest.raises(lock.LockError):
        lock.released_run(trim_bench(tmp_path), "transistor", 1e-7, preset, 5.75e9, [], 8, 5, [])
    assert len(fake.calls) == lock.TRIM_PIECES


def test_deck_presets_every_filter_node(tmp_path):
    bench = trim_bench(tmp_path)
    preset = {"xcore.xlpf.nz": 0.26601, "vctrl": 0.26582, "xcore.vctrl1": 0.26613}
    text = lock.deck(bench, 1e-7, preset, 5.7e9, ["v(fb)"], "piece", phase_step=17e-12)
    assert ".ic v(xcore.xlpf.nz)=0.266010 v(vctrl)=0.265820 v(xcore.vctrl1)=0.266130" in text
    assert f"let ref_edge = step_fb - {27e-12:.6e}" in text
    assert f"if preset_error_mv le {lock.TRIM_TOLERANCE * 1e3:.4f}" in text
    del preset["xcore.vctrl1"]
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
    def __init__(self, cpu, warm_cpu):
        self.cpu, self.warm_cpu = cpu, warm_cpu


def test_route_from_the_timed_piece():
    t_piece = lock.WARM_UP + 50e-9
    rate, whole, runs = lock.route(400.0, Piece(600.0, 450.0), t_piece, lock.WARM_UP + 1000e-9)
    assert rate == pytest.approx(3.0)
    assert whole == pytest.approx(400.0 + 450.0 + 3000.0)
    assert runs == 2
    rate, whole, runs = lock.route(400.0, Piece(475.0, 450.0), t_piece, lock.WARM_UP + 1000e-9)
    assert rate == pytest.approx(0.5)
    assert whole == pytest.approx(1350.0) and runs == 1
    # exactly at the limit the single run stays
    _, whole, runs = lock.route(lock.ROUTE_LIMIT - 950.0, Piece(475.0, 450.0), t_piece,
                                lock.WARM_UP + 1000e-9)
    assert whole == pytest.approx(lock.ROUTE_LIMIT) and runs == 1


def test_route_refuses_a_piece_it_cannot_read():
    t_piece = lock.WARM_UP + 50e-9
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(600.0, None), t_piece, lock.WARM_UP + 1000e-9)
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(400.0, 450.0), t_piece, lock.WARM_UP + 1000e-9)
    with pytest.raises(lock.LockError):
        lock.route(400.0, Piece(600.0, 450.0), lock.WARM_UP, lock.WARM_UP + 1000e-9)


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


def code_record(switch):
    """Code nets that change from their reset values to band 8, code 5 at switch."""
    time_axis = np.arange(0.0, lock.WARM_UP + 1e-9, 0.1e-9)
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


def _piece_log(stopped):
    lines = ["fb_period = 3.2e-09", "free_hz = 6.25e+09", "preset_error_mv = 0.1"]
    if stopped:
        lines.insert(0, "doAnalyses: TRAN:  Timestep too small; time = 8.99e-11")
    return "\n".join(lines) + "\n"


def _fake_pieces(monkeypatch, tmp_path, stops):
    steps = []

    def run_timed(run_dir, name, text):
        steps.append(float(text))
        stopped = len(steps) <= stops
        (tmp_path / f"{name}.log").write_text(_piece_log(stopped))
        (tmp_path / f"{name}.dat").write_text(
            "time v(fb)\n0 0\n%g 0.1\n%g 0.2\n" % (lock.WARM_UP / 2, lock.WARM_UP))
        return 0, 10.0, 5.0

    monkeypatch.setattr(lock, "deck", lambda bench, *args: f"{bench.step}")
    monkeypatch.setattr(lock, "run_timed", run_timed)
    return steps


def test_piece_stopped_on_the_time_step_runs_again_finer(monkeypatch, tmp_path):
    steps = _fake_pieces(monkeypatch, tmp_path, stops=1)
    bench = lock.Bench("", "", "", tmp_path, [], step=3.2e-12)
    data, found, cpu, warm_cpu = lock.simulate(bench, "piece", 1e-7, 0.25, 5e9, [])
    assert steps == [3.2e-12, pytest.approx(3.2e-12 * lock.RETRY_STEP_SCALE, rel=1e-9)]
    assert cpu == 20.0 and found["fb_period"] == 3.2e-09


def test_piece_stopped_twice_on_the_time_step_fails(monkeypatch, tmp_path):
    steps = _fake_pieces(monkeypatch, tmp_path, stops=2)
    bench = lock.Bench("", "", "", tmp_path, [], step=3.2e-12)
    with pytest.raises(lock.LockError):
        lock.simulate(bench, "piece", 1e-7, 0.25, 5e9, [])
    assert len(steps) == 2
