"""Coupling of the controller RTL to the edge-by-edge loop model under cocotb."""
from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, ReadOnly, Timer
from cocotb.utils import get_sim_time

from vilka.benches.logic import T_REF, Trace
from vilka.loop import EdgeModel

CTRL, NDIV, BAND, PUMP, STATUS = range(5)
ENABLE, RESTART, BAND_OVERRIDE, ICP_OVERRIDE = 1, 2, 4, 8
CFG_ERROR = 16

PINS = {"ref": "ref_clk", "fb": "div_clk", "phase_ok": "phase_ok", "ref_missing": "ref_missing"}
FLAGS = ("lock", "lor", "cal_busy", "cal_fail")
RESET_CYCLES = 8
FEMTO = 1e15
PCLK_PERIOD_FS = 10_000_000


class Apb:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, index, value):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 1
        dut.paddr.value = index
        dut.pwdata.value = value
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, index):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = index
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value


def start_pclk(dut):
    Clock(dut.pclk, PCLK_PERIOD_FS, unit="fs").start()


class Waiter:
    def __init__(self, predicate, deadline):
        self.predicate = predicate
        self.deadline = deadline
        self.event = Event()
        self.met = False


class LoopBench:
    """The model's pins and controls, one model event at a time.

    After each event the controls are read back in the read-only phase and the
    changed ones go to the model at that event's time. A control that changes
    between events (a pclk-domain write, or a request of the case) reaches the
    model at its own time: the model rolls back the event it committed, and the
    loop asks it again.
    """

    def __init__(self, dut, params, start_phase=0.0, override=None):
        self.dut = dut
        self.params = params
        self.start_phase = start_phase
        self.override = override
        self.apb = Apb(dut)
        self.model = None
        self.origin = 0
        self.applied = {}
        self.requests = {}
        self.flags = {}
        self.trace = {flag: Trace() for flag in FLAGS}
        self.edges = {name: 0 for name in PINS}
        self.waiters = []
        self.monitors = []
        self.errors = []
        self.seen = set()
        self.release = None
        self.running = False
        self.changed = Event()
        self.failure = None

    # pins and controls

    def read_controls(self):
        dut = self.dut
        return {
            "n": 16 + int(dut.ndiv_p.value),
            "band": int(dut.band.value),
            "icp_code": int(dut.icp.value),
            "park": int(dut.park_sel.value),
            "pump_en": bool(int(dut.pump_en.value)),
            "pfd_rst": bool(int(dut.pfd_rst.value)),
        }

    def read_flags(self):
        return {flag: int(getattr(self.dut, flag).value) for flag in FLAGS}

    def now(self):
        return (get_sim_time("fs") - self.origin) / FEMTO

    def request(self, **controls):
        self.requests.update(controls)
        self.changed.set()

    # start-up

    async def start(self, n=20):
        dut = self.dut
        dut.preset_n.value = 0
        for pin in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, pin).value = 0
        for pin in PINS.values():
            getattr(dut, pin).value = 0
        await Timer(20, unit="ns")

        controls = self.read_controls()
        extra = {"band_freq_override": self.override} if self.override else {}
        self.model = EdgeModel(self.params, ring_phase=self.start_phase, **controls, **extra)
        self.applied = controls
        model = self.model
        levels = {"ref": model.ref, "fb": model.fb, "phase_ok": model.phase_ok,
                  "ref_missing": model.ref_missing}
        for name, pin in PINS.items():
            getattr(dut, pin).value = int(levels[name])
        self.flags = self.read_flags()
        for flag, value in self.flags.items():
            self.trace[flag].append(0.0, value)
        self.origin = get_sim_time("fs")
        self.running = True
        start_soon(self.run())
        for pin in ("band", "icp", "ndiv_p", "park_sel", "pump_en", "pfd_rst"):
            start_soon(self.watch(getattr(dut, pin)))

        await self.wait_cycles(RESET_CYCLES)
        dut.preset_n.value = 1
        self.release = self.now()
        # the pclk domain leaves reset on its second edge
        await ClockCycles(dut.pclk, 3)
        if n != 20:
            await self.apb.write(NDIV, n)
            written = await self.apb.read(NDIV)
            if written != n:
                raise AssertionError(f"NDIV reads {written} after writing {n}")

    def stop(self):
        # cancel() left cocotb reporting a task still running, so the loops end at their next wake
        self.running = False

    # event loop

    async def watch(self, pin):
        while self.running:
            await pin.value_change
            self.changed.set()

    async def run(self):
        try:
            while self.running:
                time, name, level = self.model.next_event()
                delay = self.origin + round(time * FEMTO) - get_sim_time("fs")
                timer = Timer(max(delay, 1), unit="fs")
                self.changed.clear()
                fired = await First(timer, self.changed.wait())
                if not self.running:
                    break
                if fired is not timer:
                    await ReadOnly()
                    self.update_controls(self.now())
                    continue
                getattr(self.dut, PINS[name]).value = int(level)
                await ReadOnly()
                self.after_event(time, name, level)
        except Exception as error:
            self.failure = error
            for waiter in self.waiters:
                waiter.event.set()
            raise

    def update_controls(self, time):
        controls = self.read_controls()
        changed = {key: value for key, value in controls.items() if self.applied.get(key) != value}
        changed.update(self.requests)
        self.requests = {}
        if changed:
            self.model.set_controls(time, **changed)
            self.applied.update(changed)

    def after_event(self, time, name, level):
        if level:
            self.edges[name] += 1

        self.update_controls(time)
        for flag, value in self.read_flags().items():
            if value != self.flags[flag]:
                self.flags[flag] = value
                self.trace[flag].append(time, value)
        for monitor in self.monitors:
            message = monitor(self)
            if message and message not in self.seen:
                self.seen.add(message)
                self.errors.append(f"{message} at {time * 1e6:.3f} us")

        for waiter in list(self.waiters):
            waiter.met = bool(waiter.predicate(self))
            if waiter.met or time >= waiter.deadline:
                self.waiters.remove(waiter)
                waiter.event.set()

    # waits, each limited in reference cycles

    async def wait_for(self, predicate, cycles):
        """True once predicate holds after an event, False after `cycles` reference periods."""
        waiter = Waiter(predicate, self.model.time + cycles * T_REF)
        self.waiters.append(waiter)
        await waiter.event.wait()
        if self.failure is not None:
            raise self.failure
        # the waiter is released in the read-only phase
        await Timer(1, unit="ps")
        return waiter.met

    async def wait_cycles(self, cycles):
        await self.wait_for(lambda bench: False, cycles)

    async def wait_flag(self, flag, value, cycles):
        return await self.wait_for(lambda bench: bench.flags[flag] == value, cycles)
