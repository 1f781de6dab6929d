"""DCO code search for several targets from one band-end run"""

from . import dco, spice

MIDDLE = 512


def band_ends(values, folder):
    """Band 0 and the last band at mid fine code, the run that starts dco.find_code.

    The run does not depend on the target, so one run serves every target at a corner.
    """
    folder = spice.prepare(folder)
    steps = [(0, MIDDLE, 1 / 8e9, dco.FIRST_SETTLE), (dco.BANDS - 1, MIDDLE, 1 / 2.5e9, dco.FIRST_SETTLE)]
    ends = dco.measure_sequence(values, folder, "code_ends", steps, dco.GUESS_VRING, quiet=True)
    if [result["band"] for result in ends] != [0, dco.BANDS - 1]:
        raise spice.SimulationFailed("the band-end run did not return band 0 and the last band")
    return ends


def code_from_ends(values, target_hz, folder, ends, log_to=None):
    """Band and fine code for target_hz from a band-end run, with K_DCO there (Hz per LSB).

    The same runs as dco.find_code after its band-end run: five bands around the estimate
    (again around a new estimate while the target lies outside them), then two fine codes in
    the nearest band, between which the code is interpolated.
    """
    folder = spice.prepare(folder)
    report = log_to or (lambda text: None)
    stretch = 1 + dco.BAND_GROWTH
    f_fast, f_slow = ends[0]["f"], ends[1]["f"]
    estimate = dco.band_estimate(f_fast, f_slow, target_hz)
    report(f"  band ends {f_fast / 1e9:.3f} and {f_slow / 1e9:.3f} GHz, estimate band {estimate:.1f}")

    # bands around the estimate, moved on while the target lies outside them
    measured = {}
    vring = ends[0]["vring"] + (ends[1]["vring"] - ends[0]["vring"]) * estimate / (dco.BANDS - 1)
    for attempt in range(dco.BAND_RUNS):
        bands = dco.candidate_bands(estimate)
        steps = [(band, MIDDLE, dco.period_of(measured, f_fast, f_slow, band) * stretch,
                  dco.FIRST_SETTLE if index == 0 else dco.BAND_SETTLE)
                 for index, band in enumerate(bands)]
        for result in dco.measure_sequence(values, folder, f"code_bands_{attempt}", steps, vring, quiet=True):
            measured[result["band"]] = dco.settled(result, "code search")
        fastest, slowest = measured[bands[0]]["f"], measured[bands[-1]]["f"]
        beyond = (bands[0] == 0 and target_hz > fastest) or (bands[-1] == dco.BANDS - 1 and target_hz < slowest)
        if fastest >= target_hz >= slowest or beyond:
            break
        estimate = bands[0] + dco.band_estimate(fastest, slowest, target_hz, len(bands))
        vring = measured[bands[-1]]["vring"]
        report(f"  bands {bands[0]} to {bands[-1]} miss the target, estimate band {estimate:.1f}")
    band = dco.nearest_band([(number, result["f"]) for number, result in measured.items()], target_hz)
    chosen = measured[band]
    report(f"  band {band}: {chosen['f'] / 1e9:.4f} GHz at fine {MIDDLE}")

    # two fine codes around the target
    guess = MIDDLE + (target_hz - chosen["f"]) / (dco.FINE_GUESS * chosen["f"])
    low = int(min(max(round(guess) - dco.FINE_SPREAD, 0), dco.FINE_TOP - 2 * dco.FINE_SPREAD))
    high = low + 2 * dco.FINE_SPREAD
    steps = [(band, low, stretch / target_hz, dco.FIRST_SETTLE), (band, high, stretch / target_hz, dco.FINE_SETTLE)]
    points = [dco.settled(result, "code search")
              for result in dco.measure_sequence(values, folder, "code_fine", steps, chosen["vring"], quiet=True)]
    fine_exact, kdco = dco.interpolate_code([(result["fine"], result["f"]) for result in points], target_hz)
    if not 0 <= fine_exact <= dco.FINE_TOP:
        raise ValueError(f"{target_hz:g} Hz needs fine code {fine_exact:.1f} in band {band}")
    fine = int(round(fine_exact))
    share = (fine_exact - low) / (high - low)
    vring_at = points[0]["vring"] + (points[1]["vring"] - points[0]["vring"]) * share
    f_at = points[0]["f"] + kdco * (fine - low)
    report(f"  fine {fine_exact:.2f} (K_DCO {kdco / 1e6:.3f} MHz/LSB, vring {vring_at:.3f} V)")
    return dco.Code(band, fine, float(fine_exact), float(f_at), kdco, float(vring_at))
