import pytest

from vilka.benches import model
from vilka.loop import LoopParams

@pytest.fixture(scope="module")
def params():
    return LoopParams.nominal()


def locking_band(params, n):
    """The first band whose lock point lies in the locking window."""
    for band in range(32):
        vctrl = params.lock_vctrl(band, n * params.f_ref, params.vpark_lo, params.vpark_hi)
        if vctrl is not None:
            return band, vctrl


def results_for(params, lock_us=2.0, code=6, no_lock=()):
    results = {}
    for n in model.N_RANGE:
        band, vctrl = locking_band(params, n)
        phases = model.START_PHASES if n in model.PHASE_N else model.START_PHASES[:1]
        for phase in phases:
            locked = (n, phase) not in no_lock
            results[n, phase] = {"lock_us": lock_us + n / 100 + phase if locked else None,
                                 "band": band, "icp": code, "cal_fail": 0,
                                 "vctrl_locked": vctrl if locked else None}
    return results


def test_least_margin_picks_the_value_nearest_a_limit_in_either_order():
    assert model.least_margin([7e6, 12e6, 23e6]) == 23e6
    assert model.least_margin([23e6, 12e6, 7e6]) == 23e6
    assert model.least_margin([6.5e6, 12e6, 20e6]) == 6.5e6
    assert model.least_margin([20e6, 12e6, 6.5e6]) == 6.5e6
    assert model.least_margin([30e6, 4e6]) == 4e6
    with pytest.raises(model.ModelError):
        model.least_margin([])


def test_judge_reads_the_worst_figures(params):
    figures, lines = model.judge(params, results_for(params))
    assert figures["cold_start_us"] == pytest.approx(2.0 + 0.24 + 7 / 8)
    assert figures["bandwidth_low_mhz"] < figures["bandwidth_high_mhz"]
    assert 6 < figures["bandwidth_low_mhz"] and figures["bandwidth_high_mhz"] < 24
    assert figures["peaking_db"] < 2
    assert 45 < figures["phase_margin_deg"] < 90
    # every cold start at its lock point and at both park levels
    assert len([line for line in lines if line.startswith("N=")]) == 3 * (6 + 3 * 8)


@pytest.mark.parametrize("strong, weak", [((24, 0.625), (16, 0.25)), ((16, 0.25), (24, 0.625))])
def test_judge_finds_the_worst_start_in_either_order(params, strong, weak):
    results = results_for(params)
    results[strong]["icp"] = 12
    results[weak]["icp"] = 4
    figures, lines = model.judge(params, results)
    plain, _ = model.judge(params, results_for(params))
    assert figures["bandwidth_high_mhz"] > 1.4 * plain["bandwidth_high_mhz"]
    assert figures["bandwidth_low_mhz"] < plain["bandwidth_low_mhz"] / 1.2
    for label, (n, phase) in (("highest bandwidth", strong), ("lowest bandwidth", weak),
                              ("most peaking", weak), ("least phase margin", strong)):
        assert any(line.startswith(label) and line.endswith(f"at N={n} phase {phase:.3f}")
                   for line in lines), label


def test_pump_code_moves_the_bandwidth(params):
    low, _ = model.judge(params, results_for(params, code=4))
    high, _ = model.judge(params, results_for(params, code=15))
    assert high["bandwidth_low_mhz"] > 2.5 * low["bandwidth_low_mhz"]


def test_missing_lock_counts_as_far_over_the_limit(params):
    figures, lines = model.judge(params, results_for(params, no_lock=[(24, 0.375)]))
    assert figures["cold_start_us"] == model.NO_LOCK_US
    assert any("no lock" in line for line in lines)


def test_failed_calibration_at_any_start_phase_leaves_no_bandwidth(params):
    results = results_for(params)
    results[24, 0.5].update(lock_us=None, vctrl_locked=None, cal_fail=1)
    figures, lines = model.judge(params, results)
    assert "bandwidth_mhz" not in figures and "phase_margin_deg" not in figures
    assert any("no lock point at N=24 phase 0.500" in line for line in lines)


def test_failed_calibration_at_any_n_leaves_no_bandwidth(params):
    results = results_for(params)
    results[19, 0.0].update(lock_us=None, vctrl_locked=None, cal_fail=1)
    figures, lines = model.judge(params, results)
    assert "bandwidth_mhz" not in figures and "peaking_db" not in figures
    assert figures["cold_start_us"] == model.NO_LOCK_US
    assert any("no lock point at N=19 phase 0.000" in line for line in lines)


def test_cold_start_covers_every_n(params):
    figures, _ = model.judge(params, results_for(params, lock_us=1.0, no_lock=[(17, 0.0)]))
    assert figures["cold_start_us"] == model.NO_LOCK_US


@pytest.mark.parametrize("start, field", [((20, 0.0), "band"), ((24, 0.875), "icp"),
                                          ((16, 0.5), "vctrl_locked")])
def test_missing_result_field_fails(params, start, field):
    results = results_for(params)
    del results[start][field]
    with pytest.raises(KeyError):
        model.judge(params, results)


def test_settle_time_and_static_error_from_pump_mismatch(params):
    band, vctrl = locking_band(params, 20)
    settled, final = model.settle_time(params, band, 4, vctrl, 20)
    assert 0.1e-6 < settled < 0.4e-6
    assert abs(final) < 0.01e-12

    # up 10% strong: fb must lead by reset_pulse x 0.1 to balance the charge
    strong = LoopParams.nominal()
    strong.icp_up = [[1.1 * value for value in row] for row in strong.icp_up]
    strong.__post_init__()
    vctrl = strong.lock_vctrl(band, 20 * strong.f_ref)
    _, final = model.settle_time(strong, band, 8, vctrl, 20)
    assert final == pytest.approx(-0.1 * strong.reset_pulse, abs=0.2e-12, rel=0)


def test_cold_starts_cover_every_n_and_phase_in_one_call(monkeypatch, tmp_path):
    from vilka.benches import logic

    calls = []

    def cold_starts(params_path, starts, build_dir):
        calls.append(list(starts))
        return [{"n": n, "phase": phase} for n, phase in starts]

    monkeypatch.setattr(logic, "cold_starts", cold_starts)
    results = model.cold_starts(tmp_path / "params.json", tmp_path / "build")
    assert len(calls) == 1
    assert len(results) == 6 + 3 * 8
    assert all(result == {"n": n, "phase": phase} for (n, phase), result in results.items())
    assert {phase for n, phase in results if n == 24} == set(model.START_PHASES)
    assert {phase for n, phase in results if n == 19} == {0.0}


def test_cold_starts_that_cannot_run_fail(monkeypatch, tmp_path):
    from vilka.benches import logic

    def broken(params_path, starts, build_dir):
        raise logic.SimulationError("RTL build failed")

    monkeypatch.setattr(logic, "cold_starts", broken)
    with pytest.raises(model.ModelError):
        model.cold_starts(tmp_path / "params.json", tmp_path / "build")
