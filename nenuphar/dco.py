"""DCO code sequences, calibration, band sweep and code search"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

from . import kit, measure_dco, spice

INVERTER = "INVx1_ASAP7_75t_R"
BANDS = 64
FINE_TOP = 1023
PERIODS = 5
SETTLE_PERIODS = 3
FIRST_SETTLE = 2e-9
STEPS_PER_PERIOD = 40
STEP_LIMIT = 2e-12
EDGE = 5e-12
DRIFT_LIMIT = 0.005
GUESS_VRING = 0.5
COST_PER_POINT = 6.5e-3
SOURCE_RESISTANCE = "1k"
# Most that one band step can lengthen the period (band 0 step about 3%, 3.7% at ff_cold, with
# room for a corner or crossing beyond them)
BAND_GROWTH = 0.05
# Code search: K_DCO guessed as a share of frequency per LSB, half the spread of the two
# fine codes, the settling after a fine or band step (vring moves after each), and the
# most band runs
FINE_GUESS = 0.12 / FINE_TOP
FINE_SPREAD = 24
FINE_SETTLE = 1.5e-9
BAND_SETTLE = 1.2e-9
BAND_RUNS = 3
# Band sweep: the least whole periods measured a band and the window that holds them, and
# the settling after a band step, all in period estimates
SWEEP_PERIODS = 2
SWEEP_WINDOW = 3.3
SWEEP_SETTLE = 2
# Settling periods after a carry, by the number of band bits that flip. The small bits' pins
# switch well ahead of the large ones, so the ring runs a period near a far band, and the
# plates of the bits turned off then recover through their pull-ups over several periods.
CARRY_SETTLE = {4: 8, 5: 12, 6: 14}
# Most that the fine code moves a band past the calibration's period curve, with the curve's
# error
CURVE_REACH = 1.04
# Calibration: bands with a slow guess of their period, through which the period is fitted.
# The guesses sit below the slowest corner and crossing, because a window of 3.3 guesses
# holds two whole periods for sure only down to about 0.9 times the guessed frequency.
CALIBRATION_GUESSES = {0: 1 / 6.5e9, 32: 1 / 2.5e9, BANDS - 1: 1 / 1.6e9}
CALIBRATION_SETTLE = 1e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def driver_lines(pin, source):
    """Source v<pin> into pin through a series resistance and a kit inverter.

    The resistance stands for the output of the logic that drives the pin. Without it the
    source's branch current is all gate charge, and after a failed Newton step the shorter
    steps only make that current noisier, so it never meets abstol (ff_cold stopped on
    "timestep too small" at such a branch).
    """
    return [
        f"v{pin} {pin}_src 0 {source}",
        f"R{pin} {pin}_src {pin}_in {{{SOURCE_RESISTANCE}*rscale}}",
        f"Xdrv_{pin} {pin}_in vdd 0 {pin} {INVERTER}",
    ]


def driver_nodesets(vdd, levels):
    """A .nodeset of each driven pin and its inverter's input at their levels at time zero.

    levels maps a pin to its source's level. At ff_cold the operating point failed on the
    node between a source's resistor and its kit inverter at some codes (every gmin and
    source step, then the transient start), and converged at once with these hints.
    """
    if not levels:
        raise ValueError("no driven pins")
    hints = []
    for pin, level in levels.items():
        if not 0 <= level <= vdd:
            raise ValueError(f"{pin}: level {level:g} V is outside the supply")
        hints.append(f"v({pin}_in)={level:g} v({pin})={vdd - level:g}")
    return ".nodeset " + " ".join(hints)


def code_levels(vdd, band, fine):
    """DC level of every code source, which its kit inverter turns into the pin's level."""
    levels = {}
    for k, bit in enumerate(bits(band, 6)):
        levels[f"vband{k}"] = 0.0 if bit else vdd
    for k, bit in enumerate(bits(fine, 10)):
        levels[f"vfine{k}"] = 0.0 if bit else vdd
    return levels


def ring_lines(vdd, band, fine, en=None, t_en=5e-12):
    """SPICE lines for dco_dac and dco_ring with every code pin driven by a kit inverter.

    Code sources are named vband0..5 and vfine0..9 so a control block can alter them.
    With en given, both blocks share that net. Without it the DAC is enabled from the
    start, as after a standby with vbp held, and the ring's own en rises at t_en, so
    vring (preset by .ic) and vbp are settled when the ring starts.
    """
    lines = ["* codes through kit inverters"]
    for name, level in code_levels(vdd, band, fine).items():
        lines += driver_lines(name[1:], f"dc {level:g}")
    if en is None:
        lines += driver_lines("en_dac", "dc 0")
        lines += driver_lines("en", f"pwl(0 {vdd:g} {t_en:g} {vdd:g} {t_en + 5e-12:g} 0)")
        en_dac, en = "en_dac", "en"
    else:
        en_dac = en
    fine_pins = " ".join(f"fine{k}" for k in range(10))
    band_pins = " ".join(f"band{k}" for k in range(6))
    lines += [
        "* oscillator",
        f"Xdac vdd 0 {en_dac} {fine_pins} vring dco_dac",
        f"Xring vdd 0 vring {en} {band_pins} ck dco_ring",
        "Cvring vring 0 {cwire}",
        "Cck ck 0 {cwire}",
    ]
    return lines


def load_lines():
    """ck's real next stages: clkbuf into the link driver's input, and div16 held in reset.

    A running div16 has no DC operating point (its toggle loops are rings), so rst stays
    high. Its first stage still sees every ck edge, so ck carries the same load.
    """
    return [
        "* next stages of ck",
        "Xbuf vdd 0 ck clkout clkbuf",
        # The link driver's input stage is 20 fF of gate and wire, modelled as one capacitor.
        "Clink clkout 0 {20f*cscale}",
        *driver_lines("rst", "dc 0"),
        "Xdiv vdd 0 ck rst fb div16",
    ]


def deck_head(values, folder):
    """Includes, supply and options common to every DCO deck."""
    folder = Path(folder)
    kit.cells([INVERTER], folder / "kit.sp")
    return [
        f".include {values['header']}",
        f".include {values['netlist']}",
        f".include {folder / 'kit.sp'}",
        "vsupply vdd 0 {vdd}",
        ".options method=trap",
        # Leak every node by 1e10 ohm: at -40 C the off devices of div16's dynamic stacks
        # and the open band switches leave nodes that the operating point can't solve.
        # At ff_cold the direct Newton start still failed at some codes, and every fallback
        # after it, so the operating point goes straight to gmin stepping.
        ".options rshunt=1e10 noopiter",
    ]


def code_sources(vdd, steps, starts):
    """PWL code sources that step through each (band, fine) at its start time."""
    lines = []
    for name in code_levels(vdd, 0, 0):
        levels = [code_levels(vdd, band, fine)[name] for band, fine, _, _ in steps]
        points = [f"0 {levels[0]:g}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            if after != before:
                points.append(f"{start:.5g} {before:g} {start + EDGE:.5g} {after:g}")
        lines.append(f"{name} {name[1:]}_src 0 pwl({' '.join(points)})")
    return lines


def schedule(steps, window):
    """Start and stop time of each (band, fine, period estimate, settle) step, and the end time.

    A step lasts its settle and then window period estimates. The end lies on a whole
    10 ps, which the tran line states exactly.
    """
    starts, stops = [], []
    now = 0.0
    for _, _, period, settle in steps:
        if not period > 0 or not settle >= 0:
            raise ValueError(f"a step needs a positive period and a settle, not {period!r} and {settle!r}")
        starts.append(now)
        now += settle + window * period
        stops.append(now)
    return starts, stops, math.ceil(now / 10e-12) * 10e-12


def step_results(name, data, steps, starts, stops, end, vdd, whole):
    """Frequency, drift and mean vring of each step from the sequence's ck and vring waveforms.

    data holds time, v(ck) and v(vring). A waveform that stops short, runs backwards or holds
    fewer than whole periods in a step's window fails.
    """
    missing = [key for key in ("time", "v(ck)", "v(vring)") if key not in data]
    if missing:
        raise spice.SimulationFailed(f"{name}: no {', '.join(missing)} in the waveform")
    time, ck, vring = data["time"], data["v(ck)"], data["v(vring)"]

    # Drop repeated time stamps. ngspice can end on a step shorter than the 9 digits that
    # wrdata prints, so the last point may appear twice.
    if numpy.any(numpy.diff(time) < 0):
        raise spice.SimulationFailed(f"{name}: time runs backwards in the waveform")
    keep = numpy.concatenate(([True], numpy.diff(time) > 0))
    time, ck, vring = time[keep], ck[keep], vring[keep]
    if time[-1] < end * (1 - 1e-6):
        raise spice.SimulationFailed(f"{name}: stopped at {time[-1]:g} s before {end:g} s")
    results = []
    for (band, fine, period, settle), start, stop in zip(steps, starts, stops):
        begin = start + settle
        try:
            f, drift = measure_dco.frequency(time, ck, vdd / 2, start=begin, stop=stop, periods=whole)
        except ValueError as error:
            raise spice.SimulationFailed(f"{name}: band {band} fine {fine}: {error}") from None
        inside = (time >= begin) & (time <= stop)
        span = time[inside]
        level = float((vring[inside][1:] * numpy.diff(span)).sum() / (span[-1] - span[0]))
        results.append({"band": band, "fine": fine, "f": f, "drift": drift, "vring": level})
    return results


def measure_sequence(values, folder, name, steps, vring_ic, quiet=False, window=PERIODS + 0.5,
                     whole=PERIODS - 1, resolution=(STEPS_PER_PERIOD, STEP_LIMIT)):
    """Run the ring through each step (band, fine, period estimate, settle) in one transient.

    The codes change while the ring runs, so the operating point and the start-up are
    paid once. Each step is measured over a window of window period estimates after its
    settle, which must hold whole periods or more. The time step is the shortest period
    over the first item of resolution, and at most its second. Returns one dict a step
    with the frequency, its drift and the mean vring over the measured periods.
    """
    folder = spice.prepare(folder)
    vdd = values["vdd"]
    starts, stops, now = schedule(steps, window)
    shortest = min(period for _, _, period, _ in steps)
    step = min(max(shortest / resolution[0], 1e-12), resolution[1])
    cost = COST_PER_POINT * now / step
    if not quiet:
        log(f"  {name}: {len(steps)} steps, {now * 1e9:.2f} ns at {step * 1e12:.2f} ps, about {cost:.0f} s")

    lines = [line for line in ring_lines(vdd, steps[0][0], steps[0][1]) if not line.startswith(("vband", "vfine"))]
    parts = deck_head(values, folder) + code_sources(vdd, steps, starts) + lines + load_lines()
    parts += [
        f".ic v(vring)={vring_ic:.4f}",
        # Point the operating point at the stopped ring's state, which it misses at ff_cold.
        f".nodeset v(xring.n1)={vring_ic:.4f} v(xring.n2)=0 v(xring.n3)={vring_ic:.4f} v(xring.ckb)={vdd:g} v(ck)=0",
        # Point it at the DAC's bias too, without which it failed at ff_cold at some codes.
        f".nodeset v(xdac.vref)={0.57 * vdd:.3f} v(xdac.vbp)={0.6 * vdd:.3f} v(xdac.sum)={vring_ic:.4f}",
        driver_nodesets(vdd, {**{name[1:]: level for name, level in code_levels(vdd, steps[0][0], steps[0][1]).items()},
                              "en_dac": 0.0, "en": vdd, "rst": 0.0}),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 1p {now:.6e} 0 {step:.3g}",
        f"wrdata {name}.dat v(ck) v(vring)",
        "quit",
        ".endc",
    ]
    deck = spice.write_deck(folder / f"{name}.sp", f"* DCO code sequence {name}", parts)
    spice.run(deck, folder, quiet=quiet)

    path = folder / f"{name}.dat"
    if not path.is_file():
        raise spice.SimulationFailed(f"{name}: no waveform written")
    data = measure_dco.read_columns(path, 3)
    return step_results(name, data, steps, starts, stops, now, vdd, whole)


def settled(result, what):
    if abs(result["drift"]) > DRIFT_LIMIT:
        raise spice.SimulationFailed(
            f"{what}: band {result['band']} fine {result['fine']} still drifting by {result['drift']:.2%}")
    return result


def calibration_jobs():
    """(name, steps, vring preset) of the two calibration runs: bands 0, 32 and 63 at each fine end.

    Each starts from a guessed vring with a long first settle. These runs only preset vring
    and size the windows and time steps of the sweep, so their drift is not checked.
    """
    return [(f"calibrate_fine{fine}",
             [(band, fine, guess, FIRST_SETTLE if index == 0 else CALIBRATION_SETTLE)
              for index, (band, guess) in enumerate(CALIBRATION_GUESSES.items())],
             GUESS_VRING)
            for fine in (0, FINE_TOP)]


def run_job(values, folder, job, resolution=(STEPS_PER_PERIOD, STEP_LIMIT), quiet=False):
    """One calibration or sweep run, measured over the sweep's window."""
    return measure_sequence(values, folder, *job, quiet=quiet, window=SWEEP_WINDOW, whole=SWEEP_PERIODS,
                            resolution=resolution)


def calibrate(values, folder, resolution=(STEPS_PER_PERIOD, STEP_LIMIT)):
    """The calibration runs side by side, as {(band, fine): result}."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_job, values, folder, job, resolution) for job in calibration_jobs()]
        return {(result["band"], result["fine"]): result for run in runs for result in run.result()}


def period_curve(points):
    """Period of every band from {band: frequency} at three bands or more, by a parabola in band.

    The period is not quite linear in the band (a straight line between bands 0 and 63 put
    the 4.8 GHz band 5.6 bands off at ff_cold), so a middle band bends the estimate.
    """
    if len(points) < 3:
        raise ValueError("need the frequency of three bands or more")
    bands = sorted(points)
    frequencies = numpy.array([points[band] for band in bands], dtype=float)
    if not numpy.all(numpy.isfinite(frequencies)) or numpy.any(frequencies <= 0):
        raise ValueError("frequencies must be finite and positive")
    if numpy.any(numpy.diff(frequencies) >= 0):
        raise ValueError("a higher band must be slower")
    fit = numpy.polynomial.Polynomial.fit(bands, 1 / frequencies, 2)
    periods = fit(numpy.arange(BANDS))
    if numpy.any(numpy.diff(periods) <= 0):
        raise ValueError("the fitted period does not grow with the band")
    return periods


def sweep_steps(codes, periods):
    """(band, fine, period, settle) of each (band, fine) code in turn, from the periods at each fine code.

    The first code settles for FIRST_SETTLE from the start, and so does a change of fine code.
    A band step settles for SWEEP_SETTLE periods, or for CARRY_SETTLE periods after a carry.
    A jump over several bands settles for FIRST_SETTLE or the longest carry's periods.
    """
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes) or not all(0 <= band < BANDS for band, _ in codes):
        raise ValueError(f"need distinct codes with bands from 0 to {BANDS - 1}")
    steps = []
    for index, (band, fine) in enumerate(codes):
        period = periods[fine][band]
        if index == 0 or fine != codes[index - 1][1]:
            settle = FIRST_SETTLE
        elif abs(band - codes[index - 1][0]) > 1:
            # A jump over several bands moves vring far, so it settles as long as a fresh start
            # and at least as long as the longest carry.
            settle = max(FIRST_SETTLE, max(CARRY_SETTLE.values()) * period)
        else:
            flipped = bin(band ^ codes[index - 1][0]).count("1")
            settle = CARRY_SETTLE.get(flipped, SWEEP_SETTLE) * period
        steps.append((band, fine, period, settle))
    return steps


def calibrated_periods(table):
    """Period estimate of every band and the mean vring at each fine end, from the calibration."""
    curves = {}
    for fine in (0, FINE_TOP):
        calibrated = {band: result for (band, code), result in table.items() if code == fine}
        periods = period_curve({band: result["f"] for band, result in calibrated.items()})
        curves[fine] = (periods, float(numpy.mean([result["vring"] for result in calibrated.values()])))
    return curves


def reaching_bands(slow, fast, window=measure_dco.WINDOW):
    """Bands that may reach the output window, from the period of every band at fine 0 and 1023.

    CURVE_REACH widens each band for the error of the calibration's period curves.
    """
    slow, fast = numpy.asarray(slow, dtype=float), numpy.asarray(fast, dtype=float)
    if slow.shape != (BANDS,) or fast.shape != (BANDS,) or not numpy.all(numpy.isfinite(slow) & numpy.isfinite(fast)):
        raise ValueError(f"need the period of all {BANDS} bands at both fine ends")
    if numpy.any(fast >= slow):
        raise ValueError("fine 1023 must run faster than fine 0 in every band")
    low, high = 1 / slow, 1 / fast
    bands = [band for band in range(BANDS)
             if high[band] * CURVE_REACH >= window[0] and low[band] / CURVE_REACH <= window[1]]
    if not bands:
        raise ValueError("no band reaches the output window by the calibration")
    return bands


def sweep_bands(reaching):
    """Bands for the DCO bench's sweep: the reaching bands widened by one band on each side, and the end bands.

    Band 0 and the last band give the bank's fastest and slowest ends.
    """
    reaching = list(reaching)
    if not reaching or any(isinstance(band, bool) or not isinstance(band, (int, numpy.integer))
                           or not 0 <= band < BANDS for band in reaching):
        raise ValueError(f"need one reaching band or more, each from 0 to {BANDS - 1}")
    first, last = max(min(reaching) - 1, 0), min(max(reaching) + 1, BANDS - 1)
    return sorted({0, *range(first, last + 1), BANDS - 1})


def sweep_jobs(curves, bands=range(BANDS)):
    """(name, steps, vring preset) of the two sweep runs: the bands in rising order at each fine end.

    The bands rise in both runs because a step down in band releases the larger plates on
    average (31 from 32 releases bit 5's), whose pull-ups then recover over many periods.
    The two fine ends are not swept in one run either, because the change from fine 0 to
    1023 kicks the DAC's held bias, and the ring then drifts by up to 0.3% over the next
    70 ns.
    """
    bands = sorted(bands)
    periods = {fine: curve for fine, (curve, _) in curves.items()}
    return [(f"sweep_fine{fine}", sweep_steps([(band, fine) for band in bands], periods), vring)
            for fine, (_, vring) in curves.items()]


def split_ends(results):
    """The sweep's results as {fine: results in band order}, checked for drift."""
    ends = {0: [], FINE_TOP: []}
    for result in results:
        ends[result["fine"]].append(settled(result, "sweep"))
    if sorted(r["band"] for r in ends[0]) != sorted(r["band"] for r in ends[FINE_TOP]):
        raise spice.SimulationFailed("the sweep did not measure the same bands at both fine ends")
    return {fine: sorted(found, key=lambda r: r["band"]) for fine, found in ends.items()}


def sweep(values, folder, table, bands=range(BANDS), resolution=(STEPS_PER_PERIOD, STEP_LIMIT)):
    """The bands at both fine ends, one transient a fine end side by side, as {fine: results in band order}.

    table is the calibration's, which gives the period estimates and the vring presets. A
    band that still drifts fails.
    """
    jobs = sweep_jobs(calibrated_periods(table), bands)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_job, values, folder, job, resolution) for job in jobs]
        return split_ends([result for run in runs for result in run.result()])


class Code(NamedTuple):
    band: int
    fine: int
    fine_exact: float
    f: float
    kdco: float
    vring: float


def band_estimate(f_fast, f_slow, target_hz, bands=BANDS):
    """Band whose period matches the target, with the period taken as linear in the band.

    f_fast and f_slow are the frequencies of band 0 and of the last band at one fine code.
    """
    for value in (f_fast, f_slow, target_hz):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError("frequencies must be finite and positive")
    if f_slow >= f_fast:
        raise ValueError(f"the last band ({f_slow:g} Hz) is not slower than band 0 ({f_fast:g} Hz)")
    return (1 / target_hz - 1 / f_fast) / (1 / f_slow - 1 / f_fast) * (bands - 1)


def candidate_bands(estimate, count=5, bands=BANDS):
    """count adjacent bands centred on the estimate, inside the bank."""
    if count < 1 or count > bands:
        raise ValueError(f"can't pick {count} of {bands} bands")
    first = min(max(round(estimate) - count // 2, 0), bands - count)
    return list(range(first, first + count))


def nearest_band(points, target_hz):
    """Band of the (band, frequency) point nearest the target."""
    points = list(points)
    if not points:
        raise ValueError("no band measured")
    return min(points, key=lambda point: abs(point[1] - target_hz))[0]


def interpolate_code(points, target_hz):
    """Fine code at the target and K_DCO, by a straight line through (fine, frequency) points."""
    points = sorted(points)
    if len(points) < 2 or len({fine for fine, _ in points}) < 2:
        raise ValueError("need two or more distinct fine codes")
    fines = numpy.array([fine for fine, _ in points], dtype=float)
    frequencies = numpy.array([f for _, f in points], dtype=float)
    if not numpy.all(numpy.isfinite(frequencies)):
        raise ValueError("frequencies must be finite")
    slope, intercept = numpy.polyfit(fines, frequencies, 1)
    if slope <= 0:
        raise ValueError(f"frequency does not rise with the fine code (slope {slope:g} Hz per LSB)")
    return (target_hz - intercept) / slope, float(slope)


def period_of(measured, f_fast, f_slow, band):
    """Period of a band at mid fine code: measured, else from the nearest measured bands or the ends."""
    known = {0: 1 / f_fast, BANDS - 1: 1 / f_slow, **{number: 1 / result["f"] for number, result in measured.items()}}
    if band in known:
        return known[band]
    below = max(number for number in known if number < band)
    above = min(number for number in known if number > band)
    return known[below] + (known[above] - known[below]) * (band - below) / (above - below)


def find_code(values, target_hz, folder, log_to=None):
    """Band and fine code for target_hz at this corner, with K_DCO there (Hz per LSB).

    Three transients or a few more, each stepping its codes while the ring runs: band 0
    and the last band at mid fine code, then five bands around the estimate between them
    (again around a new estimate while the target lies outside them), then two fine codes
    in the nearest band, between which the code is interpolated.
    """
    folder = spice.prepare(folder)
    middle = 512

    # band ends at mid fine code
    ends = measure_sequence(values, folder, "code_ends", [(0, middle, 1 / 8e9, FIRST_SETTLE),
                                                          (BANDS - 1, middle, 1 / 2.0e9, FIRST_SETTLE)],
                            GUESS_VRING, quiet=True)
    return code_from_ends(values, target_hz, folder, ends, log_to)


def code_from_ends(values, target_hz, folder, ends, log_to=None):
    """Band and fine code for target_hz from a band-end run, with K_DCO there (Hz per LSB).

    Five bands around the estimate (again around a new estimate while the target lies
    outside them), then two fine codes in the nearest band, between which the code is
    interpolated.
    """
    folder = spice.prepare(folder)
    report = log_to or (lambda text: None)
    middle = 512
    stretch = 1 + BAND_GROWTH
    f_fast, f_slow = ends[0]["f"], ends[1]["f"]
    estimate = band_estimate(f_fast, f_slow, target_hz)
    report(f"  band ends {f_fast / 1e9:.3f} and {f_slow / 1e9:.3f} GHz, estimate band {estimate:.1f}")

    # bands around the estimate, moved on while the target lies outside them
    measured = {}
    vring = ends[0]["vring"] + (ends[1]["vring"] - ends[0]["vring"]) * estimate / (BANDS - 1)
    for attempt in range(BAND_RUNS):
        bands = candidate_bands(estimate)
        steps = [(band, middle, period_of(measured, f_fast, f_slow, band) * stretch,
                  FIRST_SETTLE if index == 0 else BAND_SETTLE)
                 for index, band in enumerate(bands)]
        for result in measure_sequence(values, folder, f"code_bands_{attempt}", steps, vring, quiet=True):
            if abs(result["drift"]) > DRIFT_LIMIT:
                # A step across a large bit (31 to 32) opens many switches at once, and their
                # plates' weak pull-ups recover over many periods. Such a band is measured again
                # in a run of its own, which starts from its operating point.
                report(f"  band {result['band']} drifted by {result['drift']:.2%} after its step, "
                       f"measured again alone")
                alone = [(result["band"], middle, period_of(measured, f_fast, f_slow, result["band"]) * stretch,
                          FIRST_SETTLE)]
                result = measure_sequence(values, folder, f"code_band_{result['band']}_alone", alone,
                                          result["vring"], quiet=True)[0]
            measured[result["band"]] = settled(result, "code search")
        fastest, slowest = measured[bands[0]]["f"], measured[bands[-1]]["f"]
        beyond = (bands[0] == 0 and target_hz > fastest) or (bands[-1] == BANDS - 1 and target_hz < slowest)
        if fastest >= target_hz >= slowest or beyond:
            break
        estimate = bands[0] + band_estimate(fastest, slowest, target_hz, len(bands))
        vring = measured[bands[-1]]["vring"]
        report(f"  bands {bands[0]} to {bands[-1]} miss the target, estimate band {estimate:.1f}")
    band = nearest_band([(number, result["f"]) for number, result in measured.items()], target_hz)
    chosen = measured[band]
    report(f"  band {band}: {chosen['f'] / 1e9:.4f} GHz at fine {middle}")

    # two fine codes around the target
    guess = middle + (target_hz - chosen["f"]) / (FINE_GUESS * chosen["f"])
    low = int(min(max(round(guess) - FINE_SPREAD, 0), FINE_TOP - 2 * FINE_SPREAD))
    high = low + 2 * FINE_SPREAD
    steps = [(band, low, stretch / target_hz, FIRST_SETTLE), (band, high, stretch / target_hz, FINE_SETTLE)]
    points = [settled(result, "code search")
              for result in measure_sequence(values, folder, "code_fine", steps, chosen["vring"], quiet=True)]
    fine_exact, kdco = interpolate_code([(result["fine"], result["f"]) for result in points], target_hz)
    if not 0 <= fine_exact <= FINE_TOP:
        raise ValueError(f"{target_hz:g} Hz needs fine code {fine_exact:.1f} in band {band}")
    fine = int(round(fine_exact))
    share = (fine_exact - low) / (high - low)
    vring_at = points[0]["vring"] + (points[1]["vring"] - points[0]["vring"]) * share
    f_at = points[0]["f"] + kdco * (fine - low)
    report(f"  fine {fine_exact:.2f} (K_DCO {kdco / 1e6:.3f} MHz/LSB, vring {vring_at:.3f} V)")
    return Code(band, fine, float(fine_exact), float(f_at), kdco, float(vring_at))
