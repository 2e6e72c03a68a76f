"""Channel offsets before and after the start-up calibration"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import spice_data  # noqa: E402

# The probe's level spans plus and minus 2 LSB in 128 steps
SPAN_LSB = 4.0
STEPS = 128
NAMES = ["level_a_before", "level_b_before", "level_a_after", "level_b_after", "probe_done_before",
         "probe_done_after", "calibrated"] + [f"code_{channel}{bit}" for channel in "ab" for bit in range(5)]


def offsets(values, vdd):
    """Midscale transitions of both channels before and after calibration, in LSB, and the trim codes."""
    for phase in ("before", "after"):
        if values[f"probe_done_{phase}"] < 0.5:
            raise ValueError(f"the probe had not finished its search {phase} calibration")
    if values["calibrated"] < vdd / 2:
        raise ValueError("the calibration logic had not raised cal_done")
    found = {}
    for phase in ("before", "after"):
        for channel in "ab":
            level = values[f"level_{channel}_{phase}"]
            step = round(level * STEPS - 0.5)
            if abs(level * STEPS - 0.5 - step) > 0.05:
                raise ValueError(f"level_{channel}_{phase} = {level} is not a level the probe sets")
            if step in (0, STEPS - 1):
                raise ValueError(f"the transition of channel {channel.upper()} {phase} calibration lies at the end of "
                                 f"the probe's range, beyond {SPAN_LSB / 2} LSB")
            found[f"offset_{channel}_{phase}_lsb"] = (level - 0.5) * SPAN_LSB
        found[f"mismatch_{phase}_lsb"] = abs(found[f"offset_a_{phase}_lsb"] - found[f"offset_b_{phase}_lsb"])
    for channel in "ab":
        found[f"trim_{channel}"] = sum(int(values[f"code_{channel}{bit}"] > vdd / 2) << bit for bit in range(5))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ValueError("SIGNOFF_VDD is not set")
    found = offsets(spice_data.log_values(folder / "run.log", NAMES), vdd)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"cal_post: {error}")
