"""Run an ngspice deck on a corner's header and the leaf-cell netlists."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vilka.limits.toml"
NETLIST_DIR = ROOT / "build" / "netlist"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PROBLEM = re.compile(r"\berror\b|failed|aborted|timestep too small|singular matrix", re.I)


class SimulationError(RuntimeError):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header_text(name):
    corner = corners()[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* run at {name}, {corner['vdd']} V, {corner['temp']} C",
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        ".option method=trap",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist_text(cells=None):
    if cells:
        files = [NETLIST_DIR / f"{cell}.spice" for cell in cells]
        missing = [str(path) for path in files if not path.exists()]
        if missing:
            raise SimulationError("missing netlists: " + ", ".join(missing))
    else:
        files = sorted(NETLIST_DIR.glob("*.spice"))
    if not files:
        raise SimulationError(f"no leaf-cell netlists in {NETLIST_DIR}; run make netlist")
    return "".join(path.read_text() for path in files)


def spiceinit(run_dir):
    """The run folder's .spiceinit. Decks of one folder start side by side, and one that
    read the file while it was being rewritten came up without the device models, so the
    file is written once and replaced whole."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    path = Path(run_dir) / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return
    partial = path.with_name(f".spiceinit.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)


def context(run_dir, corner=None, cells=None):
    """Header and netlist files: signoff's own under a signoff run, else built here."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    netlist = run_dir / "cells.spice"
    header.write_text(header_text(corner))
    netlist.write_text(netlist_text(cells))
    return header, netlist


def run_text(text, run_dir, name="run", timeout=None):
    """Run one deck in run_dir and return its log; any ngspice failure raises."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    check_log(log, deck)
    return log


def check_log(log, deck="deck"):
    # ngspice falls back to a transient operating point when gmin and source stepping fail
    fallback = "Transient op finished successfully" in log
    bad = [line for line in log.splitlines()
           if PROBLEM.search(line)
           and "is not available" not in line
           and not (fallback and "stepping failed" in line)]
    if bad:
        raise SimulationError(f"{deck}: " + "; ".join(bad[:5]))
    if "No. of Data Rows" not in log and "Reference value" not in log:
        raise SimulationError(f"{deck}: no analysis finished")


def cpu_seconds():
    """CPU time of this process and every child it has waited for, in seconds."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(deck, corner, run_dir, params=None, cells=None):
    """Header, leaf cells and the deck, with the deck's title kept as a comment.

    Parameters given here are written after the deck, as signoff does, so that they win
    over the deck's own defaults.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "cells.spice").write_text(netlist_text(cells))
    title, _, body = Path(deck).read_text().partition("\n")
    lines = [line for line in body.splitlines() if line.strip().lower() != ".end"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    text = (header_text(corner) + f"* {title}\n.include cells.spice\n" + "\n".join(lines)
            + "\n.end\n")
    return run_text(text, run_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--run-dir")
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--cells", help="comma-separated leaf cells to include (default: all)")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    name = Path(args.deck).stem
    run_dir = Path(args.run_dir or ROOT / "build" / "runs" / f"{name}-{args.corner}")
    try:
        cells = args.cells.split(",") if args.cells else None
        log = run_deck(args.deck, args.corner, run_dir, params, cells)
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
