# =============================================================================
# test_reset.py: every output known after reset
# =============================================================================

import cocotb
from cocotb.triggers import Timer

import bench
from bench import OUTPUTS, PERIOD_PS, Harness


@cocotb.test()
async def reset(dut):
    """Outputs in reset before any clock edge, then over 64 cycles after release."""
    harness = Harness(dut, bench.plant_record())
    dut.rst_n.value = 0
    await Timer(1, "ps")
    unknown = {name: bench.unknown_bits(getattr(dut, name)) for name in OUTPUTS}
    bias_low = [] if str(dut.bias_start.value) == "1" else ["before the first edge"]

    # the start-up count outlasts the 64 cycles, so bias_start stays high throughout
    await harness.start()
    for cycle in range(64):
        await Timer(PERIOD_PS, "ps")
        for name in OUTPUTS:
            unknown[name] = max(unknown[name], bench.unknown_bits(getattr(dut, name)))
        if str(dut.bias_start.value) != "1" and not bias_low:
            bias_low.append(f"{cycle + 5} cycles after rst_n rose")

    total = sum(unknown.values())
    named = ", ".join(f"{name} {count}" for name, count in unknown.items() if count) or "none"
    problems = [f"unknown output bits: {named}"] if total else []
    problems += [f"bias_start low {bias_low[0]}"] if bias_low else []
    problems += harness.faults
    detail = "; ".join(problems) or "every output bit known in and after reset, bias_start high"
    bench.record_case("reset", not problems, detail, unknown_bits=total)
    assert not problems, "; ".join(problems)
