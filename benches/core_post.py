"""Interpolation accuracy and gain of the core"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import interp, spice_data  # noqa: E402

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    given = spice_data.log_values(folder / "run.log", interp.BENCH_PARAMETERS)
    columns = spice_data.table(folder / "core.dat", interp.bench_columns())
    crossings, gain = interp.bench_crossings(given, columns)
    error, index = interp.worst_error(crossings)
    print(f"zero_crossing_error_lsb = {error:.4f}")
    print(f"worst_comparator = {index}")
    print(f"gain_to_comparators = {gain:.3f}")
    np.savetxt(folder / "crossings.txt", crossings, fmt="%.4f")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"core_post: {error}")
