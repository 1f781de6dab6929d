"""TDC thermometer decode"""

from typing import NamedTuple

TAPS = 16
FULL_SCALE = 15


class Decoded(NamedTuple):
    error: int
    saturated: bool
    late: bool


def bits(code):
    """The 16 taps of a code as a list of 0 and 1, q0 first.

    An integer carries q_i in bit i. Anything else must be a sequence of exactly
    16 values that are each 0 or 1 (booleans are accepted).
    """
    if isinstance(code, bool):
        raise TypeError("a TDC code cannot be a single boolean")
    if isinstance(code, int):
        if not 0 <= code < 1 << TAPS:
            raise ValueError(f"TDC code {code} is outside 16 bits")
        return [(code >> i) & 1 for i in range(TAPS)]
    if isinstance(code, (str, bytes)):
        raise TypeError("give a TDC code as an integer or a list of 16 bits")
    taps = list(code)
    if len(taps) != TAPS:
        raise ValueError(f"a TDC code has {TAPS} taps, not {len(taps)}")
    for tap in taps:
        if isinstance(tap, bool):
            continue
        if not isinstance(tap, int) or tap not in (0, 1):
            raise ValueError(f"TDC tap value {tap!r} is not 0 or 1")
    return [int(tap) for tap in taps]


def decode(code, late=True):
    """Decode one code, given the side of the last rising-edge code.

    Returns the error in half steps (2*ones - 15, clipped to +-15), the saturated
    flag and the side to remember for the next code. The falling-edge pattern
    (q0 = 0, q15 = 1) repeats the remembered side and leaves it unchanged.
    """
    taps = bits(code)
    ones = sum(taps)
    if taps[0] == 0 and taps[-1] == 1:
        return Decoded(FULL_SCALE if late else -FULL_SCALE, True, late)
    error = min(2 * ones - FULL_SCALE, FULL_SCALE)
    return Decoded(error, ones in (0, TAPS), ones >= TAPS // 2)


class Decoder:
    """A decode that keeps its side between codes, as the logic does from reset."""

    def __init__(self, late=True):
        self.late = late

    def __call__(self, code):
        result = decode(code, self.late)
        self.late = result.late
        return result.error, result.saturated


def decode_sequence(codes, late=True):
    """Errors and saturated flags of a run of codes, in order."""
    decoder = Decoder(late)
    return [decoder(code) for code in codes]
