"""Block figures for the real-number model"""

import math
import re
from pathlib import Path

import numpy as np

LSB_MV = 1000 * 1.2 / 256
BOLTZMANN = 1.380649e-23
FINE_COMPARATORS = 33
COARSE_COMPARATORS = 15
TRIM_CODES = 32

NAMES = (["lsb_mv", "temp_c"]
         + [f"zc_error_{j}" for j in range(FINE_COMPARATORS)] + ["core_gain"]
         + [f"coarse_error_{k}" for k in range(COARSE_COMPARATORS)] + ["coarse_gain"]
         + [f"trim_shift_{k}" for k in range(TRIM_CODES)]
         + ["comparator_offset_sigma_mv", "comparator_offset_mean_mv", "comparator_noise_uv",
            "sampling_noise_uv", "sample_delay_ns", "channel_skew_sigma_ps", "channel_gain_sigma"])

_ARRAY_LINE = re.compile(r"^\s*comparator_(\d+)\s*=(.*)$")
_PARAMETER_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_PLAIN_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def rising_edges(time, values, level):
    """Instants at which the values rise through the level, by linear interpolation."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError(f"time and values need one equal row each, got {time.shape} and {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not a number")
    index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def coarse_crossings(below, above, step, lsb):
    """Zero crossing of each coarse comparator input from readings at -step and +step LSB around its
    threshold: (crossing in LSB from the threshold, gain in V/V)."""
    below, above = np.asarray(below, dtype=float), np.asarray(above, dtype=float)
    if below.shape != above.shape or below.ndim != 1 or len(below) == 0:
        raise ValueError(f"readings of shapes {below.shape} and {above.shape} do not pair up")
    if not (np.all(np.isfinite(below)) and np.all(np.isfinite(above))):
        raise ValueError("a comparator input is not a number")
    rise = above - below
    if np.any(rise <= 0):
        raise ValueError(f"coarse comparator {int(np.argmax(rise <= 0))} does not rise with the input")
    if np.any(below >= 0) or np.any(above <= 0):
        raise ValueError("a coarse comparator does not cross zero between the two readings")
    return -step - 2 * step * below / rise, rise / (2 * step * lsb)


def check_trim_direction(shift):
    """The interface's sign: a larger trim code moves the channel's transitions to a higher input."""
    shift = np.asarray(shift, dtype=float)
    if shift.shape != (TRIM_CODES,) or not np.all(np.isfinite(shift)):
        raise ValueError(f"expected {TRIM_CODES} finite shifts, got shape {shift.shape}")
    if not np.all(np.diff(shift) > 0):
        raise ValueError("the transitions do not move to a higher input at every larger trim code")


def parse_array(text, count):
    """Trip level (mV at the source), coupling and out-of-range count of each comparator of the array,
    from lines 'comparator_k = trip coupling wrong' for k = 1 to count."""
    found = {}
    for line in text.splitlines():
        match = _ARRAY_LINE.match(line)
        if not match:
            continue
        index = int(match[1])
        words = match[2].split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"comparator {index}: not three numbers: {match[2].strip()!r}") from None
        if len(numbers) != 3 or not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"comparator {index}: not three numbers: {match[2].strip()!r}")
        if index in found:
            raise ValueError(f"comparator {index} is reported twice")
        found[index] = numbers
    missing = [index for index in range(1, count + 1) if index not in found]
    if missing or len(found) != count:
        raise ValueError(f"the array reports {len(found)} of {count} comparators")
    table = np.array([found[index] for index in range(1, count + 1)])
    return table[:, 0], table[:, 1], table[:, 2]


def offset_statistics(trips, couplings):
    """Mean and sigma over the array of the offsets at the comparator pins, each trip level at the source
    times its own coupling to the pins."""
    trips, couplings = np.asarray(trips, dtype=float), np.asarray(couplings, dtype=float)
    if trips.shape != couplings.shape or trips.ndim != 1 or len(trips) < 2:
        raise ValueError(f"need two or more trips with their couplings, got {trips.shape} and {couplings.shape}")
    if not (np.all(np.isfinite(trips)) and np.all(np.isfinite(couplings))):
        raise ValueError("a trip level or coupling is not a number")
    if np.any(couplings <= 0) or np.any(couplings > 1):
        raise ValueError("a coupling to the pins lies outside 0 to 1")
    offsets = trips * couplings
    return float(offsets.mean()), float(offsets.std(ddof=1))


def sampling_instant(center, rate, held):
    """Instant at which a ramp of this rate through zero at center had the held value."""
    if not rate > 0:
        raise ValueError(f"the ramp rate {rate} is not positive")
    return center + held / rate


def channel_fronts(offset, ramp, plus, minus, rate, level):
    """Gain and sampling instant of each channel front from its held values: a zero input, a ramp of this rate
    (V/s) through zero at the bench's centre, and settled inputs of plus and minus level (V). Returns the gains
    and the instants (s) against the centre."""
    values = [np.asarray(value, dtype=float) for value in (offset, ramp, plus, minus)]
    if any(value.shape != values[0].shape for value in values) or values[0].ndim != 1 or len(values[0]) < 2:
        raise ValueError(f"need two or more fronts with four held values each, got {[v.shape for v in values]}")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ValueError("a held value is not a number")
    if not (rate > 0 and level > 0):
        raise ValueError(f"the ramp rate {rate} and the level {level} must be positive")
    offset, ramp, plus, minus = values
    gains = (plus - minus) / (2 * level)
    if np.any(gains <= 0.5) or np.any(gains > 1.5):
        raise ValueError(f"a front's gain lies outside 0.5 to 1.5: {gains}")
    return gains, (ramp - offset) / (gains * rate)


def channel_mismatch(gains, instants):
    """Sigma over the fronts of the sampling instant (ps) and of the gain relative to its mean."""
    gains, instants = np.asarray(gains, dtype=float), np.asarray(instants, dtype=float)
    if gains.shape != instants.shape or gains.ndim != 1 or len(gains) < 2:
        raise ValueError(f"need two or more gains with their instants, got {gains.shape} and {instants.shape}")
    return float(1e12 * instants.std(ddof=1)), float(gains.std(ddof=1) / gains.mean())


def kt_over_c_uv(capacitance, temp_c):
    """Differential kT/C noise (uV rms) of a pair of sampling capacitors."""
    if not capacitance > 0:
        raise ValueError(f"the sampling capacitance {capacitance} is not positive")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ValueError(f"temperature {temp_c} C lies below absolute zero")
    return 1e6 * math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def write_params(path, values, comments=()):
    """Write every parameter as 'name = value', after the comment lines."""
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ValueError(f"parameters missing: {missing}, unknown: {extra}")
    for name in NAMES:
        if not math.isfinite(float(values[name])):
            raise ValueError(f"{name} is not a number: {values[name]}")
    lines = [f"# {comment}" for comment in comments] + [f"{name} = {float(values[name]):.6g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a file written by write_params; a missing, repeated, unknown or non-numeric one is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _PARAMETER_LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not 'name = value': {line!r}")
        name = match[1]
        if name not in NAMES:
            raise ValueError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        if not _PLAIN_NUMBER.match(match[2]):
            raise ValueError(f"{path}:{number}: {name} is not a plain number: {match[2]!r}")
        values[name] = float(match[2])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path} does not give {', '.join(missing)}")
    return values
