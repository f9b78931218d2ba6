"""Loop gain figures: unity-gain frequency, phase margin and open-loop gain."""

from dataclasses import dataclass

import numpy as np

# A dominant pole below the sweep leaves up to 90 degrees at the lowest frequency, a
# sign error 180, so we refuse anything past 120.
LOW_PHASE_LIMIT = 120.0


@dataclass
class Loop:
    unity_gain: float
    phase_margin: float
    open_loop_gain_db: float


def _checked(frequency, loop_gain):
    frequency = np.real(np.asarray(frequency)).astype(float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ValueError("frequency and loop gain must be vectors of one length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rise strictly")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is zero at some frequency")
    return frequency, loop_gain


def phase_degrees(frequency, loop_gain):
    """Unwrapped phase of T, shifted by whole turns so that it starts within 180 degrees of 0."""
    frequency, loop_gain = _checked(frequency, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise ValueError(
            f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
            "not near 0 as negative feedback needs; check the sign of T"
        )
    return phase


def unity_gain(frequency, loop_gain):
    """First 0 dB crossing of |T| going down, and the phase there, interpolated in log f."""
    frequency, loop_gain = _checked(frequency, loop_gain)
    phase = phase_degrees(frequency, loop_gain)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    down = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if len(down) == 0:
        raise ValueError(
            f"|T| never crosses 0 dB going down between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz"
        )

    k = int(down[0])
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(10**log_f), float(crossing_phase)


def phase_margin(frequency, loop_gain):
    _, phase = unity_gain(frequency, loop_gain)
    return 180.0 + phase


def gain_at(frequency, loop_gain, target):
    """|T| in dB at target, interpolated in log f."""
    frequency, loop_gain = _checked(frequency, loop_gain)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    return float(np.interp(np.log10(target), np.log10(frequency), magnitude))


def open_loop_gain_db(frequency, loop_gain, beta):
    """A0 = |T| / |beta| at the lowest frequency, in dB."""
    frequency, loop_gain = _checked(frequency, loop_gain)
    beta = np.broadcast_to(np.asarray(beta, dtype=complex), loop_gain.shape)
    if beta[0] == 0:
        raise ValueError("beta is zero at the lowest frequency")
    return float(20 * np.log10(np.abs(loop_gain[0]) / np.abs(beta[0])))


def loop_figures(frequency, loop_gain, beta):
    crossing, phase = unity_gain(frequency, loop_gain)
    return Loop(crossing, 180.0 + phase, open_loop_gain_db(frequency, loop_gain, beta))
