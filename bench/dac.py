#!/usr/bin/env python3
"""Fine DAC bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import measure_dac, spice  # noqa: E402
from nenuphar.dac import (CODES, FINE_TOP, PLANTED_FINS, RESOLUTION_LSB, SEEDS, SIGMA_VT, TARGET, TIGHT, Bench,  # noqa: E402
                          bit_steps, carry_direct, device_table, progress)

# source fins of a bit instance, which the resolution check grows
PLANTED = "nsource"


def table(bench, seed, states, offsets, code, gain):
    steps = bit_steps(states)
    weights = measure_dac.weights(steps)
    lsb_current = steps.sum() / FINE_TOP
    return {
        "corner": bench.values["corner"],
        "seed": seed,
        "sigma_vt_mv": SIGMA_VT * 1e3,
        "vring_v": code.vring,
        "band": code.band,
        "fine": code.fine,
        "k_hz_per_a": gain,
        "bit_current_a": steps.tolist(),
        "weights_lsb": weights.tolist(),
        "weights_hz": (steps * gain).tolist(),
        "lsb_current_a": lsb_current,
        "bias_current_a": states[FINE_TOP]["bias"],
        "carry_direct_lsb": carry_direct(states, lsb_current),
        **measure_dac.summary(weights),
        "devices": device_table(bench.netlist, offsets),
    }


def resolution(bench, nominal, tight, planted):
    """Largest change of the nominal weights and mid-scale step with the tolerance, and the error
    of the mid-scale step's change against the planted growth of the top bit."""
    weights = measure_dac.weights(bit_steps(nominal))
    tighter = measure_dac.weights(bit_steps(tight, nominal))
    spread = max(float(np.max(np.abs(tighter - weights))),
                 abs(measure_dac.midscale_step(tighter) - measure_dac.midscale_step(weights)))
    off = max(abs(nominal[0][f"bit{bit}"]) for bit in range(measure_dac.FINE_BITS))
    progress(f"code 1023 at the default tolerance and at {TIGHT}: weights and mid-scale step agree within "
             f"{spread:.2e} LSB (off currents at most {off / (bit_steps(nominal).sum() / FINE_TOP):.1e} LSB, "
             "from the default run in both)")

    # the top bit's current scaled by its fins gives the change that the planted copy must show
    fins = bench.netlist.parameter(bench.netlist.top_bit(), PLANTED)
    scaled = bit_steps(nominal)
    scaled[-1] *= (fins + PLANTED_FINS) / fins
    expected = measure_dac.midscale_step(measure_dac.weights(scaled)) - measure_dac.midscale_step(weights)
    measured = measure_dac.midscale_step(measure_dac.weights(bit_steps(planted))) - \
        measure_dac.midscale_step(weights)
    progress(f"{PLANTED_FINS} fin more on the top bit's {fins:g}: the mid-scale step moves {measured:+.4f} LSB, "
             f"{expected:+.4f} expected")
    return spread, abs(measured - expected)


def main():
    values = spice.corner()
    started = time.time()
    bench = Bench(values)
    progress(f"dac bench at {values['corner']}: {len(bench.netlist.devices)} transistors in dco_dac, "
             f"{len(SEEDS)} seeds at {SIGMA_VT * 1e3:.0f} mV on a minimum device")

    # offset check beside the ring's code search
    with ThreadPoolExecutor(max_workers=3) as pool:
        check = pool.submit(bench.offset_check)
        ring = pool.submit(bench.ring)
        window = pool.submit(bench.window)
        check.result()
        code = ring.result()
        slowest, fastest = window.result()

    # nominal, tight, planted and seeded sweeps, two at a time
    progress(f"sweeps through codes {', '.join(str(item) for item in CODES)} at vring {code.vring:.4f} V: "
             f"nominal at two tolerances, planted and {len(SEEDS)} seeds")
    planted_bit = {bench.netlist.top_bit(): (PLANTED, PLANTED_FINS)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal_run = pool.submit(bench.run, "nominal", None, code.vring, CODES)
        tight_run = pool.submit(bench.run, "nominal_tight", None, code.vring, CODES[:1], TIGHT)
        planted_run = pool.submit(bench.run, "planted", None, code.vring, CODES[:2], None, planted_bit)
        seed_runs = {seed: pool.submit(bench.run, f"seed{seed}", seed, code.vring, CODES) for seed in SEEDS}
        nominal, nominal_offsets = nominal_run.result()
        tight, _ = tight_run.result()
        planted, _ = planted_run.result()
        seeded = {seed: run.result() for seed, run in seed_runs.items()}

    # resolution
    spread, planted_error = resolution(bench, nominal, tight, planted)
    resolved = max(spread, planted_error)
    if resolved >= RESOLUTION_LSB:
        raise SystemExit(f"the bit weights are resolved to {resolved:.3f} LSB, not better than {RESOLUTION_LSB}")

    # ring gain per ampere of DAC current at the held vring
    lsb_current = bit_steps(nominal).sum() / FINE_TOP
    gain = code.kdco / lsb_current
    progress(f"ring gain {gain / 1e12:.4f} GHz/mA: K_DCO {code.kdco / 1e6:.4f} MHz/LSB over "
             f"{lsb_current * 1e9:.2f} nA/LSB")

    # weight tables
    folder = Path(values["dir"])
    reference = table(bench, None, nominal, nominal_offsets, code, gain)
    measure_dac.write_table(folder / "dac_nominal.json", reference)
    progress(f"nominal: weights {' '.join(f'{weight:.4f}' for weight in reference['weights_lsb'])} LSB")
    progress(f"  worst DNL {reference['dnl_worst_lsb']:+.4f} LSB at code {reference['dnl_worst_code']}, "
             f"511 to 512 {reference['midscale_step_lsb']:.4f} LSB ({reference['carry_direct_lsb']:.4f} "
             f"in the ring's current), {reference['backward_steps']} backward steps")
    tables = {}
    for seed in SEEDS:
        states, offsets = seeded[seed]
        item = tables[seed] = table(bench, seed, states, offsets, code, gain)
        measure_dac.write_table(folder / f"dac_seed{seed}.json", item)
        codes = item["backward_codes"]
        backward = f"{len(codes)} backward step{'' if len(codes) == 1 else 's'}"
        if codes:
            backward += f", the first at code {codes[0]}"
        progress(f"seed {seed}: worst DNL {item['dnl_worst_lsb']:+.3f} LSB at code {item['dnl_worst_code']}, "
                 f"511 to 512 {item['midscale_step_lsb']:+.3f} LSB ({item['carry_direct_lsb']:+.3f} in the ring's "
                 f"current), {backward}, bias {item['bias_current_a'] * 1e3:.4f} mA")

    # window ends moved by each seed's ring current, through the ring's sensitivity at the 6.4 GHz code
    ring_current = nominal[0]["ring"] + code.fine_exact / FINE_TOP * (nominal[FINE_TOP]["ring"] - nominal[0]["ring"])
    sensitivity = gain * ring_current / TARGET
    low = {seed: seeded[seed][0][0]["ring"] / nominal[0]["ring"] for seed in SEEDS}
    high = {seed: seeded[seed][0][FINE_TOP]["ring"] / nominal[FINE_TOP]["ring"] for seed in SEEDS}
    (low_seed, slowest_seeded), (high_seed, fastest_seeded) = measure_dac.window_ends(slowest, fastest, sensitivity,
                                                                                      low, high)
    shift = max(abs(ratio - 1) for ratio in (*low.values(), *high.values()))
    progress(f"d ln f / d ln I {sensitivity:.3f} at the 6.4 GHz code; the seeds move the ring's current at codes 0 "
             f"and {FINE_TOP} by up to {100 * shift:.2f}%")
    progress(f"  slowest end {slowest_seeded / 1e9:.3f} GHz (seed {low_seed}), fastest {fastest_seeded / 1e9:.3f} GHz "
             f"(seed {high_seed}), each current change taken at the held vring (estimate)")

    # weights against the ring's own current at the mid-scale carry
    agreement = {name: item["midscale_step_lsb"] - item["carry_direct_lsb"]
                 for name, item in [("nominal", reference), *((f"seed {seed}", item) for seed, item in tables.items())]}
    disagreement = max(agreement, key=lambda name: abs(agreement[name]))
    progress(f"the weights' step from 511 to 512 and the ring current's differ by up to "
             f"{abs(agreement[disagreement]):.3f} LSB ({disagreement})")

    seed, worst_code, worst_value = measure_dac.worst_over({seed: item["weights_lsb"] for seed, item in tables.items()})
    middle = [item["midscale_step_lsb"] for item in tables.values()]
    progress(f"worst over the seeds: {worst_value:+.3f} LSB at code {worst_code}, seed {seed}")

    # major carries of the worst seed, and the mid-scale step's spread over the seeds
    carry_seed, carries = measure_dac.worst_carry({seed: item["weights_lsb"] for seed, item in tables.items()})
    spread_lsb = measure_dac.step_spread(middle)
    progress(f"major carries of seed {carry_seed}: "
             + ", ".join(f"{lower} to {lower + 1} {step:+.3f}" for lower, step in carries.items())
             + f" LSB; 511 to 512 over {len(middle)} seeds: mean {np.mean(middle):+.3f}, sigma {spread_lsb:.3f} LSB")
    progress(f"took {spice.cpu_minutes():.2f} CPU-min, {(time.time() - started) / 60:.1f} min wall")

    print(f"dac_dnl_max_lsb = {abs(worst_value):.4f}")
    print(f"dac_dnl_worst_seed = {seed}")
    print(f"dac_dnl_worst_code = {worst_code}")
    print(f"dac_monotonic_seeds = {sum(1 for item in tables.values() if item['monotonic'])}")
    print(f"dac_backward_steps_max = {max(item['backward_steps'] for item in tables.values())}")
    print(f"dac_midscale_step_min_lsb = {min(middle):.4f}")
    print(f"dac_midscale_step_max_lsb = {max(middle):.4f}")
    print(f"dac_midscale_sigma_lsb = {spread_lsb:.4f}")
    print(f"dac_carry_worst_seed = {carry_seed}")
    for lower, step in carries.items():
        print(f"dac_carry_{lower}_lsb = {step:.4f}")
    print(f"mismatch_seeds = {len(SEEDS)}")
    print(f"sigma_vt_mv = {SIGMA_VT * 1e3:.1f}")
    print(f"dac_nominal_dnl_max_lsb = {reference['dnl_max_lsb']:.4f}")
    print(f"dac_nominal_monotonic = {1 if reference['monotonic'] else 0}")
    print(f"dac_nominal_midscale_step_lsb = {reference['midscale_step_lsb']:.4f}")
    print(f"dac_tolerance_spread_lsb = {spread:.3g}")
    print(f"dac_planted_error_lsb = {planted_error:.3g}")
    print(f"dac_superposition_error_lsb = {abs(agreement[disagreement]):.4f}")
    print(f"dac_current_shift_max_pct = {100 * shift:.3f}")
    print(f"dac_window_low_ghz = {slowest_seeded / 1e9:.4f}")
    print(f"dac_window_high_ghz = {fastest_seeded / 1e9:.4f}")
    print(f"dac_vring_v = {code.vring:.4f}")
    print(f"dac_gain_ghz_per_ma = {gain / 1e12:.4f}")
    print(f"dac_lsb_mhz = {code.kdco / 1e6:.4f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, OSError) as error:
        progress(f"dac bench failed: {error}")
        sys.exit(1)
