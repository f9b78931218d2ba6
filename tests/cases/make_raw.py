"""Synthetic traces and ngspice-style raw files for the tests: python3 tests/cases/make_raw.py FOLDER."""

import sys
from pathlib import Path

import numpy as np

# Sine with set harmonics
F0 = 100e3
AMPLITUDE = 0.5
OFFSET = 0.9
HARMONICS_DBC = {2: -60.0, 3: -70.0}
THD_DBC = 10 * np.log10(sum(10 ** (level / 10) for level in HARMONICS_DBC.values()))

# Ringing steps
STEP = 0.5
LOW = 0.65
EDGES = (1e-6, 3e-6)
STEP_STOP = 5e-6
RISE = {"tau": 20e-9, "ring": 40e6}
FALL = {"tau": 35e-9, "ring": 25e6}

# Gain change: 0.6 V to 1.2 V and back, plain exponentials
GAIN_LEVELS = (0.6, 1.2)
GAIN_EDGES = (2e-6, 4e-6)
GAIN_STOP = 6e-6
GAIN_UP = {"tau": 30e-9, "ring": 0.0}
GAIN_DOWN = {"tau": 20e-9, "ring": 0.0}

# Overload: held at the wall, then back to 1.0 V
WALL = 1.75
RECOVERY_TARGET = 1.0
RECOVERY_EDGE = 3e-6
RECOVERY_STOP = 5e-6
RECOVERY_TAU = 25e-9

# Two-pole loop
BETA = 0.5
OPEN_LOOP_GAIN = 10 ** (70 / 20)
POLES = (5e3, 13.7e6)

# Start-up
TARGET = 0.8
RAMP = 1e-6
STARTUP_TAU = 1e-6
STARTUP_STOP = 20e-6
STARTUP_TIME = RAMP + STARTUP_TAU * np.log(100)


def write_raw(path, vectors, plotname, binary=True, title="griva test case"):
    """Write vectors (first one the scale) in the layout ngspice uses."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    is_complex = np.iscomplexobj(table)
    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    kinds = {"time": "time", "frequency": "frequency"}
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]

    if binary:
        lines.append("Binary:")
        data = table.astype(complex if is_complex else float).astype("<c16" if is_complex else "<f8")
        Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
        return

    lines.append("Values:")
    for point, row in enumerate(table):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}" for value in row]
        lines.append(f" {point}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_time(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * mean_step, 1.5 * mean_step, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(cycles_total=6, seed=1):
    time = uneven_time(cycles_total / F0, 20e-9, seed)
    phase = 2 * np.pi * F0 * time
    signal = OFFSET + AMPLITUDE * np.sin(phase) + 0.05 * np.exp(-time / 1e-6)
    for order, level in HARMONICS_DBC.items():
        signal += AMPLITUDE * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return time, signal


def ringing(time, edge, start, step, tau, ring):
    after = np.clip(time - edge, 0, None)
    return np.where(time < edge, start, start + step - step * np.exp(-after / tau) * np.cos(2 * np.pi * ring * after))


def steps(rise=RISE, fall=FALL, seed=2):
    time = uneven_time(STEP_STOP, 0.5e-9, seed)
    time = np.unique(np.concatenate((time, EDGES)))
    output = ringing(time, EDGES[0], LOW, STEP, **rise)
    falling = ringing(time, EDGES[1], 0.0, -STEP, **fall)
    return time, np.where(time < EDGES[1], output, output[-1] + falling)


def gain_steps(up=GAIN_UP, down=GAIN_DOWN, seed=4):
    low, high = GAIN_LEVELS
    time = uneven_time(GAIN_STOP, 0.5e-9, seed)
    time = np.unique(np.concatenate((time, GAIN_EDGES)))
    output = ringing(time, GAIN_EDGES[0], low, high - low, **up)
    falling = ringing(time, GAIN_EDGES[1], 0.0, low - high, **down)
    return time, np.where(time < GAIN_EDGES[1], output, output[-1] + falling)


def recovery(held=WALL, final=RECOVERY_TARGET, seed=5):
    time = uneven_time(RECOVERY_STOP, 0.5e-9, seed)
    time = np.unique(np.append(time, RECOVERY_EDGE))
    return time, ringing(time, RECOVERY_EDGE, held, final - held, RECOVERY_TAU, 0.0)


def two_pole_loop(points_per_decade=20, poles=POLES, loop_gain=BETA * OPEN_LOOP_GAIN):
    frequency = np.logspace(1, 9, 8 * points_per_decade + 1)
    response = np.full(frequency.shape, loop_gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return frequency, response


def two_pole_exact(loop_gain, poles):
    """Exact crossover and phase margin of T0 / ((1 + jf/p1)(1 + jf/p2))."""
    p1, p2 = poles
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - loop_gain**2
    crossing = np.sqrt((-b + np.sqrt(b**2 - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    return crossing, margin


def startup(final=TARGET, seed=3):
    time = uneven_time(STARTUP_STOP, 10e-9, seed)
    after = np.clip(time - RAMP, 0, None)
    return time, final * (1 - np.exp(-after / STARTUP_TAU))


# Acquisition: tracks of 250 ns from 1 and 2 us with 0.3 ns clock edges; the output takes the
# kick and settles back exponentially while the capacitor follows it
SUPPLY = 1.8
TRACK_STARTS = (1e-6, 2e-6)
TRACK = 250e-9
CLOCK_EDGE = 0.3e-9
KICK_LEVEL = 0.8
KICK_STOP = 2.4e-6


def trapezoid(time, starts, width, edge=CLOCK_EDGE, high=SUPPLY):
    """Pulses from each start, width long from the start of the rise to the start of the fall."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        wave += high * (rise - fall)
    return wave


def kick(time, close, start, tau, size, level):
    """Where a track is closed, and the output's exponential return from a kick of size."""
    after = time - close
    tracking = (after >= 0) & (time <= start + TRACK + CLOCK_EDGE)
    return tracking, level + size * np.exp(-np.clip(after, 0, None) / tau)


def kicks(taus, sizes, level=KICK_LEVEL, starts=TRACK_STARTS, reset=0.0, stop=KICK_STOP, seed=6):
    """time, output, capacitor and track clock; the switch closes at each rise's midpoint, and the
    kick of each size decays with its tau, so the band entry is tau x ln(|size| / band)."""
    time = uneven_time(stop, 0.2e-9, seed)
    closes = [start + CLOCK_EDGE / 2 for start in starts]
    time = np.unique(np.concatenate((time, closes)))
    clock = trapezoid(time, starts, TRACK)
    output = np.full_like(time, level)
    capacitor = np.full_like(time, reset)
    for close, start, tau, size in zip(closes, starts, taus, sizes):
        tracking, decay = kick(time, close, start, tau, size, level)
        output = np.where(tracking, decay, output)
        capacitor = np.where(tracking, decay, capacitor)
    return time, output, capacitor, clock


def kicks_entry_ns(tau, size, band=0.5 / 1024):
    """The band entry of one synthetic kick in ns, at half an LSB of a 1.0 V span."""
    return tau * np.log(abs(size) / band) * 1e9


def write_kicks(path, taus, sizes, binary=True, **options):
    time, output, capacitor, clock = kicks(taus, sizes, **options)
    vectors = {"time": time, "v(vout)": output, "v(sample)": capacitor, "v(track)": clock}
    write_raw(path, vectors, "Transient Analysis", binary)


# Sampled cosim: a 50 MHz clock, ready high from 0.5 us until just after the edge at 2.9 us, and
# tracks 0.5 ns after the edges at 1.0, 2.0 and 2.9 us, the last on ready's last edge
CLOCK_PERIOD = 20e-9
SAMPLED_STOP = 3.4e-6
SAMPLED_TRACKS = (1.0005e-6, 2.0005e-6, 2.9005e-6)
READY_SPAN = (0.5e-6, 2.9e-6 + 1e-9)
WAKE_EDGE = 0.1e-6


def sampled(held_errors, level=KICK_LEVEL, tau=20e-9, size=-0.8, ready_span=READY_SPAN, seed=7):
    """time and the vectors of the sampled cosim bench; held_errors adds to each track's
    capacitor from the middle of its track on, so that the held value is off by it."""
    time = uneven_time(SAMPLED_STOP, 0.2e-9, seed)
    starts = SAMPLED_TRACKS
    closes = [start + CLOCK_EDGE / 2 for start in starts]
    time = np.unique(np.concatenate((time, closes)))
    output = np.full_like(time, level)
    capacitor = np.zeros_like(time)
    for close, start, error in zip(closes, starts, held_errors):
        tracking, decay = kick(time, close, start, tau, size, level)
        output = np.where(tracking, decay, output)
        late = np.where(time - close > TRACK / 2, error, 0.0)
        capacitor = np.where(tracking, decay + late, capacitor)
    edges = np.arange(0, SAMPLED_STOP, CLOCK_PERIOD)
    vectors = {
        "time": time,
        "v(vout)": output,
        "v(sample)": capacitor,
        "v(track)": trapezoid(time, starts, TRACK),
        "v(clk)": trapezoid(time, edges, CLOCK_PERIOD / 2 - CLOCK_EDGE),
        "v(ready)": trapezoid(time, [ready_span[0]], ready_span[1] - ready_span[0]),
        "v(pd)": SUPPLY - trapezoid(time, [WAKE_EDGE], SAMPLED_STOP),
        "v(g4)": np.zeros_like(time),
        "v(vdd)": np.full_like(time, SUPPLY),
    }
    return vectors


def write_cases(folder, binary=True):
    folder = Path(folder)
    time, signal = sine()
    write_raw(folder / "thd.raw", {"time": time, "v(vout)": signal}, "Transient Analysis", binary)
    time, output = steps()
    write_raw(folder / "step.raw", {"time": time, "v(vout)": output}, "Transient Analysis", binary)
    frequency, response = two_pole_loop()
    beta = np.full(frequency.shape, BETA, dtype=complex)
    vectors = {"frequency": frequency.astype(complex), "tloop": response, "beta": beta}
    write_raw(folder / "loop.raw", vectors, "AC Analysis", binary)
    time, output = startup()
    write_raw(folder / "startup.raw", {"time": time, "v(vout)": output}, "Transient Analysis", binary)
    time, output = gain_steps()
    write_raw(folder / "gain_change.raw", {"time": time, "v(vout)": output}, "Transient Analysis", binary)
    time, output = recovery()
    write_raw(folder / "overload.raw", {"time": time, "v(vout)": output}, "Transient Analysis", binary)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_raw.py FOLDER")
    write_cases(sys.argv[1])
