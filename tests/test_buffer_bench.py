"""Pulse and power measurement of the buffer bench, on known clk_out waveforms."""
from pathlib import Path

import pytest

from vilka import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def measurement():
    text = (ROOT / "benches" / "buffer.sp").read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run_case(name, tmp_path):
    deck = (CASES / name).read_text() + measurement() + "\n.end\n"
    return spice.figures(spice.run_text(deck, tmp_path))


@pytest.mark.parametrize("name", ["buffer_pulses_short_high.sp", "buffer_pulses_short_low.sp"])
def test_narrowest_pulse_either_level(name, tmp_path):
    found = run_case(name, tmp_path)
    assert found["min_pulse_pct"] == pytest.approx(30.0, abs=0.3)


def test_power_from_supply_current(tmp_path):
    found = run_case("buffer_pulses_short_high.sp", tmp_path)
    assert found["buffer_power_uw"] == pytest.approx(700.0, rel=0.01)
    assert found["gate_power_uw"] == pytest.approx(70.0, rel=0.01)


@pytest.mark.parametrize("name", ["buffer_pulses_stuck_on.sp", "buffer_pulses_flat.sp",
                                  "buffer_pulses_lost.sp"])
def test_gate_not_toggling_fails(name, tmp_path):
    with pytest.raises(spice.SimulationError, match="error: "):
        run_case(name, tmp_path)


def test_missing_output_fails(tmp_path):
    deck = (CASES / "buffer_pulses_short_high.sp").read_text().replace("clk_out", "other")
    with pytest.raises(spice.SimulationError):
        spice.run_text(deck + measurement() + "\n.end\n", tmp_path)


def test_deck_conventions():
    lines = (ROOT / "benches" / "buffer.sp").read_text().splitlines()
    assert lines[0].startswith("* VILKA")
    text = "\n".join(lines[1:])
    assert "{vdd}" in text
    assert "*wire_scale}" in text
    assert ".lib" not in text and "7nm_" not in text
