"""Reading ngspice output"""

import math
import re
from pathlib import Path

import numpy as np

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def log_values(path, names):
    """The last 'name = number' of each name in a log; a missing or unreadable one is an error."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"{path} does not give {', '.join(missing)}")
    return found


def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: a row is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise ValueError(f"{path}: expected rows of {len(header)} numbers")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in names}


def sample(time, values, instants):
    """Values at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"an instant lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)
