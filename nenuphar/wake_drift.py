"""Ring frequency drift after a wake"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import closed_loop, dco, measure_dco, phase, spice
from .phase import BadWaveform
from model.params import check_drift

DURATION = 40e-9
# One table point for each 16 ck periods, the span of a feedback period
WINDOW = 16
# The frequency at the end of the run is the mean over the last 32 ck periods
END_PERIODS = 32
MAX_STEP = closed_loop.Setup.max_step


def _edges(values, what):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BadWaveform(f"{what} must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise BadWaveform(f"{what} must rise")
    return edges


def end_frequency(ck_edges, periods=END_PERIODS):
    """Mean frequency over the last `periods` whole ck periods."""
    ck = _edges(ck_edges, "ck edges")
    if ck.size < periods + 1:
        raise BadWaveform(f"only {max(ck.size - 1, 0)} ck periods, {periods} needed at the end")
    return periods / (ck[-1] - ck[-1 - periods])


def drift_table(ck_edges, wake, window=WINDOW, end_periods=END_PERIODS):
    """Relative frequency error against time since wake, one point a window of ck periods.

    Windows start at the first rising ck edge after wake. Each point sits at its window's
    middle, and the error is against the mean frequency at the end of the run.
    """
    ck = _edges(ck_edges, "ck edges")
    ck = ck[ck > wake]
    if window < 1:
        raise ValueError("a window holds one ck period or more")
    count = (ck.size - 1) // window
    if count < 2 or count * window < end_periods:
        raise BadWaveform(f"only {ck.size} ck edges after wake, too few for {window}-period windows")
    reference = end_frequency(ck, end_periods)
    starts = ck[0:count * window:window]
    stops = ck[window:count * window + 1:window]
    times = (starts + stops) / 2 - wake
    errors = window / (stops - starts) / reference - 1
    return times, errors


def window_error(ck_edges, wake, start_edge, stop, end_periods=END_PERIODS):
    """Relative error of the mean frequency from ck edge start_edge after wake to stop (s after wake).

    This is the window over which the loop bench measures its preset frequency, against
    the end of the run.
    """
    ck = _edges(ck_edges, "ck edges")
    reference = end_frequency(ck, end_periods)
    after = ck[ck > wake]
    if start_edge < 0 or stop <= 0:
        raise ValueError("the window starts at ck edge 0 or later and ends after wake")
    inside = after[start_edge:]
    inside = inside[inside <= wake + stop]
    if inside.size < 3:
        raise BadWaveform(f"only {inside.size} ck edges in the preset window")
    return float((inside.size - 1) / (inside[-1] - inside[0]) / reference - 1)


def deck(values, folder, band, fine, vring, bias, standby, duration=DURATION, max_step=MAX_STEP):
    """DAC and ring with the loop's ck load, woken from standby with the DAC bias held.

    en drives the DAC and the ring together, as in the analog core, and rises standby
    seconds after time zero. Returns the deck and its stop time.
    """
    vdd = values["vdd"]
    stop = (math.floor((standby + duration) / 1e-12) + 0.5) * 1e-12
    wake = dco.EDGE + standby
    parts = dco.deck_head(values, folder)
    parts += dco.driver_lines("en", f"pwl(0 {vdd:g} {standby:.5e} {vdd:g} {wake:.5e} 0)")
    parts += dco.ring_lines(vdd, band, fine, en="en")
    parts += dco.load_lines()
    levels = {name[1:]: level for name, level in dco.code_levels(vdd, band, fine).items()}
    parts += [
        f".ic v(vring)={vring:.4f} {closed_loop.bias_presets('xdac', bias)}",
        f".nodeset v(xring.n1)={vring:.4f} v(xring.n2)=0 v(xring.n3)={vring:.4f} v(xring.ckb)={vdd:g} v(ck)=0",
        dco.driver_nodesets(vdd, {**levels, "en": vdd, "rst": 0.0}),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 1p {stop:.6e} 0 {max_step:.3g}",
        "wrdata wake_drift.dat v(ck) v(en)",
        "let end_time = time[length(time) - 1]",
        "print end_time",
        "quit",
        ".endc",
    ]
    title = f"* ring wake drift, {values['corner']}, band {band}, fine {fine}"
    return spice.write_deck(Path(folder) / "wake_drift.sp", title, parts), stop


def run(values, folder, band, fine, vring, standby, duration=DURATION, max_step=MAX_STEP):
    """One wake of the DAC and ring. Returns the ck edges, en's rise and the CPU-minutes of its transient."""
    folder = spice.prepare(folder)
    bias = closed_loop.dac_bias(values, folder / "bias", SimpleNamespace(vring=vring, fine=fine))
    path, stop = deck(values, folder, band, fine, vring, bias, standby, duration, max_step)
    _, cpu = spice.run_timed(path, folder, end_time=stop)
    data = measure_dco.read_columns(folder / "wake_drift.dat", 3)
    time = data["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, ck, en = time[keep], data["v(ck)"][keep], data["v(en)"][keep]
    vdd = values["vdd"]
    rises = phase.crossings(time, en, vdd / 2)
    if rises.size != 1:
        raise spice.SimulationFailed(f"en rose {rises.size} times in the wake run, not once")
    edges = phase.crossings(time, ck, vdd / 2)
    return edges, float(rises[0]), cpu / 60


def figure(times, errors, run):
    """The parameter file's entry for a drift table."""
    times, errors = check_drift((times, errors))
    return {"value": {"time_ns": [round(value * 1e9, 4) for value in times],
                      "error": [float(f"{value:.4e}") for value in errors]},
            "run": run}
