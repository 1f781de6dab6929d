"""Datapath arithmetic of the loop logic"""

import numpy as np

from .start_weights import WEIGHTS as START_WEIGHTS

INTEGRATOR_MAX = (1 << 22) - 1
FINE_MAX = 1023
CYCLES_MAX = 7
CYCLE_WEIGHT = 32
FULL_SCALE = 15
TOTAL_MAX = FULL_SCALE + CYCLE_WEIGHT * CYCLES_MAX
FULL_WEIGHT = 64
WEIGHT_MAX = 127
FRACTION_BITS = 6
LFSR_MASK = (1 << 15) - 1
LFSR_SEED = 1
ACCUMULATOR_MAX = (1 << 31) - 1
# A shift above this acts as this, where the widest weight range still fits the accumulator
SHIFT_MAX = 24
# edges in lock before the start measurement, and the usable samples that it counts
START_SETTLE = 192
START_SAMPLES = len(START_WEIGHTS) - 1
START_TABLE = np.array(START_WEIGHTS, dtype=np.int64)
ONES = np.array([bin(code).count("1") for code in range(1 << 16)], dtype=np.int64)
FALLING = (np.arange(1 << 16) & 0x8001) == 0x8000
LINEAR_ERROR = np.minimum(2 * ONES - FULL_SCALE, FULL_SCALE)


def decode(code, late, cycles, known=True, through=True):
    """Decode one TDC code and update the remembered side and the cycle count.

    Returns (error, saturated, late, cycles, total, saturated_total, known, through). A wrap
    is a change of side on a saturated code right after a falling-edge code (through): all
    zeros after a late code counts fb a cycle late, all ones after an early code counts it a
    cycle early. A step across the linear range into the other saturation passes no falling
    edge and counts nothing. No wrap is counted until a code that is not a falling edge has
    set the side after reset (known).
    """
    code = np.asarray(code, dtype=np.int64)
    late = np.asarray(late, dtype=bool)
    known = np.asarray(known, dtype=bool)
    through = np.asarray(through, dtype=bool)
    cycles = np.asarray(cycles, dtype=np.int64)
    ones = ONES.take(code)
    falling = FALLING.take(code)
    zeros = ones == 0
    full = ones == 16
    ends = zeros | full

    error = np.where(falling, np.where(late, FULL_SCALE, -FULL_SCALE), LINEAR_ERROR.take(code))
    saturated = falling | ends

    # count wraps from the side held before this code
    if ends.any():
        cycles = cycles + (known & through & zeros & late) - (known & through & full & ~late)
    cycles = np.minimum(np.maximum(cycles, -CYCLES_MAX), CYCLES_MAX)
    late = np.where(falling, late, ones >= 8)
    known = known | ~falling

    total = error + CYCLE_WEIGHT * cycles
    return error, saturated, late, cycles, total, saturated | (cycles != 0), known, falling


def _checked(name, values, low, high):
    values = np.asarray(values)
    if values.dtype.kind not in "iub" or values.size and (values.min() < low or values.max() > high):
        raise ValueError(f"{name} must be whole numbers from {low} to {high}")
    return values.astype(np.int64, copy=False)


def weighted(total, weight=FULL_WEIGHT):
    """Filter input in 64ths of a half step, with the +-1 codes given their own weight."""
    total = np.asarray(total, dtype=np.int64)
    return np.where(np.abs(total) == 1, total * weight, FULL_WEIGHT * total)


def unit_weight(kick, kp):
    """Weight of the +-1 codes in 64ths: floor(kick / kp), at most 64.

    kick is the proportional step of a +-1 code in 1/4096 LSB. Holding that step fixed
    holds the phase kick of the dithering codes fixed, which is what the reference
    jitter linearises, whatever the TDC step.
    """
    kick = _checked("kick", kick, 0, 0xFFFF)
    kp = _checked("kp", kp, 0, 255)
    return np.where(kp > 0, np.minimum(kick // np.maximum(kp, 1), FULL_WEIGHT), FULL_WEIGHT)


def filter_step(integrator, total, kp, ki, gear=1, weight=FULL_WEIGHT, residue=0):
    """One update of the proportional-integral filter: (integrator, fine, residue).

    The filter output is cut to 6 fraction bits and passed through a first-order error
    feedback modulator, so the fine code follows the output on average.
    """
    total = _checked("total", total, -TOTAL_MAX, TOTAL_MAX)
    weight = _checked("weight", weight, 0, WEIGHT_MAX)
    kp, ki = _checked("kp", kp, 0, 255), _checked("ki", ki, 0, 255)
    integrator = _checked("integrator", integrator, 0, INTEGRATOR_MAX)
    residue = _checked("residue", residue, 0, (1 << FRACTION_BITS) - 1)
    gear = np.asarray(gear)
    if not np.all(np.isin(gear, (1, 2, 4))):
        raise ValueError("gear must be 1, 2 or 4")
    return filter_core(integrator, total, kp, ki, gear, weight, residue)


def filter_core(integrator, total, kp, ki, gear, weight, residue, scaled=None):
    """filter_step on int64 arrays that are known to be in range, as the loop model keeps them.

    scaled is weighted(total, weight) where the caller has it already.
    """
    if scaled is None:
        scaled = weighted(total, weight)
    if not isinstance(gear, int) or gear != 1:
        scaled = scaled * gear
    increment = scaled * ki
    integrator = np.minimum(np.maximum(integrator + (increment >> 6), 0), INTEGRATOR_MAX)
    proportional = scaled * kp

    # modulate the 6 fraction bits
    output = (integrator + proportional) >> (12 - FRACTION_BITS)
    modulated = output + residue
    fine = np.minimum(np.maximum(modulated >> FRACTION_BITS, 0), FINE_MAX)
    residue = modulated & ((1 << FRACTION_BITS) - 1)
    return integrator, fine, residue


def integrator_code(integrator):
    """Fine code of the integrator alone, rounded as the filter rounds."""
    return np.clip((np.asarray(integrator, dtype=np.int64) + 2048) >> 12, 0, FINE_MAX)


def normalised_gains(alpha, beta, total, pairs):
    """Gains from the slope fit: (kp, ki, cal_error).

    The slope is total / (16*pairs) half steps per LSB per cycle. Both gains are rounded
    to the nearest step. A sum at or below zero or a gain outside 1..255 is a calibration
    error.
    """
    total = _checked("sum", total, -0x8000, 0x7FFF)
    pairs = _checked("pairs", pairs, 0, 511)
    divisor = np.maximum(64 * total, 1)
    kp = (alpha * pairs + divisor // 2) // divisor
    ki = (beta * pairs + divisor // 2) // divisor
    failed = (total <= 0) | (kp < 1) | (kp > 255) | (ki < 1) | (ki > 255)
    return kp, ki, failed


def lfsr_step(state):
    """Next state of the dither LFSR and the sign it gives: (state, sign).

    Fibonacci x^15 + x^14 + 1, shifted left with bit 14 xor bit 13 as the new bit 0. The
    sign is +1 when the new bit is 1.
    """
    state = _checked("LFSR state", state, 1, LFSR_MASK)
    bit = ((state >> 14) ^ (state >> 13)) & 1
    return ((state << 1) | bit) & LFSR_MASK, np.where(bit == 1, 1, -1)


def dither_gate(state, rate):
    """Whether the dither of this edge is applied: bits 10 to 8 of the LFSR state before it steps,
    the lowest `rate` of them all ones, so one edge in 2^rate on average."""
    state = _checked("LFSR state", state, 1, LFSR_MASK)
    mask = (1 << _checked("rate", rate, 0, 3)) - 1
    return ((state >> 8) & mask) == mask


# dither_step's tables from the two functions, indexed by state (state 0 is never valid)
LFSR_STATES = np.arange(1, LFSR_MASK + 1, dtype=np.int64)
LFSR_NEXT, LFSR_SIGNS = (np.insert(values, 0, 0) for values in lfsr_step(LFSR_STATES))
DITHER_GATES = np.concatenate([np.insert(dither_gate(LFSR_STATES, rate), 0, False) for rate in range(4)])


def dither_step(state, rate):
    """dither_gate(state, rate) and lfsr_step(state) together from tables: (gate, state, sign)."""
    state = _checked("LFSR state", state, 1, LFSR_MASK)
    rate = _checked("rate", rate, 0, 3)
    gate = DITHER_GATES.take(rate * (LFSR_MASK + 1) + state)
    return gate, LFSR_NEXT.take(state), LFSR_SIGNS.take(state)


def used_shift(shift):
    """The shift F that the tracking uses for a TRACK shift field: the field, at most SHIFT_MAX."""
    return np.minimum(_checked("shift", shift, 0, 31), SHIFT_MAX)


def track_bounds(shift, low, high):
    """Accumulator limits (low << F, ((high + 1) << F) - 1) of a weight range."""
    return used_bounds(used_shift(shift), low, high)


def used_bounds(shift, low, high):
    """track_bounds() at a shift that used_shift() has given."""
    low = _checked("weight minimum", low, 1, WEIGHT_MAX)
    high = _checked("weight maximum", high, 1, WEIGHT_MAX)
    upper = ((high + 1) << shift) - 1
    if np.any(upper > ACCUMULATOR_MAX):
        raise ValueError("the weight range does not fit the 32-bit accumulator at this shift")
    return low << shift, upper


def track_load(kick, kp, shift):
    """Accumulator loaded at the first lock after normalisation: the weight that KICK gives, scaled."""
    return unit_weight(kick, kp) << used_shift(shift)


def measured_weight(count):
    """Start weight of the tracking from the count of |code| >= 3 among START_SAMPLES usable samples."""
    return START_TABLE[_checked("count", count, 0, START_SAMPLES)]


def track_update(accumulator, alpha, dither, kp, sample, sign, shift, low=8, high=WEIGHT_MAX):
    """One update of the gain tracking accumulator.

    sample is the filter input (64ths of a half step, the +-1 codes at their weight) of the
    first decode that holds the dither of sign `sign` (+1 or -1). A dither that raises the
    fine code makes fb early and the sample low, so the loop's gain is the negative
    correlation, and the accumulator rises while 16*kp*(-sample*sign) stays under alpha*D.
    """
    accumulator = _checked("accumulator", accumulator, -ACCUMULATOR_MAX - 1, ACCUMULATOR_MAX)
    alpha = _checked("alpha", alpha, 0, 0xFFFF)
    dither = _checked("dither", dither, 0, 3)
    kp = _checked("kp", kp, 0, 255)
    sample = _checked("sample", sample, -FULL_WEIGHT * FULL_SCALE, FULL_WEIGHT * FULL_SCALE)
    sign = np.asarray(sign)
    if not np.all(np.isin(sign, (-1, 1))):
        raise ValueError("the dither sign must be +1 or -1")
    bottom, top = track_bounds(shift, low, high)
    return track_core(accumulator, alpha, dither, kp, sample, sign, bottom, top)


def track_core(accumulator, alpha, dither, kp, sample, sign, bottom, top):
    """track_update on int64 arrays known to be in range, with the accumulator limits given."""
    moved = accumulator + alpha * dither + 16 * kp * sample * sign
    return np.minimum(np.maximum(moved, bottom), top)


def track_weight(accumulator, shift):
    """Weight of the +-1 codes from the accumulator: A >> F."""
    return np.asarray(accumulator, dtype=np.int64) >> used_shift(shift)
