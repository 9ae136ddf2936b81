"""Plots for the documents, made from a lock run's folder."""
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vilka.benches import lock  # noqa: E402


def read_errors(path):
    """Phase error at each reference edge after the step, transistors and model, in ps."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ValueError(f"{path}: not two columns of phase error")
    return table[:, 0], table[:, 1]


def lock_transient(run_dir, output, corner):
    transistors, model = read_errors(Path(run_dir) / "phase_error_ps.txt")
    data = lock.read_data(Path(run_dir) / "lock.dat")
    cycles = np.arange(len(transistors)) * lock.T_REF * 1e9

    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.2))
    phase_axis.plot(cycles, transistors, ".-", markersize=2, linewidth=0.8, label="transistors")
    phase_axis.plot(cycles, model, linewidth=0.8, label="model")
    phase_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("fb - ref (ps)")
    phase_axis.set_xlabel("time after the phase step (ns)")
    phase_axis.set_title(f"Lock transient at {corner}, N = {lock.N_DIV}")
    phase_axis.legend(fontsize=8)
    # one mean a reference cycle, since vctrl carries the ring's ripple through the varactors
    time_axis, vctrl = data["time"], data["v(vctrl)"]
    cycle = np.floor(time_axis / lock.T_REF).astype(int)
    counts = np.bincount(cycle)
    keep = counts > 0
    means = np.bincount(cycle, weights=vctrl)[keep] / counts[keep]
    starts = np.arange(counts.size)[keep] * lock.T_REF
    vctrl_axis.plot(starts * 1e9, means * 1e3, linewidth=0.8)
    vctrl_axis.set_ylabel("vctrl, cycle mean (mV)")
    vctrl_axis.set_xlabel("time from the start of the run (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock transient plot from a lock run")
    parser.add_argument("run_dir", help="folder of a lock run (phase_error_ps.txt, lock.dat)")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    lock_transient(Path(args.run_dir), Path(args.output), args.corner)


if __name__ == "__main__":
    main()
