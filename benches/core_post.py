"""Interpolation accuracy and gain of the core"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import interp, spice_data  # noqa: E402

PARAMETERS = ["bench_period", "bench_tstart", "bench_read", "bench_first_level", "bench_levels", "bench_lsb"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    given = spice_data.log_values(folder / "run.log", PARAMETERS)
    count = int(given["bench_levels"])
    names = [f"a4{side}{j}" for j in range(33) for side in "pn"]
    columns = spice_data.table(folder / "core.dat", ["time"] + names)
    levels = given["bench_first_level"] + np.arange(count)
    instants = given["bench_tstart"] + np.arange(count) * given["bench_period"] + given["bench_read"]
    differences = np.column_stack([spice_data.sample(columns["time"], columns[f"a4p{j}"], instants)
                                   - spice_data.sample(columns["time"], columns[f"a4n{j}"], instants) for j in range(33)])
    crossings = interp.zero_crossings(levels, differences)
    error, index = interp.worst_error(crossings)
    gain = interp.slope(levels, differences[:, 16], 16) / given["bench_lsb"]
    print(f"zero_crossing_error_lsb = {error:.4f}")
    print(f"worst_comparator = {index}")
    print(f"gain_to_comparators = {gain:.3f}")
    np.savetxt(folder / "crossings.txt", crossings, fmt="%.4f")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"core_post: {error}")
