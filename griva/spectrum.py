"""Harmonic distortion of a transient by coherent sampling."""

from dataclasses import dataclass
from math import gcd

import numpy as np
from scipy.interpolate import CubicSpline

POWER_FLOOR = 1e-30


@dataclass
class Distortion:
    thd_dbc: float
    sfdr_db: float
    fundamental: float
    harmonics_dbc: dict[int, float]


def distortion(time, signal, f0, cycles=4, harmonics=9):
    """THD and SFDR over the last whole periods of f0, rectangular window."""
    if harmonics < 2:
        raise ValueError("need harmonics >= 2")
    time, signal, start, span = _last_periods(time, signal, f0, cycles)
    samples = uniform_window(time, signal, start, span, 32 * harmonics * cycles)
    return _figures(samples, cycles, harmonics)


def coherent_spectrum(time, signal, f0, cycles, points, harmonics=9):
    """THD and SFDR of exactly points samples over the last cycles periods of f0.

    The trace is resampled on a cubic spline; cycles and points must share no factor, so that
    every sample falls on its own phase of the sine."""
    if harmonics < 2 or points < 2 * harmonics * cycles:
        raise ValueError("need harmonics >= 2 and points above the last harmonic")
    if gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points repeat the same phases")
    time, signal, start, span = _last_periods(time, signal, f0, cycles)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if np.count_nonzero(time >= start) < points:
        raise ValueError(f"the trace holds fewer samples than the {points} points of the spectrum")
    grid = start + np.arange(points) * (span / points)
    near = max(int(np.searchsorted(time, start)) - 3, 0)
    return _figures(CubicSpline(time[near:], signal[near:])(grid), cycles, harmonics)


def _last_periods(time, signal, f0, cycles):
    """The trace as vectors, and the start and length of its last cycles periods of f0."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be vectors of one length")
    if f0 <= 0 or cycles < 1:
        raise ValueError("need f0 > 0 and cycles >= 1")
    span = cycles / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise ValueError(
            f"trace is {time[-1] - time[0]:.4g} s long, {cycles} periods of {f0:.4g} Hz need {span:.4g} s"
        )
    return time, signal, start, span


def _figures(samples, cycles, harmonics):
    count = len(samples)

    # Spectrum
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count
    if amplitude[cycles] <= 0:
        raise ValueError("no fundamental in the window")
    power = np.maximum(amplitude**2, POWER_FLOOR)
    fundamental = power[cycles]
    bins = [h * cycles for h in range(2, harmonics + 1) if h * cycles < len(power)]
    spurs = np.delete(power[1:], cycles - 1)

    return Distortion(
        thd_dbc=float(10 * np.log10(power[bins].sum() / fundamental)),
        sfdr_db=float(10 * np.log10(fundamental / spurs.max())),
        fundamental=float(amplitude[cycles]),
        harmonics_dbc={k // cycles: float(10 * np.log10(power[k] / fundamental)) for k in bins},
    )


def uniform_window(time, signal, start, span, minimum):
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    if abs(time[first + 1] - start) < abs(time[first] - start):
        first += 1
    steps = np.diff(time[first:])
    if np.any(steps <= 0):
        raise ValueError("time must rise strictly inside the window")

    step = steps.mean()
    count = round(span / step)
    uniform = (
        count >= minimum
        and np.allclose(steps, step, rtol=1e-6, atol=0)
        and abs(time[first] - start) <= 1e-6 * step
    )
    if uniform:
        return signal[first:first + count]

    # Non-uniform steps
    count = max(len(steps), minimum)
    grid = start + np.arange(count) * (span / count)
    near = max(first - 3, 0)
    if np.any(np.diff(time[near:first + 1]) <= 0):
        raise ValueError("time must rise strictly inside the window")
    return CubicSpline(time[near:], signal[near:])(grid)
