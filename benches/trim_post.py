"""Trim step and range from the preamp inputs"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import spice_data, trim  # noqa: E402

PARAMETERS = ["bench_period", "bench_tstart", "bench_read", "bench_delta", "bench_conversions", "bench_lsb"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    given = spice_data.log_values(folder / "run.log", PARAMETERS)
    columns = spice_data.table(folder / "trim.dat", ["time", "gp", "gn"])
    shift, attenuation = trim.bench_shifts(given, columns)
    step, reach = trim.figures(shift / given["bench_lsb"])
    print(f"step_lsb = {step:.4f}")
    print(f"range_lsb = {reach:.4f}")
    print(f"mean_step_lsb = {np.mean(np.abs(np.diff(shift))) / given['bench_lsb']:.4f}")
    print(f"attenuation = {attenuation:.4f}")
    np.savetxt(folder / "shifts.txt", shift / given["bench_lsb"], fmt="%.4f")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"trim_post: {error}")
