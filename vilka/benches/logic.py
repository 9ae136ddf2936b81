"""Controller RTL against the edge-by-edge loop model on Icarus, and the reset test."""
import argparse
import contextlib
import json
import math
import os
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from vilka import spice

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "vilka_ctrl"
F_REF = 312.5e6
T_REF = 1.0 / F_REF

CASES = (
    "cold_start_n16",
    "cold_start_n20",
    "cold_start_n24",
    "search_without_target",
    "r5_bands_6000_6251",
    "r5_ring_held_off",
    "r6_end_band_7600",
    "r6_end_band_7400",
    "r7_search_n16",
    "r7_search_n24",
    "r7_locked_n16",
    "r7_locked_n24",
    "lor_fast_fb",
    "refused_writes",
    "ndiv_change",
    "drift_recalibration",
    "r14_slip_release",
)
RESET_TEST = "reset_test"


class SimulationError(RuntimeError):
    pass


class Trace:
    """A 0/1 flag as (time, value) points, one at each change."""

    def __init__(self, points=()):
        self.points = [(float(t), int(v)) for t, v in points]

    def append(self, time, value):
        self.points.append((float(time), int(value)))

    def value_at(self, time):
        value = None
        for point_time, point_value in self.points:
            if point_time > time:
                break
            value = point_value
        return value

    def rises(self, after=0.0, before=math.inf):
        times = []
        previous = None
        for point_time, value in self.points:
            if value == 1 and previous == 0 and after <= point_time < before:
                times.append(point_time)
            previous = value
        return times

    def first_rise(self, after=0.0):
        rises = self.rises(after)
        return rises[0] if rises else None

    def high_within(self, after, before):
        """True if the flag is 1 anywhere in [after, before)."""
        if self.value_at(after) == 1:
            return True
        return any(value == 1 and after <= t < before for t, value in self.points)


def lock_time_us(lock, release):
    """Reset release to the first lock rise, in us, or None."""
    rise = lock.first_rise(release)
    return None if rise is None else (rise - release) * 1e6


def read_results(path, cases):
    """{case: passed} from a cocotb results file; a case that did not run has failed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"no readable results in {path}: {error}") from error
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"a test case without a name in {path}")
        bad = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        found[name] = not bad
    if not found:
        raise SimulationError(f"no test case in {path}")
    return {name: found.get(name, False) for name in cases}


def failed_cases(results, reset_passed):
    failed = [name for name, passed in results.items() if not passed]
    if not reset_passed:
        failed.append(RESET_TEST)
    return failed


# simulation

def runner():
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner("icarus")


def build(build_dir):
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no RTL in {RTL}")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    sim = runner()
    try:
        with contextlib.redirect_stdout(sys.stderr):
            # always rebuild, since a changed pump_table.svh alone does not trigger it
            sim.build(sources=sources, includes=[RTL], hdl_toplevel=TOP, build_dir=build_dir,
                      timescale=("1ps", "1fs"), log_file=build_dir / "build.log", always=True)
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise SimulationError(f"RTL build failed, see {build_dir / 'build.log'}") from error
    return sim


def simulate(sim, build_dir, module, env, cases=None, name=None):
    build_dir = Path(build_dir).resolve()
    name = name or module
    results = build_dir / f"{name}.xml"
    # the runner logs on stdout, where only figures belong
    try:
        with contextlib.redirect_stdout(sys.stderr):
            sim.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                     testcase=list(cases) if cases else None, seed=1, extra_env=env,
                     results_xml=str(results), log_file=build_dir / f"{name}.log")
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        # the simulator can exit non-zero after writing whole results
        if not results.is_file():
            raise SimulationError(f"{module} crashed, see {build_dir / name}.log") from error
    return results


def cold_starts(params_path, starts, build_dir):
    """Results of cold starts from reset release to the lock flag, one for each (n, start_phase)
    in starts and in that order, all in one simulation with the loop model at params_path."""
    starts = [(int(n), float(phase)) for n, phase in starts]
    if not starts:
        raise SimulationError("no cold start asked for")
    build_dir = Path(build_dir).resolve()
    sim = build(build_dir)
    result = build_dir / "cold_starts.json"
    result.unlink(missing_ok=True)
    env = {
        "VILKA_PARAMS": str(Path(params_path).resolve()),
        "VILKA_STARTS": json.dumps(starts),
        "VILKA_RESULT": str(result),
    }
    simulate(sim, build_dir, "logic_probe", env, ["cold_start_probe"], "cold_starts")
    try:
        results = json.loads(result.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"cold starts gave no result, see {build_dir}/cold_starts.log") from error
    if not isinstance(results, list) or len(results) != len(starts):
        raise SimulationError(f"{len(starts)} cold starts asked for, results for "
                              f"{len(results) if isinstance(results, list) else 'none'}")
    return results


def cold_start(params_path, n, start_phase, build_dir):
    """One cold start from reset release to the lock flag, with the loop model at params_path."""
    return cold_starts(params_path, [(n, start_phase)], build_dir)[0]


def reset_test():
    """(passed, message) of `make rtl-reset-test`."""
    try:
        done = subprocess.run(["make", "-s", "rtl-reset-test"], cwd=ROOT, capture_output=True,
                              text=True)
    except OSError as error:
        return False, f"make could not run: {error}"
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        return False, lines[-1] if lines else f"exit {done.returncode}"
    return True, "passed"


def bench_params(run_dir):
    """tt parameters fitted from the block benches; a fit that fails stops the bench."""
    from vilka import fit

    return fit.fit(Path(run_dir) / "fit", "tt"), "fit at tt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller RTL against the loop model")
    parser.add_argument("--params", help="tt parameter file to use in place of the fit")
    parser.add_argument("--cases", help="comma-separated cases, for development")
    args = parser.parse_args(argv)

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    from vilka.loop import LoopParams

    try:
        if args.params:
            params, source = LoopParams.load(args.params), f"file {args.params}"
        else:
            params, source = bench_params(run_dir)
    except Exception as error:
        print(f"logic bench: no tt parameters: {error}", file=sys.stderr)
        return 1
    print(f"# parameters: {source}")
    params.save(run_dir / "params_tt.json")
    LoopParams.nominal("ss").save(run_dir / "params_ss.json")
    cases = args.cases.split(",") if args.cases else list(CASES)

    notes = run_dir / "notes.txt"
    notes.unlink(missing_ok=True)
    env = {
        "VILKA_PARAMS": str(run_dir / "params_tt.json"),
        "VILKA_PARAMS_SS": str(run_dir / "params_ss.json"),
        "VILKA_NOTES": str(notes),
    }
    build_dir = run_dir / "sim"
    try:
        sim = build(build_dir)
        results = read_results(simulate(sim, build_dir, "logic_cases", env, cases), cases)
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    if notes.is_file():
        for line in notes.read_text().splitlines():
            print(f"# {line}")

    reset_passed, message = reset_test()
    print(f"# {RESET_TEST}: {message}")
    failed = failed_cases(results, reset_passed)
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    print(f"# cpu {spice.cpu_seconds():.0f} s with the simulator and any fit")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
