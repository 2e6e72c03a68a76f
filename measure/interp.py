"""Zero crossings of the interpolated comparator inputs"""

import numpy as np

from measure import spice_data

COMPARATORS = 33

# What a core deck prints for bench_crossings
BENCH_PARAMETERS = ["bench_period", "bench_tstart", "bench_read", "bench_first_level", "bench_levels", "bench_lsb"]


def zero_crossings(levels, differences):
    """Input level (LSB) at which each comparator input crosses zero, rising, by linear interpolation.

    levels holds the equally spaced input levels; differences has one row per level and one column per comparator.
    """
    levels = np.asarray(levels, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 2 or differences.shape[0] != len(levels):
        raise ValueError(f"{len(levels)} levels against differences of shape {differences.shape}")
    if not np.all(np.isfinite(differences)):
        raise ValueError("a comparator input is not a number")
    crossings = []
    for column in range(differences.shape[1]):
        values = differences[:, column]
        rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        if len(rising) != 1 or np.any(np.diff(np.sign(values)) < 0):
            raise ValueError(f"comparator {column} does not cross zero exactly once, rising, over the levels")
        index = rising[0]
        share = -values[index] / (values[index + 1] - values[index])
        crossings.append(levels[index] + share * (levels[index + 1] - levels[index]))
    return np.array(crossings)


def worst_error(crossings):
    """Largest distance of comparator j's crossing from j LSB, and its index."""
    errors = np.asarray(crossings, dtype=float) - np.arange(len(crossings))
    index = int(np.argmax(np.abs(errors)))
    return abs(errors[index]), index


def slope(levels, values, at):
    """Change of a comparator input per LSB between the two levels around the given one."""
    levels = np.asarray(levels, dtype=float)
    index = int(np.searchsorted(levels, at)) - 1
    if index < 0 or index + 1 >= len(levels):
        raise ValueError(f"level {at} lies outside the levels")
    return (values[index + 1] - values[index]) / (levels[index + 1] - levels[index])


def bench_crossings(given, columns):
    """Zero crossings (LSB) of the 33 comparator inputs, and the gain at comparator 16, from a core deck.

    given holds the deck's bench_period, bench_tstart, bench_read, bench_first_level, bench_levels and
    bench_lsb, and columns its time and the inputs a4pJ and a4nJ.
    """
    count = int(given["bench_levels"])
    levels = given["bench_first_level"] + np.arange(count)
    instants = given["bench_tstart"] + np.arange(count) * given["bench_period"] + given["bench_read"]
    differences = np.column_stack([spice_data.sample(columns["time"], columns[f"a4p{j}"], instants)
                                   - spice_data.sample(columns["time"], columns[f"a4n{j}"], instants)
                                   for j in range(COMPARATORS)])
    crossings = zero_crossings(levels, differences)
    gain = slope(levels, differences[:, 16], 16) / given["bench_lsb"]
    return crossings, gain


def bench_columns():
    """Names of the columns that bench_crossings reads."""
    return ["time"] + [f"a4{side}{j}" for j in range(COMPARATORS) for side in "pn"]
