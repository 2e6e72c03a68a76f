"""DNL, INL and missing codes from a ramp"""

import numpy as np

from measure import adc


def histogram(codes):
    """Hits of each code 0 to 255 in a record of output codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) == 0:
        raise ValueError(f"a ramp record needs one row of codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the ramp record holds a value that is not a number")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > adc.CODES - 1:
        raise ValueError(f"the ramp record holds a value that is not a code from 0 to {adc.CODES - 1}")
    return np.bincount(codes.astype(int), minlength=adc.CODES)


def dnl(codes):
    """DNL of codes 1 to 254 (element k - 1 is code k), in LSB.

    The ramp must run past both ends of the range. Codes 0 and 255 also collect the input beyond the
    range, so they are left out, and the mean width of the inner codes is taken as one LSB.
    """
    hits = histogram(codes)
    inner = hits[1:-1]
    if inner.mean() < 4:
        raise ValueError(f"the ramp gives {inner.mean():.2f} samples a code, too few for a histogram")
    return inner / inner.mean() - 1


def inl(differential):
    """INL at transitions 1 to 255, in LSB, against the line through the first and the last.

    Transition k lies between codes k - 1 and k, so its error is the sum of the DNL of codes 1 to k - 1.
    """
    differential = np.asarray(differential, dtype=float)
    if differential.shape != (adc.CODES - 2,):
        raise ValueError(f"expected the DNL of {adc.CODES - 2} codes, got shape {differential.shape}")
    return np.concatenate([[0.0], np.cumsum(differential)])


def missing_codes(codes):
    """Codes that the record never produced."""
    return int(np.count_nonzero(histogram(codes) == 0))


def figures(codes):
    """Largest absolute DNL and INL, and the number of missing codes, of a ramp record."""
    differential = dnl(codes)
    return {"dnl_max_lsb": float(np.max(np.abs(differential))),
            "inl_max_lsb": float(np.max(np.abs(inl(differential)))),
            "missing_codes": missing_codes(codes)}
