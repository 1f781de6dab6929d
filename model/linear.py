"""Linear z-domain transfer of the loop"""

import numpy as np


def open_loop(alpha, beta, f_ref, frequency):
    """Open-loop gain A(z) at `frequency` (Hz).

    With e the error in half steps and one LSB moving fb by s half steps a cycle,
    alpha = s*kp and beta = s*ki. The fine code set at edge k from the code of edge k-1
    moves edge k+1, so A(z) = (alpha + beta*z/(z-1)) / (z*(z-1)).
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    return (alpha + beta * z / (z - 1)) / (z * (z - 1))


def closed_loop(alpha, beta, f_ref, frequency):
    """Jitter transfer from reference phase to fb phase."""
    gain = open_loop(alpha, beta, f_ref, frequency)
    return gain / (1 + gain)


def poles(alpha, beta):
    """Closed-loop poles: roots of z^3 - 2z^2 + (1 + alpha + beta)z - alpha."""
    return np.roots([1.0, -2.0, 1.0 + alpha + beta, -alpha])


def bandwidth(alpha, beta, f_ref, points=4000):
    """(-3 dB bandwidth in Hz, peaking in dB) of the closed form."""
    frequency = np.geomspace(1e-4, 0.5, points) * f_ref
    response = 20 * np.log10(np.abs(closed_loop(alpha, beta, f_ref, frequency)))
    return crossing(frequency, response), max(float(response.max()), 0.0)


def crossing(frequency, response_db, level=-3.0):
    """Frequency where a response in dB last falls through `level`, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    response_db = np.asarray(response_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != response_db.shape or frequency.size < 2:
        raise ValueError("frequency and response must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(response_db)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("response must be finite over rising frequencies")
    above = response_db >= level
    if not above[0]:
        raise ValueError("response is below the level at the lowest frequency")
    if above[-1]:
        raise ValueError("response does not fall through the level inside the sweep")
    last = np.nonzero(above)[0][-1]
    low, high = np.log(frequency[last]), np.log(frequency[last + 1])
    share = (response_db[last] - level) / (response_db[last] - response_db[last + 1])
    return float(np.exp(low + share * (high - low)))


def simulate(alpha, beta, reference):
    """fb deviations of the linear loop for a reference deviation series (same units).

    The same recursion as the quantised loop without the quantisers: the error of edge
    k-1 sets the code at edge k, which moves edge k+1.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.zeros_like(reference)
    integrator = np.zeros(reference.shape[:-1])
    code = np.zeros(reference.shape[:-1])
    error = np.zeros(reference.shape[:-1])
    for k in range(1, reference.shape[-1]):
        output[..., k] = output[..., k - 1] - code
        integrator = integrator + beta * error
        code = integrator + alpha * error
        error = output[..., k] - reference[..., k]
    return output
