from pathlib import Path

import numpy as np
import pytest

from vilka import cosim, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"
NETS = ["band4", "band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0",
        "p3", "p2", "p1", "p0", "ctrl_lock"]


def codes_at(data, time):
    row = data[np.searchsorted(data[:, 0], time)]
    bits = "".join("1" if value > 0.35 else "0" for value in row[1::2])
    return int(bits[0:5], 2), int(bits[5:9], 2), int(bits[9:13], 2), bits[13] == "1"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("cosim"))


def test_presets_reach_the_outputs_and_lock_rises(library):
    run_dir = library.parent
    (run_dir / "ctrl_lines.spice").write_text(cosim.deck_lines(library, 11, 7, 19))
    spice.run_text(DECK.read_text(), run_dir, "ctrl_cosim")
    data = np.loadtxt(run_dir / "ctrl_codes.txt")
    assert data.shape[1] == 2 * len(NETS)

    # bias wait of 64 cycles, then a 128-cycle count before the flag
    assert codes_at(data, 400e-9) == (11, 7, 3, False)
    assert codes_at(data, 899e-9) == (11, 7, 3, True)


def test_garbled_source_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "ctrl_cosim.sv"
    garbled.write_text(cosim.WRAPPER.read_text().replace("endmodule", ""))
    monkeypatch.setattr(cosim, "WRAPPER", garbled)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path / "run")


@pytest.mark.parametrize("band, icp, n", [(32, 8, 20), (16, 3, 20), (16, 8, 25), (16, 8, 15)])
def test_codes_out_of_range_are_refused(band, icp, n):
    with pytest.raises(ValueError):
        cosim.deck_lines("ctrl_cosim.so", band, icp, n)
