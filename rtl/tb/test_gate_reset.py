"""Reset test of goltick_gate in Icarus: every output known once BIAS_OK is low, from a power-up at X."""
import json
import os

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("run", "clk_en", "sleep")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset(dut):
    """CLK parked low from the start, the other inputs at X until 1 ns; then EN and PD as set, BIAS_OK low."""
    en = int(os.environ["GATE_RESET_EN"])
    pd = int(os.environ["GATE_RESET_PD"])
    dut.clk.value = 0
    await Timer(1, "ns")
    dut.en.value = en
    dut.pd.value = pd
    dut.bias_ok.value = 0
    samples = []

    # at once, and after the timeout cell's longest delay
    await Timer(1, "ns")
    samples.append(("BIAS_OK low, 1 ns", unknown(dut)))
    await Timer(20, "ns")
    samples.append(("BIAS_OK low, 21 ns", unknown(dut)))
    dut.bias_ok.value = 1
    await Timer(20, "ns")
    samples.append(("BIAS_OK high, 20 ns", unknown(dut)))

    for when, names in samples:
        dut._log.info("EN %d PD %d, %s: unknown %s", en, pd, when, " ".join(names) or "none")
    with open(os.environ["GATE_TB_CHECKS"], "w") as f:
        json.dump({"samples": [[when, names] for when, names in samples]}, f, indent=1)
