"""Plots for the documents, made from a lock run's folder."""
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vilka.benches import lock  # noqa: E402
from vilka.loop import LoopParams  # noqa: E402


def read_errors(path):
    """Phase error at each reference edge after the step, a run and the model, in ps."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ValueError(f"{path}: not two columns of phase error")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a phase error is not a number")
    return table[:, 0], table[:, 1]


def cycle_means(data):
    """vctrl averaged over each reference cycle, since it carries the ring's ripple."""
    time_axis, vctrl = data["time"], data["v(vctrl)"]
    cycle = np.floor(time_axis / lock.T_REF).astype(int)
    counts = np.bincount(cycle)
    keep = counts > 0
    means = np.bincount(cycle, weights=vctrl)[keep] / counts[keep]
    return np.arange(counts.size)[keep] * lock.T_REF, means


def lock_transient(run_dir, output, corner):
    """Phase error and vctrl after the step. A two-run folder holds the settling run
    (settling.dat) and the transistor run's ten cycles (transistor.dat, with their own
    phase-error file); a one-run folder holds lock.dat."""
    run_dir = Path(run_dir)
    first, model = read_errors(run_dir / "phase_error_ps.txt")
    two_runs = (run_dir / "transistor_phase_error_ps.txt").exists()
    label = "settling run (stand-in ring)" if two_runs else "transistors"
    cycles = np.arange(len(first)) * lock.T_REF * 1e9

    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.2))
    phase_axis.plot(cycles, first, ".-", markersize=2, linewidth=0.8, label=label)
    phase_axis.plot(cycles, model, linewidth=0.8, label="model")
    runs = [("settling.dat", "settling run")] if two_runs else [("lock.dat", None)]
    if two_runs:
        transistors, started = read_errors(run_dir / "transistor_phase_error_ps.txt")
        short = np.arange(len(transistors)) * lock.T_REF * 1e9
        phase_axis.plot(short, transistors, "o", markersize=3, label="transistors, ten cycles")
        phase_axis.plot(short, started, "--", linewidth=0.8, label="model from their start")
        runs.append(("transistor.dat", "transistors"))
    phase_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("fb - ref (ps)")
    phase_axis.set_xlabel("time after the phase step (ns)")
    phase_axis.set_title(f"Lock transient at {corner}, N = {lock.N_DIV}")
    phase_axis.legend(fontsize=7)

    for name, run_label in runs:
        starts, means = cycle_means(lock.read_data(run_dir / name))
        vctrl_axis.plot(starts * 1e9, means * 1e3, linewidth=0.8, label=run_label)
    if two_runs:
        vctrl_axis.legend(fontsize=7)
    vctrl_axis.set_ylabel("vctrl, cycle mean (mV)")
    vctrl_axis.set_xlabel("time from the start of the run (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning_curves(param_files, output):
    """Fitted tuning curves of every band at each corner, with the locking window shaded."""
    figure, axes = plt.subplots(1, len(param_files), figsize=(3.2 * len(param_files), 3.4),
                                sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], param_files):
        params = LoopParams.load(path)
        vctrl = np.linspace(params.window[0], params.window[1], 60)
        for band in range(len(params.band_freq)):
            axis.plot(vctrl, [params.frequency(band, v) / 1e9 for v in vctrl],
                      color="tab:blue", linewidth=0.6)
        axis.axvspan(params.vpark_lo, params.vpark_hi, color="tab:orange", alpha=0.15)
        for edge in (5.0, 7.5):
            axis.axhline(edge, color="black", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("ring frequency (GHz)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots for the documents")
    parser.add_argument("run_dir", nargs="?", help="folder of a lock run (phase_error_ps.txt "
                                                   "and the runs' waveforms)")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tuning", nargs="+", metavar="CORNER=PARAMS",
                        help="tuning curves from fitted parameter files in place of a lock run")
    args = parser.parse_args(argv)
    if args.tuning:
        pairs = [item.split("=", 1) for item in args.tuning]
        if any(len(pair) != 2 for pair in pairs):
            parser.error("--tuning takes CORNER=PARAMS")
        tuning_curves([(corner, Path(path)) for corner, path in pairs], Path(args.output))
    elif args.run_dir:
        lock_transient(Path(args.run_dir), Path(args.output), args.corner)
    else:
        parser.error("give a lock run folder or --tuning")


if __name__ == "__main__":
    main()
