"""Level crossings of sampled waveforms."""

import numpy as np

from measure import MeasurementError

DIRECTIONS = ("rising", "falling")


def first_crossing(time, voltage, level, direction):
    """Time of the first crossing of level in the given direction, or None if there is none."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise MeasurementError("time and voltage must be equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.isfinite(level)):
        raise MeasurementError("waveform or level holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")

    before, after = voltage[:-1], voltage[1:]
    if direction == "rising":
        crossed = (before < level) & (after >= level)
    else:
        crossed = (before > level) & (after <= level)
    if not np.any(crossed):
        return None

    k = int(np.argmax(crossed))
    t0, t1 = time[k], time[k + 1]
    v0, v1 = voltage[k], voltage[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
