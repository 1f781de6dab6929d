"""Ring frequency drift after a wake"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import closed_loop, dco, measure_dco, phase, spice
from .phase import BadWaveform
from model.params import check_drift

DURATION = 40e-9
# DAC-alone current run: en falls after the operating point, and the DAC then sleeps and wakes
# twice. The table comes from the last wake, which runs as long as a relock run.
STANDBY = 1e-6
AWAKE = 1e-6
LAST_AWAKE = 3e-6
FIRST_SLEEP = 100e-12
CURRENT_MAX_STEP = 1e-9
# time points around en's edges in the current run
GUIDE_BEFORE = 50e-12
GUIDE_AFTER = 400e-12
GUIDE_SPACING = 5e-12
# The table starts once the ring's first fb edge has come, whose error the restart runs
# measure, and its windows widen as the drift slows.
FIRST_POINT = 5e-9
CURRENT_POINTS = 40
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


def sleep_times(standby=STANDBY, awake=AWAKE, last_awake=LAST_AWAKE, first=FIRST_SLEEP):
    """en's falls and rises of the current run, and its end: ([sleeps], [wakes], stop)."""
    sleeps = [first, first + standby + awake]
    wakes = [first + standby, sleeps[1] + standby]
    return sleeps, wakes, wakes[-1] + last_awake


def edge_guide(edges, before=GUIDE_BEFORE, after=GUIDE_AFTER, spacing=GUIDE_SPACING):
    """Lines of a source whose corners put a time point every `spacing` around each edge.

    The source drives only its own resistor. Its 1 mV zigzag is a breakpoint at every corner,
    so the step stays short while the DAC's steering gates switch.
    """
    if not edges or spacing <= 0 or before < 0 or after <= 0:
        raise ValueError("the guide needs edges and a positive spacing and span")
    points = [(0.0, 0.0)]
    for edge in sorted(edges):
        count = int(round((before + after) / spacing))
        start = max(edge - before, points[-1][0] + spacing)
        points += [(start + k * spacing, 1e-3 * (k % 2)) for k in range(count + 1)]
    source = "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"
    return [f"vguide guide 0 {source}", "Rguide guide 0 1k"]


def current_deck(values, folder, fine, vring, max_step=CURRENT_MAX_STEP):
    """dco_dac alone into vring held, awake from its operating point, then asleep and awake twice.

    The deck is closed_loop's DAC-alone deck with en's source and the analysis of this run.
    Returns the deck, the times of en's falls and rises and the stop time.
    """
    vdd = values["vdd"]
    sleeps, wakes, stop = sleep_times()
    half = closed_loop.EDGE / 2
    points = [(0.0, 0.0)]
    # en's source sits behind a kit inverter, so it is high in standby
    for asleep, awake in zip(sleeps, wakes):
        points += [(asleep - half, 0.0), (asleep + half, vdd), (awake - half, vdd), (awake + half, 0.0)]
    source = "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 1p {stop:.6e} 0 {max_step:.3g}",
        "wrdata dac_current.dat i(vring) v(en)",
        "let end_time = time[length(time) - 1]",
        "print end_time",
    ]
    setup = SimpleNamespace(vring=vring, fine=fine)
    # guide the steps through en's edges, where a 1 ns step collapsed at every corner
    guide = edge_guide([*sleeps, *wakes])
    deck = closed_loop.dac_alone_deck(values, folder, setup, en_source=source, control=control, name="dac_current",
                                      extra=guide)
    return deck, sleeps, wakes, stop


def current_run(values, folder, fine, vring):
    """The DAC's current into the held vring against time, with en's rises checked.

    Returns time, current (A, into vring), the wake times and the CPU-minutes.
    """
    folder = spice.prepare(folder)
    deck, sleeps, wakes, stop = current_deck(values, folder, fine, vring)
    _, cpu = spice.run_timed(deck, folder, end_time=stop)
    data = measure_dco.read_columns(folder / "dac_current.dat", 3)
    names = [name for name in data if name != "time"]
    current_name = next((name for name in names if "vring" in name), None)
    if current_name is None or "v(en)" not in data:
        raise spice.SimulationFailed(f"the DAC current run wrote {names}, not vring's current and en")
    time = data["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, current, en = time[keep], data[current_name][keep], data["v(en)"][keep]
    vdd = values["vdd"]
    rises = phase.crossings(time, en, vdd / 2)
    falls = phase.crossings(time, en, vdd / 2, rising=False)
    if rises.size != len(wakes) or falls.size != len(sleeps) or np.any(np.abs(rises - wakes) > 0.1e-9):
        raise spice.SimulationFailed(f"en rose at {rises} s and fell at {falls} s, not at the wakes {wakes} s")
    # the current that the DAC drives into vring flows on into the held source's + terminal
    return time, current, [float(rise) for rise in rises], cpu / 60


def current_table(time, current, wakes, first=FIRST_POINT, points=CURRENT_POINTS):
    """Relative error of the DAC's current after the last wake against its current before the
    first standby, as (times since the last wake, errors).

    The current before the first standby is the operating point's, at the first sample. Each
    point is the mean current over a window, the windows spaced in log time from `first`
    after the wake to the end of the run, and sits at its window's middle.
    """
    time = _edges(time, "times")
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise BadWaveform("the current must be one finite value a time point")
    if not wakes or not all(math.isfinite(wake) for wake in wakes):
        raise BadWaveform("no wake in the current run")
    wake = float(wakes[-1])
    reference = float(current[0])
    if not reference > 0:
        raise BadWaveform(f"the DAC's current before standby is {reference:g} A, not above zero")
    if points < 2 or first <= 0:
        raise ValueError("a table needs two points or more, starting after the wake")
    if time[-1] <= wake + 2 * first:
        raise BadWaveform(f"the run ends {time[-1] - wake:.3g} s after the last wake, too soon for a table")
    bounds = wake + np.geomspace(first, time[-1] - wake, points + 1)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    held = np.interp(bounds, time, charge)
    means = np.diff(held) / np.diff(bounds)
    return (bounds[1:] + bounds[:-1]) / 2 - wake, means / reference - 1


def sensitivity(kdco, lsb_current, ring_current, frequency):
    """d ln f / d ln I of the ring at a code: K_DCO (Hz/LSB) over the DAC's current an LSB (A),
    times the ring's current (A) over its frequency (Hz)."""
    values = {"K_DCO": kdco, "current an LSB": lsb_current, "ring current": ring_current, "frequency": frequency}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"the {name} must be a finite value above zero, not {value!r}")
    return kdco / lsb_current * ring_current / frequency


def current_drift(times, errors, gain):
    """The ring's drift table from the current's relative errors through d ln f / d ln I."""
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"d ln f / d ln I must be finite and above zero, not {gain!r}")
    return check_drift((np.asarray(times, dtype=float), gain * np.asarray(errors, dtype=float)))
