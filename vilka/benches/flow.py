"""Controller through the stock ASAP7 flow: worst slack over the slow and fast corners and routing violations."""
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from vilka import spice

SCRIPT = spice.ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives an endpoint-free check a slack of about 1e30 s
UNCONSTRAINED_S = 1.0


class FlowError(RuntimeError):
    pass


class Readout:
    """Slack of each check at each corner (seconds) and the routing violations of one flow run.
    check_markers is the count of OpenROAD's own check_drc on the same database, for the record."""

    def __init__(self, slacks, violations, check_markers=None):
        self.slacks = dict(slacks)
        self.violations = violations
        self.check_markers = check_markers

    def worst_ns(self, check):
        """Worst slack of a check over the slow and fast corners, in ns."""
        return min(self.slacks[(check, corner)] for corner in CORNERS) * 1e9


def _number(text, convert, where):
    try:
        value = convert(text)
    except ValueError as error:
        raise FlowError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_readout(path):
    """The readout that flow/run.sh writes from the routed database.

    Lines are 'setup CORNER SLACK s', 'hold CORNER SLACK s' for the slow and fast corners,
    'route_violations COUNT' and optionally 'drc_check COUNT'. Anything missing, repeated or
    unknown fails.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no readout at {path}: {error}") from error

    slacks = {}
    counts = {"route_violations": None, "drc_check": None}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if len(words) == 4 and words[0] in CHECKS and words[1] in CORNERS and words[3] == "s":
            key = (words[0], words[1])
            if key in slacks:
                raise FlowError(f"{where}: second {words[0]} slack at {words[1]}")
            slack = _number(words[2], float, where)
            if abs(slack) >= UNCONSTRAINED_S:
                raise FlowError(f"{where}: no constrained {words[0]} path at {words[1]}")
            slacks[key] = slack
        elif len(words) == 2 and words[0] in counts:
            if counts[words[0]] is not None:
                raise FlowError(f"{where}: second {words[0]} count")
            counts[words[0]] = _number(words[1], int, where)
            if counts[words[0]] < 0:
                raise FlowError(f"{where}: negative {words[0]} count")
        else:
            raise FlowError(f"{where}: unknown line {line!r}")

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if counts["route_violations"] is None:
        missing.append("route_violations")
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return Readout(slacks, counts["route_violations"], counts["drc_check"])


def design_size(metrics_path):
    """(standard cells, their area in um2) from the finish stage's metrics, or None."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (OSError, ValueError, KeyError, TypeError):
        return None


def run_flow(run_dir):
    """Run flow/run.sh into run_dir and return its readout."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    readout = run_dir / "readout.txt"
    readout.unlink(missing_ok=True)

    # the script's own output goes to stderr, where it cannot pass for a figure
    try:
        done = subprocess.run(["bash", str(SCRIPT), str(run_dir)], cwd=spice.ROOT, stdout=sys.stderr)
    except OSError as error:
        raise FlowError(f"{SCRIPT} could not run: {error}") from error
    if done.returncode != 0:
        raise FlowError(f"flow failed with exit {done.returncode}, see {run_dir / 'flow.log'}")
    return read_readout(readout)


def main(argv=None):
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "flow").resolve()
    start = time.monotonic()
    try:
        readout = run_flow(run_dir)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    for (check, corner), slack in sorted(readout.slacks.items()):
        print(f"# {check} slack at {corner}: {slack * 1e9:.4f} ns")
    size = design_size(next(run_dir.glob("work/logs/asap7/*/base/6_report.json"), run_dir / "none"))
    if size:
        print(f"# {size[0]} standard cells, {size[1]:.1f} um2")
    if readout.check_markers is not None:
        print(f"# check_drc on the routed database: {readout.check_markers} markers")
    print(f"# wall {wall:.0f} s, cpu {spice.cpu_seconds():.0f} s")
    print(f"setup_slack_ns = {readout.worst_ns('setup'):.4f}")
    print(f"hold_slack_ns = {readout.worst_ns('hold'):.4f}")
    print(f"route_violations = {readout.violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
