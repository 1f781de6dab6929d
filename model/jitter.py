"""Jitter estimate by source through the loop's linear transfers"""

import math

import numpy as np

from . import linear
from .params import DIVIDE

BAND = (1e5, 1e8)
POINTS_PER_DECADE = 200
SOURCES = ("ring", "dac", "tdc", "tdc_path", "dco_quantisation", "gain_dither", "divider", "buffer")
PATHS = ("divider", "buffer", "tdc")
# Sources that move fb against ref, which the quantised model puts on fb's edges, and the
# one that only the TDC reads
FEEDBACK = ("ring", "dac", "divider")
PATH = ("tdc_path",)
FRACTION_BITS = 6


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("a spectrum point is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a density can't be negative")
    return frequency, density


def grid(low=BAND[0], high=BAND[1], per_decade=POINTS_PER_DECADE):
    """Log-spaced offsets over a band."""
    if not 0 < low < high:
        raise ValueError("the band must be 0 < low < high")
    return np.geomspace(low, high, max(2, int(round(math.log10(high / low) * per_decade))) + 1)


def resample(frequency, density, at):
    """A one-sided density at other offsets, interpolated in log-log inside its span only."""
    frequency, density = _spectrum(frequency, density)
    at = np.asarray(at, dtype=float)
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band asked for")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided density from low to high (trapezoids in log f on a fine grid)."""
    at = grid(low, high)
    values = resample(frequency, density, at)
    return float(np.trapezoid(values * at, np.log(at)))


def rms_time(frequency, density, low=BAND[0], high=BAND[1]):
    """rms jitter (s) of a one-sided time-deviation density (s^2/Hz) over a band."""
    return math.sqrt(integrate(frequency, density, low, high))


def phase_to_time(s_phi, carrier):
    """Time-deviation density (s^2/Hz) of a one-sided phase density (rad^2/Hz) at a carrier."""
    return np.asarray(s_phi, dtype=float) / (2 * math.pi * carrier) ** 2


def time_to_dbc(s_time, carrier):
    """Single-sideband phase noise L (dBc/Hz) of a one-sided time-deviation density."""
    return 10 * np.log10(np.maximum(np.asarray(s_time, dtype=float) * (2 * math.pi * carrier) ** 2 / 2, 1e-300))


def dbc_to_phase(dbc):
    """One-sided S_phi (rad^2/Hz) of a single-sideband L (dBc/Hz)."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10)


def carrier_noise(table, carrier, offsets):
    """The DCO's open-loop S_phi of each source at a carrier, linear in dB between the two measured ends.

    table: {"offset_hz": [...], "carrier_hz": [low, high], source: [[L at low], [L at high]]} in dBc/Hz.
    """
    try:
        ends = np.asarray(table["carrier_hz"], dtype=float)
        frequency = np.asarray(table["offset_hz"], dtype=float)
    except (KeyError, TypeError) as failure:
        raise ValueError("the DCO noise table needs offset_hz and carrier_hz") from failure
    if ends.shape != (2,) or not ends[0] < ends[1]:
        raise ValueError("carrier_hz must be two rising carriers")
    if not ends[0] * (1 - 1e-6) <= carrier <= ends[1] * (1 + 1e-6):
        raise ValueError(f"{carrier / 1e9:.3f} GHz is outside the measured carriers")
    share = (carrier - ends[0]) / (ends[1] - ends[0])
    result = {}
    for source in ("ring", "dac"):
        if source not in table:
            raise ValueError(f"the DCO noise table has no {source} row")
        rows = np.asarray(table[source], dtype=float)
        if rows.shape != (2, frequency.size) or not np.all(np.isfinite(rows)):
            raise ValueError(f"the {source} rows must be two finite lists, one value per offset")
        level = rows[0] + share * (rows[1] - rows[0])
        result[source] = resample(frequency, dbc_to_phase(level), offsets)
    return result


def _checked_paths(path_jitter):
    for name in PATHS:
        value = path_jitter.get(name) if isinstance(path_jitter, dict) else None
        if value is None or not math.isfinite(value) or value < 0:
            raise ValueError(f"no {name} jitter for the estimate")


def _checked_dither(dither):
    if not (math.isfinite(dither) and dither >= 0):
        raise ValueError("the gain tracking dither must be 0 or more LSB")


def _checked_code_step(code_step):
    if not (math.isfinite(code_step) and code_step > 0):
        raise ValueError("the fine code step must be a finite number of LSB above zero")


def dither_density(dither, per_lsb, f_ref, offsets):
    """Phase density (s^2/Hz) of a white +-dither LSB fine-code sequence, before the loop.

    The code moves the phase by per_lsb (s) a cycle for each LSB, and the phase sums the
    moves, so the white sequence is divided by |2 sin(pi f / f_ref)|^2.
    """
    accumulate = np.abs(2 * np.sin(np.pi * np.asarray(offsets, dtype=float) / f_ref)) ** 2
    return (dither * per_lsb) ** 2 / (f_ref / 2) / accumulate


def source_densities(noise, path_jitter, f_ref, kdco, step, alpha, beta, offsets=None, dither=0.0, code_step=1.0):
    """Time-deviation density (s^2/Hz) at the output of each source, through the loop.

    noise: the DCO noise table; path_jitter: {"divider": s, "buffer": s, "tdc": s} rms per
    edge; kdco in Hz per LSB, step the TDC step (s); dither the gain tracking's +-LSB. The
    DCO's own noise, its code quantisation and the tracking dither pass the high-pass 1 - H,
    the TDC and the divider the low-pass H, and the buffer follows the loop. The code is
    quantised by a first-order modulator, so its LSB error is first-order shaped and the
    truncation below 1/64 LSB is not. code_step is the size of the fine code's step between
    the codes that the modulator toggles, in LSB: a DAC with mismatch can step by more. The
    tracking dither's ±1 LSB moves cross the same codes, so it scales the dither's share too.
    """
    offsets = grid() if offsets is None else np.asarray(offsets, dtype=float)
    carrier = DIVIDE * f_ref
    closed = linear.closed_loop(alpha, beta, f_ref, offsets)
    low_pass = np.abs(closed) ** 2
    high_pass = np.abs(1 - closed) ** 2
    _checked_paths(path_jitter)
    _checked_dither(dither)
    _checked_code_step(code_step)
    if not (kdco > 0 and step > 0):
        raise ValueError("K_DCO and the TDC step must be positive")

    dco = carrier_noise(noise, carrier, offsets)
    nyquist = f_ref / 2
    per_lsb = kdco / (carrier * f_ref)
    accumulate = np.abs(2 * np.sin(np.pi * offsets / f_ref)) ** 2
    return {
        "ring": phase_to_time(dco["ring"], carrier) * high_pass,
        "dac": phase_to_time(dco["dac"], carrier) * high_pass,
        "tdc": np.full(offsets.shape, step ** 2 / 12 / nyquist) * low_pass,
        "tdc_path": np.full(offsets.shape, path_jitter["tdc"] ** 2 / nyquist) * low_pass,
        "dco_quantisation": (per_lsb * code_step) ** 2 / 12 / nyquist * (1 + 2.0 ** (-2 * FRACTION_BITS) / accumulate)
        * high_pass,
        "gain_dither": dither_density(dither, per_lsb * code_step, f_ref, offsets) * high_pass,
        "divider": np.full(offsets.shape, path_jitter["divider"] ** 2 / nyquist) * low_pass,
        "buffer": np.full(offsets.shape, path_jitter["buffer"] ** 2 / (carrier / 2)),
    }, offsets


def estimate(noise, path_jitter, f_ref, kdco, step, alpha, beta, dither=0.0, code_step=1.0):
    """rms jitter (s) of each source and the total from 100 kHz to 100 MHz, with the densities."""
    densities, offsets = source_densities(noise, path_jitter, f_ref, kdco, step, alpha, beta, dither=dither,
                                          code_step=code_step)
    parts = {name: rms_time(offsets, density) for name, density in densities.items()}
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts, densities, offsets


def tdc_input(noise, path_jitter, f_ref, kdco, alpha, beta, dither=0.0, reference=0.0):
    """rms timing error (s) at the TDC input by source, from the table's lowest offset to f_ref/2.

    The ring, the DAC bias and the tracking dither reach the TDC through 1 - H. The divider's,
    the TDC path's and the reference's per-edge jitter is white and counted whole. feedback
    is the part that moves fb against ref and that the quantised model puts on fb's edges
    (ring, DAC and divider), path the TDC's own, which only its reading carries, and total
    adds the reference and the dither, which the model carries itself.
    """
    _checked_paths(path_jitter)
    _checked_dither(dither)
    if not kdco > 0:
        raise ValueError("K_DCO must be positive")
    if not (math.isfinite(reference) and reference >= 0):
        raise ValueError("the reference jitter must be finite and 0 or more")
    try:
        low = float(noise["offset_hz"][0])
    except (KeyError, TypeError, IndexError) as failure:
        raise ValueError("the DCO noise table needs offset_hz") from failure
    nyquist = f_ref / 2
    offsets = grid(low, nyquist)
    carrier = DIVIDE * f_ref
    high_pass = np.abs(1 - linear.closed_loop(alpha, beta, f_ref, offsets)) ** 2
    dco = carrier_noise(noise, carrier, offsets)
    per_lsb = kdco / (carrier * f_ref)
    parts = {
        "ring": rms_time(offsets, phase_to_time(dco["ring"], carrier) * high_pass, low, nyquist),
        "dac": rms_time(offsets, phase_to_time(dco["dac"], carrier) * high_pass, low, nyquist),
        "gain_dither": rms_time(offsets, dither_density(dither, per_lsb, f_ref, offsets) * high_pass, low, nyquist),
        "divider": float(path_jitter["divider"]),
        "tdc_path": float(path_jitter["tdc"]),
        "reference": float(reference),
    }
    parts["feedback"] = math.sqrt(sum(parts[name] ** 2 for name in FEEDBACK))
    parts["path"] = math.sqrt(sum(parts[name] ** 2 for name in PATH))
    parts["total"] = math.sqrt(parts["feedback"] ** 2 + parts["path"] ** 2 + parts["reference"] ** 2
                               + parts["gain_dither"] ** 2)
    return parts
