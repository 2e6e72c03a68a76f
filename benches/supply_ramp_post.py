"""Trim codes and offsets of the supply-ramp calibration runs"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cal_post  # noqa: E402
from measure import spice_data  # noqa: E402

NAMES = cal_post.NAMES + ["bias_release"]
# The ramp run's probe measures only after the calibration, because cal_short is high from the ramp's end
PHASES = {"ramp": ("after",), "settled": ("before", "after")}


def figures(values, vdd, variant):
    """Offsets, trim codes and bias of one run; the settled run's two probe readings must agree."""
    if variant not in PHASES:
        raise ValueError(f"no run {variant!r}; there are {', '.join(PHASES)}")
    found = cal_post.offsets(values, vdd, PHASES[variant])
    if "before" in PHASES[variant]:
        found["trim_disagreement_lsb"] = cal_post.disagreement(found)
    found["bias_release_mv"] = 1e3 * (values["bias_release"] - values["bias_last"])
    found["bias_vote_mv"] = 1e3 * (values["bias_first"] - values["bias_last"])
    found |= cal_post.isolation(values)
    return found


def main():
    if len(sys.argv) != 2:
        raise ValueError(f"usage: supply_ramp_post.py {'|'.join(PHASES)}")
    variant = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ValueError("SIGNOFF_VDD is not set")
    log = folder / "run.log"
    found = figures(spice_data.log_values(log, NAMES), vdd, variant)
    found |= cal_post.cost(log.read_text(errors="replace"))
    seed = os.environ.get("SIGNOFF_SEED", "?")
    print(f"supply_ramp_post: {variant}, seed {seed}, trim codes A {found['trim_a']} and B {found['trim_b']}, "
          f"offsets after {found['offset_a_after_lsb']:+.4f} and {found['offset_b_after_lsb']:+.4f} LSB")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    # The ramp run has no reading before the calibration, so only the settled run is checked
    if "trim_disagreement_lsb" in found:
        cal_post.check_agreement(found)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"supply_ramp_post: {error}")
