#!/usr/bin/env python3
"""div16 and clkbuf bench"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import kit, restart, spice  # noqa: E402

DECK = ROOT / "bench" / "decks" / "div16.sp"
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
FREQUENCIES_GHZ = [4.0, 6.4, 8.0, 10.0, 12.0, 14.0, 16.0, 20.0]
OPERATING_GHZ = 6.4
RATIO = 16
FB_PERIODS = 3
RELEASE_PS = 300.0
# ck stays low this long after release: half a 300 MHz reference period, the wake delay
# and margin
HOLD_PS = 2200.0
# preset level of each node that floats between release and the first ck edge
HELD = {"v(xdiv.q1)": 1, "v(xdiv.q2)": 0, "v(xdiv.q3)": 1, "v(xdiv.q4)": 1, "v(xdiv.g)": 1,
        "v(xdiv.f)": 1, "v(xdiv.x4.y)": 0}
COST_PER_POINT = 12e-6
POINTS_PER_PS = 1.05


def log(text):
    print(text, file=sys.stderr, flush=True)


def device_count(netlist, top):
    """Transistors under one subcircuit of the netlist, through its hierarchy."""
    bodies = {}
    name = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif head == ".ends":
            name = None
        elif name is not None and head[0] in "nx":
            bodies[name].append(words)
    if top not in bodies:
        raise KeyError(f"{top} is not in {netlist}")

    def count(cell):
        total = 0
        for words in bodies[cell]:
            if words[0][0] in "nN":
                total += 1
            else:
                child = next(word.lower() for word in words[1:] if word.lower() in bodies)
                total += count(child)
        return total

    return count(top)


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, interpolated between points."""
    above = wave > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_waves(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 100:
        raise spice.SimulationFailed(f"{path} holds too few points")
    names = [re.sub(r"\s", "", name).lower() for name in lines[0].split()]
    data = numpy.loadtxt(lines[1:])
    return {name: data[:, k] for k, name in enumerate(names)}


def deck_text(corner, folder, ghz, stop, waves):
    vdd = corner["vdd"]
    period = 1e-9 / ghz
    window = RATIO * FB_PERIODS * period
    fill = {
        "HEADER": corner["header"],
        "NETLIST": corner["netlist"],
        "KIT": str(folder / "kit.sp"),
        "PERIOD": f"{period:.6g}",
        "RELEASE": f"{RELEASE_PS * 1e-12:.6g}",
        "START": f"{(RELEASE_PS + HOLD_PS) * 1e-12:.6g}",
        "STOP": f"{stop:.6g}",
        "FROM": f"{stop - window:.6g}",
        "HALF": f"{vdd / 2:.6g}",
        "LOW": f"{0.2 * vdd:.6g}",
        "HIGH": f"{0.8 * vdd:.6g}",
        "L10": f"{0.1 * vdd:.6g}",
        "H90": f"{0.9 * vdd:.6g}",
        "WAVES": waves.name,
        "EDGES": "1" if ghz == OPERATING_GHZ else "0",
    }
    text = DECK.read_text()
    for key, value in fill.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise ValueError(f"unfilled field in {DECK}")
    return text


def edges(waves, vdd, period):
    """rst's fall at the pin, the internal release, the first counted ck edge and
    fb's edges after release."""
    time = waves["time"]
    half = vdd / 2
    release = crossings(time, waves["v(xdiv.rst_int)"], half, rising=False)
    pin = crossings(time, waves["v(rst)"], half, rising=False)
    if len(release) != 1 or len(pin) != 1:
        raise spice.SimulationFailed("rst or the internal release did not fall exactly once")
    release = release[0]
    ck = crossings(time, waves["v(ck)"], half, rising=True)
    ck = ck[ck > release]
    steps = numpy.diff(ck)
    if len(ck) < RATIO * 2 or numpy.max(numpy.abs(steps - period)) > 0.02 * period:
        raise spice.SimulationFailed("ck is not periodic at the pin")
    fb_rise = crossings(time, waves["v(fb)"], half, rising=True)
    fb_fall = crossings(time, waves["v(fb)"], half, rising=False)
    return pin[0], release, ck[0], fb_rise[fb_rise > release], fb_fall[fb_fall > release]


def judge(waves, vdd, period, delay_rise, delay_fall):
    """Counts at one ck frequency: ok when every fb period is 16 ck periods, released
    when the first fb fall and rise also come on ck edges 8 and 16 after release.
    delay_rise and delay_fall are fb's delays at the lowest frequency, where they are
    far below a period; subtracting them picks the ck edge behind each fb edge
    without aliasing by a period."""
    pin, release, first_ck, fb_rise, fb_fall = edges(waves, vdd, period)
    result = {"ok": False, "released": False, "first": None, "fall": None, "delay": None}
    if len(fb_rise) < FB_PERIODS + 1 or len(fb_fall) < 1:
        return result
    first = int(round((fb_rise[0] - first_ck - delay_rise) / period)) + 1
    fall = int(round((fb_fall[0] - first_ck - delay_fall) / period)) + 1
    counts = numpy.diff(fb_rise[: FB_PERIODS + 1]) / period
    after = waves["time"] > fb_rise[0]
    full = all(waves[name][after].min() < 0.1 * vdd and waves[name][after].max() > 0.9 * vdd
               for name in ("v(ck)", "v(fb)"))
    result["first"] = first
    result["fall"] = fall
    result["delay"] = fb_rise[0] - first_ck - (first - 1) * period
    prompt = pin < release < first_ck
    result["ok"] = full and bool(numpy.all(numpy.abs(counts - RATIO) < 0.1))
    result["released"] = result["ok"] and prompt and first == RATIO and fall == RATIO // 2
    return result


def main():
    corner = spice.corner()
    folder = spice.prepare(Path(corner["dir"]))
    kit.cells(KIT_CELLS, folder / "kit.sp")
    vdd = corner["vdd"]

    # cost the runs
    div_devices = device_count(corner["netlist"], "div16")
    buf_devices = device_count(corner["netlist"], "clkbuf")
    devices = div_devices + buf_devices + 6
    start = (RELEASE_PS + HOLD_PS) * 1e-12
    stops = {ghz: start + (RATIO * (FB_PERIODS + 1) + 8) * 1e-9 / ghz for ghz in FREQUENCIES_GHZ}
    cost = sum(devices * stop * 1e12 * POINTS_PER_PS * COST_PER_POINT for stop in stops.values())
    log(f"div16 bench at {corner['corner']}: {div_devices} + {buf_devices} transistors, "
        f"{len(stops)} runs, about {cost:.0f} CPU-s")

    # run every ck frequency, two at a time
    def simulate(ghz):
        name = f"div16_{ghz:g}ghz".replace(".", "p")
        waves = folder / f"{name}.txt"
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text(corner, folder, ghz, stops[ghz], waves))
        expect = ["buf_rise", "buf_fall", "buf_tr", "buf_tf", "ck_tr", "ck_tf", "i_div", "i_buf"]
        values = spice.run(deck, folder, expect=expect if ghz == OPERATING_GHZ else [], end_time=stops[ghz])
        return values, read_waves(waves)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(FREQUENCIES_GHZ, pool.map(simulate, FREQUENCIES_GHZ)))

    # take fb's delays at the lowest frequency
    lowest = FREQUENCIES_GHZ[0]
    period = 1e-9 / lowest
    _, _, first_ck, fb_rise, fb_fall = edges(runs[lowest][1], vdd, period)
    if len(fb_rise) < 1 or len(fb_fall) < 1:
        raise spice.SimulationFailed(f"fb has no edge after release at {lowest:g} GHz")
    delay_rise = (fb_rise[0] - first_ck) % period
    delay_fall = (fb_fall[0] - first_ck) % period
    if delay_rise > period / 2 or delay_fall > period / 2:
        raise spice.SimulationFailed(f"fb's delay is over half a ck period at {lowest:g} GHz, so its edge is ambiguous")

    # count at every frequency
    results = {}
    for ghz in FREQUENCIES_GHZ:
        values, data = runs[ghz]
        results[ghz] = judge(data, vdd, 1e-9 / ghz, delay_rise, delay_fall)
        result = results[ghz]
        log(f"  {ghz:g} GHz: periods {'of 16' if result['ok'] else 'WRONG'}, first fb fall on ck edge "
            f"{result['fall']} and rise on {result['first']}, ck {data['v(ck)'].min():.2f} to {data['v(ck)'].max():.2f} V")
    operating = runs[OPERATING_GHZ][0], results[OPERATING_GHZ]
    values = operating[0]
    log(f"  ck edges at {OPERATING_GHZ:g} GHz, 10 to 90%: {values['ck_tr'] * 1e12:.1f} ps rising, "
        f"{values['ck_tf'] * 1e12:.1f} ps falling")

    # report
    def highest(key):
        top = 0.0
        for ghz in FREQUENCIES_GHZ:
            if not results[ghz][key]:
                break
            top = ghz
        return top

    top = highest("ok")
    released = highest("released")
    if released < OPERATING_GHZ:
        log(f"div16 miscounts at or below {OPERATING_GHZ} GHz")
    values, result = operating
    margin = min(restart.hold_margin(data, vdd, RELEASE_PS * 1e-12 + 20e-12, start, HELD)
                 for _, data in runs.values())
    log(f"  preset nodes held {HOLD_PS / 1e3:.1f} ns with ck static, least margin {margin * 1e3:.0f} mV from vdd/2")
    if result["first"] is None or result["delay"] is None:
        raise spice.SimulationFailed(f"fb gave no first edge at {OPERATING_GHZ} GHz")
    print(f"div_fmax_ok_ghz = {top:g}")
    print(f"release_fmax_ghz = {released:g}")
    print(f"first_edge_ck_count = {result['first']}")
    print(f"fb_delay_ps = {result['delay'] * 1e12:.2f}")
    print(f"hold_ns = {HOLD_PS / 1e3:g}")
    print(f"hold_margin_mv = {margin * 1e3:.1f}")
    print(f"div_power_uw = {abs(values['i_div']) * vdd * 1e6:.1f}")
    print(f"div_transistors = {div_devices}")
    print(f"clkbuf_delay_ps = {max(values['buf_rise'], values['buf_fall']) * 1e12:.2f}")
    print(f"clkbuf_slew_ps = {max(values['buf_tr'], values['buf_tf']) * 1e12:.2f}")
    print(f"clkbuf_power_uw = {abs(values['i_buf']) * vdd * 1e6:.1f}")
    print(f"clkbuf_transistors = {buf_devices}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, OSError, KeyError, ValueError) as error:
        log(f"div16 bench failed: {error}")
        sys.exit(1)
