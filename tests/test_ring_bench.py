import math
import re
from pathlib import Path

import pytest

from vilka import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring.sp"
IDEAL_RING = ROOT / "tests" / "cases" / "ring_ideal.sp"

# light stand-ins for the ph0 loads, and the bias cell cut down to its park ladder
LOAD_STANDINS = """
.subckt ck_split ck ckp ckn vdd vss
Cin ck vss 1f
Rp ckp vss 1k
Rn ckn vss 1k
.ends
.subckt clk_gate ck en_async gck vdd vss
Cin ck vss 0.5f
Rg gck vss 1k
.ends
"""

VDD = 0.7
F_FAST = 10.0
STEP = 0.08
TUNE = 0.2


def bias_netlist():
    return (ROOT / "build" / "netlist" / "bias_beta.spice").read_text()


def ladder_only():
    lines = [line for line in bias_netlist().splitlines()
             if line.startswith((".subckt", ".ends", "Ra ", "Rm1 ", "Rm2 ", "Rl "))]
    assert len(lines) == 6
    return "\n".join(lines) + "\n"


def park_levels():
    """vpark_lo and vpark_hi from the bias cell's ladder, read from its netlist."""
    text = bias_netlist()
    ohms = {}
    for name in ("Ra", "Rm1", "Rm2", "Rl"):
        match = re.search(rf"^{name} \S+ \S+ \{{([0-9.]+)k\*res_scale\}}", text, re.M)
        ohms[name] = float(match.group(1))
    total = sum(ohms.values())
    return VDD * ohms["Rl"] / total, VDD * (ohms["Rl"] + ohms["Rm2"] + ohms["Rm1"]) / total


def frequency(band, vctrl, case):
    x = (vctrl - 0.15) / (VDD - 0.3)
    bow = case["bow"] if case["bow_first"] <= band <= case["bow_last"] else 0.0
    value = F_FAST / (1 + STEP * band) * math.exp(TUNE * x + bow * x * x)
    return value * (1 - case["dip"]) if band >= case["dip_band"] else value


def expected_figures(case):
    park_lo, park_hi = park_levels()
    low = [frequency(band, 0.15, case) for band in range(32)]
    high = [frequency(band, VDD - 0.15, case) for band in range(32)]
    overlap = min((high[band + 1] - low[band]) / low[band] * 100 for band in range(31))

    window_lo = [frequency(band, park_lo, case) for band in range(32)]
    window_hi = [frequency(band, park_hi, case) for band in range(32)]
    used = [window_hi[band] >= 5.0 and window_lo[band] <= 7.5 for band in range(32)]
    window_overlap = min((window_hi[band + 1] - window_lo[band]) / window_lo[band] * 100
                         for band in range(31) if used[band] or used[band + 1])

    width = (park_hi - park_lo) / 4
    spread = 0.0
    for band in (band for band in range(32) if used[band]):
        points = [frequency(band, park_lo + k * width, case) for k in range(5)]
        slopes = [math.log(points[k + 1] / points[k]) / width for k in range(4)]
        ratio = max(slopes) / min(slopes) if min(slopes) > 0 else 1e9
        spread = max(spread, ratio)
    return {"f_low_ghz": low[31], "f_high_ghz": high[0], "overlap_pct": overlap,
            "f_park_lo_ghz": window_lo[31], "f_park_hi_ghz": window_hi[0],
            "window_overlap_pct": window_overlap, "slope_spread": spread}


def case_of(dip_band=40, dip=0.0, bow=0.0, bow_first=0, bow_last=31, stop_band=40):
    return {"dip_band": dip_band, "dip": dip, "bow": bow, "bow_first": bow_first,
            "bow_last": bow_last, "stop_band": stop_band}


def run_bench(tmp_path, case, ring_text=None):
    values = " ".join(f"{key}={value}" for key, value in case.items())
    ring = (ring_text or IDEAL_RING.read_text()).replace(
        ".param f_fast=10g step=0.08 tune=0.2 bow=0 bow_first=0 bow_last=31 stop_band=40",
        f".param f_fast=10g step=0.08 tune=0.2 {values}")
    deck = BENCH.read_text().replace(".include $ROOT/spice/ring.sp", ring)
    assert deck != BENCH.read_text()
    text = spice.header_text("tt") + LOAD_STANDINS + ladder_only() + deck
    log = spice.run_text(text, tmp_path)
    return spice.figures(log)


def check(found, expected):
    for name in ("f_low_ghz", "f_high_ghz", "f_park_lo_ghz", "f_park_hi_ghz"):
        assert found[name] == pytest.approx(expected[name], rel=0.002), name
    for name in ("overlap_pct", "window_overlap_pct"):
        assert found[name] == pytest.approx(expected[name], abs=0.1), name
    assert found["slope_spread"] == pytest.approx(expected["slope_spread"], rel=0.03)


@pytest.mark.parametrize("dip_band, dip", [(5, 0.12), (9, 0.09)])
def test_worst_overlap_found_early_and_late(tmp_path, dip_band, dip):
    case = case_of(dip_band, dip)
    check(run_bench(tmp_path, case), expected_figures(case))


def test_gap_between_bands_reads_negative(tmp_path):
    case = case_of(7, 0.25)
    expected = expected_figures(case)
    assert expected["overlap_pct"] < -5 and expected["window_overlap_pct"] < -5
    check(run_bench(tmp_path, case), expected)


@pytest.mark.parametrize("band", [6, 14])
def test_worst_slope_band_found_early_and_late(tmp_path, band):
    case = case_of(bow=0.6, bow_first=band, bow_last=band)
    expected = expected_figures(case)
    assert expected["slope_spread"] > 1.3
    check(run_bench(tmp_path, case), expected)


def test_falling_slope_reads_as_failure(tmp_path):
    case = case_of(bow=-0.4, bow_first=8, bow_last=8)
    assert expected_figures(case)["slope_spread"] >= 1e9
    found = run_bench(tmp_path, case)
    assert found["slope_spread"] >= 1e9


def test_stopped_ring_fails(tmp_path):
    stopped = re.sub(r"^Bph0 .*$", "Bph0 ph0 vss V = v(vdd, vss) / 2", IDEAL_RING.read_text(),
                     flags=re.M)
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, case_of(), stopped)


def test_one_stopped_band_prints_no_figures(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, case_of(stop_band=20))
    log = (tmp_path / "run.log").read_text()
    assert "ring frequencies not measured" in log
    assert not spice.figures(log).keys() & expected_figures(case_of()).keys()
