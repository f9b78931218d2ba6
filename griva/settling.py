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


def settling_time(time, output, edge, end, step, accuracy=ACCURACY):
    """Time from edge until the output stays within accuracy x |step| of its final value."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if not time[0] <= edge < end <= time[-1] * (1 + 1e-12):
        raise ValueError(f"edge window {edge:.4g} to {end:.4g} s lies outside the trace")
    if step == 0:
        raise ValueError("expected step size is zero")

    inside = (time >= edge) & (time <= end)
    window_time = time[inside]
    window = output[inside]
    tail = window_time >= end - FINAL_FRACTION * (end - edge)
    if tail.sum() < 2 or len(window) < 3:
        raise ValueError(f"too few samples after the edge at {edge:.4g} s")

    final = float(window[tail].mean())
    before = output[time < edge]
    initial = float(before[-1] if len(before) else output[0])

    # A stuck output would read as settled at once, so a step that misses its size fails.
    if abs(abs(final - initial) - abs(step)) > STEP_TOLERANCE * abs(step):
        raise ValueError(
            f"output moves {final - initial:+.4g} V at the edge at {edge:.4g} s, expected {abs(step):.4g} V"
        )

    band = accuracy * abs(step)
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


def worse_edge(time, output, edges, step, stop=None, accuracy=ACCURACY):
    """Measure one rising and one falling edge and return (worse Edge, rise Edge, fall Edge)."""
    time = np.asarray(time, dtype=float)
    if len(edges) != 2:
        raise ValueError(f"need two edges, got {len(edges)}")
    first, second = sorted(float(edge) for edge in edges)
    end = float(time[-1]) if stop is None else float(stop)
    if not first < second < end:
        raise ValueError(f"edges {first:.4g} and {second:.4g} s must both come before {end:.4g} s")

    measured = [
        settling_time(time, output, first, second, step, accuracy),
        settling_time(time, output, second, end, step, accuracy),
    ]
    rising = [edge for edge in measured if edge.rising]
    falling = [edge for edge in measured if not edge.rising]
    if len(rising) != 1:
        raise ValueError("the output does not rise at one edge and fall at the other")

    rise, fall = rising[0], falling[0]
    worse = rise if rise.settle >= fall.settle else fall
    return worse, rise, fall
