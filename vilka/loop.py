"""Loop parameters, the edge-by-edge loop model, the continuous and the sampled loop."""
import bisect
import dataclasses
import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

BANDS = 32
CODES = 16
SAMPLE_DELAY = 100e-12
MAX_SUBSTEP = 0.2e-9
HORIZON = 10e-9
LOWEST_FREQUENCY = 1e8
# a pulse current off its DC value by more than this points at a broken charge run
PULSE_SCALE_RANGE = (0.5, 2.0)

# vdd, res_scale and cap_scale of the corners, for the synthetic parameter set
NOMINAL_CORNERS = {"tt": (0.70, 1.0, 1.0), "ss": (0.665, 1.2, 1.2), "ff": (0.735, 0.8, 0.8)}


class ParameterError(ValueError):
    pass


class Filter(NamedTuple):
    r1: float
    c1: float
    c2: float = 0.0
    r3: float = 0.0
    c3: float = 0.0


class Curve:
    """Monotone cubic through (x, y), so that its slope is continuous and never
    overshoots between points. Beyond the ends it goes on straight or holds."""

    def __init__(self, x, y, hold=False):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]
        self.hold = hold
        width = [b - a for a, b in zip(self.x, self.x[1:])]
        secant = [(y1 - y0) / h for y0, y1, h in zip(self.y, self.y[1:], width)]
        slope = [secant[0]]
        for k in range(1, len(self.x) - 1):
            before, after = secant[k - 1], secant[k]
            if before * after <= 0:
                slope.append(0.0)
            else:
                w1 = 2 * width[k] + width[k - 1]
                w2 = width[k] + 2 * width[k - 1]
                slope.append((w1 + w2) / (w1 / before + w2 / after))
        slope.append(secant[-1])
        self.slope_at = slope

    def _segment(self, x):
        return min(max(bisect.bisect_right(self.x, x) - 1, 0), len(self.x) - 2)

    def __call__(self, x):
        if x <= self.x[0]:
            return self.y[0] + (0.0 if self.hold else self.slope_at[0] * (x - self.x[0]))
        if x >= self.x[-1]:
            return self.y[-1] + (0.0 if self.hold else self.slope_at[-1] * (x - self.x[-1]))
        k = self._segment(x)
        h = self.x[k + 1] - self.x[k]
        t = (x - self.x[k]) / h
        return ((2 * t**3 - 3 * t**2 + 1) * self.y[k] + (t**3 - 2 * t**2 + t) * h * self.slope_at[k]
                + (-2 * t**3 + 3 * t**2) * self.y[k + 1] + (t**3 - t**2) * h * self.slope_at[k + 1])

    def slope(self, x):
        if x <= self.x[0]:
            return 0.0 if self.hold else self.slope_at[0]
        if x >= self.x[-1]:
            return 0.0 if self.hold else self.slope_at[-1]
        k = self._segment(x)
        h = self.x[k + 1] - self.x[k]
        t = (x - self.x[k]) / h
        return ((6 * t**2 - 6 * t) * self.y[k] / h + (3 * t**2 - 4 * t + 1) * self.slope_at[k]
                + (-6 * t**2 + 6 * t) * self.y[k + 1] / h + (3 * t**2 - 2 * t) * self.slope_at[k + 1])


# parameters

@dataclasses.dataclass
class LoopParams:
    corner: str
    vdd: float
    f_ref: float
    window: tuple
    vctrl_points: list
    band_freq: list
    vpark_lo: float
    vpark_mid: float
    vpark_hi: float
    park_resistance: float
    pump_vctrl: list
    icp_up: list
    icp_dn: list
    reset_pulse: float
    leakage: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    fb_delay: float
    fb_high: float
    # Charge per PFD event as the transistors deliver it: the DC currents scaled during a
    # pulse, and a fixed charge into vctrl1 at every reset. Files from before carry neither.
    pulse_scale_up: float = 1.0
    pulse_scale_down: float = 1.0
    event_charge: float = 0.0
    # capacitance of the pump and park buffer at vctrl1 and of the ring at vctrl, which the
    # loop sees on top of the filter cell's C2 and C3
    vctrl1_load: float = 0.0
    vctrl_load: float = 0.0

    def __post_init__(self):
        self.window = tuple(self.window)
        self.validate()
        self._tuning = [Curve(self.vctrl_points, row) for row in self.band_freq]
        self._up = [Curve(self.pump_vctrl, row, hold=True) for row in self.icp_up]
        self._down = [Curve(self.pump_vctrl, row, hold=True) for row in self.icp_dn]

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def filter(self):
        return Filter(self.r1, self.c1, self.c2 + self.vctrl1_load, self.r3,
                      self.c3 + self.vctrl_load)

    @property
    def park_levels(self):
        return (None, self.vpark_lo, self.vpark_mid, self.vpark_hi)

    def frequency(self, band, vctrl):
        return max(self._tuning[band](vctrl), LOWEST_FREQUENCY)

    def kvco(self, band, vctrl):
        return self._tuning[band].slope(vctrl)

    def pump_up(self, code, vctrl1):
        """Up current during a pulse, falling off linearly between the last fitted point
        and vdd."""
        current = self.pulse_scale_up * self._up[code](vctrl1)
        top = self.pump_vctrl[-1]
        if vctrl1 > top:
            current *= max(0.0, (self.vdd - vctrl1) / (self.vdd - top))
        return current

    def pump_down(self, code, vctrl1):
        """Down current during a pulse, falling off linearly between the first fitted point
        and ground."""
        current = self.pulse_scale_down * self._down[code](vctrl1)
        bottom = self.pump_vctrl[0]
        if vctrl1 < bottom:
            current *= max(0.0, vctrl1 / bottom)
        return current

    def pump_current(self, code, vctrl1):
        return 0.5 * (self.pump_up(code, vctrl1) + self.pump_down(code, vctrl1))

    def lock_vctrl(self, band, target, low=None, high=None):
        """vctrl at which the band runs at target Hz, or None outside [low, high]."""
        low = self.window[0] if low is None else low
        high = self.window[1] if high is None else high
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def validate(self):
        def number(name, positive=False, nonnegative=False):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, got {value!r}")
            if positive and value <= 0:
                raise ParameterError(f"{name} must be positive, got {value}")
            if nonnegative and value < 0:
                raise ParameterError(f"{name} must not be negative, got {value}")

        def ascending(name, least):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) < least:
                raise ParameterError(f"{name} needs {least} or more points")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ParameterError(f"{name} holds a value that is not a number: {value!r}")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise ParameterError(f"{name} must be strictly ascending")

        def table(name, rows, columns, positive):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != rows:
                raise ParameterError(f"{name} needs {rows} rows")
            for row in values:
                if not isinstance(row, (list, tuple)) or len(row) != columns:
                    raise ParameterError(f"every row of {name} needs {columns} values")
                for value in row:
                    if (isinstance(value, bool) or not isinstance(value, (int, float))
                            or not math.isfinite(value) or value < 0 or (positive and value == 0)):
                        raise ParameterError(f"{name} holds a bad value: {value!r}")

        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        for name in ("vdd", "f_ref", "park_resistance", "reset_pulse", "r1", "c1", "c2", "r3",
                     "c3", "fb_high"):
            number(name, positive=True)
        number("fb_delay", nonnegative=True)
        number("leakage")
        number("event_charge")
        number("vctrl1_load", nonnegative=True)
        number("vctrl_load", nonnegative=True)
        for name in ("pulse_scale_up", "pulse_scale_down"):
            number(name, positive=True)
            if not PULSE_SCALE_RANGE[0] <= getattr(self, name) <= PULSE_SCALE_RANGE[1]:
                raise ParameterError(f"{name} must lie within {PULSE_SCALE_RANGE}, "
                                     f"got {getattr(self, name)}")
        for name in ("vpark_lo", "vpark_mid", "vpark_hi"):
            number(name, positive=True)
        if len(self.window) != 2 or not 0 < self.window[0] < self.window[1] < self.vdd:
            raise ParameterError(f"window must be two ascending levels inside 0 to vdd: {self.window}")
        ascending("vctrl_points", 5)
        ascending("pump_vctrl", 2)
        if self.vctrl_points[0] > self.window[0] + 1e-9 or self.vctrl_points[-1] < self.window[1] - 1e-9:
            raise ParameterError("vctrl_points must span the control window")
        if not self.vpark_lo < self.vpark_mid < self.vpark_hi:
            raise ParameterError("park levels must ascend from vpark_lo to vpark_hi")
        for level in (self.vpark_lo, self.vpark_mid, self.vpark_hi):
            if min(abs(level - point) for point in self.vctrl_points) > 1e-9:
                raise ParameterError(f"vctrl_points must contain the park level {level}")
        if self.pump_vctrl[-1] >= self.vdd:
            raise ParameterError("pump_vctrl must lie below vdd")
        table("band_freq", BANDS, len(self.vctrl_points), positive=True)
        table("icp_up", CODES, len(self.pump_vctrl), positive=False)
        table("icp_dn", CODES, len(self.pump_vctrl), positive=False)

    def save(self, path):
        record = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        record["window"] = list(self.window)
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(record, dict):
            raise ParameterError(f"{path}: not a table of parameters")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING}
        missing = sorted(required - set(record))
        unknown = sorted(set(record) - names)
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        try:
            return cls(**record)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from None

    @classmethod
    def nominal(cls, corner="tt"):
        """Synthetic parameters from the plan's numbers, for tests and for the logic
        bench until a fitted set exists."""
        vdd, res_scale, cap_scale = NOMINAL_CORNERS[corner]
        window = (0.15, round(vdd - 0.15, 4))
        vpark = (0.18, 0.28, 0.38)
        points = sorted({window[0], *vpark, 0.23, 0.33, 0.45, window[1]})

        # ln f rises 0.75 per volt at vpark_mid, so that the bracket's D is about 20, and
        # half as fast at the top of the window
        compression = 1.25
        def log_tuning(v):
            offset = v - vpark[1]
            return 0.75 * (offset - 0.5 * compression * offset**2)

        fastest = math.log(11.5e9) - log_tuning(window[1])
        slowest = math.log(2.9e9) - log_tuning(window[0])
        step = (fastest - slowest) / (BANDS - 1)
        band_freq = [[math.exp(fastest - band * step + log_tuning(v)) for v in points]
                     for band in range(BANDS)]

        pump_vctrl = [0.15, 0.25, 0.35, 0.45, round(vdd - 0.15, 4)]
        icp = [[12.5e-6 * code] * len(pump_vctrl) for code in range(CODES)]
        return cls(corner=corner, vdd=vdd, f_ref=312.5e6, window=window, vctrl_points=points,
                   band_freq=band_freq, vpark_lo=vpark[0], vpark_mid=vpark[1], vpark_hi=vpark[2],
                   park_resistance=2.0, pump_vctrl=pump_vctrl, icp_up=icp,
                   icp_dn=[list(row) for row in icp], reset_pulse=45e-12, leakage=0.0,
                   r1=2e3 * res_scale, c1=80e-12 * cap_scale, c2=0.8e-12 * cap_scale,
                   r3=12e3 * res_scale, c3=0.2e-12 * cap_scale, fb_delay=60e-12, fb_high=0.4e-9)


# filter state

class FilterModes:
    """The filter as C dx/dt = -G x + u in its normal modes. The nodes are vctrl1, the
    R1 C1 node and vctrl. G is symmetric and C diagonal, so S = C^-1/2 G C^-1/2 has real
    eigenvalues and every mode decays (or, with the park off, integrates) on its own."""

    def __init__(self, filter, park_conductance):
        g1, g3 = 1.0 / filter.r1, 1.0 / filter.r3
        conductance = np.array([[g1 + g3 + park_conductance, -g1, -g3],
                                [-g1, g1, 0.0],
                                [-g3, 0.0, g3]])
        root = np.sqrt([filter.c2, filter.c1, filter.c3])
        rates, vectors = np.linalg.eigh(conductance / np.outer(root, root))
        self.rates = [max(float(rate), 0.0) for rate in rates]
        self.to_modes = (vectors.T * root).tolist()
        self.to_nodes = (vectors / root[:, None]).tolist()
        self.input = (vectors[0] / root[0]).tolist()

    def modes(self, nodes):
        return [sum(a * x for a, x in zip(row, nodes)) for row in self.to_modes]

    def nodes(self, modes):
        return [sum(a * z for a, z in zip(row, modes)) for row in self.to_nodes]

    def step(self, modes, current, h):
        """Exact advance by h under a constant current into vctrl1."""
        out = []
        for z, rate, gain in zip(modes, self.rates, self.input):
            if rate * h > 1e-12:
                decay = math.exp(-rate * h)
                out.append(z * decay + gain * current * (1.0 - decay) / rate)
            else:
                out.append(z + gain * current * h)
        return out

    def vctrl(self, modes, current, h):
        return sum(a * z for a, z in zip(self.to_nodes[2], self.step(modes, current, h)))


# Gauss-Legendre nodes and weights on [0, 1]
GAUSS = [(0.5 - 0.5 * math.sqrt(0.6), 5 / 18), (0.5, 8 / 18), (0.5 + 0.5 * math.sqrt(0.6), 5 / 18)]


# edge-by-edge model

class EdgeModel:
    """The loop edge by edge: the filter advanced exactly between events, the ring phase
    integrated from the tuning curve, and the PFD as the transistor PFD behaves.

    set_controls() with a time before the model's own rolls back the last event that
    next_event() committed, so that a controller acting before that event can still act.
    """

    PRIORITY = {"reset": 0, "ref_fall": 1, "fb_fall": 2, "ref_rise": 3, "fb_rise": 4,
                "up_sample": 5, "down_sample": 6}

    def __init__(self, params, n=20, band=16, vctrl=None, ring_phase=0.0, ref_phase=0.0,
                 **controls):
        self.params = params
        self._modes_by_park = {False: FilterModes(params.filter, 0.0),
                               True: FilterModes(params.filter, 1.0 / params.park_resistance)}
        self.time = 0.0

        # controls
        self.n = n
        self.band = band
        self.icp_code = 8
        self.park = 0
        self.pump_en = False
        self.pfd_rst = False
        self.ref_on = True
        self.freq_scale = 1.0
        self.band_freq_override = None

        # filter
        start = params.vpark_mid if vctrl is None else vctrl
        self._filter = self._modes_by_park[False]
        self._modes = self._filter.modes([start, start, start])

        # ring and divider, in ring cycles
        self.ring_phase = ring_phase * n
        self._count_target = float(n)
        self._fb_rises = []
        self._fb_fall = None
        self.fb = 0

        # reference
        self.ref_phase = ref_phase
        self._ref_index = 1
        self.ref = 1 if 0 < ref_phase < 0.5 else 0
        self._ref_fall = (0.5 - ref_phase) * params.t_ref if self.ref else None

        # PFD
        self.up = 0
        self.down = 0
        self.ref_missing = 0
        self.phase_ok = 1
        self._up_sample = 0
        self._down_sample = 0
        self._reset = None
        self._up_samples = []
        self._down_samples = []
        self.last_ref = None
        self.last_fb = None
        self.phase_error = 0.0
        self.error_record = []

        self._reports = []
        self._snapshot = None
        self.set_controls(0.0, **controls)

    # analog state

    @property
    def vctrl1(self):
        return self._filter.nodes(self._modes)[0]

    @property
    def vctrl(self):
        return self._filter.nodes(self._modes)[2]

    def ring_frequency(self, vctrl):
        if self.band_freq_override is not None:
            frequency = self.band_freq_override(self.band, vctrl)
        else:
            frequency = self.params.frequency(self.band, vctrl)
        return self.freq_scale * frequency

    def pump_current(self):
        """Current into vctrl1 from the pump, the park source and leakage."""
        params = self.params
        vctrl1 = self.vctrl1
        current = params.leakage
        if self.pump_en and not self.ref_missing:
            if self.up:
                current += params.pump_up(self.icp_code, vctrl1)
            if self.down:
                current -= params.pump_down(self.icp_code, vctrl1)
        if self.park:
            current += params.park_levels[self.park] / params.park_resistance
        return current

    def _phase_gain(self, current, start, h):
        """Ring cycles over [start, start + h] of the present interval."""
        total = 0.0
        for node, weight in GAUSS:
            vctrl = self._filter.vctrl(self._modes, current, start + node * h)
            total += weight * self.ring_frequency(vctrl)
        return total * h

    def _advance(self, until):
        """Advance to until, or stop early where the ring completes its count.
        Returns True when it stopped at a count."""
        span = until - self.time
        if span <= 0:
            self.time = max(self.time, until)
            return False
        current = self.pump_current()
        pieces = max(1, math.ceil(span / MAX_SUBSTEP))
        h = span / pieces
        elapsed = 0.0
        for _ in range(pieces):
            gain = self._phase_gain(current, elapsed, h)
            if self.ring_phase + gain >= self._count_target:
                needed = self._count_target - self.ring_phase
                s = h * needed / gain
                for _ in range(6):
                    vctrl = self._filter.vctrl(self._modes, current, elapsed + s)
                    s -= (self._phase_gain(current, elapsed, s) - needed) / self.ring_frequency(vctrl)
                    s = min(max(s, 0.0), h)
                self._modes = self._filter.step(self._modes, current, elapsed + s)
                self.time += elapsed + s
                self.ring_phase = self._count_target
                return True
            self.ring_phase += gain
            elapsed += h
        self._modes = self._filter.step(self._modes, current, span)
        self.time = until
        return False

    def _count(self):
        self._fb_rises.append(self.time + self.params.fb_delay)
        self._count_target += self.n

    # events

    def _next_ref_rise(self):
        return (self._ref_index - self.ref_phase) * self.params.t_ref

    def _pending(self):
        candidates = []
        if self.ref_on:
            candidates.append((self._next_ref_rise(), "ref_rise"))
        if self._ref_fall is not None:
            candidates.append((self._ref_fall, "ref_fall"))
        if self._fb_rises:
            candidates.append((self._fb_rises[0], "fb_rise"))
        if self._fb_fall is not None:
            candidates.append((self._fb_fall, "fb_fall"))
        if self._reset is not None:
            candidates.append((self._reset, "reset"))
        if self._up_samples:
            candidates.append((self._up_samples[0], "up_sample"))
        if self._down_samples:
            candidates.append((self._down_samples[0], "down_sample"))
        if not candidates:
            return math.inf, None
        return min(candidates, key=lambda item: (item[0], self.PRIORITY[item[1]]))

    def _report(self, name, level):
        self._reports.append((self.time, name, level))

    def _set_ref_missing(self, level):
        if self.ref_missing != level:
            self.ref_missing = level
            self._report("ref_missing", level)

    def _both_set(self):
        if self.up and self.down and self._reset is None:
            self._reset = self.time + self.params.reset_pulse
            self.phase_error = self.last_fb - self.last_ref
            self.error_record.append((self.last_ref, self.phase_error))

    def _handle(self, kind):
        params = self.params
        if kind == "ref_rise":
            self._ref_index += 1
            self.ref = 1
            self._ref_fall = self.time + 0.5 * params.t_ref
            self._report("ref", 1)
            self._up_samples.append(self.time + SAMPLE_DELAY)
            if not self.pfd_rst:
                self._set_ref_missing(0)
                self.last_ref = self.time
                self.up = 1
                self._both_set()
        elif kind == "ref_fall":
            self.ref = 0
            self._ref_fall = None
            self._report("ref", 0)
        elif kind == "fb_rise":
            self._fb_rises.pop(0)
            self.fb = 1
            self._fb_fall = self.time + params.fb_high
            self._report("fb", 1)
            self._down_samples.append(self.time + SAMPLE_DELAY)
            if not self.pfd_rst:
                if self.down and not self.up:
                    self._set_ref_missing(1)
                self.last_fb = self.time
                self.down = 1
                self._both_set()
        elif kind == "fb_fall":
            self.fb = 0
            self._fb_fall = None
            self._report("fb", 0)
        elif kind == "reset":
            self._reset = None
            if self.pump_en and not self.ref_missing:
                self._modes = [z + gain * self.params.event_charge
                               for z, gain in zip(self._modes, self._filter.input)]
            self.up = 0
            self.down = 0
        elif kind == "up_sample":
            self._up_samples.pop(0)
            self._up_sample = self.up
            self._update_phase_ok()
        elif kind == "down_sample":
            self._down_samples.pop(0)
            self._down_sample = self.down
            self._update_phase_ok()

    def _update_phase_ok(self):
        level = int(not (self._up_sample or self._down_sample))
        if level != self.phase_ok:
            self.phase_ok = level
            self._report("phase_ok", level)

    def _run_until(self, time):
        """Process events up to time; returns early once a report is queued."""
        while not self._reports and self.time < time:
            event_time, kind = self._pending()
            stop = min(event_time, time, self.time + HORIZON)
            if self._advance(stop):
                self._count()
            elif kind is not None and self.time >= event_time:
                self._handle(kind)

    def next_event(self):
        """(time, name, level) of the earliest change of ref, fb, phase_ok or ref_missing,
        with the state advanced to it."""
        self._snapshot = self._save()
        if not self._reports:
            self._run_until(math.inf)
        return self._reports.pop(0)

    def peek_event(self):
        """The event next_event() would return, with the state left where it is."""
        saved = self._save()
        event = self.next_event()
        self._restore(saved)
        return event

    def set_controls(self, time, **controls):
        if time < self.time:
            if self._snapshot is None or time < self._snapshot["time"]:
                raise ValueError(f"cannot go back to {time:.6e} s from {self.time:.6e} s")
            self._restore(self._snapshot)
        self._snapshot = None
        while self.time < time:
            self._run_until(time)
            # reports passed on the way are stale, since the caller has moved past them
            self._reports.clear()
        self._apply(controls)

    def _apply(self, controls):
        known = {"n", "band", "icp_code", "park", "pump_en", "pfd_rst", "ref_on", "freq_scale",
                 "band_freq_override"}
        unknown = set(controls) - known
        if unknown:
            raise ValueError(f"unknown controls: {sorted(unknown)}")
        if "park" in controls and bool(controls["park"]) != bool(self.park):
            nodes = self._filter.nodes(self._modes)
            self._filter = self._modes_by_park[bool(controls["park"])]
            self._modes = self._filter.modes(nodes)
        if controls.get("ref_on") and not self.ref_on:
            self._ref_index = math.floor(self.time / self.params.t_ref + self.ref_phase) + 1
        for name, value in controls.items():
            setattr(self, name, value)
        if self.pfd_rst:
            self.up = 0
            self.down = 0
            self._reset = None
            self._set_ref_missing(0)

    def _save(self):
        state = dict(self.__dict__)
        for name in ("_modes", "_fb_rises", "_up_samples", "_down_samples", "_reports"):
            state[name] = list(state[name])
        state["error_record"] = len(self.error_record)
        return state

    def _restore(self, state):
        record = self.error_record
        del record[state["error_record"]:]
        self.__dict__.update(state)
        self.error_record = record
        for name in ("_modes", "_fb_rises", "_up_samples", "_down_samples", "_reports"):
            setattr(self, name, list(state[name]))


# continuous loop

def transimpedance(frequency, filter):
    """Z(s) from the pump current into vctrl1 to vctrl."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * filter.c2 + 1.0 / (filter.r1 + 1.0 / (s * filter.c1))
    if filter.c3 > 0:
        admittance = admittance + 1.0 / (filter.r3 + 1.0 / (s * filter.c3))
    return 1.0 / admittance / (1.0 + s * filter.r3 * filter.c3)


def open_loop(frequency, icp, kvco, n, filter):
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(s N), the pump's charge spread evenly over the
    reference period."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp / (2 * np.pi) * transimpedance(frequency, filter) * 2 * np.pi * kvco / (s * n)


def closed_loop(frequency, icp, kvco, n, filter):
    """Phase transfer N G/(1 + G), normalised to its value at DC."""
    gain = open_loop(frequency, icp, kvco, n, filter)
    return gain / (1.0 + gain)


def _sweep(icp, kvco, n, filter):
    frequency = np.logspace(4, 9.5, 2200)
    return frequency, 20 * np.log10(np.abs(closed_loop(frequency, icp, kvco, n, filter)))


def bandwidth_hz(icp, kvco, n, filter):
    """Frequency where |H/H(0)| of the continuous loop first falls below -3 dB."""
    frequency, gain_db = _sweep(icp, kvco, n, filter)
    return _first_below(lambda f: closed_loop(f, icp, kvco, n, filter), frequency, gain_db)


def peaking_db(icp, kvco, n, filter):
    """Largest 20 log |H/H(0)| of the continuous loop."""
    frequency, gain_db = _sweep(icp, kvco, n, filter)
    return _largest(lambda f: closed_loop(f, icp, kvco, n, filter), frequency, gain_db)


def phase_step_response(times, step, icp, kvco, n, filter, span=20e-6, resolution=50e-12):
    """Phase error (fb minus ref, s) of the continuous loop after the reference steps later
    by step at t = 0: -step (1 - y(t)), with y the step response of G/(1 + G), by inverse
    FFT."""
    points = int(round(span / resolution))
    frequency = np.fft.rfftfreq(points, resolution)
    transfer = np.ones(frequency.size, dtype=complex)
    transfer[1:] = closed_loop(frequency[1:], icp, kvco, n, filter)
    impulse = np.fft.irfft(transfer, points)
    rise = np.cumsum(impulse)
    grid = np.arange(points) * resolution
    return -step * (1.0 - np.interp(np.asarray(times, dtype=float), grid, rise))


THREE_DB = -10 * math.log10(2)


def _first_below(transfer, frequency, gain_db, level=THREE_DB):
    below = np.flatnonzero(gain_db < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point in the sweep")
    low, high = frequency[below[0] - 1], frequency[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if 20 * math.log10(abs(transfer(middle))) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def _largest(transfer, frequency, gain_db):
    k = int(np.argmax(gain_db))
    low, high = frequency[max(k - 1, 0)], frequency[min(k + 1, frequency.size - 1)]
    fine = np.geomspace(low, high, 400)
    return float(max(gain_db[k], np.max(20 * np.log10(np.abs(transfer(fine))))))


# sampled loop

class LoopFigures(NamedTuple):
    bandwidth: float
    peaking: float
    phase_margin: float
    unity_gain: float


def _check_loop(icp, kvco, n, filter, t_ref):
    values = {"Icp": icp, "Kvco": kvco, "N": n, "T_ref": t_ref, **filter._asdict()}
    for name, value in values.items():
        if (isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer))
                or not math.isfinite(value) or value <= 0):
            raise ParameterError(f"the sampled loop needs a positive finite {name}, got {value!r}")


class SampledLoop:
    """The loop one reference period at a time. The pump's charge Icp e lands on vctrl1 as
    an impulse at the reference edge, the filter's modes decay exactly over the period and
    the ring integrates vctrl through the same modes. With d_i the decay of mode i over T
    and h_i its area, L(z) = (Icp T / N) sum_i Kvco b_i h_i z / ((z - d_i)(z - 1)).
    """

    def __init__(self, icp, kvco, n, filter, t_ref):
        _check_loop(icp, kvco, n, filter, t_ref)
        self.icp, self.kvco, self.n, self.filter, self.t_ref = icp, kvco, n, filter, t_ref
        modes = FilterModes(filter, 0.0)
        rates = np.array(modes.rates)
        self.decay = np.exp(-rates * t_ref)
        tiny = rates * t_ref < 1e-9
        area = np.where(tiny, t_ref, -np.expm1(-rates * t_ref) / np.where(tiny, 1.0, rates))
        # ring cycles over one period per coulomb left in each mode
        self.area = kvco * np.array(modes.to_nodes[2]) * area
        self.input = np.array(modes.input)

    def open_loop(self, frequency):
        """L on z = exp(j 2 pi f T_ref): fb time per second of phase error."""
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float)[..., None] * self.t_ref)
        terms = self.area * self.input * z / ((z - self.decay) * (z - 1.0))
        return self.icp * self.t_ref / self.n * terms.sum(axis=-1)

    def closed_loop(self, frequency):
        """H = L/(1 + L), from reference phase to output phase over N, 1 at DC."""
        gain = self.open_loop(frequency)
        return gain / (1.0 + gain)

    def step_response(self, edges, step):
        """Phase error (fb minus ref, s) at each of the first edges reference edges after
        the reference steps later by step just before the first."""
        modes = np.zeros(self.input.size)
        cycles = 0.0
        errors = []
        for _ in range(int(edges)):
            error = -step - cycles * self.t_ref / self.n
            errors.append(error)
            modes = modes + self.input * self.icp * error
            cycles += float(np.dot(self.area, modes))
            modes = modes * self.decay
        return np.array(errors)

    def sweep(self, points=4000):
        """Frequencies up to f_ref/2 and 20 log |H| there."""
        frequency = np.geomspace(1e3, 0.5 / self.t_ref, points)
        return frequency, 20 * np.log10(np.abs(self.closed_loop(frequency)))

    def bandwidth(self):
        frequency, gain_db = self.sweep()
        try:
            return _first_below(self.closed_loop, frequency, gain_db)
        except ValueError:
            raise ValueError("the sampled loop has no -3 dB point below f_ref/2") from None

    def peaking(self):
        frequency, gain_db = self.sweep()
        return _largest(self.closed_loop, frequency, gain_db)

    def unity_gain(self):
        """First frequency where |L| falls to 1."""
        frequency, _ = self.sweep()
        gain_db = 20 * np.log10(np.abs(self.open_loop(frequency)))
        try:
            return _first_below(self.open_loop, frequency, gain_db, level=0.0)
        except ValueError:
            raise ValueError("the sampled loop has no unity-gain point below f_ref/2") from None

    def phase_margin(self, unity=None):
        """180 degrees plus the phase of L at its unity-gain frequency, the phase followed
        up from -180 degrees at low frequency."""
        unity = self.unity_gain() if unity is None else unity
        frequency = np.geomspace(1e3, unity, 2000)
        phase = np.unwrap(np.angle(self.open_loop(frequency)))
        # the double integrator sits at -180 degrees, whichever branch angle() starts on
        phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
        return 180.0 + math.degrees(phase[-1])

    def figures(self):
        unity = self.unity_gain()
        return LoopFigures(self.bandwidth(), self.peaking(), self.phase_margin(unity), unity)


def sampled_figures(icp, kvco, n, filter, t_ref):
    """Bandwidth (Hz), peaking (dB), phase margin (degrees) and unity-gain frequency (Hz)
    of the sampled loop."""
    return SampledLoop(icp, kvco, n, filter, t_ref).figures()
