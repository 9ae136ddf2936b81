import re
from pathlib import Path

import pytest

from vilka import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring.sp"
IDEAL_RING = ROOT / "tests" / "cases" / "ring_ideal.sp"

F_FAST = 10.0
STEP = 0.08
TUNE = 0.2


def expected_frequency(band, high, dip_band, dip):
    frequency = F_FAST / (1 + STEP * band) * (1 + TUNE * high)
    return frequency * (1 - dip) if band >= dip_band else frequency


def expected_figures(dip_band, dip):
    low = [expected_frequency(band, 0, dip_band, dip) for band in range(32)]
    high = [expected_frequency(band, 1, dip_band, dip) for band in range(32)]
    overlap = min((high[band + 1] - low[band]) / low[band] * 100 for band in range(31))
    return {"f_low_ghz": low[31], "f_high_ghz": high[0], "overlap_pct": overlap}


def run_bench(tmp_path, dip_band, dip, ring_text=None):
    ring = (ring_text or IDEAL_RING.read_text()).replace(
        ".param f_fast=10g", f".param dip_band={dip_band} dip={dip} f_fast=10g")
    deck = BENCH.read_text().replace(".include $ROOT/spice/ring.sp", ring)
    assert deck != BENCH.read_text()
    log = spice.run_text(spice.header_text("tt") + deck, tmp_path)
    return spice.figures(log)


@pytest.mark.parametrize("dip_band, dip", [(5, 0.12), (27, 0.09)])
def test_worst_overlap_found_early_and_late(tmp_path, dip_band, dip):
    found = run_bench(tmp_path, dip_band, dip)
    expected = expected_figures(dip_band, dip)
    assert found["f_low_ghz"] == pytest.approx(expected["f_low_ghz"], rel=0.005)
    assert found["f_high_ghz"] == pytest.approx(expected["f_high_ghz"], rel=0.005)
    assert found["overlap_pct"] == pytest.approx(expected["overlap_pct"], abs=0.1)


def test_gap_between_bands_reads_negative(tmp_path):
    found = run_bench(tmp_path, 16, 0.25)
    expected = expected_figures(16, 0.25)
    assert expected["overlap_pct"] < -5
    assert found["overlap_pct"] == pytest.approx(expected["overlap_pct"], abs=0.1)


def test_stopped_ring_fails(tmp_path):
    stopped = re.sub(r"^Bph0 .*$", "Bph0 ph0 vss V = v(vdd, vss) / 2", IDEAL_RING.read_text(),
                     flags=re.M)
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, 40, 0.0, stopped)
