"""The driver under its controller: when ready rises against the output's settling, and whether
the output stays in its band through every clock cycle that began with ready high."""

from dataclasses import dataclass

import numpy as np

from griva.settling import band_exit

# band of the output around the level it settles to in each setting
ACCURACY = 0.001

# the settled level is the mean over this last fraction of a ready-high stretch
FINAL_FRACTION = 0.1


@dataclass
class Stretch:
    """One stretch of ready high, from the control move before it to ready's fall."""
    move: float
    rise: float
    fall: float
    final: float
    entry: float

    @property
    def margin(self):
        return self.rise - self.entry


@dataclass
class Cosim:
    stretches: list
    cycles: int
    cycles_out_of_band: int


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level, upward or downward."""
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def band_entry(time, output, start, end, final, band):
    """Time after which the output stays within band of final up to end (start if always inside,
    end if outside at end)."""
    inside = (time >= start) & (time <= end)
    window_time, window = time[inside], output[inside]
    last = window_time >= window_time[-1]
    result = band_exit(window_time, window, last, start, end, float(window[0]), final, band)
    return start + result.settle if result.settled else end


def analyse(time, output, clock, ready, controls, supply):
    """Stretches of ready high and the clock cycles that began with ready high.

    controls holds the pd and g4 pins; every level is judged at half the final supply."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    level = float(supply[-1]) / 2
    if level <= 0:
        raise ValueError("the supply never came up")

    moves = np.sort(np.concatenate([crossings(time, np.asarray(pin, dtype=float), level, None) for pin in controls]))
    rises = crossings(time, ready, level, True)
    falls = crossings(time, ready, level, False)
    if len(rises) == 0:
        raise ValueError("ready never rose")

    stretches = []
    for rise in rises:
        before = moves[moves < rise]
        if len(before) == 0:
            raise ValueError(f"ready rose at {rise:.4g} s before any control moved")
        after = falls[falls > rise]
        fall = float(after[0]) if len(after) else float(time[-1])
        tail = (time >= fall - FINAL_FRACTION * (fall - rise)) & (time <= fall)
        if tail.sum() < 2:
            raise ValueError(f"too few samples before ready fell at {fall:.4g} s")
        final = float(output[tail].mean())
        band = ACCURACY * abs(final)
        entry = band_entry(time, output, float(before[-1]), rise, final, band)
        if entry >= rise:
            # outside the band when ready rose: the entry is the first one after it
            later = (time > rise) & (time <= fall) & (np.abs(output - final) <= band)
            entry = float(time[later][0]) if later.any() else fall
        stretches.append(Stretch(float(before[-1]), float(rise), fall, final, entry))

    # A converter registers ready at the clock edge, so a cycle began with ready high if ready
    # was high at the edge, even where the controller lowers it just after.
    edges = crossings(time, np.asarray(clock, dtype=float), level, True)
    cycles = out_of_band = 0
    for start, end in zip(edges[:-1], edges[1:]):
        if np.interp(start, time, ready) <= level:
            continue
        owner = [stretch for stretch in stretches if stretch.rise <= start <= stretch.fall]
        if not owner:
            raise ValueError(f"ready is high at the edge at {start:.4g} s outside every stretch")
        stretch = owner[0]
        inside = (time >= start) & (time <= end)
        cycles += 1
        if np.any(np.abs(output[inside] - stretch.final) > ACCURACY * abs(stretch.final)):
            out_of_band += 1
    return Cosim(stretches, cycles, out_of_band)
