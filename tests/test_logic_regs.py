"""Control and status registers in Icarus"""

import re

import pytest

from logic_bench import build, run

ADDRESSES = range(32)
RESERVED = range(20, 32)
# TRACK: shift 22, rate 3, dither 1, measured start, enabled; TRACK_RANGE: 8 to 127; TIMEOUT: 256
# units of 16 cycles
RESET = {0: 0, 2: 3703, 3: 3347, 4: 33 << 8 | 27, 5: 33 << 8 | 27, 6: 64 << 8 | 64, 7: 96 << 8 | 128,
         8: 2048, 9: 32, 10: 512, 11: 512 << 6, 12: 0, 13: 0, 14: 64, 15: 22 << 8 | 3 << 6 | 1 << 4 | 1 << 1 | 1,
         16: 127 << 8 | 8, 17: 64, 18: 256, 19: 0, **{address: 0 for address in RESERVED}}
# Read-write fields and their masks
WRITABLE = {0: 0x0003, 2: 0xffff, 3: 0xffff, 4: 0xffff, 6: 0xffff, 7: 0xffff, 8: 0xffff, 15: 0x1ff3,
            16: 0x7f7f, 18: 0xffff}
# What the unit's read-only inputs are tied to in the testbench
# SLOPE_SUM reads in two's complement
READ_ONLY = {1: 1 << 7 | 6 << 4 | 1 << 3 | 1 << 2 | 1, 5: 0x3ca5, 9: 45, 10: 777, 11: 0xbeef,
             12: 0x10000 - 4321, 13: 301, 14: 37, 17: 93, 19: 3 << 8 | 201, **{address: 0 for address in RESERVED}}
CONFIG = {2, 3, 4, 6, 7, 8, 15, 16}


@pytest.fixture(scope="module")
def registers(tmp_path_factory):
    folder = tmp_path_factory.mktemp("regs")
    program = build(folder, "regs_tb.sv", "regs_tb")

    def simulate(name, operations):
        stimulus = folder / f"{name}.txt"
        stimulus.write_text("".join(f"{operation} {where} {data}\n" for operation, where, data in operations))
        text = run(program, folder, name, [f"+stimulus={stimulus}"])
        if "\ndone" not in text:
            raise AssertionError(f"register run {name} did not finish:\n{text}")
        return [(kind, int(where), int(value))
                for kind, where, value in re.findall(r"^(read|top|written) (\d+) (\d+)$", text, re.MULTILINE)]

    return simulate


def test_reset_values(registers):
    out = registers("reset", [("r", address, 0) for address in ADDRESSES]
                    + [("top", address, 0) for address in ADDRESSES])
    unit = {where: value for kind, where, value in out if kind == "read"}
    top = {where: value for kind, where, value in out if kind == "top"}
    for address, value in RESET.items():
        assert unit.get(address, READ_ONLY.get(address)) == (READ_ONLY[address] if address in READ_ONLY
                                                           else value)
        assert top[address] == value, f"address {address}"
    # STATUS after reset: no lock, no calibration, not in standby, early state
    assert top[1] & 0x8f == 0 and top[1] >> 4 & 7 in (0, 1)


@pytest.mark.parametrize("pattern", [0xffff, 0x0000, 0xa5a5, 0x5a5a])
def test_every_field_reads_back(registers, pattern):
    operations = []
    for address in WRITABLE:
        operations += [("w", address, pattern), ("r", address, 0)]
    out = [entry for entry in registers(f"write{pattern:04x}", operations) if entry[0] == "read"]
    assert [value for _, _, value in out] == [pattern & WRITABLE[address] for address in WRITABLE]


def test_read_only_ignores_writes(registers):
    operations = []
    for address in READ_ONLY:
        operations += [("w", address, 0x1234 + address), ("r", address, 0)]
    operations += [("r", address, 0) for address in WRITABLE]
    out = registers("read_only", operations)
    reads = [entry for entry in out if entry[0] == "read"]
    assert [value for _, _, value in reads[:len(READ_ONLY)]] == list(READ_ONLY.values())
    assert [value for _, _, value in reads[len(READ_ONLY):]] == [RESET[address] for address in WRITABLE]
    assert all(flag == 0 for kind, _, flag in out if kind == "written")


def test_config_writes_are_flagged(registers):
    out = registers("flags", [("w", address, 1) for address in ADDRESSES])
    flagged = {where for kind, where, flag in out if kind == "written" and flag}
    assert flagged == CONFIG


def test_recalibrate_clears_when_taken(registers):
    out = registers("recalibrate", [("w", 0, 3), ("r", 0, 0), ("take", 0, 0), ("r", 0, 0)])
    assert [value for kind, _, value in out if kind == "read"] == [3, 1]
