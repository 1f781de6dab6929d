"""Fine DAC bit weights, code steps and monotonicity"""

import json
import math
from pathlib import Path

import numpy as np

FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
MIDSCALE = 2 ** (FINE_BITS - 1) - 1
# lower code of each major carry: 127 to 128, 255 to 256, 511 to 512, 767 to 768
MAJOR_CARRIES = (127, 255, MIDSCALE, 767)
TIE_LSB = 1e-9
TABLE_KEYS = ("seed", "sigma_vt_mv", "vring_v", "k_hz_per_a", "bit_current_a", "weights_lsb", "weights_hz")


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TypeError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return float(value)


def _bits(values, what):
    if isinstance(values, (str, bytes, dict)):
        raise TypeError(f"give {what} as a sequence of {FINE_BITS} numbers")
    checked = [_number(value, f"{what} of bit {bit}") for bit, value in enumerate(values)]
    if len(checked) != FINE_BITS:
        raise ValueError(f"need {what} of {FINE_BITS} bits, got {len(checked)}")
    return np.array(checked)


def printed_currents(values, state, groups):
    """Currents of each group printed for one operating point, as '<state>_<group> = amps'.

    A group that the run did not print fails, so a missing ammeter never reads as zero.
    """
    found = {}
    for group in groups:
        key = f"{state}_{group}"
        if key not in values:
            raise ValueError(f"no current {key} in the run's output")
        found[group] = _number(values[key], key)
    return found


def bit_currents(values, state):
    """The ten bits' output currents printed for one operating point, bit 0 first."""
    found = printed_currents(values, state, [f"bit{bit}" for bit in range(FINE_BITS)])
    return np.array([found[f"bit{bit}"] for bit in range(FINE_BITS)])


def bit_steps(on, off):
    """Each bit's own current step (A) from its current with every bit on and with every bit off.

    A bit whose current does not rise when it turns on (a swapped sign or a reversed
    ammeter) fails.
    """
    steps = _bits(on, "on current") - _bits(off, "off current")
    if np.any(steps <= 0):
        bit = int(np.argmin(steps))
        raise ValueError(f"bit {bit} does not raise the DAC current when it turns on ({steps[bit]:.3g} A)")
    return steps


def weights(steps):
    """Bit weights in LSB, the LSB being the full-scale step over 1023."""
    steps = _bits(steps, "current step")
    if np.any(steps <= 0):
        bit = int(np.argmin(steps))
        raise ValueError(f"bit {bit} has a step of {steps[bit]:.3g}, not above zero")
    return steps / (steps.sum() / FINE_TOP)


def levels(weights_lsb):
    """Output of every code 0 to 1023 from the bit weights."""
    weights_lsb = _bits(weights_lsb, "weight")
    codes = np.arange(FINE_TOP + 1)
    return ((codes[:, None] >> np.arange(FINE_BITS)) & 1) @ weights_lsb


def code_steps(weights_lsb):
    """Step from each code to the next, in LSB of the full-scale line (1023 steps, code 0 first)."""
    found = levels(weights_lsb)
    if found[-1] <= found[0]:
        raise ValueError("the full-scale output is not above the code-0 output")
    return np.diff(found) / ((found[-1] - found[0]) / FINE_TOP)


def dnl(weights_lsb):
    """Error of every code step against 1 LSB."""
    return code_steps(weights_lsb) - 1


def worst(errors):
    """Code and value of the largest error by magnitude.

    Every carry of one bit has the same error but for rounding, so the first code within
    TIE_LSB of the largest is taken.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("need a non-empty list of finite errors")
    size = np.abs(errors)
    code = int(np.flatnonzero(size >= size.max() - TIE_LSB)[0])
    return code, float(errors[code])


def backward(weights_lsb):
    """Codes whose step to the next code does not raise the output."""
    return [int(code) for code in np.flatnonzero(code_steps(weights_lsb) <= 0)]


def midscale_step(weights_lsb):
    """Step from code 511 to 512 in LSB."""
    return float(code_steps(weights_lsb)[MIDSCALE])


def carry_steps(weights_lsb):
    """Step of each major carry in LSB, {lower code: step}."""
    steps = code_steps(weights_lsb)
    return {code: float(steps[code]) for code in MAJOR_CARRIES}


def worst_carry(tables):
    """Seed and major-carry steps of the seed whose major carry lies furthest from 1 LSB, over {seed: weights}.

    A tie goes to the seed given first.
    """
    if not isinstance(tables, dict) or not tables:
        raise ValueError("need the weights of one seed or more")
    found = {seed: carry_steps(table) for seed, table in tables.items()}
    error = {seed: max(abs(step - 1) for step in steps.values()) for seed, steps in found.items()}
    seed = max(error, key=error.get)
    return seed, found[seed]


def step_spread(steps):
    """Standard deviation (LSB) of one carry's step over the seeds, the sample estimate.

    Fewer than two steps give no spread and fail.
    """
    if isinstance(steps, (str, bytes, dict)):
        raise TypeError("give the steps as a sequence of numbers")
    values = np.array([_number(step, f"step of seed {index}") for index, step in enumerate(steps)])
    if values.size < 2:
        raise ValueError(f"need the steps of two seeds or more, got {values.size}")
    return float(np.std(values, ddof=1))


def worst_over(tables):
    """Seed, code and DNL of the largest DNL over {seed: weights}."""
    if not isinstance(tables, dict) or not tables:
        raise ValueError("need the weights of one seed or more")
    picks = [(seed, *worst(dnl(table))) for seed, table in tables.items()]
    return max(picks, key=lambda pick: abs(pick[2]))


def window_ends(slowest, fastest, sensitivity, low_ratios, high_ratios):
    """The worst seed's slowest and fastest reachable frequencies under mismatch.

    slowest and fastest (Hz) are the nominal DCO's ends (last band at code 0, first band
    at code 1023). A seed moves each end by sensitivity (d ln f / d ln I) times its ring
    current's change at that code, given as {seed: seeded current / nominal current}.
    Returns (seed, slowest) with the highest slowest end and (seed, fastest) with the
    lowest fastest end.
    """
    for value, what in ((slowest, "slowest end"), (fastest, "fastest end"), (sensitivity, "sensitivity")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"the {what} must be a positive number, not {value!r}")
    if not (slowest < fastest):
        raise ValueError("the slowest end must lie below the fastest")
    ends = []
    for ratios, end, pick in ((low_ratios, slowest, max), (high_ratios, fastest, min)):
        if not isinstance(ratios, dict) or not ratios:
            raise ValueError("need the current ratio of one seed or more")
        moved = {}
        for seed, ratio in ratios.items():
            if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
                raise ValueError(f"seed {seed}: the current ratio must be a positive number, not {ratio!r}")
            moved[seed] = end * (1 + sensitivity * (ratio - 1))
        seed = pick(moved, key=moved.get)
        ends.append((seed, moved[seed]))
    if set(low_ratios) != set(high_ratios):
        raise ValueError("both ends need the same seeds")
    return ends[0], ends[1]


def summary(weights_lsb):
    """The figures of one weight table: worst DNL and its code, the mid-scale step and the backward steps."""
    errors = dnl(weights_lsb)
    code, value = worst(errors)
    steps = backward(weights_lsb)
    return {"dnl_max_lsb": abs(value), "dnl_worst_code": code, "dnl_worst_lsb": value,
            "midscale_step_lsb": midscale_step(weights_lsb), "backward_steps": len(steps),
            "backward_codes": steps, "monotonic": not steps}


def write_table(path, table):
    """Write one seed's weight table as JSON, checked first."""
    check_table(table)
    Path(path).write_text(json.dumps(table, indent=1) + "\n")
    return Path(path)


def read_table(path):
    """Read and check a weight table that write_table wrote."""
    try:
        table = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a weight table ({error})") from None
    check_table(table)
    return table


def check_table(table):
    """A weight table must hold every key, ten positive weights in LSB that sum to 1023, and
    frequency weights that follow the currents through one positive gain."""
    if not isinstance(table, dict):
        raise ValueError("a weight table is a mapping")
    missing = [key for key in TABLE_KEYS if key not in table]
    if missing:
        raise ValueError(f"the weight table has no {missing[0]}")
    gain = _number(table["k_hz_per_a"], "k_hz_per_a")
    if gain <= 0:
        raise ValueError(f"the ring's gain must be positive, not {gain:g} Hz/A")
    currents = _bits(table["bit_current_a"], "bit current")
    lsb = _bits(table["weights_lsb"], "weight")
    hz = _bits(table["weights_hz"], "frequency weight")
    if np.any(currents <= 0) or np.any(lsb <= 0):
        raise ValueError("every bit current and weight must be positive")
    if not np.allclose(lsb, weights(currents), rtol=1e-6, atol=0):
        raise ValueError("the weights in LSB do not follow the bit currents")
    if not np.allclose(hz, currents * gain, rtol=1e-6, atol=0):
        raise ValueError("the weights in Hz are not the bit currents through the ring's gain")
    return table
