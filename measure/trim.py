"""Trim step and range"""

import numpy as np

CODES = 32


def shifts(plus, minus, delta, codes):
    """Input-referred shift of the channel's threshold for each code, in the unit of delta.

    plus and minus are the preamp input differences at +delta and -delta at a fixed code, codes the
    differences at zero input for codes 0 to 31. Shifts are taken from the centre of the code range.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (CODES,):
        raise ValueError(f"expected {CODES} codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)) or not np.isfinite(plus) or not np.isfinite(minus):
        raise ValueError("a preamp input difference is not a number")
    attenuation = (plus - minus) / (2 * delta)
    if attenuation <= 0:
        raise ValueError(f"the preamp input falls as the converter input rises (attenuation {attenuation:.4g})")
    centre = (codes[15] + codes[16]) / 2
    return -(codes - centre) / attenuation, attenuation


def figures(shift):
    """Largest step between neighbouring codes, and the smaller shift at the two ends."""
    shift = np.asarray(shift, dtype=float)
    steps = np.diff(shift)
    if np.any(steps <= 0) and np.any(steps >= 0):
        raise ValueError("the shift is not monotonic over the codes")
    return float(np.max(np.abs(steps))), float(min(abs(shift[0]), abs(shift[-1])))
