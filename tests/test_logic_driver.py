import ast
import json
from pathlib import Path

import pytest

from vilka.benches import logic

CASES = Path(__file__).parent / "cases"
BROKEN = "module vilka_ctrl (input logic pclk);\n  wire w =\nendmodule\n"


def test_lock_time_from_release():
    lock = logic.Trace([(0.0, 0), (1.0e-6, 1), (1.2e-6, 0), (2.0e-6, 1)])
    assert logic.lock_time_us(lock, 0.1e-6) == pytest.approx(0.9)
    assert logic.lock_time_us(lock, 1.1e-6) == pytest.approx(0.9)
    assert logic.lock_time_us(lock, 2.5e-6) is None


def test_lock_already_high_is_no_rise():
    lock = logic.Trace([(0.0, 1), (3.0e-6, 0)])
    assert logic.lock_time_us(lock, 0.0) is None


def test_flag_window():
    lor = logic.Trace([(0.0, 0), (1.0e-6, 1), (1.5e-6, 0)])
    assert lor.high_within(0.5e-6, 1.2e-6)
    assert lor.high_within(1.2e-6, 2.0e-6)
    assert not lor.high_within(1.6e-6, 3.0e-6)
    assert not lor.high_within(0.0, 0.9e-6)
    assert lor.value_at(1.49e-6) == 1 and lor.value_at(1.51e-6) == 0


def test_results_of_each_kind():
    names = ("cold_start_n16", "cold_start_n20", "refused_writes", "ndiv_change", "lor_fast_fb")
    results = logic.read_results(CASES / "logic_results.xml", names)
    assert results == {"cold_start_n16": False, "cold_start_n20": True, "refused_writes": False,
                       "ndiv_change": False, "lor_fast_fb": False}


def test_failures_count_the_reset_test():
    results = {"first": True, "second": False, "third": False}
    assert logic.failed_cases(results, True) == ["second", "third"]
    assert logic.failed_cases(results, False) == ["second", "third", logic.RESET_TEST]
    assert logic.failed_cases({"first": True}, True) == []


@pytest.mark.parametrize("name", ["logic_results_cut.xml", "missing.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(logic.SimulationError):
        logic.read_results(CASES / name, ["cold_start_n20"])


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "empty.xml"
    path.write_text("<testsuites><testsuite name='logic_cases' tests='0'/></testsuites>")
    with pytest.raises(logic.SimulationError):
        logic.read_results(path, ["cold_start_n20"])


def test_case_list_matches_the_tests():
    source = (logic.TB / "logic_cases.py").read_text()
    tests = [node.name for node in ast.parse(source).body
             if isinstance(node, ast.AsyncFunctionDef)
             and "cocotb.test()" in map(ast.unparse, node.decorator_list)]
    assert tests == list(logic.CASES)


def test_a_failed_fit_stops_the_bench(monkeypatch, tmp_path, capsys):
    from vilka import fit

    def broken(run_dir, corner=None):
        raise fit.FitError("park levels out of order")

    monkeypatch.setattr(fit, "fit", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main([]) == 1
    out = capsys.readouterr()
    assert "failures" not in out.out
    assert "park levels out of order" in out.err


def test_parameters_from_the_fit(monkeypatch, tmp_path):
    from vilka import fit
    from vilka.loop import LoopParams

    fitted = LoopParams.nominal("ff")
    monkeypatch.setattr(fit, "fit", lambda run_dir, corner=None: fitted)
    assert logic.bench_params(tmp_path) == (fitted, "fit at tt")


@pytest.mark.parametrize("source", [None, BROKEN])
def test_a_bench_that_cannot_build_exits_nonzero(monkeypatch, tmp_path, capsys, source):
    from vilka.loop import LoopParams

    rtl = tmp_path / "rtl"
    rtl.mkdir()
    if source:
        (rtl / "vilka_ctrl.sv").write_text(source)
    params = tmp_path / "tt.json"
    LoopParams.nominal("tt").save(params)
    monkeypatch.setattr(logic, "RTL", rtl)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--params", str(params)]) == 1
    assert "failures" not in capsys.readouterr().out


def fake_simulation(monkeypatch, write):
    """Cold starts with the simulator replaced by write(env, result_path)."""
    monkeypatch.setattr(logic, "build", lambda build_dir: Path(build_dir).mkdir(parents=True, exist_ok=True))

    def simulate(sim, build_dir, module, env, cases=None, name=None):
        write(env, Path(env["VILKA_RESULT"]))

    monkeypatch.setattr(logic, "simulate", simulate)


def test_cold_starts_keep_the_order_asked(monkeypatch, tmp_path):
    def write(env, path):
        starts = json.loads(env["VILKA_STARTS"])
        path.write_text(json.dumps([{"n": n, "phase": phase, "lock_us": n / 10 + phase}
                                    for n, phase in starts]))

    fake_simulation(monkeypatch, write)
    starts = [(24, 0.5), (16, 0.0), (20, 0.125)]
    results = logic.cold_starts(tmp_path / "params.json", starts, tmp_path / "build")
    assert [(result["n"], result["phase"]) for result in results] == starts
    assert results[1]["lock_us"] == pytest.approx(1.6)
    assert logic.cold_start(tmp_path / "params.json", 17, 0.25, tmp_path / "build")["n"] == 17


@pytest.mark.parametrize("text", [None, "", "{not json", "[{}]", "{}"])
def test_cold_starts_without_whole_results_fail(monkeypatch, tmp_path, text):
    def write(env, path):
        if text is not None:
            path.write_text(text)

    fake_simulation(monkeypatch, write)
    with pytest.raises(logic.SimulationError):
        logic.cold_starts(tmp_path / "params.json", [(16, 0.0), (20, 0.0)], tmp_path / "build")


def test_no_cold_start_asked_fails(tmp_path):
    with pytest.raises(logic.SimulationError):
        logic.cold_starts(tmp_path / "params.json", [], tmp_path / "build")


def test_slip_stimulus_releases_fast_from_vpark_hi():
    import sys

    from vilka.loop import LoopParams

    if str(logic.TB) not in sys.path:
        sys.path.insert(0, str(logic.TB))
    import logic_cases as cases

    params = LoopParams.nominal("tt")
    shape = cases.slip_shape(params)
    ratio = cases.SLIP_BAND_RATIO

    # the search keeps the band fast at vpark_mid and finds the next one slow
    assert 64 * shape(params.vpark_mid) > 65
    assert 64 * shape(params.vpark_mid) / ratio < 63

    # settled bracket counts straddle 128, and the high one lies nearer
    low, high = 128 * shape(params.vpark_lo), 128 * shape(params.vpark_hi)
    assert low <= 125 and high >= 131
    assert low + high <= 250
    assert high == pytest.approx(128 * 1.8)
    # still far below while the park settles from vpark_mid
    assert 128 * shape(params.vpark_lo + 0.035) < 20

    # lock point on a slope of 2 per volt, about 60 mV above vpark_lo
    lock = params.vpark_lo + 0.06
    assert shape(lock) == pytest.approx(1.0)
    assert (shape(lock + 0.005) - shape(lock - 0.005)) / 0.01 == pytest.approx(2.0)
