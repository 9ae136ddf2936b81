"""Edge, phase, spur and settling measurements on simulated waveforms."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


class NotSettledError(MeasureError):
    pass


# input checks

def _array(values, name, least=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _times(values, name, least=1):
    array = _array(values, name, least)
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return array


def _series(times, values, least=1, time_name="t", value_name="v"):
    times = _times(times, time_name, least)
    values = _array(values, value_name, least)
    if times.size != values.size:
        raise MeasureError(f"{time_name} has {times.size} values and {value_name} has {values.size}")
    return times, values


def _number(value, name, positive=False):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


# edges

def _all_crossings(t, v, level):
    t, v = _series(t, v, least=2)
    level = _number(level, "level")

    # A sample exactly at the level counts as high, so rises and falls always alternate
    high = v >= level
    step = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - v[step]) / (v[step + 1] - v[step])
    times = t[step] + fraction * (t[step + 1] - t[step])
    rising = high[step + 1]
    return times, rising


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge ("rise" or "fall"), interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    times, rising = _all_crossings(t, v, level)
    return times[rising] if edge == "rise" else times[~rising]


def periods(edges):
    return np.diff(_times(edges, "edges", least=2))


def frequency(edges):
    """Mean frequency over the whole edge train, (count - 1) / span."""
    edges = _times(edges, "edges", least=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_means(t, v, edges, per_cycle=1):
    """Time-weighted mean of v over whole cycles between edges, with the middle of each
    window. A window ends at every 1/per_cycle of a cycle, the phase taken as linear in time
    between edges, so that a ripple locked to the edges averages out however fast the
    cycles change."""
    t, v = _series(t, v, least=2)
    edges = _times(edges, "edges", least=2)
    per_cycle = _count(per_cycle, "per_cycle")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the edges lie outside the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (v[1:] + v[:-1]))))
    index = np.arange(edges.size)
    phase = np.arange(per_cycle, (edges.size - 1) * per_cycle + 1) / per_cycle
    ends = np.interp(phase, index, edges)
    starts = np.interp(phase - 1, index, edges)
    means = (np.interp(ends, t, integral) - np.interp(starts, t, integral)) / (ends - starts)
    return 0.5 * (starts + ends), means


def pulse_widths(t, v, level):
    """High and low widths of the complete pulses, each bounded by two crossings."""
    times, rising = _all_crossings(t, v, level)
    widths = np.diff(times)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    if high.size == 0 or low.size == 0:
        raise MeasureError("the record holds no complete high and low pulse")
    return high, low


# phase

def phase_error(ref_edges, fb_edges, return_times=False):
    """Feedback minus reference edge time for each reference edge, positive when fb lags.

    Each reference edge is paired with the nearest feedback edge. Reference edges more
    than half a reference period outside the feedback train are dropped, because a train
    that starts later would otherwise pair them all with its first edge. With
    return_times the reference edge times of the pairs are returned as well.
    """
    ref = _times(ref_edges, "ref_edges", least=2)
    fb = _times(fb_edges, "fb_edges", least=1)

    half = 0.5 * np.median(np.diff(ref))
    ref = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if ref.size == 0:
        raise MeasureError("the reference and feedback trains do not overlap")

    if fb.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
        before = after - 1
        nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    errors = fb[nearest] - ref
    return (ref, errors) if return_times else errors


def static_phase_error(errors):
    return float(np.mean(_array(errors, "errors")))


def spur_dbc(edge_times, f_ref):
    """Reference spur of a clock from its rising-edge times, in dBc.

    The edge times are fitted by least squares to a straight line in the edge index
    plus a cosine and a sine at f_ref, sampled at the edge times themselves so that
    the uneven edge spacing needs no resampling. The line and the tone are fitted
    together, so a record that is not a whole number of reference cycles does not
    leak into the tone. The tone amplitude A (seconds of time error) is converted to
    a phase deviation beta = 2 pi f0 A, with f0 the slope of the line, and the
    sideband of narrow-band phase modulation is 20 log10(beta / 2). The record must
    span at least two reference cycles, and f_ref must be below half the clock
    frequency.
    """
    edges = _times(edge_times, "edge_times", least=8)
    f_ref = _number(f_ref, "f_ref", positive=True)

    index = np.arange(edges.size, dtype=float)
    f_clock = (edges.size - 1) / (edges[-1] - edges[0])
    if f_ref >= 0.5 * f_clock:
        raise MeasureError(f"f_ref {f_ref:g} Hz is not below half the clock frequency {f_clock:g} Hz")
    if (edges[-1] - edges[0]) * f_ref < 2:
        raise MeasureError("the record spans fewer than two reference cycles")

    # A missing or extra edge would bend the line fit and read as a large spur
    spacing = np.diff(edges) * f_clock
    if np.any(np.abs(spacing - 1) > 0.25):
        raise MeasureError("an edge period differs from the mean by more than 25%, so an edge is missing or extra")

    # line and tone in one fit
    start = edges[0]
    angle = 2 * np.pi * f_ref * (edges - start)
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    scale = np.abs(basis).max(axis=0)
    solution, *_ = np.linalg.lstsq(basis / scale, edges - start, rcond=None)
    offset, period, cosine, sine = solution / scale

    amplitude = math.hypot(cosine, sine)
    beta = 2 * np.pi * amplitude / period
    if beta == 0:
        return float("-inf")
    return 20 * math.log10(beta / 2)


def tone_amplitudes(t, v, frequencies, start, stop):
    """Peak amplitude of v at each frequency between start and stop, fitted together with a
    straight line by least squares on the record's own samples, each weighted by its share
    of the time. The span must hold a whole cycle of the lowest tone and four samples or
    more a cycle of the highest."""
    t, v = _series(t, v, least=2)
    tones = _array(frequencies, "frequencies")
    if np.any(tones <= 0):
        raise MeasureError("frequencies must be positive")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"span {start:g} to {stop:g} s lies outside the record")
    if (stop - start) * tones.min() < 1:
        raise MeasureError("the span holds less than one cycle of the lowest tone")
    inside = (t >= start) & (t <= stop)
    times = t[inside]
    if times.size < 2 or np.diff(np.concatenate(([start], times, [stop]))).max() > 0.25 / tones.max():
        raise MeasureError("the record has fewer than four samples a cycle of the highest tone")

    edges = np.concatenate(([start], 0.5 * (times[1:] + times[:-1]), [stop]))
    weight = np.sqrt(np.diff(edges))
    columns = [np.ones_like(times), (times - start) / (stop - start)]
    for tone in tones:
        angle = 2 * np.pi * tone * (times - start)
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns) * weight[:, None]
    solution, *_ = np.linalg.lstsq(basis, v[inside] * weight, rcond=None)
    return np.hypot(solution[2::2], solution[3::2])


# settling

def _settle_index(times, errors, tol, tail):
    times, errors = _series(times, errors, least=8, time_name="times", value_name="errors")
    tol = _number(tol, "tol", positive=True)
    tail = _number(tail, "tail", positive=True)
    if tail >= 1:
        raise MeasureError(f"tail must be a fraction below 1, got {tail}")

    count = max(4, int(math.ceil(tail * errors.size)))
    tail_times = times[-count:]
    tail_errors = errors[-count:]
    final = float(np.mean(tail_errors))

    # A record still drifting over its tail has no final value yet, even when the
    # tail sits inside the band around its own mean.
    slope = np.polyfit(tail_times - tail_times[0], tail_errors, 1)[0]
    drift = abs(slope) * (tail_times[-1] - tail_times[0])
    if drift > 0.5 * tol:
        raise NotSettledError(f"errors still move by {drift:g} over the final part, limit {0.5 * tol:g}")

    outside = np.flatnonzero(np.abs(errors - final) > tol)
    index = 0 if outside.size == 0 else int(outside[-1]) + 1
    if index > errors.size - count:
        raise NotSettledError("the record ends before the errors stay within tol of their final value")
    return index, final


def settle_time(times, errors, tol, tail=0.2):
    """First time from which every error stays within tol of the final value.

    The final value is the mean of the last part of the record (the fraction tail of
    its samples, at least 4). The record reads as not settled when that last part is
    not entirely within tol, or when a straight line through it moves by more than
    half of tol from its first to its last sample.
    """
    index, _ = _settle_index(times, errors, tol, tail)
    return float(np.asarray(times, dtype=float)[index])


def hold_window(times, errors, tol, cycles, tail=0.2):
    """Index slice of the first `cycles` samples from the settle time on."""
    cycles = _count(cycles, "cycles")
    index, _ = _settle_index(times, errors, tol, tail)
    remaining = len(errors) - index
    if remaining < cycles:
        raise NotSettledError(f"only {remaining} samples follow settling, {cycles} needed")
    return slice(index, index + cycles)


# lock

def ring_counts(fb_edges, ring_edges):
    """Ring edges in each feedback period, counted from one fb edge up to the next."""
    fb = _times(fb_edges, "fb_edges", least=2)
    ring = _times(ring_edges, "ring_edges", least=2)
    if ring[0] > fb[0] or ring[-1] < fb[-1]:
        raise MeasureError("the ring edges do not cover the feedback window")
    return np.diff(np.searchsorted(ring, fb))


def locked(fb_edges, ring_edges, n, errors, tol):
    """True when every fb period spans exactly n ring periods and every error is within tol of the mean."""
    n = _count(n, "n")
    errors = _array(errors, "errors")
    tol = _number(tol, "tol", positive=True)
    counts = ring_counts(fb_edges, ring_edges)
    return bool(np.all(counts == n) and np.max(np.abs(errors - errors.mean())) <= tol)


# bands

def band_overlap_pct(f_min, f_max):
    """Least overlap of adjacent bands in percent, min over k of (f_max[k+1] - f_min[k]) / f_min[k].

    Band k+1 is the slower band, f_min is read at the low end of the control window
    and f_max at the high end. Bands that do not run from fast to slow are refused,
    because a list in the other order would read as a large overlap.
    """
    low = _array(f_min, "f_min", least=2)
    high = _array(f_max, "f_max", least=2)
    if low.size != high.size:
        raise MeasureError(f"f_min has {low.size} bands and f_max has {high.size}")
    if np.any(low <= 0):
        raise MeasureError("f_min must be positive")
    if np.any(high <= low):
        raise MeasureError("every band needs f_max above f_min")
    if np.any(np.diff(low) >= 0):
        raise MeasureError("bands must run from the fastest to the slowest")
    return float(np.min((high[1:] - low[:-1]) / low[:-1] * 100))
