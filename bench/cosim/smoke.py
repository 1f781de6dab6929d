"""Loop core co-simulation smoke test"""

import os
import re
import resource
import sys
from fractions import Fraction
from math import floor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from nenuphar import kit, spice  # noqa: E402
from nenuphar.cosim import build, model_card  # noqa: E402
from nenuphar.decode import Decoder  # noqa: E402

DECK = ROOT / "bench" / "decks" / "cosim_smoke.sp"
PERIOD = 2.5e-9
FIRST_EDGE = 0.5e-9
EDGE = 20e-12
VDD = 0.7
LOGIC_DELAY = "20p"
SETTINGS = {"kp": 67, "ki": 61, "gear": 0, "lock_count": 4, "preset_fine": 512,
            "preset_integrator": 512 * 64, "trace": 1}
INVERTER = "INVx1_ASAP7_75t_R"


def thermometer(ones):
    return (1 << ones) - 1


# TDC code sampled at each rising edge of fb, edge 0 falling inside reset
# Edge 1 is the wake edge, where the TDC still presents its standby zeros.
STANDBY = 0
CODES = ([STANDBY] * 2 + [thermometer(8)] * 3 + [thermometer(12)] * 3 + [thermometer(3)] * 3
         + [0b0000000001110111, thermometer(8), thermometer(7), thermometer(8)])
LOCK_EDGE = 14


def expected_fine(codes, settings):
    """Fine code after each edge, from the filter's equations in exact fractions."""
    scale = 1 << min(settings["gear"], 2)
    weight = Fraction(settings.get("weight", 64), 64)
    integrator = Fraction(settings["preset_integrator"], 64)
    residue = 0
    decoder = Decoder()
    out = []
    for code in codes:
        error, _ = decoder(code)
        error = error * weight if abs(error) == 1 else Fraction(error)
        # The integrator keeps 12 fraction bits and the output 6, both floored
        integrator += Fraction(floor(settings["ki"] * scale * error), 4096)
        integrator = min(max(integrator, Fraction(0)), Fraction(4096 * 1024 - 1, 4096))
        output = floor(64 * (integrator + Fraction(settings["kp"] * scale * error, 64))) + residue
        residue = output % 64
        out.append(min(max(output // 64, 0), 1023))
    return out


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def tap_sources(codes):
    """One PWL source a tap, switching 100 ps after each falling edge of fb."""
    lines = []
    for tap in range(16):
        points = [(0.0, (codes[0] >> tap) & 1)]
        for index in range(1, len(codes)):
            old, new = (codes[index - 1] >> tap) & 1, (codes[index] >> tap) & 1
            if old != new:
                start = edge_time(index - 1) + PERIOD / 2 + 100e-12
                points += [(start, old), (start + EDGE, new)]
        text = " ".join(f"{time:.4e} {level * VDD:g}" for time, level in points)
        lines.append(f"vq{tap} q{tap} 0 pwl({text})")
    return "\n".join(lines)


def header(folder):
    """Signoff's header when there is one, else the typical corner's own."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    model = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"))
    if not model.is_file():
        raise FileNotFoundError(f"the kit's typical model is missing: {model}")
    path = Path(folder) / "header.sp"
    path.write_text(f".include {model}\n.temp 25\n.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15\n")
    return path


def deck_text(folder, codes, logic, restore, stop, step, suffix=""):
    Path(folder).mkdir(parents=True, exist_ok=True)
    q_nodes = " ".join(f"q{tap}" for tap in reversed(range(16)))
    q_digital = " ".join(f"q{tap}_d" for tap in reversed(range(16)))
    outputs = ["locked"] + [f"fine{bit}" for bit in reversed(range(10))]
    replace = {
        "HEADER": str(header(folder)),
        "CELLS": str(kit.cells([INVERTER], Path(folder) / "cells.sp")),
        "TAPS": tap_sources(codes),
        "Q_NODES": q_nodes,
        "Q_DIGITAL": q_digital,
        "LOGIC": logic,
        "OUT_DIGITAL": " ".join(f"{name}_nd" for name in outputs),
        "OUT_NODES": " ".join(f"{name}_n" for name in outputs),
        "RESTORE": restore(outputs),
        "STOP": f"{stop:.4e}",
        "STEP": step,
        "WAVES": "waves.txt",
        "VECTORS": "v(fb) " + " ".join(f"v({name}{suffix})" for name in outputs),
    }
    text = DECK.read_text()
    for key, value in replace.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise KeyError(f"deck placeholders not filled: {left}")
    return text


def cosim_logic(target):
    q_digital = " ".join(f"q{tap}_d" for tap in reversed(range(16)))
    outputs = ["locked"] + [f"fine{bit}" for bit in reversed(range(10))]
    return (f"{model_card('loop_core', target, LOGIC_DELAY)}\n"
            f"acore [fb_d rst_d {q_digital}] [{' '.join(f'{name}_nd' for name in outputs)}] loop_core")


def buffer_logic():
    """The same digital load without the loop core, for the overhead baseline."""
    outputs = ["locked"] + [f"fine{bit}" for bit in reversed(range(10))]
    sources = ["fb_d"] + [f"q{tap}_d" for tap in range(10)]
    lines = [f".model stand_in d_buffer (rise_delay={LOGIC_DELAY} fall_delay={LOGIC_DELAY})"]
    lines += [f"abuf_{name} {source} {name}_nd stand_in" for name, source in zip(outputs, sources)]
    return "\n".join(lines)


def inverters(outputs):
    lines = []
    for name in outputs:
        lines.append(f"x{name} {name}_n vdd vss {name} {INVERTER}")
        lines.append(f"c{name}_load {name} vss {{0.5e-15*cscale}}")
        lines.append(f"c{name}_wire {name} vss {{cwire}}")
    return "\n".join(lines)


def loads(outputs):
    return "\n".join(f"c{name}_load {name}_n vss {{0.5e-15*cscale}}" for name in outputs)


def run_deck(folder, name, text, stop):
    folder = Path(folder)
    spice.prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(path, folder, expect=["end_time"], end_time=stop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = (folder / f"{name}.log").read_text()
    return cpu, log


def read_waves(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 13:
        raise ValueError(f"{path}: expected 13 columns of waves, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3:]


def code_at(time, fine, when):
    bits = [np.interp(when, time, fine[:, column]) for column in range(10)]
    for bit in bits:
        if 0.1 * VDD < bit < 0.9 * VDD:
            raise ValueError(f"fine bit between levels ({bit:.3f} V) at {when:.4e} s")
    return sum((bit > VDD / 2) << (9 - column) for column, bit in enumerate(bits))


def crossings(time, voltage, level, rising):
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        fraction = (level - voltage[i]) / (voltage[i + 1] - voltage[i])
        out.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(out)


def smoke(folder, simulator="icarus"):
    """Run the loop core between bridges and kit inverters and check every edge."""
    folder = Path(folder)
    target = build(folder / "build", SETTINGS, simulator)
    stop = edge_time(len(CODES) - 1) + PERIOD / 2
    text = deck_text(folder, CODES, cosim_logic(target), inverters, stop, "1p")
    print("  smoke run: loop core, bridges and 11 kit inverters", file=sys.stderr, flush=True)
    cpu, log = run_deck(folder, "cosim_smoke", text, stop)
    time, fb, locked, fine = read_waves(folder / "waves.txt")

    # Check the fine code before and after every edge, the wake edge keeping the preset
    expected = [SETTINGS["preset_fine"]] + expected_fine(CODES[2:], SETTINGS)
    previous = SETTINGS["preset_fine"]
    for index, value in enumerate(expected, start=1):
        before = code_at(time, fine, edge_time(index) - 50e-12)
        after = code_at(time, fine, edge_time(index) + 300e-12)
        if before != previous or after != value:
            raise AssertionError(f"edge {index}: fine {before} -> {after}, expected {previous} -> {value}")
        previous = value

    # Time from the fb edge to the first fine bit that moves
    rising_fb = crossings(time, fb, VDD / 2, True)
    delays = []
    for column in range(10):
        for rising in (True, False):
            for moment in crossings(time, fine[:, column], VDD / 2, rising):
                edge = rising_fb[rising_fb < moment]
                if len(edge):
                    delays.append(moment - edge[-1])
    if not delays:
        raise AssertionError("no fine bit moved")

    figures = {
        f"{simulator}_edges_checked": len(expected),
        f"{simulator}_fine_delay_ps": 1e12 * min(delays),
        f"{simulator}_fine_delay_max_ps": 1e12 * max(delays),
        f"{simulator}_smoke_cpu_s": cpu,
    }
    # Check that lock follows the fourth quiet code in a row
    lock_at = crossings(time, locked, VDD / 2, True)
    if len(lock_at) != 1 or not edge_time(LOCK_EDGE) < lock_at[0] < edge_time(LOCK_EDGE) + 100e-12:
        raise AssertionError(f"locked rose at {lock_at}, expected just after edge {LOCK_EDGE}")
    # Compare the digital side's own clock with the analog fb edges
    # Verilator without --timing keeps no time of its own, so only Icarus has one to check.
    if simulator != "icarus":
        return figures
    stamps = [int(match) * 1e-12 for match in re.findall(r"^cosim (\d+) ps:", log, re.M)]
    if len(stamps) != len(CODES):
        raise AssertionError(f"{len(stamps)} digital fb edges logged, expected {len(CODES)}")
    skew = np.array(stamps) - (np.array([edge_time(i) for i in range(len(CODES))]) + EDGE * 0.4 / VDD)
    figures["digital_time_error_ps"] = 1e12 * float(np.max(np.abs(skew)))
    return figures


def overhead(folder, cycles=200, step="2p", simulator="icarus"):
    """CPU time that the loop core adds per fb cycle, against a buffer stand-in."""
    folder = Path(folder)
    target = build(folder / "build", SETTINGS | {"trace": 0}, simulator)
    codes = [thermometer(7 + (index // 3) % 2) for index in range(cycles + 1)]
    stop = edge_time(cycles) + PERIOD / 2
    times = {}
    for name, logic in (("with_cosim", cosim_logic(target)), ("without_cosim", buffer_logic())):
        print(f"  overhead run {name}: {cycles} cycles at a {step} step", file=sys.stderr, flush=True)
        text = deck_text(folder / name, codes, logic, loads, stop, step, suffix="_n")
        times[name], _ = run_deck(folder / name, name, text, stop)
    return {
        f"{simulator}_overhead_ms_per_cycle": 1e3 * (times["with_cosim"] - times["without_cosim"]) / cycles,
        f"{simulator}_cpu_s": times["with_cosim"],
        f"{simulator}_baseline_cpu_s": times["without_cosim"],
    }


if __name__ == "__main__":
    folders = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
    work = Path(folders[0] if folders else "/tmp/nenuphar-logic/smoke")
    if work.resolve() == ROOT or ROOT in work.resolve().parents:
        raise SystemExit("run the smoke test in a folder outside the repository")
    figures = smoke(work / "smoke") | overhead(work / "overhead")
    if "--verilator" in sys.argv:
        figures |= smoke(work / "smoke_verilator", "verilator")
        figures |= overhead(work / "overhead_verilator", simulator="verilator")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
