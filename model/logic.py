"""Datapath arithmetic of the loop logic"""

import numpy as np

INTEGRATOR_MAX = (1 << 22) - 1
FINE_MAX = 1023
CYCLES_MAX = 7
CYCLE_WEIGHT = 32
FULL_SCALE = 15
ONES = np.array([bin(code).count("1") for code in range(1 << 16)], dtype=np.int64)


def decode(code, late, cycles, known=True):
    """Decode one TDC code and update the remembered side and the cycle count.

    Returns (error, saturated, late, cycles, total, saturated_total, known). A wrap is a
    change of side on a saturated code: all zeros after a late code counts fb a cycle
    late, all ones after an early code counts it a cycle early. No wrap is counted until
    a code that is not a falling edge has set the side after reset (known).
    """
    code = np.asarray(code, dtype=np.int64)
    late = np.asarray(late, dtype=bool)
    known = np.asarray(known, dtype=bool)
    cycles = np.asarray(cycles, dtype=np.int64)
    ones = ONES[code]
    falling = ((code & 1) == 0) & (((code >> 15) & 1) == 1)
    zeros = ones == 0
    full = ones == 16

    error = np.where(falling, np.where(late, FULL_SCALE, -FULL_SCALE), np.minimum(2 * ones - FULL_SCALE, FULL_SCALE))
    saturated = falling | zeros | full

    # count wraps from the side held before this code
    cycles = cycles + (known & zeros & late) - (known & full & ~late)
    cycles = np.minimum(np.maximum(cycles, -CYCLES_MAX), CYCLES_MAX)
    late = np.where(falling, late, ones >= 8)
    known = known | ~falling

    total = error + CYCLE_WEIGHT * cycles
    return error, saturated, late, cycles, total, saturated | (cycles != 0), known


def weighted(total, weight=4):
    """Filter input in quarter half steps, with the +-1 codes given their own weight."""
    total = np.asarray(total, dtype=np.int64)
    return np.where(np.abs(total) == 1, total * weight, 4 * total)


def filter_step(integrator, total, kp, ki, gear=1, weight=4):
    """One update of the proportional-integral filter: (integrator, fine)."""
    quarters = weighted(total, weight)
    integrator = np.asarray(integrator, dtype=np.int64)
    increment = quarters * gear * np.asarray(ki, dtype=np.int64)
    integrator = np.minimum(np.maximum(integrator + (increment >> 2), 0), INTEGRATOR_MAX)
    proportional = quarters * gear * np.asarray(kp, dtype=np.int64)
    fine = np.minimum(np.maximum((integrator + proportional * 16 + 2048) >> 12, 0), FINE_MAX)
    return integrator, fine


def integrator_code(integrator):
    """Fine code of the integrator alone, rounded as the filter rounds."""
    return np.clip((np.asarray(integrator, dtype=np.int64) + 2048) >> 12, 0, FINE_MAX)


def normalised_gains(alpha, beta, total, pairs):
    """Gains from the slope fit: (kp, ki, cal_error).

    The slope is total / (16*pairs) half steps per LSB per cycle. A zero sum or a gain
    outside 1..255 is a calibration error.
    """
    total = np.asarray(total, dtype=np.int64)
    pairs = np.asarray(pairs, dtype=np.int64)
    divisor = np.maximum(64 * total, 1)
    kp = alpha * pairs // divisor
    ki = beta * pairs // divisor
    failed = (total == 0) | (kp < 1) | (kp > 255) | (ki < 1) | (ki > 255)
    return kp, ki, failed
