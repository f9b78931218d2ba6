"""Start-up time: when the output last enters a band around its target."""

from dataclasses import dataclass

import numpy as np

TARGET = 0.80
BAND = 0.01


@dataclass
class Startup:
    settle: float
    settled: bool
    final: float


def startup_time(time, output, target=TARGET, band=BAND):
    """Time from t = 0 after which the output stays within band x |target| of target."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and output must be vectors of one length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if target == 0 or band <= 0:
        raise ValueError("need a non-zero target and a positive band")

    limit = band * abs(target)
    outside = np.abs(output - target) > limit
    final = float(output[-1])
    if outside[-1]:
        return Startup(float(time[-1]), False, final)
    if not outside.any():
        return Startup(float(time[0]), True, final)

    # Band crossing
    last = int(np.flatnonzero(outside)[-1])
    error = np.abs(output[last:last + 2] - target)
    fraction = (error[0] - limit) / (error[0] - error[1])
    return Startup(float(time[last] + fraction * (time[last + 1] - time[last])), True, final)
