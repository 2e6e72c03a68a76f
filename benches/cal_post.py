"""Channel offsets before and after the start-up calibration"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import adc, spice_data, trim  # noqa: E402

# The probe's level spans plus and minus 2 LSB in 128 steps
SPAN_LSB = 4.0
STEPS = 128
LSB_V = adc.LSB
CODES = trim.CODES
MID_CODE = 16
# Shift per trim code from the trim bench (0.2388 to 0.2390 LSB at every corner); a higher code raises
# the transition
TRIM_STEP_LSB = 0.239
# Half a trim step: two probe readings of 1/32 LSB and the spread of the step over a few codes stay
# well inside it, while a stale or double-counted decision moves a reading by 0.5 LSB or more
AGREEMENT_LSB = 0.125
BITS = [f"code_{channel}{bit}" for channel in "ab" for bit in range(5)]
NAMES = (["level_a_before", "level_b_before", "level_a_after", "level_b_after", "probe_done_before",
          "probe_restarted", "probe_done_after", "calibrated", "pin_diff_max", "inner_diff_max", "inner_cm_max",
          "inner_i_integral", "inner_q_integral", "sine_window", "bias_first", "bias_last"]
         + BITS + [f"first_{name}" for name in BITS])
COST = {"analysis_cpu_s": r"Total analysis time \(seconds\)", "timepoints": r"Accepted timepoints",
        "rejected_timepoints": r"Rejected timepoints", "iterations": r"Transient iterations"}


def code(values, prefix, channel, vdd):
    """Trim code of a channel from the voltages of its five bits."""
    return sum(int(values[f"{prefix}{channel}{bit}"] > vdd / 2) << bit for bit in range(5))


def offsets(values, vdd, phases=("before", "after")):
    """Midscale transitions of both channels in the probe's phases, before and after calibration, in LSB, and
    the trim codes."""
    for phase in phases:
        if values[f"probe_done_{phase}"] < 0.5:
            raise ValueError(f"the probe had not finished its search {phase} calibration")
    if values["probe_restarted"] > 0.5:
        raise ValueError("the probe did not restart after calibration, so its second reading is the first")
    if values["calibrated"] < vdd / 2:
        raise ValueError("the calibration logic had not raised cal_done")
    for channel in "ab":
        first = code(values, "first_code_", channel, vdd)
        if first != MID_CODE:
            raise ValueError(f"channel {channel.upper()} had trim code {first}, not {MID_CODE}, before calibration")
    found = {}
    for phase in phases:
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
        found[f"trim_{channel}"] = code(values, "code_", channel, vdd)
    return found


def disagreement(found, step=TRIM_STEP_LSB):
    """Largest distance, in LSB, of a channel's offset after calibration from its offset before, moved by
    the trim step from midscale to the channel's code."""
    worst = 0.0
    for channel in "ab":
        setting = found[f"trim_{channel}"]
        if not isinstance(setting, int) or not 0 <= setting < CODES:
            raise ValueError(f"trim code {setting!r} of channel {channel.upper()} is not a code from 0 to {CODES - 1}")
        before = found[f"offset_{channel}_before_lsb"]
        after = found[f"offset_{channel}_after_lsb"]
        if not (math.isfinite(before) and math.isfinite(after)):
            raise ValueError(f"an offset of channel {channel.upper()} is not a number")
        worst = max(worst, abs(after - (before + (setting - MID_CODE) * step)))
    return worst


def check_agreement(found):
    """Fail a seed whose offsets before and after calibration disagree through the trim step."""
    if found["trim_disagreement_lsb"] > AGREEMENT_LSB:
        raise ValueError(f"the offsets before and after calibration disagree by {found['trim_disagreement_lsb']:.3f} "
                         f"LSB with the trim step of {TRIM_STEP_LSB} LSB a code, more than {AGREEMENT_LSB}")


def isolation(values):
    """The sine at the pins and what reaches the inner lines during the search: the largest difference and
    common mode, and the amplitude of the part of the difference that follows the sine, from its products
    with the sine and the cosine integrated over whole cycles."""
    window = values["sine_window"]
    if not window > 0:
        raise ValueError(f"the sine's window of {window} s is not a length")
    following = 2 / window * math.hypot(values["inner_i_integral"], values["inner_q_integral"])
    return {"pin_diff_max_v": values["pin_diff_max"], "inner_diff_max_lsb": values["inner_diff_max"] / LSB_V,
            "inner_cm_max_mv": 1e3 * values["inner_cm_max"], "inner_sine_uv": 1e6 * following}


def cost(text):
    """CPU seconds, accepted and rejected time points and Newton iterations from ngspice's rusage."""
    found = {}
    for name, label in COST.items():
        match = re.findall(rf"^{label}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise ValueError(f"the log gives no '{label.replace(chr(92), '')}'")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise ValueError(f"'{match[-1]}' is not a number") from None
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ValueError("SIGNOFF_VDD is not set")
    log = folder / "run.log"
    values = spice_data.log_values(log, NAMES)
    found = offsets(values, vdd)
    found["trim_disagreement_lsb"] = disagreement(found)
    found |= isolation(values)
    found["bias_change_pct"] = 100 * (values["bias_first"] / values["bias_last"] - 1)
    found |= cost(log.read_text(errors="replace"))
    seed = os.environ.get("SIGNOFF_SEED", "?")
    print(f"cal_post: seed {seed}, trim codes A {found['trim_a']} and B {found['trim_b']}, offsets before "
          f"{found['offset_a_before_lsb']:+.4f} and {found['offset_b_before_lsb']:+.4f} LSB, after "
          f"{found['offset_a_after_lsb']:+.4f} and {found['offset_b_after_lsb']:+.4f} LSB")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    check_agreement(found)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"cal_post: {error}")
