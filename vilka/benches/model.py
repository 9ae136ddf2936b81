"""Loop model at one corner: block fit, controller cold starts and the sampled loop."""
import argparse
import contextlib
import os
import sys
import time
from pathlib import Path

from vilka import loop, spice
from vilka.loop import EdgeModel, LoopParams

N_RANGE = range(16, 25)
PHASE_N = (16, 20, 24)
START_PHASES = tuple(k / 8 for k in range(8))
BANDWIDTH_LIMITS = (6e6, 24e6)
# printed for a cold start that never raised the lock flag, far above the 5 us limit
NO_LOCK_US = 99.0
STEP = 50e-12
SETTLE_TOLERANCE = 2e-12
# the specification states the jitter at the slow corner
JITTER_CORNER = "ss"


class ModelError(RuntimeError):
    pass


def loop_figures(params, band, code, vctrl, n):
    """Sampled-loop figures (loop.LoopFigures), Kvco (Hz/V) and Icp (A) at a lock point."""
    kvco = params.kvco(band, vctrl)
    icp = params.pump_current(code, vctrl)
    if not (kvco > 0 and icp > 0):
        raise ModelError(f"N={n} band {band} code {code}: Kvco {kvco:.3g} Hz/V, Icp {icp:.3g} A")
    return loop.sampled_figures(icp, kvco, n, params.filter, params.t_ref), kvco, icp


def least_margin(bandwidths, limits=BANDWIDTH_LIMITS):
    """The bandwidth nearest either limit, as a ratio."""
    if not bandwidths:
        raise ModelError("no bandwidth to judge")
    low, high = limits
    return min(bandwidths, key=lambda value: min(value / low, high / value))


def settle_time(params, band, code, vctrl, n, step=STEP, duration=3e-6):
    """Settle time after a reference step, to within 2 ps of the final error for good, and
    the final error (edge model). None for a record still moving in its last 0.5 us."""
    ring_phase = (params.fb_delay + step) / params.t_ref % 1.0
    model = EdgeModel(params, n=n, band=band, vctrl=vctrl, ring_phase=ring_phase,
                      icp_code=code, pump_en=True)
    while model.time < duration:
        model.next_event()
    tail = [error for time, error in model.error_record if time > duration - 0.5e-6]
    final = sum(tail) / len(tail)
    if max(abs(error - final) for error in tail) > SETTLE_TOLERANCE:
        return None, final
    outside = [time for time, error in model.error_record if abs(error - final) > SETTLE_TOLERANCE]
    return (outside[-1] if outside else 0.0), final


def cold_starts(params_path, build_dir):
    """{(n, start_phase): result} of every cold start the bench runs."""
    from vilka.benches import logic

    starts = [(n, phase) for n in N_RANGE
              for phase in (START_PHASES if n in PHASE_N else START_PHASES[:1])]
    # the runner reports its build on stdout, where only figures belong
    with contextlib.redirect_stdout(sys.stderr):
        try:
            results = logic.cold_starts(params_path, starts, build_dir)
        except Exception as error:
            raise ModelError(f"cold starts did not run: {error}") from error
    return dict(zip(starts, results))


def worst(judged, key, pick):
    """(value, (n, phase)) of the start whose figure pick() chooses."""
    start = pick(judged, key=lambda start: key(judged[start]))
    return key(judged[start]), start


def judge(params, results):
    """Figures and comment lines from the cold starts and the sampled loop. Every cold
    start is judged at its own band, code and lock point."""
    lines = []
    judged, unjudged = {}, []
    for (n, phase), result in sorted(results.items()):
        name = f"N={n} phase {phase:.3f}"
        band, code, vctrl = result["band"], result["icp"], result["vctrl_locked"]
        if result["lock_us"] is None or vctrl is None:
            # judged where the chosen band would lock, if calibration ended
            vctrl = None
            if band is not None and not result["cal_fail"]:
                vctrl = params.lock_vctrl(band, n * params.f_ref)
            lines.append(f"{name} no lock (band {band}, icp {code}, cal_fail {result['cal_fail']})"
                         + ("" if vctrl is None else f", judged at {vctrl:.4f} V from the curve"))
            if vctrl is None or code is None:
                unjudged.append(name)
                continue
        figures, kvco, icp = loop_figures(params, band, code, vctrl, n)
        judged[n, phase] = figures
        lines.append(f"{name} band {band} icp {code} vctrl {vctrl:.4f} V kvco {kvco / 1e9:.3f} GHz/V "
                     f"Icp {icp * 1e6:.1f} uA bandwidth {figures.bandwidth / 1e6:.2f} MHz "
                     f"peaking {figures.peaking:.2f} dB phase margin {figures.phase_margin:.1f} deg")

        # the same band and code at both ends of the locking window
        for level_name, level in (("vpark_lo", params.vpark_lo), ("vpark_hi", params.vpark_hi)):
            edge, _, _ = loop_figures(params, band, code, level, n)
            lines.append(f"{name} at {level_name} {level:.3f} V bandwidth {edge.bandwidth / 1e6:.2f} "
                         f"MHz peaking {edge.peaking:.2f} dB phase margin {edge.phase_margin:.1f} deg")

    # The rows cover every start, so a start with no lock point leaves them without a figure.
    figures = {}
    if unjudged:
        lines.append("no bandwidth, peaking or phase margin figure: no lock point at "
                     + ", ".join(unjudged))
    elif judged:
        bandwidths = [value.bandwidth for value in judged.values()]
        nearest = least_margin(bandwidths)
        figures["bandwidth_mhz"] = nearest / 1e6
        figures["bandwidth_low_mhz"] = min(bandwidths) / 1e6
        figures["bandwidth_high_mhz"] = max(bandwidths) / 1e6
        figures["peaking_db"] = max(value.peaking for value in judged.values())
        figures["phase_margin_deg"] = min(value.phase_margin for value in judged.values())
        for label, unit, scale, key, pick in (
                ("lowest bandwidth", "MHz", 1e-6, lambda value: value.bandwidth, min),
                ("highest bandwidth", "MHz", 1e-6, lambda value: value.bandwidth, max),
                ("most peaking", "dB", 1.0, lambda value: value.peaking, max),
                ("least phase margin", "deg", 1.0, lambda value: value.phase_margin, min)):
            value, (n, phase) = worst(judged, key, pick)
            lines.append(f"{label} {value * scale:.2f} {unit} at N={n} phase {phase:.3f}")

    worst_start = None
    for (n, phase), result in sorted(results.items()):
        lock_us = result["lock_us"]
        if lock_us is None:
            lines.append(f"cold start N={n} phase {phase:.3f}: no lock, counted as {NO_LOCK_US:g} us")
            lock_us = NO_LOCK_US
        else:
            lines.append(f"cold start N={n} phase {phase:.3f}: {lock_us:.3f} us")
        worst_start = lock_us if worst_start is None else max(worst_start, lock_us)
    if worst_start is not None:
        figures["cold_start_us"] = worst_start
    return figures, lines


def jitter_estimate(params, reference, corner, run_dir, figures):
    """jitter_ps at the lock point of N = 20, at the corner and wire loads the jitter rows
    name; CPU seconds spent."""
    from vilka import fit, jitter

    wire_scale = float(fit.corner_scales(corner).get("wire_scale", 1.0))
    if corner != JITTER_CORNER or wire_scale != 1.0:
        print(f"# jitter: estimated at {JITTER_CORNER} with the stated wire loads only, "
              f"where its rows are; not at {corner} with wire_scale {wire_scale:g}")
        return 0.0
    if reference.get("lock_us") is None or reference.get("vctrl_locked") is None:
        print("# jitter: no figure, since N = 20 has no lock point")
        return 0.0
    result, lines, cpu = jitter.estimate(run_dir / "noise", params, reference["band"],
                                         reference["icp"], reference["vctrl_locked"], 20,
                                         corner)
    result.to_json(run_dir / "jitter.json")
    for line in lines:
        print(line)
    figures["jitter_ps"] = result.total * 1e12
    return sum(cpu.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model at one corner")
    parser.add_argument("--params", help="parameter file to use in place of the fit")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / f"model-{corner}")
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    start = spice.cpu_seconds()
    wall = time.time()

    if args.params:
        params = LoopParams.load(args.params)
        source = f"file {args.params}"
    else:
        from vilka import fit

        params = fit.fit(run_dir=run_dir / "fit", corner=corner)
        source = f"fit at {corner}"
    params_path = run_dir / "loop_params.json"
    params.save(params_path)
    fit_cpu = spice.cpu_seconds() - start
    print(f"# parameters: {source}, {fit_cpu:.0f} s of CPU")

    results = cold_starts(params_path, run_dir / "logic")
    figures, lines = judge(params, results)
    for line in lines:
        print(f"# {line}")

    reference = results[20, START_PHASES[0]]
    if reference.get("lock_us") is not None and reference.get("vctrl_locked") is not None:
        settled, final = settle_time(params, reference["band"], reference["icp"],
                                     reference["vctrl_locked"], 20)
        print(f"# N=20: static phase error {final * 1e12:.2f} ps after a 50 ps step (edge model)")
        figures["static_phase_error_ps"] = abs(final) * 1e12
        if settled is None:
            print("# N=20: the step does not settle within 2 ps in 3 us (edge model)")
        else:
            figures["settle_ns"] = settled * 1e9

    noise_cpu = jitter_estimate(params, reference, corner, run_dir, figures)

    cpu = spice.cpu_seconds() - start
    print(f"# cpu {cpu:.0f} s ({fit_cpu:.0f} s fit, {noise_cpu:.0f} s noise), "
          f"wall {time.time() - wall:.0f} s")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    missing = [name for name in ("bandwidth_mhz", "peaking_db", "cold_start_us") if name not in figures]
    if missing:
        # every run ended, so the rows fail on the missing figures rather than on the bench
        print(f"# no figure for {', '.join(missing)}: see the lock points above")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
