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

    await harness.start()
    for _ in range(64):
        await Timer(PERIOD_PS, "ps")
        for name in OUTPUTS:
            unknown[name] = max(unknown[name], bench.unknown_bits(getattr(dut, name)))

    total = sum(unknown.values())
    named = ", ".join(f"{name} {count}" for name, count in unknown.items() if count) or "none"
    problems = [f"unknown output bits: {named}"] if total else []
    problems += harness.faults
    bench.record_case("reset", not problems, "; ".join(problems) or "every output bit known in and after reset",
                      unknown_bits=total)
    assert not problems, "; ".join(problems)
