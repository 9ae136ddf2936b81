"""One cold start for the model bench, with its result written as JSON."""
import json
import os

import cocotb

from logic_bench import LoopBench, start_pclk
from logic_cases import HOLD, LOCK_LIMIT, wait_lock
from vilka.loop import LoopParams


@cocotb.test()
async def cold_start_probe(dut):
    params = LoopParams.load(os.environ["VILKA_PARAMS"])
    start_pclk(dut)
    bench = LoopBench(dut, params, float(os.environ["VILKA_START_PHASE"]))
    await bench.start(int(os.environ["VILKA_N"]))
    lock_us = await wait_lock(bench)
    vctrl = None
    if lock_us is not None:
        settled = bench.release + lock_us * 1e-6 + 0.5e-6
        await bench.wait_for(lambda b: b.model.time >= settled, HOLD + 10)
        vctrl = bench.model.vctrl
    result = {"lock_us": lock_us, "band": bench.applied["band"], "icp": bench.applied["icp_code"],
              "cal_fail": bench.flags["cal_fail"], "vctrl_locked": vctrl}
    with open(os.environ["VILKA_RESULT"], "w") as output:
        json.dump(result, output)
