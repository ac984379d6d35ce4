from dataclasses import dataclass

import numpy as np

from .codes import FULL_SCALE

# below this mean count a code's width is mostly counting noise
MINIMUM_HITS = 4


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray        # LSB by code, NaN at codes 0 and 1023
    inl: np.ndarray        # LSB at each code's top edge, NaN at codes 0 and 1023
    worst_dnl: float       # signed
    worst_dnl_code: int
    worst_inl: float       # signed
    worst_inl_code: int
    missing: list          # inner codes without hits


def linearity(codes):
    """Code-density DNL and INL of a slow ramp that runs past both ends of the range.

    Codes 0 and 1023 also collect the overrange, so they are left out.
    """
    codes = np.asarray(codes)
    if codes.dtype.kind not in "iu":
        raise LinearityError(f"codes must be integers, not {codes.dtype}")
    if codes.size and (codes.min() < 0 or codes.max() >= FULL_SCALE):
        raise LinearityError(f"codes outside 0..{FULL_SCALE - 1}")

    hits = np.bincount(codes, minlength=FULL_SCALE)
    if hits[0] == 0 or hits[-1] == 0:
        raise LinearityError(f"the ramp does not reach both ends: {hits[0]} hits at code 0, "
                             f"{hits[-1]} at code {FULL_SCALE - 1}")
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < MINIMUM_HITS:
        raise LinearityError(f"{mean:.2f} hits a code on average, under {MINIMUM_HITS}")

    dnl = np.full(FULL_SCALE, np.nan)
    dnl[1:-1] = inner / mean - 1

    # The DNL sums to zero over the inner codes, so this INL is the end-point figure, with
    # its line through the bottom of code 1 and the top of code 1022.
    inl = np.full(FULL_SCALE, np.nan)
    inl[1:-1] = np.cumsum(dnl[1:-1])

    dnl_code = 1 + int(np.argmax(np.abs(dnl[1:-1])))
    inl_code = 1 + int(np.argmax(np.abs(inl[1:-1])))
    return Linearity(dnl=dnl, inl=inl,
                     worst_dnl=float(dnl[dnl_code]), worst_dnl_code=dnl_code,
                     worst_inl=float(inl[inl_code]), worst_inl_code=inl_code,
                     missing=[int(code) for code in np.flatnonzero(inner == 0) + 1])
