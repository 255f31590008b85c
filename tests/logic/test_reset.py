"""Outputs of nahvel_ctrl with presetn low and every other input undriven."""

import cocotb
from cocotb.triggers import Timer

from harness import figure, record

OUTPUTS = ("prdata", "pready", "pslverr", "band", "trim", "preset", "en_bias", "en_vco", "en_cp",
           "en_pfd", "div_rstn", "lock", "irq")


@cocotb.test()
async def reset_outputs(dut):
    dut.presetn.value = 0
    await Timer(50, "ns")
    unknown = []
    for name in OUTPUTS:
        bits = str(getattr(dut, name).value)
        unknown += [f"{name}[{len(bits) - 1 - index}]" for index, bit in enumerate(bits) if bit not in "01"]
    figure("reset_unknown_outputs", len(unknown))
    record("reset_outputs_known", not unknown, " ".join(unknown))
    assert not unknown, f"unknown outputs in reset: {unknown}"
