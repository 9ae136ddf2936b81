"""Plots for the documents, made from a lock run's waveform table."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vilka import measure  # noqa: E402
from vilka.benches import lock  # noqa: E402


def lock_transient(data_path, output, corner, vdd):
    data = lock.read_data(data_path)
    time_axis = data["time"]
    level = 0.5 * vdd
    ref = measure.crossings(time_axis, data["v(ref)"], level)
    fb = measure.crossings(time_axis, data["v(fb)"], level)
    ref = ref[ref > lock.first_fb_edge(fb) - lock.T_REF / 2]
    ref, errors = measure.phase_error(ref, fb, return_times=True)
    release = ref[0]

    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    phase_axis.plot((ref - release) * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.8)
    phase_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("fb - ref (ps)")
    phase_axis.set_title(f"Lock transient at {corner}, N = {lock.N_DIV}, transistors")
    keep = time_axis >= release
    vctrl_axis.plot((time_axis[keep] - release) * 1e9, data["v(vctrl)"][keep] * 1e3,
                    linewidth=0.6)
    vctrl_axis.set_ylabel("vctrl (mV)")
    vctrl_axis.set_xlabel("time after the phase step (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock transient plot from a lock run")
    parser.add_argument("data", help="lock.dat of a lock run")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)
    lock_transient(Path(args.data), Path(args.output), args.corner, args.vdd)


if __name__ == "__main__":
    main()
