"""The datasheet timing of a macro, read from its characterised timing file."""

import math
import tomllib
from pathlib import Path

# a hold may be zero or negative, every other figure must be positive
KEYS = ("setup_ns", "hold_ns", "enable_hold_ns", "high_ns", "low_ns", "clock_q_ns")
SIGNED = {"hold_ns", "enable_hold_ns"}


class TimingError(Exception):
    pass


def load(path):
    """The figures of KEYS in ns; keys the file holds beyond them are ignored."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TimingError(f"cannot read the timing file {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TimingError(f"the timing file {path} is not TOML: {error}") from None

    missing = [key for key in KEYS if key not in table]
    if missing:
        raise TimingError(f"the timing file {path} has no {', '.join(missing)}")
    values = {}
    for key in KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TimingError(f"the timing file {path}: {key} is {value!r}, not a finite number")
        if key not in SIGNED and value <= 0:
            raise TimingError(f"the timing file {path}: {key} is {value!r}, and must be positive")
        values[key] = float(value)
    return values
