"""Trim step and range"""

import numpy as np

from measure import spice_data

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


def bench_shifts(given, columns):
    """Shifts (in the unit of the bench's delta) and attenuation from a trim deck's conversions.

    given holds the deck's bench_tstart, bench_period, bench_read, bench_conversions and bench_delta, and
    columns its time, gp and gn.
    """
    count = int(given["bench_conversions"])
    instants = given["bench_tstart"] + np.arange(count) * given["bench_period"] + given["bench_read"]
    difference = (spice_data.sample(columns["time"], columns["gn"], instants)
                  - spice_data.sample(columns["time"], columns["gp"], instants))
    return shifts(difference[0], difference[1], given["bench_delta"], difference[2:])
