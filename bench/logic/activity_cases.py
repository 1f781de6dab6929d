"""Logic activity windows for the power bench"""

import os

import cocotb
from cocotb.triggers import RisingEdge

from harness import Bench, Verdict
from logic_cases import cold_start, hold_lock, standby

F_REF = 400e6
# The gain tracking measures its start weight over about 450 fb edges after lock, so the
# locked window opens after it.
SETTLE_CYCLES = 1024
STANDBY_SETTLE_CYCLES = 16
WINDOWS = ("locked", "standby")


class Absent:
    """An inner signal that the routed netlist no longer has. Its value never resolves, so the
    harness never records it."""

    class value:
        is_resolvable = False


class NetlistBench(Bench):
    """The logic bench's harness around the routed netlist, whose only named signals are its ports."""

    def inner(self, *path):
        return Absent


async def dump(bench, cycles):
    """Dump from one rising reference edge to the rising edge cycles later.

    The run goes on for a cycle after the window closes, and the dump's last time is then the
    next rising edge, so the file spans whole cycles.
    """
    window = cocotb.tops["activity_dump"].window
    await RisingEdge(bench.ref)
    window.value = 1
    await bench.ref_cycles(cycles - 1)
    window.value = 0
    await RisingEdge(bench.ref)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def activity_window(dut):
    which = os.environ["ACTIVITY_WINDOW"]
    cycles = int(os.environ["ACTIVITY_CYCLES"])
    assert which in WINDOWS, f"unknown activity window {which!r}"
    verdict = Verdict(dut._log)
    bench = NetlistBench(dut, verdict, "tt", F_REF)

    # Lock from cold and let the tracking start
    lock_us = await cold_start(bench)
    assert lock_us is not None, f"no lock: {verdict.misses}"
    dut._log.info("locked %.2f us after reset release", lock_us)
    await hold_lock(bench, SETTLE_CYCLES)

    # Stand by for the standby window
    if which == "standby":
        await standby(bench)
        await bench.ref_cycles(STANDBY_SETTLE_CYCLES)
        assert int(dut.en.value) == 0 and int(dut.div_rst.value) == 1, "not in standby"

    # Dump the window
    await dump(bench, cycles)
    if which == "locked":
        assert int(dut.locked.value) == 1, "lock lost in the window"
    assert not verdict.misses, f"misses: {verdict.misses}"
    dut._log.info("%s window of %d reference cycles dumped", which, cycles)
