import pytest

from vilka import spice
from vilka.benches import flow

CASES = spice.ROOT / "tests" / "cases"


def readout_text(setup_slow, setup_fast, hold_slow, hold_fast, violations=0):
    return (f"setup slow {setup_slow} s\nhold slow {hold_slow} s\n"
            f"setup fast {setup_fast} s\nhold fast {hold_fast} s\n"
            f"route_violations {violations}\n")


def test_known_readout():
    readout = flow.read_readout(CASES / "flow_readout.txt")
    assert readout.worst_ns("setup") == pytest.approx(0.31764, abs=1e-9)
    assert readout.worst_ns("hold") == pytest.approx(0.01725, abs=1e-9)
    assert readout.violations == 0
    assert readout.check_markers == 7
    assert readout.slacks[("hold", "slow")] == pytest.approx(4.8125e-11)


@pytest.mark.parametrize("slow, fast", [(-2.0e-11, 3.0e-10), (3.0e-10, -2.0e-11)])
def test_worst_setup_either_corner(tmp_path, slow, fast):
    path = tmp_path / "readout.txt"
    path.write_text(readout_text(slow, fast, 1e-11, 1e-11))
    assert flow.read_readout(path).worst_ns("setup") == pytest.approx(-0.02, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(5.0e-12, 4.0e-11), (4.0e-11, 5.0e-12)])
def test_worst_hold_either_corner(tmp_path, slow, fast):
    path = tmp_path / "readout.txt"
    path.write_text(readout_text(1e-10, 1e-10, slow, fast, 3))
    readout = flow.read_readout(path)
    assert readout.worst_ns("hold") == pytest.approx(0.005, abs=1e-9)
    assert readout.violations == 3


@pytest.mark.parametrize("name", ["flow_readout_cut.txt", "missing.txt"])
def test_cut_or_missing_readout_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_readout(CASES / name)


@pytest.mark.parametrize("text", [
    readout_text(1e-10, 1e-10, 1e-11, "nan"),
    readout_text(1e-10, 1e30, 1e-11, 1e-11),
    readout_text(1e-10, 1e-10, 1e-11, 1e-11, "many"),
    readout_text(1e-10, 1e-10, 1e-11, 1e-11).replace("route_violations 0\n", ""),
    readout_text(1e-10, 1e-10, 1e-11, 1e-11).replace("hold fast", "hold typical"),
    readout_text(1e-10, 1e-10, 1e-11, 1e-11) + "setup slow 1e-10 s\n",
    readout_text(1e-10, 1e-10, 1e-11, 1e-11) + "route_violations 0\n",
    "drc_check 0\n" + readout_text(1e-10, 1e-10, 1e-11, 1e-11).replace("route_violations 0\n", ""),
    "",
])
def test_garbled_readout_fails(tmp_path, text):
    path = tmp_path / "readout.txt"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_readout(path)


@pytest.mark.parametrize("body", [
    "printf 'setup slow 1e-10 s\\n' > \"$1/readout.txt\"\nexit 2\n",   # the flow failed
    "exit 0\n",                                                          # no readout
])
def test_flow_without_a_whole_readout_prints_no_figure(tmp_path, monkeypatch, capsys, body):
    script = tmp_path / "run.sh"
    script.write_text(body)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out
