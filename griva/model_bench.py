"""Model bench: fits the op-amp model at one corner and compares it with the transistors.

Run by signoff as a command bench (python3 -m griva.model_bench), in the corner's own folder."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from griva.model_fit import (
    FitError, bias_tail, fit_open_loop, fit_transfer, input_capacitance, level_slopes, slew_rates,
)
from griva.rawfile import read_raw
from griva.settling import worse_edge
from griva.spectrum import coherent_spectrum

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "griva_opamp.osdi"
LINE = ROOT / "cells" / "griva_line.spice"

# Output at mid-scale, where the open-loop run is biased
VMID = 0.80

# Open-loop runs at three inputs, for the second pole and the zero at three output levels;
# the servo holds the output at twice the input, and the middle run sits at VMID.
OPEN_LOOP_INPUTS = (0.20, 0.40, 0.60)
GAIN = 2.0

# Edges of the steps: rising at 1 us, falling at 3 us, run to 5 us
EDGES = (1e-6, 3e-6)
STEP = 0.5

# The 0.5 V steps of the step bench at each gain: g4's drive and the input's low and high levels
# (0.55 to 1.05 V out at gain 2, 0.7 to 1.2 V at gain 4). The model is fitted at gain 2 only, and
# the gain-4 step runs the same parameters with the divider at its gain-4 tap.
STEPS = {"g2": ("0", 0.275, 0.525), "g4": ("{vdd}", 0.175, 0.3)}

# Slew limits are fitted to the 1 V steps over this window after each edge, in a fixed number
# of model runs, and must then follow them within this rms difference (V). The steepest
# slope is no fit target: at ss_cold the falling edge is steepest in its first 3 ns, before it slews.
SLEW_WINDOW = 200e-9
SLEW_ROUNDS = 60

# Starts of the slew fit, as factors on the transistors' steepest slopes for the input stage's
# and the output stage's limits. The misfit has more than one valley: from the first start the
# output stage's fall limit can run off to where it never acts, and the second starts with it acting.
SLEW_STARTS = ((1.2, 1.2), (1.2, 0.9))
SLEW_TOLERANCE = 0.02


# Rounds that scale the bias line's kick and time constant to the transistors' tail
TAIL_ROUNDS = 2

# Model spectrum: coherent, 100 kHz, 1.0 Vpp at the output
SINE_FREQUENCY = 1e5
SINE_SETTLE = 20e-6
SPECTRUM_POINTS = 4096
SPECTRUM_CYCLES = 31

# Converter for the static linearity: 10 bits over 1.0 V
LSB = 1.0 / 1024

SIMULATION_TIMEOUT = 1800


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner's folder, kit header and cell netlist, from signoff's environment."""

    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist, OSDI):
            if not path.is_file():
                raise BenchError(f"no file {path}" + (" (make model builds it)" if path == OSDI else ""))

    def simulate(self, deck, outputs, parameters=None, run=None, **values):
        """Write the deck from its template, run ngspice, and return its raw files by name."""
        text = (DECKS / f"{deck}.sp").read_text()
        substitutions = {"HEADER": self.header, "NETLIST": self.netlist, "LINE": LINE, "OSDI": OSDI, **values}
        if parameters is not None:
            substitutions["PARAMETERS"] = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
        for key, value in substitutions.items():
            text = text.replace(f"@{key}@", str(value))
        if "@" in text:
            raise BenchError(f"deck {deck} keeps a placeholder: {text[text.index('@'):][:30]}")
        folder = self.folder if run is None else self.folder / f"{deck}_{run}"
        folder.mkdir(exist_ok=True)
        path = folder / f"{deck}.sp"
        path.write_text(text)
        for raw in outputs:
            (folder / raw).unlink(missing_ok=True)

        log = folder / f"{deck}.log"
        with open(log, "w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                timeout=SIMULATION_TIMEOUT,
            )
        lines = log.read_text(errors="replace").splitlines()
        errors = [line for line in lines if line.lower().startswith(("error", "fatal"))
                  or "simulation(s) aborted" in line.lower()]
        if result.returncode != 0 or errors:
            shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
            raise BenchError(f"ngspice failed on {path.name}: {shown}")
        plots = {}
        for raw in outputs:
            if not (folder / raw).is_file():
                raise BenchError(f"{path.name} wrote no {raw}")
            plots[raw] = read_raw(folder / raw)
        return plots


def real(plot, name):
    return np.real(plot[name]).astype(float)


# Fits from the transistors

def fit(corner):
    runs = {}
    levels, open_loops = [], []
    for vin in OPEN_LOOP_INPUTS:
        plot = corner.simulate("open_loop", ["open_loop.raw"], run=f"{vin:.2f}", VIN=f"{vin:.2f}")["open_loop.raw"]
        levels.append(GAIN * vin)
        open_loops.append(fit_open_loop(plot["frequency"], plot["v(out)"]))
    open_loop = open_loops[int(np.argmin(np.abs(np.array(levels) - VMID)))]
    pole2_slope, zero_slope = level_slopes(levels, open_loops, VMID)
    runs.update(corner.simulate("transfer", ["transfer_up.raw", "transfer_down.raw"]))
    runs.update(corner.simulate("slew", ["slew.raw"]))
    runs.update(corner.simulate("input_capacitance", ["input_capacitance.raw"]))

    outputs, inputs = [], []
    for raw in ("transfer_down.raw", "transfer_up.raw"):
        plot = runs[raw]
        outputs.append(real(plot, "v(out)"))
        inputs.append(real(plot, "v(vin)") - real(plot, "v(fb)"))
    outputs, unique = np.unique(np.concatenate(outputs), return_index=True)
    transfer = fit_transfer(outputs, np.concatenate(inputs)[unique], VMID)

    plot = runs["slew.raw"]
    slew = slew_rates(plot["time"], plot["v(out)"], *EDGES)
    tail = bias_tail(plot["time"], plot["v(out)"], *EDGES)

    plot = runs["input_capacitance.raw"]
    capacitance = input_capacitance(
        plot["frequency"], plot["i(vprobe)"], plot["v(inn)"], plot["v(vin)"], highest=open_loop.gbw,
    )

    parameters = {
        "a0": transfer.gain, "gbw": open_loop.gbw, "fp2": open_loop.pole2, "fz": open_loop.zero,
        "fp2_slope": pole2_slope, "fz_slope": zero_slope,
        "slew_rise": slew[0], "slew_fall": slew[1],
        "out_slew_rise": slew[0], "out_slew_fall": slew[1],
        "vos": transfer.offset, "vmid": transfer.vmid, "square": transfer.square, "cubic": transfer.cubic,
        "vhigh": transfer.vhigh, "whigh": transfer.whigh, "vlow": transfer.vlow, "wlow": transfer.wlow,
        "cin": capacitance[0], "cdiff": capacitance[1],
        "bias_kick": -tail[0] / GAIN, "tau_bias": tail[1],
    }
    if not np.isfinite(parameters["fz"]):
        raise FitError("the open-loop fit found no zero")
    figures = {
        "transistor_slew_rise_v_per_us": slew[0] * 1e-6,
        "transistor_slew_fall_v_per_us": slew[1] * 1e-6,
        "open_loop_gain_ac_db": 20 * np.log10(open_loop.gain),
        "open_loop_misfit_db": open_loop.misfit_db,
        "open_loop_misfit_deg": open_loop.misfit_deg,
        "transfer_misfit_pct": 100 * transfer.misfit,
        "transistor_tail_per_v": tail[0],
        "transistor_tail_ns": tail[1] * 1e9,
    }
    return parameters, figures, runs


def step_misfit(model, transistor):
    """RMS difference of two 1 V step responses over the window after each edge (V)."""
    time = real(transistor, "time")
    inside = np.zeros_like(time, dtype=bool)
    for edge in EDGES:
        inside |= (time >= edge) & (time <= edge + SLEW_WINDOW)
    model_output = np.interp(time[inside], real(model, "time"), real(model, "v(out)"))
    return float(np.sqrt(np.mean((model_output - real(transistor, "v(out)")[inside]) ** 2)))


def fit_slewing(corner, parameters, transistor):
    """Slew limits of the input transconductance and of the output stage, by edge, from the
    transistors' 1 V steps. Either can set the slope; the output stage's limit lets the
    dominant node run ahead while the output slews, which is what overshoots at the end."""
    target = slew_rates(transistor["time"], transistor["v(out)"], *EDGES)
    names = ("slew_rise", "out_slew_rise", "slew_fall", "out_slew_fall")
    trials = []

    def misfit(logs):
        trial = dict(parameters, **dict(zip(names, np.exp(logs))))
        plot = corner.simulate("model_slew", ["model_slew.raw"], trial, run=f"trial{len(trials)}")["model_slew.raw"]
        trials.append((step_misfit(plot, transistor), trial, plot))
        return trials[-1][0]

    for factor, out_factor in SLEW_STARTS:
        start = np.log([target[0] * factor, target[0] * out_factor, target[1] * factor, target[1] * out_factor])
        minimize(misfit, start, method="Nelder-Mead",
                 options={"maxfev": SLEW_ROUNDS, "xatol": 0.01, "fatol": 1e-6, "initial_simplex": simplex(start)})
    best, parameters, plot = min(trials, key=lambda trial: trial[0])
    if best > SLEW_TOLERANCE:
        raise FitError(f"the model's 1 V steps miss the transistors' by {1e3 * best:.1f} mV rms")
    return parameters, slew_rates(plot["time"], plot["v(out)"], *EDGES), best


def fit_bias_tail(corner, parameters, transistor):
    """The bias line's kick and time constant, scaled in a fixed number of rounds until the
    model's tail after its 1 V steps has the transistors'. The first guess takes the offset's
    gain to the output as 1 / beta and the kick as starting at the half-way crossing; at the
    sign-off corners the rounds bring the kick down to 0.83 to 0.88 of it."""
    target = bias_tail(transistor["time"], transistor["v(out)"], *EDGES)
    for index in range(TAIL_ROUNDS + 1):
        plot = corner.simulate("model_slew", ["model_slew.raw"], parameters, run=f"tail{index}")["model_slew.raw"]
        tail = bias_tail(plot["time"], plot["v(out)"], *EDGES)
        if index == TAIL_ROUNDS:
            return parameters, tail
        if tail[0] == 0 or np.sign(tail[0]) != np.sign(target[0]):
            raise FitError(f"the model's tail ({tail[0]:.3g} per volt) does not follow the transistors' ({target[0]:.3g})")
        parameters = dict(parameters, bias_kick=parameters["bias_kick"] * target[0] / tail[0],
                          tau_bias=parameters["tau_bias"] * target[1] / tail[1])


def simplex(start):
    """Starting simplex: each limit raised by half in turn."""
    return np.vstack([start] + [start + np.log(1.5) * np.eye(len(start))[index] for index in range(len(start))])


# Comparison in the closed loop

def settling(plot):
    worse, rise, fall = worse_edge(real(plot, "time"), real(plot, "v(vout)"), EDGES, STEP)
    for edge in (rise, fall):
        if not edge.settled:
            raise BenchError(f"the step at {edge.edge:.3g} s never settles")
    return rise.settle, fall.settle


def step_values(gain):
    drive, low, high = STEPS[gain]
    return {"G4": drive, "VLOW": low, "VHIGH": high}


def steps(corner, parameters, gain):
    """0.1 % settling of the rising and falling edge on the transistors and on the model, at one
    gain; gain 2 writes into the corner's folder, gain 4 into folders of its own."""
    run = None if gain == "g2" else gain
    values = step_values(gain)
    transistor = corner.simulate("step", ["transistor_step.raw"], run=run, **values)["transistor_step.raw"]
    model = corner.simulate("model_step", ["model_step.raw"], parameters, run=run, **values)["model_step.raw"]
    return settling(transistor), settling(model)


def settling_figures(tag, transistor, model):
    """The comparison of one step's settling, its figures' names marked with tag."""
    figures = {f"settling_error{tag}_pct": settling_error(transistor, model)}
    for label, times in (("transistor", transistor), ("model", model)):
        figures[f"settle{tag}_{label}_ns"] = max(times) * 1e9
    for index, edge in enumerate(("rise", "fall")):
        for label, times in (("transistor", transistor), ("model", model)):
            figures[f"settle{tag}_{edge}_{label}_ns"] = times[index] * 1e9
    return figures


def settling_error(transistor, model):
    """Worse edge of |t_model - t_transistor| / t_transistor, percent."""
    return 100 * max(abs(m - t) / t for t, m in zip(transistor, model))


def spectrum(corner, parameters, points, cycles):
    span = cycles / SINE_FREQUENCY
    step = span / points / 4
    plot = corner.simulate(
        "model_sine", ["model_sine.raw"], parameters, run=points,
        FREQUENCY=SINE_FREQUENCY, START=f"{0.9 * SINE_SETTLE:.9g}", STOP=f"{SINE_SETTLE + span:.9g}", STEP=f"{step:.6g}",
    )["model_sine.raw"]
    return coherent_spectrum(real(plot, "time"), real(plot, "v(vout)"), SINE_FREQUENCY, cycles, points, harmonics=15)


def integral_nonlinearity(vin, vout):
    """Largest deviation from the end-point line, in LSB of the converter."""
    line = vout[0] + (vout[-1] - vout[0]) * (vin - vin[0]) / (vin[-1] - vin[0])
    return float(np.max(np.abs(vout - line)) / LSB)


def main(arguments=None):
    options = argparse.ArgumentParser(prog="python3 -m griva.model_bench")
    options.add_argument("--without-cin", action="store_true",
                         help="also compare the model with its input capacitance taken out")
    options.add_argument("--linearity", action="store_true",
                         help="also print the static INL and a 65536-point spectrum of the model")
    options = options.parse_args(arguments)

    figures = {}
    try:
        corner = Corner()
        parameters, figures, runs = fit(corner)
        parameters, slopes, misfit = fit_slewing(corner, parameters, runs["slew.raw"])
        figures["model_slew_rise_v_per_us"] = slopes[0] * 1e-6
        figures["model_slew_fall_v_per_us"] = slopes[1] * 1e-6
        figures["slew_step_misfit_mv"] = misfit * 1e3
        parameters, tail = fit_bias_tail(corner, parameters, runs["slew.raw"])
        figures["model_tail_per_v"] = tail[0]
        figures["model_tail_ns"] = tail[1] * 1e9

        transistor, model = steps(corner, parameters, "g2")
        transistor_g4, model_g4 = steps(corner, parameters, "g4")
        distortion = spectrum(corner, parameters, SPECTRUM_POINTS, SPECTRUM_CYCLES)

        figures.update(settling_figures("", transistor, model))
        figures.update(settling_figures("_g4", transistor_g4, model_g4))
        figures.update({
            "sfdr_db": distortion.sfdr_db,
            "thd_dbc": distortion.thd_dbc,
            "a0_db": 20 * np.log10(parameters["a0"]),
            "gbw_mhz": parameters["gbw"] * 1e-6,
            "fp2_mhz": parameters["fp2"] * 1e-6,
            "fz_mhz": parameters["fz"] * 1e-6,
            "fp2_slope_per_v": parameters["fp2_slope"],
            "fz_slope_per_v": parameters["fz_slope"],
            "slew_rise_v_per_us": parameters["slew_rise"] * 1e-6,
            "slew_fall_v_per_us": parameters["slew_fall"] * 1e-6,
            "out_slew_rise_v_per_us": parameters["out_slew_rise"] * 1e-6,
            "out_slew_fall_v_per_us": parameters["out_slew_fall"] * 1e-6,
            "vos_mv": parameters["vos"] * 1e3,
            "square_per_v": parameters["square"],
            "cubic_per_v2": parameters["cubic"],
            "vhigh_v": parameters["vhigh"],
            "whigh_mv": parameters["whigh"] * 1e3,
            "vlow_v": parameters["vlow"],
            "wlow_mv": parameters["wlow"] * 1e3,
            "cin_ff": parameters["cin"] * 1e15,
            "cdiff_ff": parameters["cdiff"] * 1e15,
            "bias_kick_mv_per_v": parameters["bias_kick"] * 1e3,
            "tau_bias_ns": parameters["tau_bias"] * 1e9,
        })

        if options.without_cin:
            bare = dict(parameters, cin=0.0, cdiff=0.0)
            plot = corner.simulate("model_step", ["model_step.raw"], bare, run="without_cin",
                                   **step_values("g2"))["model_step.raw"]
            figures["settling_error_without_cin_pct"] = settling_error(transistor, settling(plot))

        if options.linearity:
            inputs, outputs = [], []
            for raw in ("transfer_down.raw", "transfer_up.raw"):
                plot = runs[raw]
                inputs.append(real(plot, "v(v-sweep)"))
                outputs.append(real(plot, "v(out)"))
            figures.update(linearity(corner, parameters, np.concatenate(inputs), np.concatenate(outputs)))
    except (BenchError, FitError, ValueError, OSError, subprocess.SubprocessError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"griva.model_bench: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"griva.model_bench: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def linearity(corner, parameters, transistor_in, transistor_out):
    # model and transistors over the input span
    plot = corner.simulate("model_transfer", ["model_transfer.raw"], parameters,
                           run="linearity", INPUT_STEP="0.5m")["model_transfer.raw"]
    model = integral_nonlinearity(real(plot, "v(v-sweep)"), real(plot, "v(vout)"))
    order = np.argsort(transistor_in)
    vin, vout = transistor_in[order], transistor_out[order]
    inside = (vin >= 0.15 - 1e-9) & (vin <= 0.65 + 1e-9)
    transistor = integral_nonlinearity(vin[inside], vout[inside])

    long = spectrum(corner, parameters, 65536, 127)
    return {
        "inl_model_lsb": model,
        "inl_transistor_lsb": transistor,
        "sfdr_65536_db": long.sfdr_db,
        "thd_65536_dbc": long.thd_dbc,
    }


if __name__ == "__main__":
    sys.exit(main())
