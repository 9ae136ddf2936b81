import re
from pathlib import Path

import pytest

from vilka import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "divider.sp"
IDEAL = ROOT / "tests" / "cases" / "divider_ideal.sp"

PERIOD_16 = 1e12 / (16 * 312.5e6)
PERIOD_20 = 1e12 / (20 * 312.5e6)
PERIOD_24 = 1e12 / (24 * 312.5e6)
RUNS = 12


def run_bench(tmp_path, case_text=None, **params):
    case = case_text or IDEAL.read_text()
    for name, value in params.items():
        case, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", case)
        assert count == 1, name
    bench = BENCH.read_text()
    deck = bench.replace(".include $ROOT/spice/divider.sp", case)
    deck = deck.replace(".include $ROOT/spice/ring.sp", "")
    assert deck.count(".include") == bench.count(".include") - 2
    log = spice.run_text(spice.header_text("tt") + deck, tmp_path)
    return spice.figures(log)


def test_known_answers(tmp_path):
    found = run_bench(tmp_path)
    assert found["ring_fmax_ghz"] == pytest.approx(10.2, abs=0.02)
    assert found["cell1_fmax_ghz"] == pytest.approx(10.5)
    assert found["cell1_covers_ring"] == 1
    assert found["ratio_errors"] == 0
    assert found["cell2_swing_mv"] == pytest.approx(1400, abs=20)
    assert found["hold_margin_ps"] == pytest.approx(30, abs=0.5)
    assert found["setup_margin_pct"] == pytest.approx(100 * (PERIOD_24 - 30) / PERIOD_24, abs=0.5)
    assert found["divider_power_mw"] == pytest.approx(0.49, rel=0.01)
    assert found["launch_min_pct"] == pytest.approx(100 * 20 / PERIOD_16, abs=0.3)
    assert found["launch_max_pct"] == pytest.approx(100 * 20 / PERIOD_24, abs=0.3)


def test_launch_worst_taken_from_the_first_run_too(tmp_path):
    found = run_bench(tmp_path, launch16="15p")
    assert found["launch_max_pct"] == pytest.approx(100 * 35 / PERIOD_16, abs=0.3)
    assert found["launch_min_pct"] == pytest.approx(100 * 20 / PERIOD_20, abs=0.3)


def test_fb_launched_before_the_capturing_edge(tmp_path):
    found = run_bench(tmp_path, launch="-60p")
    assert found["launch_min_pct"] == pytest.approx(-100 * 60 / PERIOD_24, abs=0.3)


def test_fb_launched_half_a_period_late(tmp_path):
    found = run_bench(tmp_path, launch="90p")
    assert found["launch_max_pct"] == pytest.approx(100 * 90 / PERIOD_24, abs=0.3)
    assert found["launch_max_pct"] > 50


@pytest.mark.parametrize("limit_by2, limit_by3", [("11g", "9g"), ("9g", "11g")])
def test_fmax_is_the_worse_of_both_ratios(tmp_path, limit_by2, limit_by3):
    found = run_bench(tmp_path, flimit0=limit_by2, flimit1=limit_by3)
    assert found["cell1_fmax_ghz"] == pytest.approx(8.5)


def test_limit_above_the_old_sweep_is_measured(tmp_path):
    found = run_bench(tmp_path, flimit0="31g", flimit1="27g", fring="26g")
    assert found["cell1_fmax_ghz"] == pytest.approx(26.5)
    assert found["ring_fmax_ghz"] == pytest.approx(26, abs=0.05)
    assert found["cell1_covers_ring"] == 1


def test_ring_above_the_cell_limit(tmp_path):
    found = run_bench(tmp_path, fring="10.8g")
    assert found["ring_fmax_ghz"] == pytest.approx(10.8, abs=0.02)
    assert found["cell1_covers_ring"] == 0


def test_late_data_shrinks_setup_at_the_fastest_ring(tmp_path):
    found = run_bench(tmp_path, dchange="100p")
    assert found["hold_margin_ps"] == pytest.approx(100, abs=0.5)
    assert found["setup_margin_pct"] == pytest.approx(100 * (PERIOD_24 - 100) / PERIOD_24, abs=0.5)


def test_wrong_ratio_counts_every_run(tmp_path):
    found = run_bench(tmp_path, ratio_offset=1)
    assert found["ratio_errors"] == RUNS


@pytest.mark.parametrize("offset", [1, -1])
def test_wrong_cell2_count_is_an_error(tmp_path, offset):
    found = run_bench(tmp_path, cell2_offset=offset)
    assert found["ratio_errors"] == RUNS


def test_dead_cells_ring_and_stopped_data_fail(tmp_path):
    case = IDEAL.read_text()
    case = re.sub(r"^Bout .*$", "Bout out vss V = v(vdd, vss) / 2", case, flags=re.M)
    case = re.sub(r"^Bin .*$", "Bin outb vss V = v(vdd, vss) / 2", case, flags=re.M)
    case = re.sub(r"^Bout2 .*$", "Bout2 out2 vss V = v(vdd, vss) / 2", case, flags=re.M)
    case = re.sub(r"^Bout2b .*$", "Bout2b out2b vss V = v(vdd, vss) / 2", case, flags=re.M)
    case = re.sub(r"^Bph0 .*$", "Bph0 ph0 vss V = 0", case, flags=re.M)
    case = re.sub(r"^Bdata .*$", "Bdata mod1c vss V = 0", case, flags=re.M)
    case = re.sub(r"^Bfb .*$", "Bfb fb vss V = 0", case, flags=re.M)
    found = run_bench(tmp_path, case)
    assert found["ring_fmax_ghz"] == 0
    assert found["cell1_fmax_ghz"] == 0
    assert found["cell1_covers_ring"] == 0
    assert found["ratio_errors"] == RUNS
    assert found["cell2_swing_mv"] == pytest.approx(0, abs=1)
    assert found["setup_margin_pct"] < 0
    assert found["hold_margin_ps"] < 0
    assert found["launch_min_pct"] < 0


def test_missing_divider_fails(tmp_path):
    case = re.sub(r"^\.subckt divider .*?^\.ends\n", "", IDEAL.read_text(), flags=re.M | re.S)
    assert ".subckt divider" not in case
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, case)
