# =============================================================================
# test_calibrate.py: calibration codes at each N for the blocks bench
# =============================================================================

import json
import os

import cocotb

import bench
from bench import CAL_DONE, CAL_FAIL, LOCKED, OUT_OF_RANGE, TRIM_LIMIT, Harness


@cocotb.test()
async def calibrate(dut):
    record = bench.plant_record()
    results = {}
    for n in (int(value) for value in os.environ["LOGIC_N"].split(",")):
        harness = Harness(dut, record)
        await harness.start()
        status = await harness.calibrate(n)
        values = await harness.registers()
        results[str(n)] = {
            "band":              values["band"],
            "trim":              values["trim"],
            "kvco_count":        values["kvco"],
            "cal_fail":          bool(status & CAL_FAIL),
            "trim_limit":        bool(status & TRIM_LIMIT),
            "band_out_of_range": bool(status & OUT_OF_RANGE),
            "locked":            bool(status & LOCKED),
        }
        harness.stop()
        problems = harness.faults + ([] if status & CAL_DONE else [f"no cal_done at N = {n}"])
        if problems:
            results[str(n)] = {"problems": problems}
        print(f"N = {n}: {results[str(n)]}")
        with open(os.environ["LOGIC_RESULTS"], "w") as file:
            json.dump(results, file, indent=1)
        assert not problems, "; ".join(problems)
