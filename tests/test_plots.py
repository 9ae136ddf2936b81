import json
import math
from pathlib import Path

import numpy as np
import pytest

from vilka import plots
from vilka.plots import PlotError

CASE = Path(__file__).parent / "cases" / "jitter_synthetic.json"


def case():
    return json.loads(CASE.read_text())


def written(tmp_path, data, name="jitter.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def flat(data, levels):
    """The case with each source's S_phi flat at the given level, the jitter made consistent."""
    points = len(data["frequency_hz"])
    data["sources"] = {name: [level] * points for name, level in levels.items()}
    data["jitter_ps"] = {name: 0.1 for name in levels}
    data["total_jitter_ps"] = 0.1 * math.sqrt(len(levels))
    return data


# reading

def test_synthetic_case_reads():
    data = plots.read_jitter(CASE)
    points = len(data["frequency_hz"])
    assert points == 41
    assert set(data["sources"]) == set(data["jitter_ps"])
    assert all(values.shape == (points,) for values in data["sources"].values())
    assert "synthetic" in data["estimate"]


@pytest.mark.parametrize("key", ["frequency_hz", "sources", "free_running", "total_jitter_ps",
                                 "band_hz", "estimate"])
def test_missing_key_is_refused(tmp_path, key):
    data = case()
    del data[key]
    with pytest.raises(PlotError, match=key):
        plots.read_jitter(written(tmp_path, data))


@pytest.mark.parametrize("group", ["sources", "free_running"])
def test_nan_in_a_spectrum_is_refused(tmp_path, group):
    data = case()
    name = next(iter(data[group]))
    data[group][name][7] = float("nan")
    with pytest.raises(PlotError, match="NaN"):
        plots.read_jitter(written(tmp_path, data))


def test_nan_figure_is_refused(tmp_path):
    data = case()
    data["total_jitter_ps"] = float("nan")
    with pytest.raises(PlotError, match="NaN"):
        plots.read_jitter(written(tmp_path, data))


@pytest.mark.parametrize("group", ["sources", "free_running"])
def test_spectrum_of_the_wrong_length_is_refused(tmp_path, group):
    data = case()
    name = next(iter(data[group]))
    data[group][name] = data[group][name][:-1]
    with pytest.raises(PlotError, match="41 values"):
        plots.read_jitter(written(tmp_path, data))


def test_grid_of_the_wrong_length_is_refused(tmp_path):
    data = case()
    data["frequency_hz"] = data["frequency_hz"][:-1]
    with pytest.raises(PlotError, match="40 values"):
        plots.read_jitter(written(tmp_path, data))


def test_negative_s_phi_is_refused(tmp_path):
    data = case()
    data["sources"]["pump"][3] = -1e-15
    with pytest.raises(PlotError, match="not negative"):
        plots.read_jitter(written(tmp_path, data))


def test_cut_file_is_refused(tmp_path):
    path = tmp_path / "jitter.json"
    path.write_text(CASE.read_text()[:1500])
    with pytest.raises(PlotError):
        plots.read_jitter(path)
    with pytest.raises(PlotError):
        plots.read_jitter(tmp_path / "none.json")


def test_total_in_another_unit_is_refused(tmp_path):
    data = case()
    data["total_jitter_ps"] *= 1e3
    with pytest.raises(PlotError, match="add up"):
        plots.read_jitter(written(tmp_path, data))


def test_other_band_is_refused(tmp_path):
    data = case()
    data["band_hz"] = [1e4, 156e6]
    with pytest.raises(PlotError, match="jitter band"):
        plots.read_jitter(written(tmp_path, data))


def test_jitter_of_an_unknown_source_is_refused(tmp_path):
    data = case()
    data["jitter_ps"]["bias"] = data["jitter_ps"].pop("pump")
    with pytest.raises(PlotError, match="exactly the sources"):
        plots.read_jitter(written(tmp_path, data))


# levels and labels

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_known_s_phi_gives_its_level(tmp_path, order):
    # L = 10 log10(S_phi / 2): 2e-12 rad^2/Hz is -120 dBc/Hz and 6e-12 is -115.23
    given = {"a": 2e-12, "b": 6e-12}
    data = plots.read_jitter(written(tmp_path, flat(case(), {name: given[name] for name in order})))
    levels, total, _ = plots.phase_noise_levels(data)
    np.testing.assert_allclose(levels["a"], -120.0, rtol=0, atol=1e-9)
    np.testing.assert_allclose(levels["b"], 10 * math.log10(3e-12), rtol=0, atol=1e-9)
    np.testing.assert_allclose(total, 10 * math.log10(4e-12), rtol=0, atol=1e-9)


def test_free_running_is_the_sum_of_its_parts():
    data = plots.read_jitter(CASE)
    _, _, free_running = plots.phase_noise_levels(data)
    parts = sum(data["free_running"].values())
    np.testing.assert_allclose(free_running, 10 * np.log10(parts / 2), rtol=0, atol=1e-9)


@pytest.mark.parametrize("jitter_ps, text", [(1.234, "1.23 ps"), (0.352, "352 fs"),
                                             (0.0052, "5.2 fs"), (12.0, "12.00 ps")])
def test_jitter_text(jitter_ps, text):
    assert plots.jitter_text(jitter_ps) == text
