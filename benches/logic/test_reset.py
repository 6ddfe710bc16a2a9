"""Reset test: no output of span_ctrl may be unknown once reset has been asserted."""

import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

TOP_FILE = Path(__file__).resolve().parents[2] / "rtl" / "span_ctrl.sv"


def output_names(path):
    """Output ports declared in span_ctrl's port list."""
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", path.read_text(), re.MULTILINE)
    if not names:
        raise ValueError(f"no output ports found in {path}")
    return names


OUTPUTS = output_names(TOP_FILE)


def unknown_mask(signal):
    """Positions of the X and Z bits in a signal's value."""
    return {index for index, bit in enumerate(str(signal.value)) if bit not in "01"}


def read_unknown(dut):
    return {name: unknown_mask(getattr(dut.u_dut, name)) for name in OUTPUTS}


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit reads 0 or 1 during reset and after its release."""
    dut.rst_n.value = 0
    dut.tx_data.value = 0
    dut.rx_next.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    dut.reg_read.value = 0

    # the first clk edge comes one word after time 0
    await RisingEdge(dut.clk)
    during = read_unknown(dut)
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(16):
        await RisingEdge(dut.clk)
    after = read_unknown(dut)

    # a bit unknown in either read counts once
    unknown = {name: sorted(during[name] | after[name]) for name in OUTPUTS}
    count = sum(len(bits) for bits in unknown.values())
    total = sum(len(getattr(dut.u_dut, name).value) for name in OUTPUTS)
    result = {"unknown_outputs": count, "output_bits": total,
              "unknown": {name: bits for name, bits in unknown.items() if bits}}
    Path(os.environ["LOGIC_RESET_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
    dut._log.info("unknown output bits: %d of %d", count, total)
    assert count == 0, f"unknown output bits: {result['unknown']}"
