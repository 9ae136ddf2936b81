"""Plots for the documents, made from the runs' folders and files."""
import argparse
import json
import math
import textwrap
from pathlib import Path

import numpy as np

from vilka import noise
from vilka.benches import lock
from vilka.loop import LoopParams

JITTER_KEYS = ("corner", "f0_hz", "n", "band", "code", "vctrl", "bandwidth_hz", "frequency_hz",
               "sources", "free_running", "jitter_ps", "total_jitter_ps", "band_hz", "estimate")
PHASE_NOISE_SPAN = (1e4, 1e9)
# the sources' jitter, added as powers, must give the total within this ratio
TOTAL_TOLERANCE = 0.1


class PlotError(ValueError):
    pass


def pyplot():
    # Imported here, so that the jitter file's reader and its tests need no matplotlib.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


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

    plt = pyplot()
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
    plt = pyplot()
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


# phase noise by source

def _refuse_constant(name):
    raise PlotError(f"{name} in a jitter file")


def _number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{what} is not a finite number: {value!r}")
    if value < 0 or (positive and value == 0):
        raise PlotError(f"{what} must be {'positive' if positive else 'not negative'}: {value!r}")
    return float(value)


def _spectra(table, length, what):
    """{name: S_phi} of one group, each on the frequency grid."""
    if not isinstance(table, dict) or not table:
        raise PlotError(f"{what} holds no spectrum")
    spectra = {}
    for name, values in table.items():
        if not isinstance(values, list) or len(values) != length:
            raise PlotError(f"{what} {name}: not {length} values, one for each frequency")
        spectra[name] = np.array([_number(value, f"{what} {name}") for value in values])
    return spectra


def read_jitter(path):
    """The model bench's jitter file, with every spectrum checked against the frequency grid."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=_refuse_constant)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a table of fields")
    missing = [key for key in JITTER_KEYS if key not in data]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")

    try:
        for key in ("corner", "estimate"):
            if not isinstance(data[key], str) or not data[key].strip():
                raise PlotError(f"{key} is not a name")
        for key in ("n", "band", "code"):
            if isinstance(data[key], bool) or not isinstance(data[key], int):
                raise PlotError(f"{key} is not an integer: {data[key]!r}")
        for key in ("f0_hz", "bandwidth_hz"):
            data[key] = _number(data[key], key, positive=True)
        data["vctrl"] = _number(data["vctrl"], "vctrl")
        data["total_jitter_ps"] = _number(data["total_jitter_ps"], "total_jitter_ps")

        grid = data["frequency_hz"]
        if not isinstance(grid, list) or len(grid) < 2:
            raise PlotError("frequency_hz holds fewer than two points")
        frequency = np.array([_number(value, "frequency_hz", positive=True) for value in grid])
        if np.any(np.diff(frequency) <= 0):
            raise PlotError("frequency_hz does not ascend")
        data["frequency_hz"] = frequency

        band = data["band_hz"]
        if (not isinstance(band, list) or len(band) != 2
                or not np.allclose([_number(edge, "band_hz") for edge in band], noise.JITTER_BAND,
                                   rtol=1e-9, atol=0)):
            raise PlotError(f"band_hz {band!r} is not the jitter band {list(noise.JITTER_BAND)}")
        if frequency[0] > band[0] or frequency[-1] < band[1]:
            raise PlotError("frequency_hz does not cover the jitter band")

        data["sources"] = _spectra(data["sources"], len(frequency), "source")
        data["free_running"] = _spectra(data["free_running"], len(frequency), "free-running part")

        jitter = data["jitter_ps"]
        if not isinstance(jitter, dict) or set(jitter) != set(data["sources"]):
            raise PlotError("jitter_ps does not name exactly the sources")
        data["jitter_ps"] = {name: _number(value, f"jitter_ps {name}") for name, value in jitter.items()}
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None

    added = math.sqrt(sum(value**2 for value in data["jitter_ps"].values()))
    if abs(added - data["total_jitter_ps"]) > TOTAL_TOLERANCE * max(added, data["total_jitter_ps"]):
        raise PlotError(f"{path}: the sources add up to {added:.4g} ps, the total is "
                        f"{data['total_jitter_ps']:.4g} ps")
    return data


def phase_noise_levels(data):
    """L(f) in dBc/Hz of each source, of their sum and of the free-running ring."""
    sources = data["sources"]
    with np.errstate(divide="ignore"):
        levels = {name: noise.l_dbc(s_phi) for name, s_phi in sources.items()}
        total = noise.l_dbc(sum(sources.values()))
        free_running = noise.l_dbc(sum(data["free_running"].values()))
    return levels, total, free_running


def jitter_text(jitter_ps):
    """A jitter figure in ps from 1 ps up, in fs below."""
    if jitter_ps >= 0.9995:
        return f"{jitter_ps:.2f} ps"
    femtoseconds = jitter_ps * 1e3
    return f"{femtoseconds:.0f} fs" if femtoseconds >= 9.95 else f"{femtoseconds:.1f} fs"


def phase_noise(jitter_file, output):
    """L(f) of every source at the output and of their sum, the free-running ring dashed
    and the jitter band shaded, from the model bench's jitter file."""
    data = read_jitter(jitter_file)
    frequency = data["frequency_hz"]
    levels, total, free_running = phase_noise_levels(data)
    low, high = data["band_hz"]

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7.6, 4.0))
    axis.axvspan(low, high, color="tab:orange", alpha=0.12,
                 label=f"band, {low / 1e3:.0f} kHz to {high / 1e6:.0f} MHz")
    for name, level in levels.items():
        axis.semilogx(frequency, level, linewidth=0.9,
                      label=f"{name}, {jitter_text(data['jitter_ps'][name])}")
    axis.semilogx(frequency, total, color="black", linewidth=1.5,
                  label=f"sum, {jitter_text(data['total_jitter_ps'])}")
    axis.semilogx(frequency, free_running, color="grey", linestyle="--", linewidth=0.9,
                  label="ring free-running")

    # The scale follows the sources and their sum, and the free-running ring may leave it at
    # low offsets, where it rises by 30 dB a decade.
    span = (frequency >= PHASE_NOISE_SPAN[0]) & (frequency <= PHASE_NOISE_SPAN[1])
    shown = np.concatenate([level[span] for level in (*levels.values(), total)])
    shown = shown[np.isfinite(shown)]
    if shown.size == 0:
        raise PlotError(f"{jitter_file}: no finite level between 10 kHz and 1 GHz")
    top = 10 * math.ceil(shown.max() / 10) + 10
    axis.set_ylim(max(10 * math.floor(shown.min() / 10), top - 110), top)
    axis.set_xlim(*PHASE_NOISE_SPAN)

    axis.grid(which="major", linewidth=0.3)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {data['corner']}, N = {data['n']}, "
                   f"{data['f0_hz'] / 1e9:.3g} GHz (model, estimate)\n"
                   f"band {data['band']}, code {data['code']}, vctrl {data['vctrl']:.3f} V, "
                   f"loop bandwidth {data['bandwidth_hz'] / 1e6:.1f} MHz", fontsize=9)
    axis.legend(fontsize=7, title="jitter over the band\n(estimate)", title_fontsize=7,
                loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.text(0.01, 0.01, textwrap.fill(data["estimate"], 130), fontsize=5.5, color="dimgrey",
                va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots for the documents")
    parser.add_argument("run_dir", nargs="?", help="folder of a lock run (phase_error_ps.txt "
                                                   "and the runs' waveforms)")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tuning", nargs="+", metavar="CORNER=PARAMS",
                        help="tuning curves from fitted parameter files in place of a lock run")
    parser.add_argument("--phase-noise", metavar="JITTER_JSON",
                        help="phase noise by source from a model bench's jitter file")
    args = parser.parse_args(argv)
    if sum(bool(choice) for choice in (args.run_dir, args.tuning, args.phase_noise)) > 1:
        parser.error("give only one of a lock run folder, --tuning and --phase-noise")
    if args.tuning:
        pairs = [item.split("=", 1) for item in args.tuning]
        if any(len(pair) != 2 for pair in pairs):
            parser.error("--tuning takes CORNER=PARAMS")
        tuning_curves([(corner, Path(path)) for corner, path in pairs], Path(args.output))
    elif args.phase_noise:
        phase_noise(Path(args.phase_noise), Path(args.output))
    elif args.run_dir:
        lock_transient(Path(args.run_dir), Path(args.output), args.corner)
    else:
        parser.error("give a lock run folder, --tuning or --phase-noise")


if __name__ == "__main__":
    main()
