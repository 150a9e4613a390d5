"""Logic reset test."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

RX_OUTPUTS = ["prdata", "pready", "pslverr", "delay_code", "trims", "coarse", "cal", "ctle", "demux_reset",
              "rx_data", "rx_valid", "framing_wanted"]
TX_OUTPUTS = ["prdata", "pready", "pslverr", "tx_bytes"]


def unknown_bits(dut):
    """Output bits that read X or Z, per output."""
    found = {}
    for end, names in (("rx", RX_OUTPUTS), ("tx", TX_OUTPUTS)):
        for name in names:
            text = str(getattr(getattr(dut, end), name).value).lower()
            count = sum(text.count(c) for c in "xzuw-")
            if count:
                found[f"{end}.{name}"] = count
    return found


@cocotb.test()
async def test_reset_outputs_known(dut):
    """Each output known after reset: forwarded clock running, then absent."""
    results = {}
    for forward in (False, True):
        label = "forwarded_clock" if forward else "no_forwarded_clock"
        dut.forward_clock.value = int(forward)
        dut.reset_n.value = 0
        await Timer(1, unit="ns")
        during = unknown_bits(dut)
        await ClockCycles(dut.pclk, 4)
        dut.reset_n.value = 1
        await ClockCycles(dut.pclk, 40)
        after = unknown_bits(dut)
        results[label] = {"during_reset": during, "after_reset": after,
                          "unknown_after_reset": sum(after.values())}
        dut._log.info("%s: %d unknown output bits after reset %s", label, sum(after.values()), after)
    folder = os.environ.get("ARMORLANE_OUTPUT")
    if folder:
        Path(folder, "reset.json").write_text(json.dumps(results, indent=1))
    total = sum(r["unknown_after_reset"] for r in results.values())
    assert total == 0, f"{total} unknown output bits after reset: {results}"
