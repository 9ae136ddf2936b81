"""Cases of the logic bench: the controller RTL closing its loops around the loop model."""
import os

import cocotb
import numpy as np

from logic_bench import (BAND, BAND_OVERRIDE, CFG_ERROR, CTRL, ENABLE, ICP_OVERRIDE, NDIV, PUMP,
                         RESTART, STATUS, LoopBench, start_pclk)
from vilka.benches.logic import T_REF, lock_time_us
from vilka.loop import LoopParams

COLD_START_US = 5.0
# limits in reference cycles
LOCK_LIMIT = 2500
HOLD = 160
OUTAGE = 313
REFRESH = 1024


def parameters(corner="tt"):
    return LoopParams.load(os.environ["VILKA_PARAMS_SS" if corner == "ss" else "VILKA_PARAMS"])


def note(text):
    path = os.environ.get("VILKA_NOTES")
    if path:
        with open(path, "a") as notes:
            notes.write(text + "\n")


def curve(params, band):
    points = np.array(params.vctrl_points)
    values = np.array(params.band_freq[band])
    return lambda vctrl: np.interp(vctrl, points, values)


def nearest_band(params, frequency, vctrl):
    return min(range(len(params.band_freq)),
               key=lambda band: abs(curve(params, band)(vctrl) - frequency))


def scaled_bands(params, scale):
    return lambda band, vctrl: scale * float(params.frequency(band, vctrl))


def never(flag):
    return lambda bench: f"{flag} set" if bench.flags[flag] else None


def lock_without_lor(bench):
    if bench.flags["lock"] and bench.flags["lor"]:
        return "lock set while lor is set"
    return None


def us(value):
    return "none" if value is None else f"{value:.2f} us"


def verdict(name, problems, figures=""):
    note(f"{name}: {figures}" + (f", failed: {'; '.join(problems)}" if problems else ""))
    assert not problems, "; ".join(problems)


async def open_bench(dut, params, n=20, phase=0.0, override=None, monitors=()):
    bench = LoopBench(dut, params, phase, override)
    bench.monitors.extend(monitors)
    await bench.start(n)
    return bench


async def wait_lock(bench, after=None, cycles=LOCK_LIMIT):
    """us from `after` (reset release by default) to the lock rise, or None."""
    after = bench.release if after is None else after
    if not await bench.wait_for(lambda b: b.trace["lock"].first_rise(after) is not None, cycles):
        return None
    return lock_time_us(bench.trace["lock"], after)


async def overrides(bench, band, code):
    apb = bench.apb
    await apb.write(BAND, band)
    await apb.write(PUMP, code)
    await apb.write(CTRL, ENABLE | RESTART | BAND_OVERRIDE | ICP_OVERRIDE)


# normal cold start

async def cold_start(dut, n):
    start_pclk(dut)
    bench = await open_bench(dut, parameters(), n, monitors=[never("cal_fail"), never("lor")])
    problems = []
    lock_us = await wait_lock(bench)
    if lock_us is None:
        problems.append(f"no lock in {LOCK_LIMIT} reference cycles")
    else:
        await bench.wait_cycles(HOLD)
        if lock_us > COLD_START_US:
            problems.append(f"lock after {lock_us:.2f} us")
        if len(bench.trace["lock"].rises(bench.release)) != 1 or not bench.flags["lock"]:
            problems.append("lock did not hold")
    problems += bench.errors
    controls = bench.applied
    verdict(f"cold_start_n{n}", problems,
            f"lock {us(lock_us)}, band {controls['band']}, icp {controls['icp_code']}, "
            f"vctrl {bench.model.vctrl:.3f} V")


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 16)


@cocotb.test()
async def cold_start_n20(dut):
    await cold_start(dut, 20)


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start(dut, 24)


# calibration that must fail

async def expect_cal_fail(dut, name, params, n, override):
    bench = await open_bench(dut, params, n, override=override, monitors=[never("lock")])
    problems = []
    if not await bench.wait_flag("cal_fail", 1, LOCK_LIMIT):
        problems.append(f"no cal_fail in {LOCK_LIMIT} reference cycles")
    failed_at = bench.trace["cal_fail"].first_rise(bench.release)
    await bench.wait_cycles(HOLD)
    if not bench.flags["cal_fail"]:
        problems.append("cal_fail did not hold")
    problems += bench.errors
    when = None if failed_at is None else (failed_at - bench.release) * 1e6
    verdict(name, problems, f"cal_fail at {us(when)}, last band {bench.applied['band']}")


@cocotb.test()
async def search_without_target(dut):
    start_pclk(dut)
    params = parameters()
    fastest = params.frequency(0, params.window[1])
    override = scaled_bands(params, 0.8 * 20 * params.f_ref / fastest)
    await expect_cal_fail(dut, "search_without_target", params, 20, override)


# R5: a band parked just above the target and its neighbour 4% below

@cocotb.test()
async def r5_bands_6000_6251(dut):
    start_pclk(dut)
    params = parameters()
    middle = params.vpark_mid
    anchor = nearest_band(params, 6.25e9, middle)
    shape = curve(params, anchor)
    ratio = 6.251 / 6.00

    def override(band, vctrl):
        return float(6.251e9 * ratio ** (anchor - band) * shape(vctrl) / shape(middle))

    problems, figures = [], []
    for phase in (0.0, 0.25, 0.5, 0.75):
        bench = await open_bench(dut, params, 20, phase, override, [never("cal_fail")])
        lock_us = await wait_lock(bench)
        if lock_us is None:
            problems.append(f"phase {phase}: no lock")
        else:
            await bench.wait_for(lambda b: b.model.time >= b.release + (lock_us + 0.5) * 1e-6,
                                 HOLD + 10)
            vctrl = bench.model.vctrl
            figures.append(f"{lock_us:.2f} us band {bench.applied['band']} {vctrl:.3f} V")
            if lock_us > COLD_START_US:
                problems.append(f"phase {phase}: lock after {lock_us:.2f} us")
            if not params.vpark_lo <= vctrl <= params.vpark_hi:
                problems.append(f"phase {phase}: locked at {vctrl:.3f} V, outside vpark_lo to hi")
        problems += [f"phase {phase}: {error}" for error in bench.errors]
        bench.stop()
    verdict("r5_bands_6000_6251", problems,
            f"bands {anchor} and {anchor + 1}; " + ", ".join(figures))


@cocotb.test()
async def r5_ring_held_off(dut):
    start_pclk(dut)
    params = parameters()
    top = params.window[1]
    target = 20 * params.f_ref
    band = nearest_band(params, target, params.vpark_mid)
    shape = curve(params, band)

    def override(band_code, vctrl):
        return float(0.983 * target * shape(min(vctrl, top)) / shape(top))

    bench = await open_bench(dut, params, 20, override=override, monitors=[never("lock")])
    await overrides(bench, band, 8)
    await bench.wait_cycles(LOCK_LIMIT)
    problems = list(bench.errors)
    if bench.applied["band"] != band or bench.applied["icp_code"] != 8:
        problems.append(f"overrides not in force: band {bench.applied['band']}, "
                        f"icp {bench.applied['icp_code']}")
    if bench.model.vctrl < top - 0.01:
        problems.append(f"vctrl {bench.model.vctrl:.3f} V never reached the window top")
    verdict("r5_ring_held_off", problems, f"band {band}, vctrl {bench.model.vctrl:.3f} V")


# R6, R17: the fastest band judged at vpark_hi, ss-like parameters, N = 24

def end_band(params, reach):
    return scaled_bands(params, reach / params.frequency(0, params.vpark_hi))


@cocotb.test()
async def r6_end_band_7600(dut):
    start_pclk(dut)
    params = parameters("ss")
    override = end_band(params, 7.6e9)
    problems, times = [], []
    for step in range(16):
        phase = step / 16
        bench = await open_bench(dut, params, 24, phase, override, [never("cal_fail")])
        lock_us = await wait_lock(bench)
        if lock_us is None:
            problems.append(f"phase {phase}: no lock")
        else:
            times.append(lock_us)
            if lock_us > COLD_START_US:
                problems.append(f"phase {phase}: lock after {lock_us:.2f} us")
            if bench.applied["band"] != 0:
                problems.append(f"phase {phase}: band {bench.applied['band']}")
        problems += [f"phase {phase}: {error}" for error in bench.errors]
        bench.stop()
    slowest = f"{max(times):.2f} us" if times else "none"
    verdict("r6_end_band_7600", problems, f"{len(times)} of 16 phases locked, slowest {slowest}")


@cocotb.test()
async def r6_end_band_7400(dut):
    start_pclk(dut)
    params = parameters("ss")
    await expect_cal_fail(dut, "r6_end_band_7400", params, 24, end_band(params, 7.4e9))


# R7: the reference dropped for 1 us

async def outage(dut, name, n, during_search):
    start_pclk(dut)
    bench = await open_bench(dut, parameters(), n,
                             monitors=[never("cal_fail"), lock_without_lor])
    problems = []
    if during_search:
        # search step 1 counts from 40 to 104 cycles after the park
        if not await bench.wait_for(lambda b: b.applied["park"] != 0, LOCK_LIMIT):
            problems.append("no park")
        await bench.wait_cycles(70)
    else:
        if await wait_lock(bench) is None:
            problems.append("no lock before the outage")
        await bench.wait_cycles(64)
    stop = bench.model.time
    bench.request(ref_on=False)
    await bench.wait_cycles(OUTAGE)
    bench.request(ref_on=True)
    back = bench.model.time
    lock_us = await wait_lock(bench, back)
    if not bench.trace["lor"].high_within(stop, back + 20 * T_REF):
        problems.append("lor never set")
    if lock_us is None:
        problems.append(f"no lock in {LOCK_LIMIT} reference cycles after the return")
    elif lock_us > COLD_START_US:
        problems.append(f"lock {lock_us:.2f} us after the return")
    problems += bench.errors
    verdict(name, problems, f"lock {us(lock_us)} after the return")


@cocotb.test()
async def r7_search_n16(dut):
    await outage(dut, "r7_search_n16", 16, True)


@cocotb.test()
async def r7_search_n24(dut):
    await outage(dut, "r7_search_n24", 24, True)


@cocotb.test()
async def r7_locked_n16(dut):
    await outage(dut, "r7_locked_n16", 16, False)


@cocotb.test()
async def r7_locked_n24(dut):
    await outage(dut, "r7_locked_n24", 24, False)


# loss of reference with fb three times faster than the reference

@cocotb.test()
async def lor_fast_fb(dut):
    start_pclk(dut)
    params = parameters()
    fast = 3.2 * 16 * params.f_ref

    def override(band, vctrl):
        return fast

    quiet = never("lor")
    bench = await open_bench(dut, params, 16, override=override, monitors=[quiet, never("lock")])
    await bench.wait_cycles(600)
    problems = list(bench.errors)
    bench.monitors.remove(quiet)
    before = bench.edges["fb"]
    bench.request(ref_on=False)
    if not await bench.wait_flag("lor", 1, 100):
        problems.append("lor not set 100 reference cycles after the loss")
    counted = bench.edges["fb"] - before
    if counted > 128:
        problems.append(f"lor set after {counted} fb cycles")
    verdict("lor_fast_fb", problems, f"lor after {counted} fb cycles")


# registers

@cocotb.test()
async def refused_writes(dut):
    start_pclk(dut)
    bench = await open_bench(dut, parameters(), 20, monitors=[never("cal_fail")])
    apb = bench.apb
    problems = []
    if await wait_lock(bench) is None:
        problems.append("no lock")
    code = await apb.read(PUMP)
    if await apb.read(STATUS) & CFG_ERROR:
        problems.append("cfg_error set after reset")

    lock_rises = len(bench.trace["lock"].rises())
    for value in (15, 25, 31, 0):
        await apb.write(NDIV, value)
        kept = await apb.read(NDIV)
        status = await apb.read(STATUS)
        if kept != 20:
            problems.append(f"NDIV {value} written, reads {kept}")
        if not status & CFG_ERROR:
            problems.append(f"NDIV {value} written, no cfg_error")
    for value in (3, 0):
        await apb.write(PUMP, value)
        kept = await apb.read(PUMP)
        if kept != code:
            problems.append(f"PUMP {value} written, reads {kept}, was {code}")
        if not await apb.read(STATUS) & CFG_ERROR:
            problems.append(f"PUMP {value} written, no cfg_error")
    await bench.wait_cycles(16)
    if bench.applied["n"] != 20 or bench.applied["icp_code"] != code:
        problems.append(f"outputs moved: N {bench.applied['n']}, icp {bench.applied['icp_code']}")
    if len(bench.trace["lock"].rises()) != lock_rises or not bench.flags["lock"]:
        problems.append("lock dropped on a refused write")

    # the same values again are accepted writes
    await apb.write(PUMP, code)
    if await apb.read(STATUS) & CFG_ERROR:
        problems.append(f"cfg_error not cleared by PUMP {code}")
    await apb.write(NDIV, 25)
    await apb.write(NDIV, 20)
    if await apb.read(STATUS) & CFG_ERROR:
        problems.append("cfg_error not cleared by NDIV 20")
    problems += bench.errors
    verdict("refused_writes", problems, f"icp {code} kept")


@cocotb.test()
async def ndiv_change(dut):
    start_pclk(dut)
    bench = await open_bench(dut, parameters(), 20, monitors=[never("cal_fail")])
    problems = []
    if await wait_lock(bench) is None:
        problems.append("no lock at N = 20")
    await bench.wait_cycles(64)
    await bench.apb.write(NDIV, 22)
    change = bench.now()
    lock_us = await wait_lock(bench, change)
    if lock_us is None:
        problems.append("no lock at N = 22")
    elif lock_us > COLD_START_US:
        problems.append(f"lock at N = 22 after {lock_us:.2f} us")
    if bench.trace["lock"].value_at(change + 64 * T_REF) != 0:
        problems.append("lock held across the change of N")
    if bench.applied["n"] != 22 or await bench.apb.read(NDIV) != 22:
        problems.append(f"N is {bench.applied['n']}")
    problems += bench.errors
    verdict("ndiv_change", problems, f"relock {us(lock_us)} after the write")


# drift beyond one band, then recalibration

def drift_scale(params, band, target):
    """The smallest frequency scale from 6% on that the band cannot follow inside the
    control window. The wider ring's bands span 0.90 to 1.25 times the target at tt, so the
    list runs on to 15%."""
    tuning = curve(params, band)
    low, high = tuning(params.window[0]), tuning(params.window[1])
    for scale in (0.94, 1.06, 0.92, 1.08, 0.90, 1.10, 0.88, 1.12, 0.85, 1.15):
        if not scale * low <= target <= scale * high:
            return scale
    return None


@cocotb.test()
async def drift_recalibration(dut):
    start_pclk(dut)
    params = parameters()
    low, high = params.window

    # the tuning curves go on straight beyond the window, so hold them at its ends
    def override(band, vctrl):
        return params.frequency(band, min(max(vctrl, low), high))

    bench = await open_bench(dut, params, 20, override=override, monitors=[never("cal_fail")])
    problems = []
    if await wait_lock(bench) is None:
        problems.append("no lock before the drift")
    await bench.wait_cycles(64)
    band = bench.applied["band"]
    scale = drift_scale(params, band, 20 * params.f_ref)
    if scale is None:
        problems.append(f"band {band} follows a 15% drift")
        scale = 0.94

    start = bench.model.time
    for step in range(1, 33):
        bench.request(freq_scale=1 + (scale - 1) * step / 32)
        await bench.wait_cycles(10)
    if not await bench.wait_flag("lock", 0, REFRESH):
        problems.append("lock held")
    lost = bench.model.time
    if not await bench.wait_for(lambda b: b.trace["cal_busy"].first_rise(lost) is not None,
                                REFRESH + 400):
        problems.append("no recalibration")
    lock_us = await wait_lock(bench, lost, REFRESH + LOCK_LIMIT)
    if lock_us is None:
        problems.append("no lock after the drift")
    problems += bench.errors
    verdict("drift_recalibration", problems,
            f"scale {scale}, band {band} to {bench.applied['band']}, "
            f"lock lost {(lost - start) * 1e6:.2f} us into the drift, relock {us(lock_us)} after")


# R14: released with fb fast enough to slip cycles

SLIP_ERROR = 0.8
SLIP_BAND = 16
SLIP_BAND_RATIO = 2.0


def slip_shape(params):
    """Ring frequency over the target, by vctrl, for the band that calibrates.

    The ring crawls up to 40 mV above vpark_lo, so the low count stays far below the target
    even while the park is still settling. The lock point sits on an ordinary slope of
    2 per volt at about vpark_lo + 60 mV. From vpark_lo + 80 mV, below vpark_mid, to the
    top the ring runs flat at 1.8 times the target, and the pump's kick within one cycle
    cannot reach the slope from there. The low count lies further from the target than the
    high one, so the pump is released from vpark_hi with fb 80% fast.
    """
    low = params.vpark_lo
    levels = [0.0, low + 0.04, low + 0.045, low + 0.075, low + 0.08]
    relative = [0.1, 0.1, 0.97, 1.03, 1.0 + SLIP_ERROR]
    return lambda vctrl: float(np.interp(vctrl, levels, relative))


@cocotb.test()
async def r14_slip_release(dut):
    start_pclk(dut)
    params = parameters()
    target = 20 * params.f_ref
    shape = slip_shape(params)

    # bands a factor of 2 apart, so the search at vpark_mid ends on SLIP_BAND
    def override(band, vctrl):
        return max(target * SLIP_BAND_RATIO ** (SLIP_BAND - band) * shape(vctrl), 1e8)

    # the last park level before the pump is enabled, and the ring at that moment
    release = {}

    def release_level(bench):
        controls = bench.applied
        if "vctrl" in release:
            return None
        if controls["park"]:
            release["park"] = controls["park"]
        elif controls["pump_en"]:
            release["vctrl"] = bench.model.vctrl
            release["frequency"] = bench.model.ring_frequency(bench.model.vctrl) / target
        return None

    bench = await open_bench(dut, params, 20, override=override,
                             monitors=[never("lor"), never("cal_fail"), release_level])
    problems = []
    lock_us = await wait_lock(bench)
    if lock_us is None:
        problems.append(f"no lock in {LOCK_LIMIT} reference cycles")
    else:
        await bench.wait_cycles(HOLD)
        if not bench.flags["lock"]:
            problems.append("lock did not hold")
    slips = bench.edges["ref_missing"]
    if slips == 0:
        problems.append("no cycle slip seen")
    if release.get("park") != 3:
        problems.append(f"released from park level {release.get('park')}, not vpark_hi")
    if bench.applied["band"] != SLIP_BAND:
        problems.append(f"calibrated band {bench.applied['band']}, not {SLIP_BAND}")
    problems += bench.errors
    verdict("r14_slip_release", problems,
            f"released at {release.get('vctrl', 0):.3f} V with fb "
            f"{release.get('frequency', 0):.2f} times the target, {slips} slips, "
            f"lock {us(lock_us)}, band {bench.applied['band']}, vctrl {bench.model.vctrl:.3f} V")
