"""Loop decode and filter in Icarus"""

import random
import shutil
import subprocess
import sys
from fractions import Fraction
from math import floor
from pathlib import Path

import pytest

from nenuphar import cosim
from nenuphar.decode import Decoder

ROOT = Path(__file__).resolve().parents[1]
SOURCES = cosim.sources()

# One line of stimulus is one fb cycle. Its inputs change after fb falls, and the
# outputs are printed 100 ps before and 100 ps after the next rising edge.
TESTBENCH = r"""
`timescale 1ps/1ps
module loop_core_tb;
    logic              fb = 1'b0;
    logic              rst = 1'b0;
    logic [15:0]       q = 16'h0000;
    logic [7:0]        kp = 8'd0;
    logic [7:0]        ki = 8'd0;
    logic [1:0]        gear = 2'd0;
    logic              hold = 1'b0;
    logic              load = 1'b0;
    logic [9:0]        preset_fine = 10'd0;
    logic [21:0]       preset_integrator = 22'd0;
    logic [7:0]        lock_count = 8'd0;
    logic              clear_cycles = 1'b0;
    logic              clear_lock = 1'b0;
    logic [6:0]        weight = 7'd64;
    logic [9:0]        fine;
    logic [21:0]       integrator;
    logic [5:0]        residue;
    logic              locked;
    logic              lost;
    logic              valid;
    logic signed [8:0] error;
    logic              saturated;
    logic signed [3:0] cycles;
    logic signed [8:0] sample_error;
    logic              sample_saturated;
    integer            file, count, cycle;
    integer            v_rst, v_q, v_kp, v_ki, v_gear, v_hold, v_load, v_fine, v_integrator, v_lock;
    integer            v_clear;
    string             path;

    loop_core dut (.*);
    wire [15:0] integrator_readback = integrator[21:6];

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        cycle = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %h %d %d %d %d %d %d %d %d %d\n", v_rst, v_q, v_kp, v_ki,
                            v_gear, v_hold, v_load, v_fine, v_integrator, v_lock, v_clear);
            if (count != 11) $fatal(1, "bad stimulus line %0d", cycle);
            clear_cycles = v_clear[0];
            rst = v_rst[0]; q = v_q[15:0]; kp = v_kp[7:0]; ki = v_ki[7:0]; gear = v_gear[1:0];
            hold = v_hold[0]; load = v_load[0]; preset_fine = v_fine[9:0];
            preset_integrator = {v_integrator[15:0], 6'd0}; lock_count = v_lock[7:0];
            #1000;
            $display("before %0d %0d %0d %0d %0d %0d", cycle, fine, integrator_readback, locked,
                     sample_error, sample_saturated);
            #100 fb = 1'b1;
            #100;
            $display("after %0d %0d %0d %0d %0d %0d", cycle, fine, integrator_readback, locked,
                     sample_error, sample_saturated);
            #1050 fb = 1'b0;
            #250;
            cycle = cycle + 1;
        end
        $finish;
    end
endmodule
"""

FIELDS = ("fine", "integrator", "locked", "error", "saturated")


def thermometer(ones):
    return (1 << ones) - 1


FALLING = 0xffe0
# The TDC's outputs in standby, still presented at the first fb edge after reset
STANDBY = 0x0000


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("icarus")
    bench = folder / "loop_core_tb.sv"
    bench.write_text(TESTBENCH)
    program = folder / "loop_core_tb.vvp"
    print(f"\n  compiling the loop core in {folder}", file=sys.stderr, flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(bench), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)

    def run(name, rows):
        stimulus = folder / f"{name}.txt"
        stimulus.write_text("".join(row.line() for row in rows))
        print(f"  icarus {name}: {len(rows)} cycles", file=sys.stderr, flush=True)
        done = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}"],
                              capture_output=True, text=True, check=True)
        return parse(done.stdout, len(rows))

    return run


def parse(text, cycles):
    before, after = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("before", "after"):
            continue
        if int(words[1]) != len(before if words[0] == "before" else after):
            raise AssertionError(f"cycle out of order: {line}")
        # An unknown output prints as x and fails here
        values = dict(zip(FIELDS, (int(word) for word in words[2:])))
        (before if words[0] == "before" else after).append(values)
    if len(before) != cycles or len(after) != cycles:
        raise AssertionError(f"testbench printed {len(after)} of {cycles} cycles")
    return before, after


class Row:
    def __init__(self, q=thermometer(8), rst=0, kp=64, ki=0, gear=0, hold=0, load=0,
                 fine=512, integrator=512 * 64, lock_count=255, clear_cycles=0):
        self.q, self.rst, self.kp, self.ki, self.gear = q, rst, kp, ki, gear
        self.hold, self.load, self.fine, self.integrator, self.lock_count = hold, load, fine, integrator, lock_count
        self.clear_cycles = clear_cycles

    def line(self):
        return (f"{self.rst} {self.q:04x} {self.kp} {self.ki} {self.gear} {self.hold} {self.load} "
                f"{self.fine} {self.integrator} {self.lock_count} {self.clear_cycles}\n")


def after_reset(codes, **settings):
    """Reset, the wake edge, then one code a cycle from the second edge on."""
    return [Row(rst=1, **settings), Row(q=STANDBY, **settings)] + [Row(q=code, **settings) for code in codes]


def reference(codes, kp, ki, gear=0, fine=512, integrator=Fraction(512)):
    """Fine codes from the filter's own equations, in exact fractions."""
    scale = 1 << min(gear, 2)
    decoder = Decoder()
    residue = 0
    out = []
    for code in codes:
        error, _ = decoder(code)
        integrator += Fraction(ki * scale * error, 4096)
        integrator = min(max(integrator, Fraction(0)), Fraction(4096 * 1024 - 1, 4096))
        # Floor to 1/64 LSB and carry the fraction below the code to the next edge
        output = floor(64 * (integrator + Fraction(kp * scale * error, 64))) + residue
        residue = output % 64
        out.append(min(max(output // 64, 0), 1023))
    return out


def test_decode_every_code(simulator):
    codes = [thermometer(ones) for ones in range(17)]
    _, after = simulator("decode", after_reset(codes))
    errors = [cycle["error"] for cycle in after[2:]]
    assert errors == [-15, -13, -11, -9, -7, -5, -3, -1, 1, 3, 5, 7, 9, 11, 13, 15, 15]
    assert [cycle["saturated"] for cycle in after[2:]] == [1] + [0] * 15 + [1]
    assert [cycle["fine"] for cycle in after[2:]] == [512 + error for error in errors]


def test_decode_bubbles(simulator):
    codes = [0b0000000000110111, 0b0000000101111111, 0b0000111111111101, 0b1101111111111111]
    _, after = simulator("bubbles", after_reset(codes))
    assert [cycle["error"] for cycle in after[2:]] == [-5, 1, 7, 15]
    assert [cycle["saturated"] for cycle in after[2:]] == [0, 0, 0, 0]


def test_decode_matches_python(simulator):
    generator = random.Random(7)
    codes = []
    for _ in range(300):
        kind = generator.random()
        if kind < 0.15:
            codes.append(FALLING if generator.random() < 0.5 else 0x8000 | generator.getrandbits(15) & ~1)
        elif kind < 0.25:
            codes.append(generator.choice([0, 0xffff]))
        else:
            code = thermometer(generator.randint(1, 15))
            if generator.random() < 0.3:
                code ^= 1 << generator.randint(0, 14)
            codes.append(code)
    # Hold the cycle counter at zero so the error is the decode's own
    _, after = simulator("random", after_reset(codes, clear_cycles=1))
    decoder = Decoder()
    expected = [decoder(code) for code in codes]
    assert [(cycle["error"], bool(cycle["saturated"])) for cycle in after[2:]] == expected


def test_saturation_side_is_kept(simulator):
    codes = [FALLING, 0, FALLING, FALLING, thermometer(5), FALLING, 0xffff, FALLING, thermometer(10), FALLING]
    _, after = simulator("saturation", after_reset(codes, clear_cycles=1))
    assert [cycle["error"] for cycle in after[2:]] == [15, -15, -15, -15, -5, -15, 15, 15, 5, 15]
    assert [cycle["saturated"] for cycle in after[2:]] == [1, 1, 1, 1, 0, 1, 1, 1, 0, 1]


def test_latency_is_one_cycle(simulator):
    codes = [thermometer(8)] * 4 + [thermometer(12)] * 3 + [thermometer(3)] * 3
    before, after = simulator("latency", after_reset(codes))
    fine_after = [cycle["fine"] for cycle in after[2:]]
    fine_before = [cycle["fine"] for cycle in before[2:]]
    assert fine_after == [513] * 4 + [521] * 3 + [503] * 3
    # The new code is presented after fb falls and reaches fine at the next rising edge only
    assert fine_before[4] == 513 and fine_after[4] == 521
    assert fine_before[7] == 521 and fine_after[7] == 503


def test_gains_and_integrator(simulator):
    codes = [thermometer(12)] * 20 + [thermometer(5)] * 30 + [thermometer(8)] * 10
    rows = after_reset(codes, kp=67, ki=61)
    _, after = simulator("gains", rows)
    assert [cycle["fine"] for cycle in after[2:]] == reference(codes, 67, 61)
    assert after[21]["integrator"] == floor((512 + Fraction(20 * 9 * 61, 4096)) * 64)


@pytest.mark.parametrize("gear, step", [(0, 3), (1, 6), (2, 12), (3, 12)])
def test_gear_shifts_gains(simulator, gear, step):
    codes = [thermometer(9)] * 2
    _, after = simulator(f"gear{gear}", after_reset(codes, gear=gear, ki=64))
    assert after[2]["fine"] == 512 + step
    assert after[2]["integrator"] == 512 * 64 + 3 * (64 << min(gear, 2)) // 64


def test_clamp_and_anti_windup(simulator):
    codes = [0xffff] * 10 + [0] * 3
    rows = after_reset(codes, kp=255, ki=255, gear=2, fine=1020, integrator=1020 * 64, clear_cycles=1)
    _, after = simulator("clamp_high", rows)
    fines = [cycle["fine"] for cycle in after[2:]]
    assert fines[:10] == [1023] * 10
    assert after[11]["integrator"] == 0xffff
    assert fines == reference(codes, 255, 255, gear=2, fine=1020, integrator=Fraction(1020))
    # The integrator leaves the clamp at once instead of unwinding
    assert fines[10] == 781

    codes = [0] * 10 + [0xffff]
    rows = after_reset(codes, kp=255, ki=255, gear=2, fine=3, integrator=3 * 64, clear_cycles=1)
    _, after = simulator("clamp_low", rows)
    fines = [cycle["fine"] for cycle in after[2:]]
    assert fines[:10] == [0] * 10
    assert after[11]["integrator"] == 0
    assert fines[10] == 243


def test_hold_freezes(simulator):
    rows = after_reset([thermometer(12)] * 3, ki=64)
    rows += [Row(q=thermometer(14), ki=64, hold=1) for _ in range(5)]
    rows += [Row(q=thermometer(14), ki=64)]
    _, after = simulator("hold", rows)
    held = after[4]
    assert (held["fine"], held["integrator"]) == (521, 512 * 64 + 27)
    for cycle in after[5:10]:
        assert (cycle["fine"], cycle["integrator"]) == (521, 512 * 64 + 27)
    assert (after[10]["fine"], after[10]["integrator"]) == (526, 512 * 64 + 40)


def test_load_and_reset_preset(simulator):
    rows = [Row(rst=1, fine=700, integrator=700 * 64), Row(rst=1, fine=300, integrator=300 * 64)]
    rows += [Row(q=STANDBY, fine=300, integrator=300 * 64)]
    rows += [Row(q=thermometer(9), fine=300, integrator=300 * 64) for _ in range(3)]
    rows += [Row(q=thermometer(9), fine=100, integrator=100 * 64, load=1)]
    rows += [Row(q=thermometer(7), fine=100, integrator=100 * 64)]
    before, after = simulator("preset", rows)
    # Reset shows the preset on fine with no clock edge needed
    assert before[0]["fine"] == 700 and before[1]["fine"] == 300
    assert [cycle["fine"] for cycle in after[2:]] == [300, 303, 303, 303, 100, 99]
    assert after[6]["integrator"] == 100 * 64


def test_lock_count(simulator):
    quiet = [thermometer(7), thermometer(8), thermometer(6), thermometer(9)] * 4
    codes = quiet[:10] + [thermometer(11)] + quiet + [thermometer(12)] + [0] * 15 + [thermometer(8)] + [0xffff] * 16
    rows = after_reset(codes, lock_count=16, kp=0, clear_cycles=1)
    _, after = simulator("lock", rows)
    locked = [cycle["locked"] for cycle in after[2:]]
    assert locked[:26] == [0] * 26
    assert locked[26] == 1
    assert locked[27:43] == [1] * 16
    assert locked[43:59] == [1] * 16
    assert locked[59] == 0


def test_hold_freezes_lock(simulator):
    rows = after_reset([thermometer(8)] * 4, lock_count=4, kp=0)
    rows += [Row(q=0, lock_count=4, kp=0, hold=1) for _ in range(20)]
    _, after = simulator("lock_hold", rows)
    assert after[5]["locked"] == 1
    assert all(cycle["locked"] == 1 for cycle in after[6:])


@pytest.mark.parametrize("wake", [STANDBY, 0xffff, FALLING, thermometer(8)])
def test_wake_edge_keeps_presets(simulator, wake):
    preset = 600 * 64 + 5
    settings = dict(kp=64, ki=64, fine=600, integrator=preset, lock_count=2)
    rows = [Row(rst=1, **settings), Row(q=wake, **settings)]
    rows += [Row(q=code, **settings) for code in (thermometer(7), thermometer(8))]
    _, after = simulator(f"wake_{wake:04x}", rows)
    state = [(cycle["fine"], cycle["integrator"], cycle["locked"], cycle["error"], cycle["saturated"])
             for cycle in after]
    # The wake edge leaves the presets, the lock count and the readback alone
    assert state[1] == (600, preset, 0, 0, 0)
    # A quiet wake code would lock one edge early here
    assert state[2] == (599, preset - 1, 0, -1, 0)
    assert state[3] == (601, preset, 1, 1, 0)


def test_cosim_smoke(tmp_path):
    """The loop core in ngspice through d_cosim, bridges and kit inverters."""
    import importlib.util

    path = ROOT / "bench" / "cosim" / "smoke.py"
    spec = importlib.util.spec_from_file_location("cosim_smoke", path)
    smoke = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(smoke)
    print("  ngspice smoke run, about 20 s", file=sys.stderr, flush=True)
    figures = smoke.smoke(tmp_path)
    assert figures["icarus_edges_checked"] == 14
    assert 20 < figures["icarus_fine_delay_ps"] < 50
    assert figures["digital_time_error_ps"] < 3
