"""Supply power of the analog blocks and the logic"""

import json
import math
import re

import numpy as np

from . import phase, restart

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NET_LINE = re.compile(rf"^\s*(nets_annotated|nets)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
POWER_PARTS = ("internal", "switching", "leakage", "total")


class PowerError(RuntimeError):
    """A power figure that can't be measured: a missing, empty or garbled input."""


def _array(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise PowerError(f"{what}: fewer than two samples")
    if not np.all(np.isfinite(array)):
        raise PowerError(f"{what}: not finite")
    return array


def cycle_window(edges, first, count):
    """Start and end of count whole reference cycles from rising edge number first (from 0)."""
    edges = _array(edges, "reference edges")
    if np.any(np.diff(edges) <= 0):
        raise PowerError("reference edges do not rise in time")
    if first < 0 or count < 1 or first + count >= edges.size:
        raise PowerError(f"{count} cycles from edge {first} need {first + count + 1} edges, "
                         f"{edges.size} given")
    return float(edges[first]), float(edges[first + count])


def mean_current(time, current, start, stop):
    """Charge from start to stop divided by its length (A), the current taken as linear between samples.

    Two samples at one time are a step, as at ngspice's breakpoints, so the charge is found
    from its running sum, which has no step.
    """
    time = _array(time, "time")
    current = _array(current, "current")
    if time.size != current.size:
        raise PowerError(f"{time.size} times and {current.size} currents")
    if np.any(np.diff(time) < 0):
        raise PowerError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")
    widths = np.diff(time)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * widths)])

    def charge_at(moment):
        index = min(int(np.searchsorted(time, moment, side="right")) - 1, time.size - 2)
        width = widths[index]
        if width == 0:
            return charge[index]
        into = moment - time[index]
        slope = (current[index + 1] - current[index]) / width
        return charge[index] + current[index] * into + slope * into ** 2 / 2

    return float((charge_at(stop) - charge_at(start)) / (stop - start))


def supply_power(time, current, vdd, start, stop):
    """Mean power (W) that a supply source of vdd delivers.

    ngspice's branch current runs from the source's positive node through it, so a source
    that delivers power carries a negative current.
    """
    if not math.isfinite(vdd) or vdd <= 0:
        raise PowerError(f"supply of {vdd} V")
    return -vdd * mean_current(time, current, start, stop)


def source_powers(columns, vdd, start, stop, sources):
    """{name: mean power (W)} of each supply source, from its current column {name: column}.

    A missing column, a source that carries no current at all or one that takes in power on
    average fails.
    """
    if "time" not in columns:
        raise PowerError("no time column")
    found = {}
    for name, column in sources.items():
        if column not in columns:
            raise PowerError(f"no column {column} for {name}")
        current = np.asarray(columns[column], dtype=float)
        if current.size and not np.any(current):
            raise PowerError(f"{name}: no current in {column}")
        value = supply_power(columns["time"], current, vdd, start, stop)
        if value <= 0:
            raise PowerError(f"{name}: {value:.4e} W delivered, a supply must deliver power")
        found[name] = value
    return found


def lock_check(ck_edges, ref_edges, fb_edges, start, stop, target, tolerance, limit):
    """Mean ring frequency over start to stop and the error of each fb edge after start (fb late
    is positive), from a run that must be locked.

    A ring further than tolerance from target, an fb edge further than limit from its reference
    edge, or fewer fb edges than the window's whole cycles fail.
    """
    try:
        frequency = 1 / restart.mean_period(ck_edges, start, stop)
        period = 1 / target * restart.DIVISION
        errors = restart.cycle_errors(ref_edges, fb_edges, period, start)
    except phase.BadWaveform as error:
        raise PowerError(f"not locked: {error}") from None
    if abs(frequency / target - 1) > tolerance:
        raise PowerError(f"the ring ran at {frequency / 1e9:.4f} GHz, not {target / 1e9:g} GHz")
    if errors.size < int(round((stop - start) / period)):
        raise PowerError(f"{errors.size} fb edges after {start:.4e} s")
    if np.max(np.abs(errors)) > limit:
        raise PowerError(f"fb edges {np.round(errors * 1e12, 1)} ps from their reference edges")
    return frequency, errors


def standby_check(columns, vdd, ck):
    """Raise unless en stayed low, rst high and the column ck never rose through vdd/2."""
    for node, column in (("time", "time"), ("en", "v(en)"), ("rst", "v(rst)"), ("ck", ck)):
        if column not in columns:
            raise PowerError(f"no column {column} for {node}")
    if np.any(columns["v(en)"] > vdd / 2):
        raise PowerError("en rose in standby")
    if np.any(columns["v(rst)"] < vdd / 2):
        raise PowerError("rst fell in standby")
    if phase.crossings(columns["time"], columns[ck], vdd / 2).size:
        raise PowerError("the ring ran in standby")


def read_columns(path):
    """Columns of a wrdata file with one time scale and a header of vector names: {name: array}."""
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise PowerError(f"{path}: no header starting with time")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PowerError(f"{path}: garbled ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise PowerError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_power_json(text):
    """Power groups of OpenSTA's report_power -format json: {group: {part: W}}.

    Every group and part must be there as a finite number that is not negative, and the
    groups must add up to the total.
    """
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise PowerError(f"power report is not JSON ({error})") from None
    if not isinstance(report, dict):
        raise PowerError("power report is not a table of groups")
    groups = {}
    for group in POWER_GROUPS:
        row = report.get(group)
        if not isinstance(row, dict):
            raise PowerError(f"power report has no {group} row")
        values = {}
        for part in POWER_PARTS:
            value = row.get(part)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise PowerError(f"power report: {group} {part} is {value!r}")
            values[part] = float(value)
        groups[group] = values
    parts = sum(groups[group]["total"] for group in POWER_GROUPS[:-1])
    if not math.isclose(parts, groups["Total"]["total"], rel_tol=1e-3, abs_tol=1e-12):
        raise PowerError(f"power report: groups add to {parts:.4e} W against a total of "
                         f"{groups['Total']['total']:.4e} W")
    if groups["Total"]["total"] <= 0:
        raise PowerError("power report: no power")
    return groups


def read_net_annotation(text):
    """Nets that the VCD annotates and all nets, each printed once: (annotated, nets).

    A VCD that annotates no net fails.
    """
    found = {}
    for name, value in NET_LINE.findall(text):
        if name in found:
            raise PowerError(f"{name} printed twice")
        number = float(value)
        if number != int(number) or number < 0:
            raise PowerError(f"{name} = {value} is not a count")
        found[name] = int(number)
    if set(found) != {"nets_annotated", "nets"}:
        raise PowerError(f"net counts missing: {sorted({'nets_annotated', 'nets'} - set(found))}")
    annotated, nets = found["nets_annotated"], found["nets"]
    if nets == 0 or annotated > nets:
        raise PowerError(f"{annotated} annotated of {nets} nets")
    if annotated == 0:
        raise PowerError("the VCD annotates no net")
    return annotated, nets
