"""Share of parts whose fine channels differ by more than the half-rate spur allows"""

import sys

import numpy as np

STEP = 0.2392
LIMIT = 0.287
DRAWS = 2_000_000
SIGMAS = (0.0, 0.03, 0.04, 0.05, 0.058, 0.066, 0.08)


def miss_share(sigma, step=STEP, limit=LIMIT, draws=DRAWS, seed=1):
    """Share of draws of d = (rA - xA) - (rB - xB) with |d| above the limit.

    The search leaves each channel's comparator 16 up to one step below its transition (r, uniform), and
    comparator 16's own offset x moves onto the rest of its channel with the opposite sign.
    """
    generator = np.random.default_rng(seed)
    residual_a = generator.uniform(-step, 0, draws)
    residual_b = generator.uniform(-step, 0, draws)
    offset_a = generator.normal(0, sigma, draws)
    offset_b = generator.normal(0, sigma, draws)
    difference = (residual_a - offset_a) - (residual_b - offset_b)
    return float(np.mean(np.abs(difference) > limit)), float(difference.std())


def main():
    print(f"step {STEP} LSB, limit {LIMIT} LSB, {DRAWS} draws, seed 1", file=sys.stderr)
    print("| Comparator offset sigma (LSB) | Sigma of the channel difference (LSB) | Parts above -55 dBc (%) |")
    print("|---|---|---|")
    for sigma in SIGMAS:
        share, spread = miss_share(sigma)
        print(f"| {sigma:.3f} | {spread:.3f} | {100 * share:.2f} |")


if __name__ == "__main__":
    main()
