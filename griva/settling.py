"""Settling time of step edges to a band around the final value."""

from dataclasses import dataclass

import numpy as np

ACCURACY = 0.001
FINAL_FRACTION = 0.1
STEP_TOLERANCE = 0.1


@dataclass
class Edge:
    edge: float
    settle: float
    settled: bool
    rising: bool
    initial: float
    final: float


def edge_window(time, output, edge, end):
    """Samples from edge to end, the mean of the window's last tenth and the level before the edge."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if not time[0] <= edge < end <= time[-1] * (1 + 1e-12):
        raise ValueError(f"edge window {edge:.4g} to {end:.4g} s lies outside the trace")

    inside = (time >= edge) & (time <= end)
    window_time = time[inside]
    window = output[inside]
    tail = window_time >= end - FINAL_FRACTION * (end - edge)
    if tail.sum() < 2 or len(window) < 3:
        raise ValueError(f"too few samples after the edge at {edge:.4g} s")

    final = float(window[tail].mean())
    before = output[time < edge]
    initial = float(before[-1] if len(before) else output[0])
    return window_time, window, tail, initial, final


def settling_time(time, output, edge, end, step, accuracy=ACCURACY, of_final=False):
    """Time from edge until the output stays within a band around its final value.

    The band is accuracy x |step|, or accuracy x |final value| with of_final.
    """
    if step == 0:
        raise ValueError("expected step size is zero")
    window_time, window, tail, initial, final = edge_window(time, output, edge, end)

    # A stuck output would read as settled at once, so a step that misses its size fails.
    if abs(abs(final - initial) - abs(step)) > STEP_TOLERANCE * abs(step):
        raise ValueError(
            f"output moves {final - initial:+.4g} V at the edge at {edge:.4g} s, expected {abs(step):.4g} V"
        )

    band = accuracy * abs(final if of_final else step)
    return band_exit(window_time, window, tail, edge, end, initial, final, band)


def recovery_time(time, output, edge, end, target, accuracy=ACCURACY, level_tolerance=STEP_TOLERANCE):
    """Time from edge until the output stays within accuracy x |target| of its final value.

    The final value must lie within level_tolerance x |target| of target, and the output must
    start outside the band.
    """
    if target == 0:
        raise ValueError("target level is zero")
    window_time, window, tail, initial, final = edge_window(time, output, edge, end)
    if abs(final - target) > level_tolerance * abs(target):
        raise ValueError(f"output ends at {final:.4g} V after the edge at {edge:.4g} s, expected {target:.4g} V")

    band = accuracy * abs(target)
    if abs(initial - final) <= band:
        raise ValueError(f"output already at {initial:.4g} V before the edge at {edge:.4g} s")
    return band_exit(window_time, window, tail, edge, end, initial, final, band)


def band_exit(window_time, window, tail, edge, end, initial, final, band):
    outside = np.abs(window - final) > band
    result = Edge(edge, end - edge, False, final > initial, initial, final)
    if outside[tail].any():
        return result

    result.settled = True
    if not outside.any():
        result.settle = 0.0
        return result

    # Interpolate the band crossing so that coarse time steps do not round the figure up.
    last = int(np.flatnonzero(outside)[-1])
    error = np.abs(window[last:last + 2] - final)
    fraction = (error[0] - band) / (error[0] - error[1])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    result.settle = float(crossing - edge)
    return result


def distance_after(time, output, edge, delay):
    """|output - final| at delay after the edge, interpolated; a slow tail shows here before it
    moves the settling time."""
    time = np.asarray(time, dtype=float)
    at = edge.edge + delay
    if not edge.edge < at <= time[-1]:
        raise ValueError(f"{delay * 1e9:.4g} ns after the edge at {edge.edge:.4g} s lies outside the trace")
    return abs(float(np.interp(at, time, np.asarray(output, dtype=float))) - edge.final)


def worse_edge(time, output, edges, step, stop=None, accuracy=ACCURACY, of_final=False):
    """Measure one rising and one falling edge and return (worse Edge, rise Edge, fall Edge)."""
    time = np.asarray(time, dtype=float)
    if len(edges) != 2:
        raise ValueError(f"need two edges, got {len(edges)}")
    first, second = sorted(float(edge) for edge in edges)
    end = float(time[-1]) if stop is None else float(stop)
    if not first < second < end:
        raise ValueError(f"edges {first:.4g} and {second:.4g} s must both come before {end:.4g} s")

    measured = [
        settling_time(time, output, first, second, step, accuracy, of_final),
        settling_time(time, output, second, end, step, accuracy, of_final),
    ]
    rising = [edge for edge in measured if edge.rising]
    falling = [edge for edge in measured if not edge.rising]
    if len(rising) != 1:
        raise ValueError("the output does not rise at one edge and fall at the other")

    rise, fall = rising[0], falling[0]
    worse = rise if rise.settle >= fall.settle else fall
    return worse, rise, fall
