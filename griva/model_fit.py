"""Fits of the op-amp model's parameters from block simulations of the transistors."""

import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, lsq_linear, minimize

# The swing walls are exponentials in the output. Past this argument they are extended as
# straight lines, in the fit and in the Verilog-A model alike, so that a Newton step far past a
# rail cannot overflow.
WALL_ARGUMENT_LIMIT = 40.0

# Open-loop fit band: from the lowest frequency down to this gain, past the crossover
FIT_FLOOR = 0.1

# Largest misfit that still counts as a fit
OPEN_LOOP_TOLERANCE_DB = 1.5
OPEN_LOOP_TOLERANCE_DEG = 8.0
TRANSFER_TOLERANCE = 0.05

# Transfer fit: weight floor as a share of the input's span over the signal range, and the
# range of the wall widths (V)
WEIGHT_FLOOR = 0.02
WALL_WIDTHS = (0.01, 0.15)
CAPACITANCE_MISFIT = 0.1


class FitError(ValueError):
    pass


@dataclass
class OpenLoop:
    gain: float
    pole1: float
    pole2: float
    zero: float
    misfit_db: float
    misfit_deg: float

    @property
    def gbw(self):
        return self.gain * self.pole1


@dataclass
class Transfer:
    vmid: float
    offset: float
    gain: float
    square: float
    cubic: float
    vhigh: float
    whigh: float
    vlow: float
    wlow: float
    misfit: float

    def shape(self, vout):
        """Input-referred transfer F(v): the open-loop gain times the input that holds vout."""
        return shape(vout, self.vmid, self.square, self.cubic, self.vhigh, self.whigh, self.vlow, self.wlow)

    def input_for(self, vout):
        return self.offset + self.shape(vout) / self.gain


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError("simulation output holds a value that is not finite")


def _vectors(*arrays, minimum=8):
    converted = [np.asarray(array) for array in arrays]
    length = len(converted[0])
    for array in converted:
        if array.ndim != 1 or len(array) != length:
            raise FitError("vectors of one length are needed")
    if length < minimum:
        raise FitError(f"{length} points are too few for a fit, {minimum} are needed")
    _finite(*converted)
    return converted


# Open-loop gain: A(s) = A0 (1 + s / z) / ((1 + s / p1) (1 + s / p2))

def open_loop_response(frequency, gain, pole1, pole2, zero):
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def fit_open_loop(frequency, response):
    """Gain, poles and zero (Hz; a negative zero lies in the right half-plane)."""
    frequency, response = _vectors(np.real(frequency).astype(float), np.asarray(response, dtype=complex))
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be positive and rise strictly")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise FitError("the open-loop response is zero at some frequency")
    gain = magnitude[0]
    if gain < 10:
        raise FitError(f"open-loop gain of {gain:.3g} at {frequency[0]:.3g} Hz is no amplifier")

    # band down to FIT_FLOOR, and the crossover inside it
    below = np.flatnonzero(magnitude < FIT_FLOOR)
    if len(below) == 0:
        raise FitError(f"the open-loop gain never falls below {FIT_FLOOR} in the sweep")
    band = slice(0, int(below[0]) + 1)
    frequency, response = frequency[band], response[band]
    magnitude = magnitude[band]
    half = np.flatnonzero(magnitude < gain / np.sqrt(2))
    unity = np.flatnonzero(magnitude < 1)
    if len(half) == 0 or len(unity) == 0 or half[0] == 0:
        raise FitError("no dominant pole or crossover inside the sweep")
    pole1 = frequency[half[0]]
    crossover = frequency[unity[0]]
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    excess = max(-phase[unity[0]] - np.pi / 2, 0.05)
    pole2 = crossover / np.tan(excess)

    # The zero enters as crossover / z, so that no zero at all is the value 0.
    def model(parameters):
        log_gain, log_pole1, log_pole2, inverse_zero = parameters
        s = 1j * frequency
        return (
            np.exp(log_gain) * (1 + s * inverse_zero / crossover)
            / ((1 + s / np.exp(log_pole1)) * (1 + s / np.exp(log_pole2)))
        )

    def residual(parameters):
        error = np.log(model(parameters) / response)
        return np.concatenate([error.real, error.imag])

    start = [np.log(gain), np.log(pole1), np.log(pole2), 0.0]
    result = least_squares(residual, start, method="lm", x_scale=[1, 1, 1, 0.1])
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"open-loop fit did not converge: {result.message}")
    log_gain, log_pole1, log_pole2, inverse_zero = result.x
    error = np.log(model(result.x) / response)
    misfit_db = float(np.max(np.abs(error.real)) * 20 / np.log(10))
    misfit_deg = float(np.degrees(np.max(np.abs(error.imag))))
    if misfit_db > OPEN_LOOP_TOLERANCE_DB or misfit_deg > OPEN_LOOP_TOLERANCE_DEG:
        raise FitError(
            f"two poles and a zero miss the open-loop response by {misfit_db:.2f} dB and {misfit_deg:.1f} deg"
        )
    zero = crossover / inverse_zero if inverse_zero != 0 else np.inf
    return OpenLoop(
        float(np.exp(log_gain)), float(np.exp(log_pole1)), float(np.exp(log_pole2)), float(zero),
        misfit_db, misfit_deg,
    )


def level_slopes(levels, fits, vmid):
    """Relative slopes per volt of the second pole and of the inverse zero against the output
    level, from open-loop fits at several levels, by a straight line through them, taken about
    the fit at vmid: fp2(v) = fp2 (1 + fp2_slope (v - vmid)), 1 / fz(v) = (1 + fz_slope (v - vmid)) / fz."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 2 or len(levels) != len(fits) or np.ptp(levels) <= 0:
        raise FitError("the level slopes need open-loop fits at two levels or more")
    middle = int(np.argmin(np.abs(levels - vmid)))
    if abs(levels[middle] - vmid) > 1e-9:
        raise FitError(f"no open-loop fit at the mid level {vmid} V")
    pole2 = np.array([fit.pole2 for fit in fits])
    inverse_zero = np.array([1 / fit.zero for fit in fits])
    _finite(pole2, inverse_zero)
    if inverse_zero[middle] == 0:
        raise FitError("the open-loop fit at the mid level found no zero")
    pole2_slope = np.polyfit(levels - vmid, pole2, 1)[0] / pole2[middle]
    zero_slope = np.polyfit(levels - vmid, inverse_zero, 1)[0] / inverse_zero[middle]
    return float(pole2_slope), float(zero_slope)


# Static transfer: vid = vos + F(vout) / A0, with u = vout - vmid and
# F = u + a2 u^2 + a3 u^3 + whigh (e^((vout - vhigh) / whigh) - e^((vmid - vhigh) / whigh))
#                          - wlow (e^((vlow - vout) / wlow) - e^((vlow - vmid) / wlow))

def wall(argument):
    """e^x, continued as a straight line past WALL_ARGUMENT_LIMIT."""
    argument = np.asarray(argument, dtype=float)
    limit = WALL_ARGUMENT_LIMIT
    clipped = np.minimum(argument, limit)
    return np.where(argument > limit, np.exp(limit) * (1 + argument - limit), np.exp(clipped))


def shape(vout, vmid, square, cubic, vhigh, whigh, vlow, wlow):
    u = np.asarray(vout, dtype=float) - vmid
    high = whigh * (wall((u + vmid - vhigh) / whigh) - wall((vmid - vhigh) / whigh))
    low = wlow * (wall((vlow - vmid - u) / wlow) - wall((vlow - vmid) / wlow))
    return u + square * u**2 + cubic * u**3 + high - low


def _transfer_columns(vout, vmid, whigh, wlow):
    u = vout - vmid
    return np.column_stack([
        np.ones_like(u), u, u**2, u**3,
        whigh * (wall(u / whigh) - 1), -wlow * (wall(-u / wlow) - 1),
    ])


def fit_transfer(vout, vid, vmid, signal=(0.3, 1.3), span=(0.15, 1.6)):
    """Offset, gain, square and cubic terms and both swing walls from a closed-loop DC sweep.

    Inside the signal range every point counts alike, since that is where the driver works.
    Between it and the ends of span each point is weighed by the inverse of its distance from a
    cubic through the signal range, so that the walls, where the input grows by decades, are
    fitted by their shape. The transfer need not rise everywhere: it holds the common-mode error
    too, since the input moves with the output in the loop, and at ff_hot that error bends it
    back near the bottom of the range. Its misfit is judged inside the signal range."""
    vout, vid = _vectors(np.asarray(vout, dtype=float), np.asarray(vid, dtype=float))
    order = np.argsort(vout)
    vout, vid = vout[order], vid[order]
    if np.any(np.diff(vout) <= 0):
        raise FitError("the swept output does not rise strictly with the input")
    if not vout[0] < vmid < vout[-1]:
        raise FitError(f"the sweep from {vout[0]:.3g} to {vout[-1]:.3g} V does not reach {vmid:.3g} V")
    keep = (vout >= span[0]) & (vout <= span[1])
    vout, vid = vout[keep], vid[keep]
    working = (vout >= signal[0]) & (vout <= signal[1])
    if working.sum() < 20 or np.sum(vout < signal[0]) < 3 or np.sum(vout > signal[1]) < 3:
        raise FitError(f"the sweep holds too few points in or around {signal[0]} to {signal[1]} V")

    # weights from a cubic through the signal range
    u = vout - vmid
    floor = WEIGHT_FLOOR * np.ptp(vid[working])
    polynomial = np.polyfit(u[working], vid[working], 3)
    weight = np.where(working, 1 / floor, 1 / (np.abs(vid - np.polyval(polynomial, u)) + floor))
    target = vid * weight

    # Linear in (vos, 1/A0, a2/A0, a3/A0, kh/A0, kl/A0) once the wall widths are set
    def solve(log_widths):
        whigh, wlow = np.exp(np.clip(log_widths, *np.log(WALL_WIDTHS)))
        columns = _transfer_columns(vout, vmid, whigh, wlow) * weight[:, None]
        lower = [-np.inf, 0, -np.inf, -np.inf, 0, 0]
        result = lsq_linear(columns, target, bounds=(lower, np.inf))
        return result, whigh, wlow

    # Trial widths far from the data give columns of e^40 and beyond, which the solver can turn
    # into NaN; such a trial costs infinity instead of printing a warning among the figures.
    def cost(log_widths):
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            value = solve(log_widths)[0].cost
        return value if np.isfinite(value) else np.inf

    # coarse grid of wall widths, then a local search from the best
    grid = np.log(np.geomspace(*WALL_WIDTHS, 8))
    start = min(((high, low) for high in grid for low in grid), key=cost)
    search = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-4, "fatol": 1e-14, "maxiter": 400})
    result, whigh, wlow = solve(search.x)
    if not np.all(np.isfinite(result.x)):
        raise FitError("the transfer fit gives a value that is not finite")
    offset, slope, square, cubic, high, low = result.x
    if slope <= 0 or high <= 0 or low <= 0:
        raise FitError("the transfer fit gives no gain or no swing wall")
    gain = 1 / slope
    fit = Transfer(
        vmid, float(offset), float(gain), float(square * gain), float(cubic * gain),
        float(vmid - whigh * np.log(high * gain)), float(whigh),
        float(vmid + wlow * np.log(low * gain)), float(wlow), 0.0,
    )
    fit.misfit = float(np.max(np.abs(fit.input_for(vout[working]) - vid[working])) / np.ptp(vid[working]))
    if fit.misfit > TRANSFER_TOLERANCE:
        raise FitError(
            f"the transfer fit misses a point of the signal range by {100 * fit.misfit:.1f} percent of its span"
        )
    return fit


# Slewing and input capacitance

def slew_rates(time, output, rise, fall):
    """Steepest rising slope after the edge at rise and steepest falling one after fall (V/s)."""
    time, output = _vectors(np.real(time).astype(float), np.real(output).astype(float))
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise strictly")
    if not time[0] <= rise < fall < time[-1]:
        raise FitError(f"edges at {rise:.3g} and {fall:.3g} s lie outside the trace")
    slope = np.diff(output) / np.diff(time)
    middle = time[:-1]
    up = slope[(middle >= rise) & (middle < fall)]
    down = slope[middle >= fall]
    if len(up) < 4 or len(down) < 4:
        raise FitError("too few samples after an edge")
    rate_up, rate_down = float(up.max()), float(-down.min())
    if rate_up <= 0 or rate_down <= 0:
        raise FitError("an edge does not move the output")
    return rate_up, rate_down


# Bias-line tail: after each step the output creeps back by A exp(-(t - t_mid) / tau) per volt
# of the step, from t_mid (the output's half-way crossing) on. The window starts late enough that
# the loop's own ringing has died, and each edge's final level is the output's mean just before
# the next edge.
TAIL_WINDOW = (200e-9, 800e-9)
TAIL_FINAL = 200e-9
TAIL_TAU = (5e-9, 2e-6)


def bias_tail(time, output, rise, fall):
    """Amplitude per volt of step and time constant of the slow tail after both edges."""
    time, output = _vectors(np.real(time).astype(float), np.real(output).astype(float))
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise strictly")
    if not (time[0] <= rise - TAIL_FINAL and rise + TAIL_WINDOW[1] <= fall - TAIL_FINAL
            and fall + TAIL_WINDOW[1] <= time[-1]):
        raise FitError(f"edges at {rise:.3g} and {fall:.3g} s leave no room for the tail's window")

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        return float(np.mean(output[inside]))

    ages, residuals = [], []
    for edge, end in ((rise, fall), (fall, time[-1])):
        before, final = mean(edge - TAIL_FINAL, edge), mean(end - TAIL_FINAL, end)
        step = final - before
        if abs(step) < 1e-3:
            raise FitError(f"the edge at {edge:.3g} s does not move the output")
        after = time >= edge
        crossed = np.nonzero(after & ((output - before - step / 2) * np.sign(step) >= 0))[0]
        if len(crossed) == 0:
            raise FitError(f"the output never crosses half-way after the edge at {edge:.3g} s")
        middle = time[crossed[0]]
        window = (time >= middle + TAIL_WINDOW[0]) & (time <= middle + TAIL_WINDOW[1])
        ages.append(time[window] - middle)
        residuals.append((output[window] - final) / step)
    ages, residuals = np.concatenate(ages), np.concatenate(residuals)
    if len(ages) < 8:
        raise FitError("too few samples in the tail's window")
    scale = float(np.max(np.abs(residuals)))
    if scale == 0:
        raise FitError("the output shows no tail after its steps")
    residuals = residuals / scale

    def misfit(values):
        amplitude, log_tau = values
        return amplitude * np.exp(-ages / np.exp(log_tau)) - residuals

    # start from a straight line through the logarithm of the points of the first one's sign
    same = residuals * np.sign(residuals[0]) > 0
    if np.count_nonzero(same) < 4:
        raise FitError("the output shows no tail after its steps")
    slope, intercept = np.polyfit(ages[same], np.log(np.abs(residuals[same])), 1)
    guess = float(np.clip(-1 / slope if slope < 0 else TAIL_TAU[1], *TAIL_TAU))
    start = [np.sign(residuals[0]) * np.exp(intercept), np.log(guess)]
    solution = least_squares(misfit, start, bounds=([-np.inf, np.log(TAIL_TAU[0])], [np.inf, np.log(TAIL_TAU[1])]))
    if not solution.success:
        raise FitError("the tail fit did not converge")
    amplitude, tau = scale * float(solution.x[0]), float(np.exp(solution.x[1]))
    return amplitude, tau


def input_capacitance(frequency, current, inverting, noninverting, highest=np.inf):
    """Capacitances of the inverting input to ground and to the non-inverting input (F).

    From the current into the inverting input in a closed-loop AC run, where the two inputs
    part in phase near the crossover: I = jw (Cin Vn + Cdiff (Vn - Vp)). Only frequencies up to
    highest are used; the bench gives the op-amp's GBW, above which the loop has no gain."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    band = frequency <= highest
    frequency, current, inverting, noninverting = _vectors(
        frequency[band], np.asarray(current, dtype=complex)[band],
        np.asarray(inverting, dtype=complex)[band], np.asarray(noninverting, dtype=complex)[band], minimum=6,
    )
    if np.any(frequency <= 0):
        raise FitError("zero frequency in the input-capacitance run")
    admittance = current / (2j * np.pi * frequency)
    columns = np.column_stack([inverting, inverting - noninverting])
    solution, *_ = np.linalg.lstsq(
        np.vstack([columns.real, columns.imag]), np.concatenate([admittance.real, admittance.imag]), rcond=None,
    )
    ground, differential = (float(value) for value in solution)
    if ground <= 0 or differential < 0:
        raise FitError(f"the inverting input shows {ground:.3g} F to ground and {differential:.3g} F to the other")
    misfit = np.max(np.abs(columns @ solution - admittance) / np.abs(admittance))
    if misfit > CAPACITANCE_MISFIT:
        raise FitError(f"two capacitances miss the input current by {100 * misfit:.0f} percent")
    return ground, differential
