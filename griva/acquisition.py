"""Acquisition into the converter's switched sampling capacitor.

For each track of the converter, the time from the switch closing until the capacitor stays
within half an LSB of the level that the output held before the kick, up to the switch opening.
"""

from dataclasses import dataclass

import numpy as np

from griva.cosim import crossings
from griva.settling import band_exit

# 10 bits over the driver's 1.0 V output span (0.3 to 1.3 V): half an LSB is 0.488 mV
LSB = 1.0 / 1024
BAND = 0.5 * LSB

# Levels of the track clock, as fractions of its high level. The level before the kick is read as
# the clock starts to rise; the switch closes at half the supply; it opens as the clock falls
# through 90 %, before the bootstrapped gate lets its channel charge onto the capacitor.
BEFORE = 0.1
CLOSE = 0.5
OPEN = 0.9


@dataclass
class Track:
    close: float
    open: float
    level: float
    settle: float
    settled: bool
    peak: float
    error_at_open: float

    @property
    def overshoot(self):
        return self.peak - self.level


def tracks(time, output, capacitor, clock, band=BAND):
    """Every track in the trace, in order. The clock's high level is its largest value."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    capacitor = np.asarray(capacitor, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not len(time) == len(output) == len(capacitor) == len(clock):
        raise ValueError("vectors of unequal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    high = float(clock.max())
    if high <= 0:
        raise ValueError("the track clock never rose")

    starts = crossings(time, clock, BEFORE * high, True)
    closes = crossings(time, clock, CLOSE * high, True)
    opens = crossings(time, clock, OPEN * high, False)
    if not len(closes) or len(starts) != len(closes):
        raise ValueError(f"{len(closes)} clock rises through half its level, {len(starts)} through a tenth")

    result = []
    for start, close in zip(starts, closes):
        later = opens[opens > close]
        if not len(later):
            raise ValueError(f"the track that closes at {close:.4g} s never opens")
        end = float(later[0])
        level = float(np.interp(start, time, output))
        inside = (time >= close) & (time <= end)
        if inside.sum() < 3:
            raise ValueError(f"too few samples in the track at {close:.4g} s")
        # the window ends at the opening itself, interpolated unless a time point falls on it
        window_time, window = time[inside], capacitor[inside]
        if end > window_time[-1]:
            window_time = np.append(window_time, end)
            window = np.append(window, np.interp(end, time, capacitor))
        last = np.zeros(len(window), dtype=bool)
        last[-1] = True
        edge = band_exit(window_time, window, last, close, end, window[0], level, band)
        peak = float(max(output[inside].max(), np.interp(end, time, output)))
        result.append(Track(close, end, level, edge.settle, edge.settled, peak, float(window[-1] - level)))
    return result


@dataclass
class Held:
    """A sample that the converter holds, judged against the settled level of its setting."""
    track: Track
    edge: float
    gain4: bool
    at_ready_fall: bool
    reference: float = float("nan")

    @property
    def value(self):
        return self.track.level + self.track.error_at_open

    @property
    def error(self):
        return self.value - self.reference


def held_samples(time, output, capacitor, track_clock, clock, ready, controls, gain4, band=BAND):
    """Every track of the sampled cosim bench, with the setting that ready announced at its edge.

    controls holds the pd and g4 pins. Levels are judged at half of the clock's high level. A
    track belongs to the last rising clock edge before it closes, where ready must be high. Each
    setting's settled level is the output before the kick of its track that comes longest after
    the last move of pd or g4."""
    time = np.asarray(time, dtype=float)
    level = float(np.max(clock)) / 2
    edges = crossings(time, np.asarray(clock, dtype=float), level, True)
    falls = crossings(time, np.asarray(ready, dtype=float), level, False)
    moves = np.sort(np.concatenate([crossings(time, np.asarray(pin, dtype=float), level, None) for pin in controls]))
    if len(edges) < 2:
        raise ValueError("the clock has fewer than two rising edges")
    period = float(np.median(np.diff(edges)))

    result = []
    for track in tracks(time, output, capacitor, track_clock, band):
        before = edges[edges <= track.close]
        if not len(before) or track.close - before[-1] > period / 2:
            raise ValueError(f"the track that closes at {track.close:.4g} s follows no clock edge")
        edge = float(before[-1])
        if np.interp(edge, time, ready) <= level:
            raise ValueError(f"the track at {edge:.4g} s started on an edge with ready low")
        fell = bool(np.any((falls > edge) & (falls < edge + period)))
        result.append(Held(track, edge, bool(np.interp(edge, time, gain4) > level), fell))

    for setting in {sample.gain4 for sample in result}:
        chosen = [sample for sample in result if sample.gain4 == setting]
        quiet = [sample.edge - moves[moves < sample.edge].max(initial=-np.inf) for sample in chosen]
        reference = chosen[int(np.argmax(quiet))].track.level
        for sample in chosen:
            sample.reference = reference
    return result
