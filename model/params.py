"""Corner parameters of the loop model"""

import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BANDS = 64
FINE_TOP = 1023
TAPS = 16
DIVIDE = 16
F_LOW = 4.8e9
F_HIGH = 6.4e9

# Register units and defaults, equal to the logic's reset values
ALPHA_UNIT = 2.0 ** -16
BETA_UNIT = 2.0 ** -22
KP_UNIT = 1 / 64
KI_UNIT = 1 / 4096


@dataclass
class Registers:
    alpha: int = 3703
    beta: int = 3347
    # The fastest corner's gains, because a failed fit locks on them. The cold acquisition
    # runs them at 4x, about 1.3 times the slow corner's in-lock gain and 4 times the fast one's.
    kp: int = 27
    ki: int = 33
    lock_count: int = 64
    norm_samples: int = 64
    wake4_len: int = 128
    wake2_len: int = 96
    kick: int = 2048
    track_enable: int = 1
    track_measure: int = 1
    track_dither: int = 1
    track_rate: int = 3
    track_shift: int = 22
    track_min: int = 8
    track_max: int = 127

    def for_reference(self, f_ref):
        """The same registers with ALPHA and BETA set for a reference frequency."""
        alpha, beta = targets(f_ref)
        fields = dict(self.__dict__)
        fields.update(alpha=alpha, beta=beta)
        return Registers(**fields)


def targets(f_ref, bandwidth=5e6):
    """ALPHA and BETA register fields for a 5 MHz loop at one reference frequency."""
    alpha = 0.72 * 2 * math.pi * bandwidth / f_ref
    return round(alpha / ALPHA_UNIT), round(alpha ** 2 / 4 / BETA_UNIT)


@dataclass
class Corner:
    """Measured block figures of one corner, as the model uses them."""

    name: str
    f_low: np.ndarray                 # band, fine 0 (Hz)
    f_high: np.ndarray                # band, fine 1023 (Hz)
    thresholds: np.ndarray            # fb minus ref at which tap i turns 1 (s)
    restart_error: dict               # reference frequency (Hz) -> list of first-edge errors (s)
    dac_weights: np.ndarray = field(default_factory=lambda: 2.0 ** np.arange(10))
    runs: dict = field(default_factory=dict)
    seed_weights: dict = None         # mismatch seed -> DAC bit weights, when measured
    wake_drift: tuple = None          # (time since wake (s), relative frequency error), when measured
    dco_noise: dict = None            # DCO phase noise table at both ends of the output range (estimate)
    path_jitter: dict = None          # rms jitter per edge of the divider, buffer and TDC paths (s, estimate)

    @property
    def step(self):
        return (self.thresholds[-1] - self.thresholds[0]) / (TAPS - 1)

    @property
    def offset(self):
        return self.thresholds[TAPS // 2 - 1]

    @property
    def kdco(self):
        """Mean K_DCO of each band (Hz per LSB)."""
        return (self.f_high - self.f_low) / FINE_TOP

    def frequency(self, band, fine):
        """DCO frequency at a band and a fine code, through the DAC's bit weights."""
        band = np.asarray(band)
        fine = np.asarray(fine, dtype=np.int64)
        bits = (fine[..., None] >> np.arange(10)) & 1
        weighted = bits @ self.dac_weights * (FINE_TOP / self.dac_weights.sum())
        return self.f_low[band] + weighted * self.kdco[band]

    def locked_code(self, f_dco):
        """Band and real-valued fine code that the loop settles at for one DCO frequency.

        The band is the one band search picks: the largest band whose mid-scale frequency
        is still at or above the target.
        """
        middle = self.frequency(np.arange(BANDS), 512)
        candidates = np.nonzero(middle >= f_dco)[0]
        if candidates.size == 0:
            raise ValueError(f"no band reaches {f_dco / 1e9:.3f} GHz")
        band = int(candidates[-1])
        fine = (f_dco - self.f_low[band]) / self.kdco[band]
        if not 0 <= fine <= FINE_TOP:
            raise ValueError(f"band {band} needs fine code {fine:.1f} for {f_dco / 1e9:.3f} GHz")
        return band, fine

    def slope(self, band, f_ref):
        """Phase movement in TDC half steps per fine LSB per reference cycle."""
        f_dco = DIVIDE * f_ref
        moved = self.kdco[band] / f_dco / f_ref
        return moved / (self.step / 2)

    def with_weights(self, name, weights):
        """The same corner under another name with other DAC bit weights and no seed table."""
        return replace(self, name=name, dac_weights=check_weights(weights, f"{name} DAC weights"),
                       seed_weights=None)

    def restart(self, f_ref):
        """Restart errors to model at a reference frequency, from the nearer measured end (s)."""
        nearest = min(self.restart_error, key=lambda end: abs(end - f_ref))
        return list(self.restart_error[nearest])


def band_table(f_min, f_max, kdco_min, kdco_max):
    """Band ends from the DCO bench's summary figures.

    The bank is linear in capacitance, so the top of band b is f_max / (1 + u*b). K_DCO
    follows a power of the band's mid-scale frequency through kdco_min at 4.8 GHz and
    kdco_max at 6.4 GHz. u is set so that band 63 at fine 0 falls on f_min.
    """
    power = math.log(kdco_max / kdco_min) / math.log(F_HIGH / F_LOW)
    bands = np.arange(BANDS)

    def table(u):
        high = f_max / (1 + u * bands)
        kdco = np.empty(BANDS)
        for band in bands:
            middle = high[band]
            for _ in range(30):
                kdco[band] = kdco_min * (middle / F_LOW) ** power
                middle = high[band] - 511.5 * kdco[band]
        return high - FINE_TOP * kdco, high

    low_u, high_u = 0.0, 1.0
    for _ in range(60):
        u = (low_u + high_u) / 2
        if table(u)[0][-1] > f_min:
            low_u = u
        else:
            high_u = u
    return table((low_u + high_u) / 2)


def check_drift(drift):
    """A drift table as (times, errors): equal lists, times rising from zero on, errors finite and small."""
    try:
        times, errors = drift
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError("a drift table is a pair of lists of numbers") from failure
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise ValueError("a drift table is two equal lists of two or more values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("a drift table holds a value that is not finite")
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ValueError("drift table times must rise from zero on")
    if np.any(np.abs(errors) >= 0.5):
        raise ValueError("a drift table error of 50% or more is not a drift")
    return times, errors


def check_weights(weights, what="dac_weights"):
    """Ten finite positive DAC bit weights as an array."""
    if isinstance(weights, (str, bytes, dict)):
        raise ValueError(f"{what} must be a list of 10 numbers")
    try:
        weights = np.asarray(weights, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{what} must be a list of 10 numbers") from failure
    if weights.shape != (10,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError(f"{what} must be 10 positive values")
    return weights


def check_seed_weights(table):
    """A seed table {"seed": [10 weights]} as {int seed: array}, with every seed a whole number."""
    if not isinstance(table, dict) or not table:
        raise ValueError("dac_seed_weights must map one seed or more to its weights")
    found = {}
    for key, weights in table.items():
        if not isinstance(key, str) or not re.fullmatch(r"\d+", key):
            raise ValueError(f"dac_seed_weights: seed {key!r} is not a whole number")
        if int(key) in found:
            raise ValueError(f"dac_seed_weights: seed {int(key)} is given twice")
        found[int(key)] = check_weights(weights, f"dac_seed_weights of seed {key}")
    return dict(sorted(found.items()))


def _value(figures, name):
    if name not in figures:
        raise KeyError(f"parameter file has no figure {name}")
    entry = figures[name]
    if isinstance(entry, dict) and "value" not in entry:
        raise ValueError(f"figure {name} has no value")
    value = entry["value"] if isinstance(entry, dict) else entry
    if value is None:
        raise ValueError(f"figure {name} has no value")
    return value


def from_dict(data):
    """Build a corner from the parsed parameter file."""
    figures = data["figures"]
    runs = {name: entry.get("run", "") for name, entry in figures.items() if isinstance(entry, dict)}

    # DCO bands, measured table first
    if "bands" in figures:
        bands = np.asarray(_value(figures, "bands"), dtype=float)
        if bands.shape != (BANDS, 2):
            raise ValueError(f"bands must be {BANDS} pairs of frequencies, not {bands.shape}")
        f_low, f_high = bands[:, 0], bands[:, 1]
    else:
        f_low, f_high = band_table(*(float(_value(figures, name)) for name in
                                     ("f_min_hz", "f_max_hz", "kdco_min_hz", "kdco_max_hz")))
    if np.any(f_high <= f_low) or np.any(np.diff(f_high) >= 0):
        raise ValueError("bands must rise with the fine code and fall with the band code")

    # TDC thresholds, measured or uniform from step and offset
    if "tdc_thresholds_ps" in figures:
        thresholds = np.asarray(_value(figures, "tdc_thresholds_ps"), dtype=float) * 1e-12
    else:
        step = float(_value(figures, "tdc_step_ps")) * 1e-12
        offset = float(_value(figures, "tdc_offset_ps")) * 1e-12
        thresholds = offset + (np.arange(TAPS) - (TAPS // 2 - 1)) * step
    if thresholds.shape != (TAPS,) or np.any(np.diff(thresholds) <= 0):
        raise ValueError("TDC thresholds must be 16 rising values")
    if "tdc_span_ps" in figures:
        span = float(_value(figures, "tdc_span_ps")) * 1e-12
        step = (thresholds[-1] - thresholds[0]) / (TAPS - 1)
        if abs(span / (TAPS * step) - 1) > 0.02:
            raise ValueError(f"TDC span {span * 1e12:.1f} ps does not match 16 steps of {step * 1e12:.2f} ps")

    # restart error at each reference end
    restart = {}
    for name, value in figures.items():
        if name.startswith("restart_error_") and name.endswith("_ps"):
            f_ref = float(name[len("restart_error_"):-len("_ps")]) * 1e6
            errors = _value(figures, name)
            errors = list(errors) if isinstance(errors, (list, tuple)) else [errors]
            restart[f_ref] = [float(error) * 1e-12 for error in errors]
    if not restart:
        raise KeyError("parameter file has no restart_error_<MHz>_ps figure")

    corner = Corner(data["corner"], f_low, f_high, thresholds, restart, runs=runs)
    if "dac_weights" in figures:
        corner.dac_weights = check_weights(_value(figures, "dac_weights"))
    if "dac_seed_weights" in figures:
        corner.seed_weights = check_seed_weights(_value(figures, "dac_seed_weights"))

    # ring drift after a wake, when measured
    if "wake_drift" in figures:
        table = _value(figures, "wake_drift")
        if not isinstance(table, dict) or "time_ns" not in table or "error" not in table:
            raise ValueError("wake_drift must give time_ns and error lists")
        corner.wake_drift = check_drift((np.asarray(table["time_ns"], dtype=float) * 1e-9, table["error"]))

    # DCO phase noise and path jitter, when estimated
    if "dco_noise" in figures:
        table = _value(figures, "dco_noise")
        if not isinstance(table, dict) or not {"offset_hz", "carrier_hz", "ring", "dac"} <= set(table):
            raise ValueError("dco_noise must give offset_hz, carrier_hz, ring and dac")
        corner.dco_noise = table
    if "path_jitter_s" in figures:
        paths = _value(figures, "path_jitter_s")
        names = ("divider", "buffer", "tdc")
        if not isinstance(paths, dict) or not set(names) <= set(paths):
            raise ValueError("path_jitter_s must give divider, buffer and tdc")
        try:
            corner.path_jitter = {name: float(paths[name]) for name in names}
        except (TypeError, ValueError) as failure:
            raise ValueError("path_jitter_s values must be numbers") from failure
        if not all(math.isfinite(value) and value >= 0 for value in corner.path_jitter.values()):
            raise ValueError("path_jitter_s values must be finite and not negative")
    return corner


def load(path):
    """Read a corner's parameter file (JSON)."""
    text = Path(path).read_text()
    return from_dict(json.loads(text))


CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def corner(name):
    """One of the corner files kept with the tests (tt, ss_hot, ff_cold)."""
    return load(CASES / f"model_{name}.json")
