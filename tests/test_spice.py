import os
import pytest

from vilka import spice


def test_spiceinit_is_written_once_and_whole(tmp_path):
    spice.spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    text = path.read_text()
    assert "set num_threads=1" in text and "bsimcmg.osdi" in text
    os.utime(path, (1, 1))
    spice.spiceinit(tmp_path)
    assert path.stat().st_mtime == 1
    assert [item.name for item in tmp_path.iterdir()] == [".spiceinit"]


def test_spiceinit_replaces_a_cut_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().endswith("bsimcmg.osdi\n")


def test_check_log_refuses_a_time_step_stop_and_a_singular_matrix():
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                 "Warning: singular matrix:  check node x"):
        with pytest.raises(spice.SimulationError):
            spice.check_log(f"{line}\nNo. of Data Rows : 10\n")
    spice.check_log("No. of Data Rows : 10\n")
