"""Cold starts for the model bench, one after another, with their results written as JSON."""
import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from logic_bench import PCLK_PERIOD_FS, LoopBench, start_pclk
from logic_cases import HOLD, wait_lock
from vilka.loop import LoopParams


@cocotb.test()
async def cold_start_probe(dut):
    params = LoopParams.load(os.environ["VILKA_PARAMS"])
    starts = json.loads(os.environ["VILKA_STARTS"])
    start_pclk(dut)
    results = []
    for n, phase in starts:
        # each start meets pclk at the phase it has in a simulation of its own
        offset = get_sim_time("fs") % PCLK_PERIOD_FS
        if offset:
            await Timer(PCLK_PERIOD_FS - offset, unit="fs")
        bench = LoopBench(dut, params, float(phase))
        await bench.start(int(n))
        lock_us = await wait_lock(bench)
        vctrl = None
        if lock_us is not None:
            settled = bench.release + lock_us * 1e-6 + 0.5e-6
            await bench.wait_for(lambda b: b.model.time >= settled, HOLD + 10)
            vctrl = bench.model.vctrl
        results.append({"n": n, "phase": phase, "lock_us": lock_us, "band": bench.applied["band"],
                        "icp": bench.applied["icp_code"], "cal_fail": bench.flags["cal_fail"],
                        "vctrl_locked": vctrl})
        bench.stop()
    with open(os.environ["VILKA_RESULT"], "w") as output:
        json.dump(results, output)
