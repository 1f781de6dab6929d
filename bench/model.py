#!/usr/bin/env python3
"""Model bench and loop bench"""

import argparse
import csv
import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import (agreement, closed_loop, dac, dco, kit, measure_dac, measure_dco, measure_tdc,  # noqa: E402
                      parameters, phase, restart, ring_noise, spice, tdc, wake_drift)
from nenuphar.agreement import compare  # noqa: E402

DIVISION = 16
BANDS = parameters.BANDS
FINE_TOP = parameters.FINE_TOP
FINE_BITS = parameters.FINE_BITS
TAPS = parameters.TAPS
PS = 1e-12
RESTART_REFERENCES = (300e6, 400e6)
WORKERS = 3

# DCO runs: the time step of the band sweep
RING_STEPS_PER_PERIOD = 50
RING_STEP_LIMIT = 3e-12

# TDC zero crossing with the loop's drivers
CODE_REF = 450 * PS
HALF = 1.25e-9
# fb stays high for less than half a period, because the code is decided at its rising edge
# and read after its falling edge, and the shorter run costs less
FB_HIGH = 500 * PS
READ_DELAY = 150 * PS
FIRST_SKEWS = (-12 * PS, 0.0, 12 * PS)
# Each round splits the bracket into four and then two: about 1.5 ps from a 24 ps start
REFINE_ROUNDS = (3, 1)
REFERENCE_DRIVER = closed_loop.REFERENCE_DRIVER
INVERTER = "INVx1_ASAP7_75t_R"

# Phase noise estimate: offsets of the DCO noise table, and the stages of the divider's fb
# path (its retiming flop F, then the inverters after it) and of the output path (the ring's
# level restorer, then clkbuf)
NOISE_OFFSETS = np.geomspace(1e4, 1e9, 51)
NOISE_OFFSET = 1e6
DIVIDER_FLOP = "XF"
DIVIDER_NETS = ("fd1", "fd2", "fd3", "fd4", "fd5", "fd6", "fbb", "fb")
RESTORER_NETS = ("ckb", "ck")
BUFFER_NETS = ("n1", "n2", "n3", "out")
# The TDC's sample at the 7 to 8 boundary: ref through its gate, its driver and the line to
# latch 7's input (t7), and fb through its gate, the eight replica stages and the latch clock
# driver. The latch's own decision is not a stage and is left out.
TDC_REFERENCE_NETS = ("nref", "dr1", "l0", *(net for stage in range(7) for net in (f"t{stage}", f"n{stage}")), "t7")
TDC_FEEDBACK_NETS = ("nfb", *(net for stage in range(8) for net in (f"rt{stage}", f"r{stage}")), "dc1", "ck")
RING_BUDGETS = {"ring_pn_4g8_dbc": -87.0, "ring_pn_6g4_dbc": -85.0}

# The restart run ends one reference cycle after the wake edge, once the first fb edge is
# in: its cost is about 0.26 CPU-minutes a simulated nanosecond.
RESTART_CYCLES = 1


def log(text):
    # one write a line, because runs beside each other log from their own threads
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def div16_output_stage(netlist):
    """div16's chain of inverters from the flop output f to fb, copied from the netlist into a
    subcircuit fb_driver f fb.

    The chain is followed back from fb through the gates of the devices that drive each node,
    so the copy follows any resizing and any inverter added to the chain, with the wire load of
    every inner node.
    """
    devices, capacitors, inside = [], [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "div16"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "nN" and len(words) >= 5:
            devices.append(words)
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            capacitors.append(words)

    # follow the chain back from fb to f
    chain, grown = {"fb"}, True
    while grown:
        gates = {words[2] for words in devices if words[1] in chain} - chain - {"f"}
        grown = bool(gates)
        chain |= gates
    body = [" ".join(words) for words in devices if words[1] in chain]
    inputs = {words[2] for words in devices if words[1] in chain} - chain
    if "fbb" not in chain or inputs != {"f"} or len(body) < 4:
        raise spice.SimulationFailed("div16 in the netlist has no inverter chain from f through fbb to fb to copy")
    loads = [" ".join(words) for words in capacitors if words[1] in chain - {"fb"}]
    return [".subckt fb_driver vdd vss f fb", *body, *loads, ".ends fb_driver"]


def dac_figures(nominal, seeded):
    """Bit weights of the nominal DAC sweep and of every seed's, with the worst DNL of each.

    nominal and seeded[seed] are the states of a sweep of nenuphar.dac, {code: {group: current}}.
    Returns the nominal weights, {seed: weights}, the nominal worst DNL as (code, LSB) and the
    seeds' worst as (seed, code, LSB).
    """
    if not seeded:
        raise ValueError("the DAC sweeps give no seed")
    weights = measure_dac.weights(dac.bit_steps(nominal))
    seeds = {seed: measure_dac.weights(dac.bit_steps(states)) for seed, states in sorted(seeded.items())}
    return weights, seeds, measure_dac.worst(measure_dac.dnl(weights)), measure_dac.worst_over(seeds)


def noise_folder(folder, target):
    """Folder of one output end's phase noise runs, so the two ends' runs beside each other never share one."""
    return Path(folder) / "noise" / f"{target / 1e9:.1f}ghz".replace(".", "g")


class Measurements:
    """Block runs at one corner, at most WORKERS ngspice at a time."""

    def __init__(self, values):
        self.values = values
        self.vdd = values["vdd"]
        self.folder = spice.prepare(Path(values["dir"]) / "blocks")
        self.pool = ThreadPoolExecutor(max_workers=WORKERS)
        self.lock = threading.Lock()

    def close(self):
        self.pool.shutdown()

    # ring runs
    def ring_run(self, job):
        """One calibration or sweep run of the DCO bench's code, in a folder of its own."""
        return dco.run_job(self.values, self.folder / job[0], job, (RING_STEPS_PER_PERIOD, RING_STEP_LIMIT))

    # TDC tap crossings
    def taps(self):
        bench = tdc.Bench(dict(self.values, dir=str(spice.prepare(self.folder / "tdc_taps"))))
        times, _, _ = bench.taps()
        return times

    # TDC codes with the loop's drivers
    def code(self, skew):
        """Ones of the TDC code with fb's source skew from ref's, and the skew at the block's pins.

        ref enters as in the loop (source resistance and two kit inverters), and fb through a
        kit inverter and a copy of div16's output inverters.
        """
        name = f"tdc_code_{skew / PS:+.3f}ps".replace(".", "p")
        folder = spice.prepare(self.folder / "tdc_code" / name)
        vdd = self.vdd
        kit.cells([INVERTER, *REFERENCE_DRIVER], folder / "kit.sp")
        # leave room for fb's path through the kit inverter and div16's output stage, about
        # 60 ps at ss_hot with doubled wire loads
        stop = round((CODE_REF + max(skew, 0) + FB_HIGH + READ_DELAY + 150 * PS) / PS) * PS
        fb_source = CODE_REF + skew
        lines = [
            f".include {self.values['header']}",
            f".include {self.values['netlist']}",
            f".include {folder / 'kit.sp'}",
            *div16_output_stage(self.values["netlist"]),
            "* supply ramp, because the TSPC nodes float in a DC solution",
            "vdd vdd 0 pwl(0 0 20p {vdd})",
            "* ref as in the loop",
            f"vref ref_src 0 pulse(0 {{vdd}} {CODE_REF - 15 * PS:.6g} 20p 20p {HALF - 20 * PS:.6g} {2 * HALF:.6g})",
            "Rref ref_src ref_in {1k*rscale}",
            f"Xref1 ref_in vdd 0 ref_b {REFERENCE_DRIVER[0]}",
            f"Xref2 ref_b vdd 0 ref {REFERENCE_DRIVER[1]}",
            "* fb through div16's output stage, which inverts twice after the kit inverter",
            f"vfb fb_src 0 pulse({{vdd}} 0 {fb_source - 15 * PS:.6g} 20p 20p {FB_HIGH - 20 * PS:.6g} {2 * HALF:.6g})",
            "Rfb fb_src fb_in {1k*rscale}",
            f"Xfb0 fb_in vdd 0 fb_f {INVERTER}",
            "Xfb vdd 0 fb_f fb fb_driver",
            "Cfb_f fb_f 0 {cwire}",
            "* en from the logic",
            "ven en_src 0 0",
            f"Xen en_src vdd 0 en {INVERTER}",
            f"Xdut vdd 0 ref fb en {' '.join(f'q{index}' for index in range(TAPS))} tdc",
            *[f"Xl{index} q{index} vdd 0 l{index} {INVERTER}" for index in range(TAPS)],
            ".options method=trap",
            f".tran 1p {stop:.6g} 0 1p uic",
            ".control",
            "run",
            f"meas tran ref_rise when v(ref)={vdd / 2:.6g} rise=1 td=200p",
            f"meas tran fb_rise when v(fb)={vdd / 2:.6g} rise=1 td=100p",
            f"meas tran fb_fall when v(fb)={vdd / 2:.6g} fall=1 td={CODE_REF:.6g}",
            f"let read = fb_fall + {READ_DELAY:.6g}",
            *[f"meas tran q{index} find v(q{index}) at=$&read" for index in range(TAPS)],
            "let end_time = time[length(time) - 1]",
            "print end_time",
            ".endc",
        ]
        deck = spice.write_deck(folder / f"{name}.sp", "* tdc code with the loop's drivers", lines)
        expect = ["ref_rise", "fb_rise", "fb_fall"] + [f"q{index}" for index in range(TAPS)]
        found = spice.run(deck, folder, expect=expect, end_time=stop, quiet=True)
        count = measure_tdc.ones([found[f"q{index}"] for index in range(TAPS)], vdd)
        pins = found["fb_rise"] - found["ref_rise"]
        log(f"  tdc code: source skew {skew / PS:+7.2f} ps, at the pins {pins / PS:+7.2f} ps, {count} ones")
        return skew, pins, count

    def offset(self):
        """Zero crossing at the pins from a few rounds of three codes each.

        A first code at equal source edges gives the skew that the two drivers add, and the
        first round is centred on the source skew that cancels it, so a change of either
        driver's delay never leaves the zero crossing outside the first round.
        """
        first = self.code(0.0)
        centre = -first[1]
        points = [first, *self.pool.map(self.code, [centre + skew for skew in FIRST_SKEWS])]
        for parts in REFINE_ROUNDS:
            early, late = measure_tdc.bracket([(skew, count) for skew, _, count in points])
            skews = [early + (late - early) * part / (parts + 1) for part in range(1, parts + 1)]
            points += list(self.pool.map(self.code, skews))
        early, late = measure_tdc.bracket([(pins, count) for _, pins, count in points])
        return measure_tdc.zero_crossing([(pins, count) for _, pins, count in points]), late - early

    # aligned restart on transistors
    def restart(self, f_ref, band, fine, vring):
        setup = closed_loop.Setup(mode="transistors", f_ref=f_ref, band=band, fine=fine, vring=vring,
                                  cycles=RESTART_CYCLES)
        result = closed_loop.run(setup, self.values, self.folder / f"restart_{f_ref / 1e6:.0f}")
        error = restart.restart_error(result["ref_edges"], result["fb_edges"], result["wake"], 1 / f_ref)
        log(f"  restart at {f_ref / 1e6:.0f} MHz: first fb edge {error / PS:+.1f} ps from its reference edge")
        return error


def measure(values):
    """Every block figure that the model takes, measured at this corner."""
    started = spice.cpu_minutes()
    blocks = Measurements(values)
    pool = blocks.pool
    figures = {}
    sweeps = dac.Bench(dict(values, dir=str(blocks.folder)))

    # ring calibration, TDC taps and zero crossing side by side
    log("ring calibration, TDC tap crossings and zero crossing")
    calibration_runs = [pool.submit(blocks.ring_run, job) for job in dco.calibration_jobs()]
    taps_run = pool.submit(blocks.taps)
    offset_result = {}
    offset_thread = threading.Thread(target=lambda: offset_result.update(value=_guarded(blocks.offset)))
    offset_thread.start()
    calibration = {(r["band"], r["fine"]): r for run in calibration_runs for r in run.result()}
    for (band, fine), r in sorted(calibration.items()):
        log(f"  band {band:2d} fine {fine:4d}: {r['f'] / 1e9:.3f} GHz, vring {r['vring']:.3f} V")
    curves = dco.calibrated_periods(calibration)
    candidates = dco.reaching_bands(curves[0][0], curves[FINE_TOP][0])
    log(f"  bands {candidates[0]} to {candidates[-1]} may reach 4.8 to 6.4 GHz")

    # band ends over the bands in range, one sweep a fine end
    sweep_runs = [pool.submit(blocks.ring_run, job) for job in dco.sweep_jobs(curves, candidates)]
    sweep = dco.split_ends([result for run in sweep_runs for result in run.result()])
    low = {r["band"]: r for r in sweep[0]}
    high = {r["band"]: r for r in sweep[FINE_TOP]}
    ends = {band: (low[band]["f"], high[band]["f"]) for band in candidates}
    for band in candidates:
        log(f"  band {band:2d}: {ends[band][0] / 1e9:.3f} to {ends[band][1] / 1e9:.3f} GHz")
    gains = parameters.kdco(ends)

    # nominal DAC sweep at the vring of the 6.4 GHz code
    ideal = 2.0 ** np.arange(FINE_BITS)
    band, fine, fraction = parameters.measured_code(ends, ideal, parameters.WINDOW[1])
    dac_vring = low[band]["vring"] + fraction * (high[band]["vring"] - low[band]["vring"])
    log(f"fine DAC sweep through codes {', '.join(map(str, dac.CODES))} at vring {dac_vring:.3f} V (band {band}, "
        f"fine {fine}), nominal now and seeds {dac.SEEDS[0]} to {dac.SEEDS[-1]} after the noise and restart runs")
    nominal, _ = pool.submit(sweeps.run, "nominal", None, dac_vring, dac.CODES).result()
    weights = measure_dac.weights(dac.bit_steps(nominal))
    ring_step = nominal[FINE_TOP]["ring"] - nominal[0]["ring"]

    # the DAC's current after a wake at the same code and vring, for the ring's drift
    drift_band, drift_fine = band, fine
    log(f"DAC current over two standby and wake cycles at fine {drift_fine}, vring {dac_vring:.3f} V")
    drift_run = pool.submit(wake_drift.current_run, values, blocks.folder / "wake_drift", drift_fine, dac_vring)
    log(f"  bit weights {' '.join(f'{weight:.4f}' for weight in weights)} LSB; code 1023 draws "
        f"{abs(ring_step) * 1e3:.4f} mA more than code 0, against {dac.bit_steps(nominal).sum() * 1e3:.4f} mA in the "
        "bits' own steps")
    middle = parameters.fine_fraction(weights)
    outside = {}
    for band in dco.CALIBRATION_GUESSES:
        if band not in ends:
            slowest, fastest = calibration[(band, 0)]["f"], calibration[(band, FINE_TOP)]["f"]
            outside[band] = slowest + middle * (fastest - slowest)
    table, measured = parameters.band_table(ends, outside, weights)

    # ring and DAC phase noise at both ends of the output range
    lsb_current = abs(ring_step) / FINE_TOP
    noise_runs = {}
    for target in parameters.WINDOW:
        band, fine, fraction = parameters.locked_code(table, weights, target)
        vring = low[band]["vring"] + fraction * (high[band]["vring"] - low[band]["vring"])
        gain = (table[band][1] - table[band][0]) / FINE_TOP
        log(f"phase noise estimate at {target / 1e9:.1f} GHz from band {band}, fine {fine}, vring {vring:.3f} V")
        folder = noise_folder(blocks.folder, target)
        noise_runs[target] = pool.submit(ring_noise.measure_end, values, folder, target, band, fine, vring, gain,
                                         lsb_current, NOISE_OFFSETS)

    # restart at both reference ends
    restart_runs = {}
    for f_ref in RESTART_REFERENCES:
        band, fine, fraction = parameters.locked_code(table, weights, DIVISION * f_ref)
        vring = low[band]["vring"] + fraction * (high[band]["vring"] - low[band]["vring"])
        log(f"aligned restart at {f_ref / 1e6:.0f} MHz from band {band}, fine {fine}, vring {vring:.3f} V")
        restart_runs[f_ref] = pool.submit(blocks.restart, f_ref, band, fine, vring)

    # seeded DAC sweeps behind the longer runs
    seed_runs = {seed: pool.submit(sweeps.run, f"seed{seed}", seed, dac_vring, dac.CODES) for seed in dac.SEEDS}

    times = taps_run.result()
    offset_thread.join()
    if isinstance(offset_result.get("value"), Exception) or "value" not in offset_result:
        raise offset_result.get("value") or RuntimeError("the zero-crossing search gave nothing")
    offset, resolution = offset_result["value"]
    step, span = measure_tdc.step_and_span(times)
    thresholds = parameters.tdc_thresholds(times, offset)
    log(f"  TDC step {step / PS:.3f} ps, span {span / PS:.1f} ps, zero crossing {offset / PS:+.2f} ps "
        f"(bracket {resolution / PS:.2f} ps wide)")
    restarts = {f_ref: run.result() for f_ref, run in restart_runs.items()}
    drift_time, drift_current, drift_wakes, drift_cpu = drift_run.result()
    noise = {target: run.result() for target, run in noise_runs.items()}
    seeded = {seed: run.result()[0] for seed, run in seed_runs.items()}
    blocks.close()

    # bit weights and worst DNL, nominal and over the seeds
    weights, seed_weights, (dnl_code, dnl_value), (dnl_seed, seed_code, seed_value) = dac_figures(nominal, seeded)
    log(f"  DAC nominal: worst DNL {dnl_value:+.4f} LSB at code {dnl_code}")
    for seed, seed_table in seed_weights.items():
        code, value = measure_dac.worst(measure_dac.dnl(seed_table))
        log(f"  DAC seed {seed}: weights {' '.join(f'{weight:.3f}' for weight in seed_table)} LSB, worst DNL "
            f"{value:+.3f} LSB at code {code}")
    log(f"  DAC worst DNL over the seeds {seed_value:+.3f} LSB at code {seed_code}, seed {dnl_seed}")
    estimates, noise_figures = noise_estimate(values, noise)
    figures.update(noise_figures)

    corner = values["corner"]
    where = f"python3 bench/model.py at {corner}, schematic"
    figures["bands"] = {
        "value": table.tolist(),
        "run": f"{where}: fine 0 and 1023 measured for bands {min(measured)} to {max(measured)} in one sweep a "
               f"fine end, the other bands from a cubic fit of the period at mid-scale through the measured bands "
               f"and the calibrated bands {', '.join(map(str, sorted(outside)))}, and a straight line of the end "
               "ratio over the measured bands"}
    sweep = (f"each bit's current step from code 0 to 1023 in one DC sweep through codes "
             f"{', '.join(map(str, dac.CODES))} at vring {dac_vring:.3f} V, a 0 V source on each bit's output")
    figures["dac_weights"] = {"value": weights.tolist(), "run": f"{where}: {sweep}"}
    figures["dac_seed_weights"] = {
        "value": {str(seed): seed_table.tolist() for seed, seed_table in seed_weights.items()},
        "run": f"{where}: {sweep}, on netlist copies with threshold offsets of seeds {dac.SEEDS[0]} to "
               f"{dac.SEEDS[-1]}, {dac.SIGMA_VT * 1e3:.0f} mV on a minimum device scaled by area"}
    figures["tdc_thresholds_ps"] = {"value": (thresholds / PS).tolist(),
                                    "run": f"{where}: tap crossings of one transient, zero crossing with the loop's "
                                           f"drivers to {resolution / PS:.2f} ps"}
    figures["tdc_span_ps"] = {"value": span / PS, "run": f"{where}: 16 mean tap delays"}

    # ring drift after a wake: the DAC's current through the ring's sensitivity to it
    current_times, current_errors = wake_drift.current_table(drift_time, drift_current, drift_wakes)
    sensitivity = wake_drift.sensitivity(float(gains[drift_band]), abs(ring_step) / FINE_TOP,
                                         float(drift_current[0]), parameters.WINDOW[1])
    drift_times, drift_errors = wake_drift.current_drift(current_times, current_errors, sensitivity)
    log(f"  DAC current after the last wake, against its operating point's {drift_current[0] * 1e3:.4f} mA: "
        + ", ".join(f"{time * 1e9:.0f} ns {error * 100:+.4f}%" for time, error in
                    list(zip(current_times, current_errors))[::8])
        + f"; d ln f / d ln I {sensitivity:.3f} (K_DCO of band {drift_band} over the DAC's current an LSB); "
          f"{drift_cpu:.2f} CPU-minutes")
    figures["wake_drift"] = wake_drift.figure(
        drift_times, drift_errors,
        f"{where}: dco_dac alone into vring held at {dac_vring:.3f} V at fine {drift_fine}, awake from its operating "
        f"point, then asleep {wake_drift.STANDBY * 1e6:g} us and awake {wake_drift.AWAKE * 1e6:g} us, then asleep "
        f"again and awake {wake_drift.LAST_AWAKE * 1e6:g} us; mean current over windows after the last wake against "
        f"the operating point's, times d ln f / d ln I {sensitivity:.4f} from K_DCO of band {drift_band} and the "
        "DAC's current an LSB")
    for f_ref, error in restarts.items():
        figures[f"restart_error_{f_ref / 1e6:.0f}_ps"] = {
            "value": [error / PS],
            "run": f"{where}: first fb edge after an aligned wake, all transistors, {RESTART_CYCLES} cycle at a "
                   f"{closed_loop.Setup.max_step / PS:.0f} ps step"}
    summary = {
        "kdco_min_mhz": min(gains.values()) / 1e6,
        "kdco_max_mhz": max(gains.values()) / 1e6,
        "dac_dnl_max_lsb": abs(dnl_value),
        "dac_seed_dnl_max_lsb": abs(seed_value),
        "tdc_step_ps": step / PS,
        "tdc_span_ps": span / PS,
        "tdc_offset_ps": offset / PS,
        **{f"restart_error_{f_ref / 1e6:.0f}_ps": error / PS for f_ref, error in restarts.items()},
        "restart_error_ps": restart.worst(list(restarts.values())) / PS,
        "ring_current_sensitivity": sensitivity,
        "wake_drift_first_pct": float(drift_errors[0]) * 100,
        "wake_drift_largest_pct": float(np.max(np.abs(drift_errors))) * 100,
        "measure_cpu_minutes": spice.cpu_minutes() - started,
    }
    return {"corner": corner, "figures": figures}, summary, estimates


def noise_estimate(values, noise):
    """The DCO noise table and path jitter for the model, and the estimates printed beside them."""
    where = f"python3 bench/model.py at {values['corner']}, estimate"
    ends = sorted(noise)
    estimates, rows = {}, {"ring": [], "dac": []}
    for target in ends:
        result = noise[target]
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        ring = result["ring_white"] + result["ring_flicker"]
        at = int(np.argmin(np.abs(NOISE_OFFSETS - NOISE_OFFSET)))
        rows["ring"].append(ring_noise.dbc(ring).tolist())
        rows["dac"].append(ring_noise.dbc(result["dac"]).tolist())
        estimates[f"ring_pn_{tag}_dbc"] = float(ring_noise.dbc(ring[at]))
        estimates[f"ring_pn_white_{tag}_dbc"] = float(ring_noise.dbc(result["ring_white"][at]))
        estimates[f"dac_pn_{tag}_dbc"] = float(ring_noise.dbc(result["dac"][at]))
        estimates[f"dco_pn_{tag}_dbc"] = float(ring_noise.dbc(ring[at] + result["dac"][at]))
        estimates[f"isf_gamma_rms_{tag}"] = result["gamma_rms"]
        estimates[f"isf_gamma_dc_{tag}"] = result["gamma_dc"]
        log(f"  {target / 1e9:.1f} GHz (band {result['band']}, fine {result['fine']}, ring at "
            f"{result['carrier'] / 1e9:.4f} GHz): {result['kicks']} kicks, Gamma_rms {result['gamma_rms']:.3f}, "
            f"Gamma_dc {result['gamma_dc']:+.3f} with q_max {result['q_max'] * 1e15:.1f} fC; at 1 MHz the ring "
            f"{estimates[f'ring_pn_{tag}_dbc']:.1f} dBc/Hz (white alone {estimates[f'ring_pn_white_{tag}_dbc']:.1f}), "
            f"the DAC {estimates[f'dac_pn_{tag}_dbc']:.1f} dBc/Hz at {result['gain'] / 1e12:.2f} GHz/mA; "
            f"{result['cpu']:.2f} CPU-minutes")
        log("    ISF (phase, Gamma) " + " ".join(f"{p:.2f}:{g * result['q_max']:+.2f}" for p, g in
                                                   sorted(zip(result["phases"], result["sensitivity"]))))
    estimates["noise_cpu_minutes"] = sum(result["cpu"] for result in noise.values())

    # divider, buffer and TDC paths, scaled from the ring's per-transition jitter
    netlist = values["netlist"]
    transition = max(result["transition"] for result in noise.values())
    ring_fins = max(result["ring_fins"] for result in noise.values())
    divider = [ring_noise.instance_fins(netlist, "div16", DIVIDER_FLOP),
               *ring_noise.driver_fins(netlist, "div16", DIVIDER_NETS)]
    buffer = [*ring_noise.driver_fins(netlist, "dco_ring", RESTORER_NETS),
              *ring_noise.driver_fins(netlist, "clkbuf", BUFFER_NETS)]
    sample = [*ring_noise.stage_fins(netlist, "tdc", TDC_REFERENCE_NETS),
              *ring_noise.stage_fins(netlist, "tdc", TDC_FEEDBACK_NETS)]
    paths = {"divider": ring_noise.path_jitter(transition, ring_fins, divider),
             "buffer": ring_noise.path_jitter(transition, ring_fins, buffer),
             "tdc": ring_noise.path_jitter(transition, ring_fins, sample)}
    log(f"  ring transition {transition * 1e15:.2f} fs rms; divider path {len(divider)} stages "
        f"{paths['divider'] * 1e15:.1f} fs, output path {len(buffer)} stages {paths['buffer'] * 1e15:.1f} fs, "
        f"TDC sample {len(sample)} stages {paths['tdc'] * 1e15:.1f} fs")

    figures = {
        "dco_noise": {
            "value": {"offset_hz": NOISE_OFFSETS.tolist(), "carrier_hz": ends, **rows},
            "run": f"{where}: ring L (dBc/Hz) from {noise[ends[0]]['kicks']} charge kicks into one stage node "
                   f"in one transient and .noise at {ring_noise.BIAS_POINTS} bias points over its cycle, three "
                   f"nodes alike; DAC L from .noise of dco_dac into vring held, through K_DCO per LSB current"},
        "path_jitter_s": {
            "value": paths,
            "run": f"{where}: the ring's per-transition white jitter scaled by the root of its fins over each "
                   f"stage's, divider fb path {len(divider)} stages, output path {len(buffer)} stages, TDC sample "
                   f"{len(sample)} stages (ref to latch 7 and fb to the latch clock)"},
    }
    return estimates, figures


def _guarded(function):
    try:
        return function()
    except Exception as error:  # handed to the main thread, which raises it
        return error


# The loop bench measures the ring's ends over the bands either side of the one that the
# calibration puts nearest the target, which holds the code search's band.
LOOP_NEIGHBOURS = 2


def measure_loop(blocks, f_ref):
    """The block figures that the loop bench's model comparison takes, at this corner and reference.

    The ring's ends over the bands around the target, the DAC bit currents at the target's
    vring, and the TDC thresholds with the loop's drivers. Neither the phase noise, the other
    bands' ends nor the restart runs of the model bench are measured. Returns the state that
    loop_parameters completes once the settling run has given the loop's band and restart.
    """
    started = spice.cpu_minutes()
    target = DIVISION * f_ref
    pool = blocks.pool
    log(f"block measurements for the comparison at {target / 1e9:.2f} GHz: ring calibration, TDC tap crossings "
        "and zero crossing")
    calibration_runs = [pool.submit(blocks.ring_run, job) for job in dco.calibration_jobs()]
    taps_run = pool.submit(blocks.taps)
    offset_result = {}
    offset_thread = threading.Thread(target=lambda: offset_result.update(value=_guarded(blocks.offset)))
    offset_thread.start()
    calibration = {(r["band"], r["fine"]): r for run in calibration_runs for r in run.result()}
    curves = dco.calibrated_periods(calibration)

    # band ends around the target, one sweep a fine end
    middle = 2 / (curves[0][0] + curves[FINE_TOP][0])
    nearest = int(np.argmin(np.abs(middle - target)))
    bands = list(range(max(nearest - LOOP_NEIGHBOURS, 0), min(nearest + LOOP_NEIGHBOURS, BANDS - 1) + 1))
    log(f"  calibration: band {nearest} nearest {target / 1e9:.2f} GHz; band ends over bands {bands[0]} to {bands[-1]}")
    state = {"blocks": blocks, "calibration": calibration, "curves": curves, "low": {}, "high": {}, "f_ref": f_ref}
    sweep_ends(state, bands)
    ends = band_ends(state)
    for band, (low, high) in ends.items():
        log(f"  band {band:2d}: {low / 1e9:.3f} to {high / 1e9:.3f} GHz")

    # DAC bit currents at the vring of the target's code
    band, fine, fraction = parameters.measured_code(ends, 2.0 ** np.arange(FINE_BITS), target)
    vring = state["low"][band]["vring"] + fraction * (state["high"][band]["vring"] - state["low"][band]["vring"])
    log(f"fine DAC sweep through codes {', '.join(map(str, dac.CODES))} at vring {vring:.3f} V (band {band}, "
        f"fine {fine})")
    sweeps = dac.Bench(dict(blocks.values, dir=str(blocks.folder)))
    nominal, _ = sweeps.run("nominal", None, vring, dac.CODES)
    state["weights"] = measure_dac.weights(dac.bit_steps(nominal))
    state["dac_vring"] = vring
    log(f"  bit weights {' '.join(f'{weight:.3f}' for weight in state['weights'])} LSB")

    # TDC thresholds
    times = taps_run.result()
    offset_thread.join()
    if isinstance(offset_result.get("value"), Exception) or "value" not in offset_result:
        raise offset_result.get("value") or RuntimeError("the zero-crossing search gave nothing")
    offset, resolution = offset_result["value"]
    state["step"], state["span"] = measure_tdc.step_and_span(times)
    state["thresholds"] = parameters.tdc_thresholds(times, offset)
    state["resolution"] = resolution
    log(f"  TDC step {state['step'] / PS:.3f} ps, span {state['span'] / PS:.1f} ps, zero crossing {offset / PS:+.2f} "
        f"ps (bracket {resolution / PS:.2f} ps wide)")
    log(f"block measurements for the comparison took {spice.cpu_minutes() - started:.2f} CPU-minutes")
    return state


def band_ends(state):
    return {band: (state["low"][band]["f"], state["high"][band]["f"]) for band in sorted(state["low"])}


def sweep_ends(state, bands):
    """Both fine ends of the bands by the DCO bench's sweep, one run a fine end side by side."""
    blocks = state["blocks"]
    runs = [blocks.pool.submit(blocks.ring_run, job) for job in dco.sweep_jobs(state["curves"], bands)]
    sweep = dco.split_ends([result for run in runs for result in run.result()])
    state["low"].update({result["band"]: result for result in sweep[0]})
    state["high"].update({result["band"]: result for result in sweep[FINE_TOP]})


def outside_bands(state, weights):
    """Mid-code frequency of the calibrated bands that the sweep left out, as the model bench takes them."""
    middle = parameters.fine_fraction(weights)
    outside = {}
    for band in dco.CALIBRATION_GUESSES:
        if band not in state["low"]:
            slowest = state["calibration"][(band, 0)]["f"]
            fastest = state["calibration"][(band, FINE_TOP)]["f"]
            outside[band] = slowest + middle * (fastest - slowest)
    return outside


def loop_parameters(values, state, loop):
    """The model's parameter data for the loop's comparison, with the loop's band measured.

    A band outside the measured ones has its ends measured now. The restart figure is the
    loop's own preset run on transistors.
    """
    blocks = state["blocks"]
    band = int(loop["band"])
    if band not in state["low"]:
        log(f"the loop's band {band} is not among the measured bands: measuring its ends")
        sweep_ends(state, [band])
    outside = outside_bands(state, state["weights"])
    table, measured = parameters.band_table(band_ends(state), outside, state["weights"])
    f_ref = loop["f_ref_hz"]
    where = f"python3 bench/model.py --loop at {values['corner']}, schematic"
    figures = {
        "bands": {
            "value": table.tolist(),
            "run": f"{where}: fine 0 and 1023 measured for bands {min(measured)} to {max(measured)}, which hold the "
                   f"loop's band {band}, in one sweep a fine end, the other bands from a cubic fit of the period at "
                   f"mid-scale through the measured bands and the calibrated bands "
                   f"{', '.join(map(str, sorted(outside)))}"},
        "dac_weights": {"value": state["weights"].tolist(),
                        "run": f"{where}: DAC output current a bit from operating points at vring "
                               f"{state['dac_vring']:.3f} V"},
        "tdc_thresholds_ps": {"value": (state["thresholds"] / PS).tolist(),
                              "run": f"{where}: tap crossings of one transient, zero crossing with the loop's "
                                     f"drivers to {state['resolution'] / PS:.2f} ps"},
        "tdc_span_ps": {"value": state["span"] / PS, "run": f"{where}: 16 mean tap delays"},
        f"restart_error_{f_ref / 1e6:.0f}_ps": {
            "value": [loop["restart_error_transistors_s"] / PS],
            "run": f"{where}: first fb edge after the settling run's preset wake, all transistors, loop held"},
    }
    return {"corner": values["corner"], "figures": figures}


def start_settling_run(f_ref):
    """bench/loop.py in its own process group, so a failure here can end it with its ngspice runs."""
    command = [sys.executable, str(ROOT / "bench" / "loop.py"), "--reference-mhz", f"{f_ref / 1e6:g}"]
    log(f"settling run: {' '.join(command[1:])}")
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, text=True, start_new_session=True)


def end_settling_run(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def settling_result(process, folder):
    """The settling run's per-cycle records, its parameters and the figures that it printed."""
    output, _ = process.communicate()
    (Path(folder) / "settling_run.log").write_text(output)
    if process.returncode != 0:
        raise RuntimeError(f"the settling run failed with exit code {process.returncode}")
    found = spice.values_of(output)
    if "locked" not in found:
        raise RuntimeError("the settling run printed no locked figure")
    loop = json.loads((Path(folder) / "loop_parameters.json").read_text())
    with open(Path(folder) / "loop_cycles.csv") as handle:
        records = [{"error": float(row["error_s"]), "fine": row["fine"]} for row in csv.DictReader(handle)]
    if len(records) != loop["cycles"]:
        raise RuntimeError(f"the settling run recorded {len(records)} cycles of {loop['cycles']}")
    return records, loop, found


def loop_report(values, records, loop, found, folder, model_data):
    """Print the settling run's figures, then model_error_pct of the model on the same wake and step.

    model_data() gives the model's parameter data. A simulation failure still fails the
    bench. Any other failure of the comparison leaves model_error_pct unprinted, so the loop
    figures stand on their own.
    """
    corner = values["corner"]
    errors = np.array([record["error"] for record in records])
    mode = loop["mode"]
    log(f"locked and phase_offset_ps are schematic figures ({mode} settling run at {corner}, "
        f"{loop['f_ref_hz'] / 1e6:.0f} MHz)")
    for name in ("locked", "locked_transistors", "phase_offset_ps", "phase_offset_signed_ps", "initial_error_ps",
                 "lock_cycles", "settled_cycles"):
        if name in found:
            print(f"{name} = {found[name]:g}")
    if mode == "transistors" and "locked_transistors" not in found:
        raise RuntimeError("the transistor settling run printed no locked_transistors figure")

    try:
        drift = None
        if mode == "transistors":
            drift = agreement.read_drift(Path(folder) / agreement.DRIFT_FILE)
        error_pct = compare(values, model_data(), loop, errors, folder, drift)
    except spice.SimulationFailed:
        log("model comparison failed: a simulation failed")
        raise
    except (phase.BadWaveform, ValueError, KeyError, RuntimeError, OSError) as error:
        log(f"model comparison failed, model_error_pct not given: {error}")
        return
    log(f"model_error_pct compares the model with the {mode} settling run at {corner} over the settling "
        f"window after the {loop['phase_step_s'] / PS:+.0f} ps step, as a share of the loop's first error")
    print(f"model_error_pct = {error_pct:.3f}")


def loop_bench(values, f_ref):
    """The settling run of the corner's whole loop deck beside the block measurements, then the comparison."""
    folder = Path(values["dir"])
    started = time.monotonic()
    log(f"loop bench at {values['corner']}, {f_ref / 1e6:g} MHz: settling run beside the block measurements")
    process = start_settling_run(f_ref)
    blocks = Measurements(values)
    try:
        state = measure_loop(blocks, f_ref)
        log(f"block measurements done after {(time.monotonic() - started) / 60:.1f} minutes")
        records, loop, found = settling_result(process, folder)
        log(f"settling run done after {(time.monotonic() - started) / 60:.1f} minutes")
        loop_report(values, records, loop, found, folder, lambda: loop_parameters(values, state, loop))
    finally:
        end_settling_run(process)
        blocks.close()
    log(f"loop bench took {(time.monotonic() - started) / 60:.1f} minutes")


# model figures and the block figures printed beside them
MODEL_FIGURES = ("jitter_ps", "jitter_ring_ps", "jitter_dac_ps", "jitter_tdc_ps", "jitter_tdc_path_ps",
                 "jitter_dco_quantisation_ps", "jitter_gain_dither_ps", "jitter_divider_ps", "jitter_buffer_ps",
                 "tdc_input_ps", "bw_min_mhz", "bw_max_mhz", "peaking_db", "bw_min_mhz_start", "bw_max_mhz_start",
                 "peaking_db_start", "bw_min_mhz_free", "bw_max_mhz_free", "peaking_db_free", "bw_tone_ps", "relock_us",
                 "relock_error_ps", "cold_lock_us", "norm_error_p95_pct", "reference_jitter_ps")
# figures of the nominal DAC weights alone, because the cold starts are not run for each seed
NOMINAL_FIGURES = ("cold_lock_us", "norm_error_p95_pct")
# the stated reference jitter that every model run takes, which the datasheet gives
STATED_FIGURES = ("reference_jitter_ps",)
# figures that the model leaves out when no tone resolves the jitter transfer
BANDWIDTH_FIGURES = ("bw_min_mhz", "bw_max_mhz", "peaking_db", "bw_min_mhz_start", "bw_max_mhz_start",
                     "peaking_db_start", "bw_min_mhz_free", "bw_max_mhz_free", "peaking_db_free", "bw_tone_ps")
COLD_STARTS = 1000
# The seeds' model runs, about two thirds of the bench's CPU time, split over processes that
# print what one process prints. In CI they start when most other benches have ended.
MODEL_JOBS = 4


def run_model(path, folder, weight_sets):
    """The model's figures from a parameter file, by the model's own command.

    weight_sets counts the DAC weight sets in the file, the nominal one and each seed's,
    every one of which the model must have run.
    """
    command = [sys.executable, "-m", "model", str(path), "--runs", str(COLD_STARTS), "--jobs", str(MODEL_JOBS),
               "--csv", str(Path(folder) / "phase_noise.csv")]
    log(f"model: {' '.join(command[1:])}")
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    (Path(folder) / "model.log").write_text(done.stdout)
    if done.returncode != 0:
        raise RuntimeError(f"the model failed with exit code {done.returncode}")
    found = spice.values_of(done.stdout)
    # A relock that never ends within the model's run is printed as inf, and passed on as
    # inf, so that its row has no value and the relock error beside it is still judged
    if "relock_us" not in found and re.search(r"^\s*relock_us\s*=\s*inf\s*$", done.stdout, re.MULTILINE):
        log("relock_us: the model's relock never ended, so relock_us is inf and its row has no value")
        found["relock_us"] = math.inf
    if found.get("weight_sets") != weight_sets:
        raise RuntimeError(f"the model ran {found.get('weight_sets', 'no')} DAC weight sets, not {weight_sets}")
    if found.get("bandwidth_resolved") not in (0, 1):
        raise RuntimeError("the model printed no bandwidth_resolved flag of 0 or 1")
    expected = MODEL_FIGURES
    if found["bandwidth_resolved"] == 0:
        log(f"the model resolved no jitter transfer, so {', '.join(BANDWIDTH_FIGURES)} are not given and their "
            "rows fail")
        expected = [name for name in MODEL_FIGURES if name not in BANDWIDTH_FIGURES]
        found = {name: value for name, value in found.items() if name not in BANDWIDTH_FIGURES}
    missing = [name for name in expected if name not in found]
    if missing:
        raise RuntimeError(f"the model printed no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="model bench; with --loop the loop bench")
    parser.add_argument("--loop", action="store_true", help="the whole loop's settling run and the model comparison")
    parser.add_argument("--reference-mhz", help=f"loop bench's reference, else ${closed_loop.REFERENCE_VARIABLE}, "
                                                f"else {closed_loop.DEFAULT_REFERENCE_MHZ:g}")
    args = parser.parse_args()
    values = spice.corner()
    if args.loop:
        loop_bench(values, closed_loop.reference(args.reference_mhz))
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
        return
    if args.reference_mhz is not None:
        parser.error("--reference-mhz sets the loop bench's reference; the model bench runs both ends")
    folder = Path(values["dir"])
    corner = values["corner"]
    log(f"model bench at {corner}: block measurements for the model")

    # block figures
    data, summary, estimates = measure(values)
    path = folder / f"model_{corner}.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    log(f"parameter file {path}")
    for name, value in summary.items():
        if name != "measure_cpu_minutes":
            log(f"{name} is a schematic figure (python3 bench/model.py at {corner})")
            print(f"{name} = {value:.4f}")
    for name, value in estimates.items():
        if name != "noise_cpu_minutes":
            budget = RING_BUDGETS.get(name)
            against = f", against a budget of {budget:.0f} dBc/Hz" if budget is not None else ""
            log(f"{name} is an estimate (impulse sensitivity and .noise, python3 bench/model.py at {corner}){against}")
            print(f"{name} = {value:.4f}")
    log(f"block measurements took {summary['measure_cpu_minutes']:.2f} CPU-minutes, "
        f"{estimates['noise_cpu_minutes']:.2f} of them in the phase noise runs")

    # model figures
    started = spice.cpu_minutes()
    seeds = len(data["figures"]["dac_seed_weights"]["value"])
    figures = run_model(path, folder, 1 + seeds)
    for name in MODEL_FIGURES:
        if name not in figures:
            continue
        weights = "nominal DAC weights" if name in NOMINAL_FIGURES else \
            f"worst over the nominal and {seeds} seeds' DAC weights"
        if name in STATED_FIGURES:
            log(f"{name} is the reference's own jitter that every model run takes, as stated")
        elif name.startswith(("jitter_", "tdc_input")):
            log(f"{name} is an estimate (the model's loop on the phase noise estimated at {corner}, {weights})")
        else:
            log(f"{name} is a model figure (the model on the parameters measured at {corner}, {weights})")
        print(f"{name} = {figures[name]:.4f}" if math.isfinite(figures[name]) else f"{name} = inf")
    log(f"the model took {spice.cpu_minutes() - started:.2f} CPU-minutes")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, phase.BadWaveform, ValueError, OSError, RuntimeError, KeyError) as error:
        log(f"{Path(__file__).name} failed: {error}")
        sys.exit(1)
