#!/usr/bin/env python3
"""Power bench: locked at 6.4 GHz and in standby"""

import importlib.util
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import closed_loop, dco, logic_power, phase, power, spice  # noqa: E402

F_REF = 400e6
TARGET = closed_loop.DIVISION * F_REF
# Reference cycles after the wake edge, and the edge that opens the window. The first two
# cycles hold the ring's restart, so the locked window is cycles 3 to 8.
LOCKED_CYCLES = 8
LOCKED_FIRST = 2
STANDBY_CYCLES = 6
STANDBY_FIRST = 1
ACTIVITY_CYCLES = 400
# Most that the ring may sit from 6.4 GHz, and an fb edge from its reference edge, in a run
# that counts as locked (the TDC spans about 120 ps at tt)
FREQUENCY_TOLERANCE = 0.005
PHASE_LIMIT = 50e-12
# Most that the analog power of the window's two halves may differ, so that the start has settled
SETTLED_LIMIT = 0.05
BLOCKS = {"dac": "dco_dac", "ring": "dco_ring", "div16": "div16", "tdc": "tdc", "clkbuf": "clkbuf"}
CONFIG = ROOT / "flow" / "config.mk"


def log(text):
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def columns_of(folder):
    return power.read_columns(Path(folder) / "loop.dat")


def block_powers(columns, vdd, start, stop, feed=True):
    """Power (W) of each block's supply and the kit drivers' vdd, and with feed the ring's share of the DAC's.

    In standby the ring's feed is only the leakage that the DAC's decoupling capacitor gives up,
    so it is left out there.
    """
    sources = {name: f"i({closed_loop.supply_source(cell)})" for name, cell in BLOCKS.items()}
    found = power.source_powers(columns, vdd, start, stop, {**sources, "drivers": "i(vsupply)"})
    if not feed:
        return found
    feed = f"i(v.xpll.{closed_loop.FEED_SOURCE})"
    if feed not in columns:
        raise power.PowerError(f"no column {feed}")
    found["ring_feed"] = -power.supply_power(columns["time"], columns[feed], vdd, start, stop)
    if not 0 < found["ring_feed"] < found["dac"]:
        raise power.PowerError(f"the ring's feed carries {found['ring_feed']:.4e} W of the DAC's "
                               f"{found['dac']:.4e} W")
    return found


def analog_total(found):
    return sum(found[name] for name in BLOCKS)


def locked_run(values, folder, code):
    """The loop woken from its presets at 6.4 GHz, each block on its own supply: powers and checks."""
    setup = closed_loop.Setup(mode="transistors", f_ref=F_REF, band=code.band, fine=code.fine, vring=code.vring,
                              cycles=LOCKED_CYCLES, integrator=int(round(code.fine_exact * 64)), klu=True,
                              supplies=True)
    result = closed_loop.run(setup, values, folder)
    edges = closed_loop.reference_edges(setup)
    start, stop = power.cycle_window(edges, LOCKED_FIRST, LOCKED_CYCLES - LOCKED_FIRST)

    # Check lock over the window
    frequency, errors = power.lock_check(result["ck_edges"], result["ref_edges"], result["fb_edges"], start, stop,
                                         TARGET, FREQUENCY_TOLERANCE, PHASE_LIMIT)
    codes = [row.get("fine") for row in result["trace"] if start <= row["time"] <= stop]
    log(f"  locked: ring {frequency / 1e9:.4f} GHz, fb {' '.join(f'{value * 1e12:+.1f}' for value in errors)} ps, "
        f"fine codes {codes}")

    # Average each supply over whole cycles, and over each half to see that the start has settled
    columns = columns_of(folder)
    found = block_powers(columns, values["vdd"], start, stop)
    middle = edges[LOCKED_FIRST + (LOCKED_CYCLES - LOCKED_FIRST) // 2]
    halves = [analog_total(block_powers(columns, values["vdd"], *window))
              for window in ((start, middle), (middle, stop))]
    drift = halves[1] / halves[0] - 1
    if abs(drift) > SETTLED_LIMIT:
        raise power.PowerError(f"the analog power moved {drift * 100:+.1f}% between the window's halves")
    return found, frequency, drift


def standby_run(values, folder, code):
    """The same deck held in standby with the reference running: powers."""
    setup = closed_loop.Setup(mode="transistors", f_ref=F_REF, band=code.band, fine=code.fine, vring=code.vring,
                              cycles=STANDBY_CYCLES, integrator=int(round(code.fine_exact * 64)), klu=True,
                              supplies=True, awake=False)
    path, end, ck_node, _ = closed_loop.deck(setup, values, folder)
    spice.run_timed(path, folder, end_time=end)
    columns = columns_of(folder)
    vdd = values["vdd"]

    power.standby_check(columns, vdd, f"v({ck_node})")

    edges = closed_loop.reference_edges(setup)
    start, stop = power.cycle_window(edges, STANDBY_FIRST, STANDBY_CYCLES - STANDBY_FIRST)
    return block_powers(columns, vdd, start, stop, feed=False)


def logic_activity(folder):
    """The routed results, the typical Liberty and the activity of each window on the routed netlist."""
    bench = flow_bench()
    results = bench.design_folder(bench.routed_results(), "results")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise power.PowerError("FLOW_HOME is not set")
    liberty = logic_power.typical_liberty(flow_home, CONFIG)
    log(f"logic: {results / '6_final.v'} at the typical Liberty ({', '.join(Path(name).name for name in liberty)})")
    vcds = logic_power.activity_runs(folder / "activity", ACTIVITY_CYCLES, [results / "6_final.v"], liberty)
    return results, liberty, vcds


def logic_share(folder, activity):
    """The logic's power in each window and the share of nets that its VCD annotates."""
    results, liberty, vcds = activity.result()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {window: pool.submit(logic_power.logic_power, liberty, results, vcds[window], window, folder)
                for window in logic_power.WINDOWS}
        return {window: run.result() for window, run in runs.items()}


def main():
    values = spice.corner()
    folder = Path(values["dir"])
    started = time.monotonic()
    log(f"power bench at {values['corner']}, {F_REF / 1e6:g} MHz reference, {TARGET / 1e9:g} GHz")

    with ThreadPoolExecutor(max_workers=1) as background:
        # The routed results come from the flow that the flow bench shares, and the logic's
        # activity from runs of the routed netlist, all beside the circuit runs
        activity = background.submit(logic_activity, folder / "logic")

        # Find the 6.4 GHz code, then run the locked and standby decks side by side
        log(f"finding the code for {TARGET / 1e9:g} GHz")
        code = dco.find_code(values, TARGET, folder / "code", log)
        with ThreadPoolExecutor(max_workers=2) as pool:
            locked = pool.submit(locked_run, values, folder / "locked", code)
            standby = pool.submit(standby_run, values, folder / "standby", code)
            (found, frequency, drift), held = locked.result(), standby.result()
        log(f"  circuit runs done after {(time.monotonic() - started) / 60:.1f} minutes, "
            f"{spice.cpu_minutes():.2f} CPU-minutes")

        logic = logic_share(folder / "logic", activity)

    # Print the figures
    (locked_logic, locked_fraction, spef), (standby_logic, standby_fraction, _) = logic["locked"], logic["standby"]
    print(f"logic: routed netlist {'with' if spef else 'without'} its parasitics at the typical Liberty, with the "
          f"activity of its own runs in the logic bench's harness and plant, locked at {F_REF / 1e6:g} MHz and in "
          f"standby, {ACTIVITY_CYCLES} reference cycles each", flush=True)
    for window, (groups, fraction, _) in logic.items():
        log(f"  {window}: " + ", ".join(f"{group.lower()} {groups[group]['total'] * 1e6:.2f} uW"
                                        for group in power.POWER_GROUPS))
    print(f"locked_ghz = {frequency / 1e9:.4f}")
    print(f"settled_pct = {drift * 100:.2f}")
    for name in (*BLOCKS, "ring_feed", "drivers"):
        print(f"{name}_mw = {found[name] * 1e3:.4f}")
    print(f"analog_mw = {analog_total(found) * 1e3:.4f}")
    print(f"logic_mw = {locked_logic['Total']['total'] * 1e3:.4f}")
    print(f"logic_nets_annotated_pct = {locked_fraction * 100:.2f}")
    print(f"total_mw = {(analog_total(found) + locked_logic['Total']['total']) * 1e3:.4f}")
    for name in (*BLOCKS, "drivers"):
        print(f"standby_{name}_uw = {held[name] * 1e6:.3f}")
    print(f"standby_analog_uw = {analog_total(held) * 1e6:.3f}")
    print(f"standby_logic_uw = {standby_logic['Total']['total'] * 1e6:.3f}")
    print(f"standby_logic_nets_annotated_pct = {standby_fraction * 100:.2f}")
    print(f"standby_mw = {(analog_total(held) + standby_logic['Total']['total']) * 1e3:.5f}")
    log(f"power bench took {(time.monotonic() - started) / 60:.1f} minutes")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (power.PowerError, spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError) as error:
        log(f"power bench failed: {error}")
        sys.exit(1)
