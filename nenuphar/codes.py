"""DCO code search for several targets from one band-end run"""

from . import dco, spice

MIDDLE = 512


def band_ends(values, folder):
    """Band 0 and the last band at mid fine code, the run that starts dco.find_code.

    The run does not depend on the target, so one run serves every target at a corner.
    """
    folder = spice.prepare(folder)
    steps = [(0, MIDDLE, 1 / 8e9, dco.FIRST_SETTLE), (dco.BANDS - 1, MIDDLE, 1 / 2.0e9, dco.FIRST_SETTLE)]
    ends = dco.measure_sequence(values, folder, "code_ends", steps, dco.GUESS_VRING, quiet=True)
    if [result["band"] for result in ends] != [0, dco.BANDS - 1]:
        raise spice.SimulationFailed("the band-end run did not return band 0 and the last band")
    return ends


def code_from_ends(values, target_hz, folder, ends, log_to=None):
    """Band and fine code for target_hz from a band-end run: the runs of dco.find_code after
    its band-end run."""
    return dco.code_from_ends(values, target_hz, folder, ends, log_to)
