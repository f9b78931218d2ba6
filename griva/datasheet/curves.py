"""The datasheet's typical curves, each from a simulation of its own at the worst corner of the sign-off run."""

import io
import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from griva import post
from griva.acquisition import BAND, tracks
from griva.datasheet.run import (
    MODEL_BENCH, TYPICAL, WHERE, DatasheetError, bench_source, read_text, read_values, simulated_on,
)
from griva.datasheet.tables import number, run_sentence
from griva.loop import phase_degrees, unity_gain
from griva.rawfile import RawFileError, read_raw
from griva.settling import ACCURACY, worse_edge
from griva.spectrum import uniform_window, distortion

NOISE_BENCH = "noise_density"
RELATIVE_AGREEMENT = 1e-4

# Curves: the figure that picks each one's corner, and how its worst is found
CURVES = {
    "step": ("step.settle_ns", max),
    "thd": ("thd.thd_dbc", max),
    "loop": ("loop.phase_margin_deg", min),
    "noise": ("noise.dynamic_range_db", min),
    "offset": ("offset.offset_mv", None),
}
# The acquisition curve is drawn at the worst case of these rows, corner and input together.
ACQUISITION_ROWS = ("acquisition", "acquisition_g4")
ACQUISITION_BENCH = "acquisition"
# Supply rejection is drawn at every corner and both gains, and its rows give the spot figures.
SUPPLY_BENCH = "supply_rejection"
SUPPLY_SPOTS = ((1e3, "1k"), (1e5, "100k"), (1e6, "1m"))


def hertz(frequency):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if frequency >= scale:
            return f"{frequency / scale:g} {prefix}Hz"
    return f"{frequency:g} Hz"



# Corners of the curves

def worst_corner(config, run, key):
    figure, pick = CURVES[key]
    row = config.row(figure)
    values = run.values.get(row["name"])
    if not values:
        raise DatasheetError(f"values.csv has no row {row['name']}, which picks the corner of the {key} curve")
    if pick is None:
        return TYPICAL, row
    chosen = pick(values, key=lambda value: value.value)
    return chosen.corner, row


def acquisition_worst(run):
    """(row name, Value) of the longest acquisition in the run, over both gains."""
    found = []
    for name in ACQUISITION_ROWS:
        if not run.values.get(name):
            raise DatasheetError(f"values.csv has no row {name}, which picks the case of the acquisition curve")
        found += [(name, value) for value in run.values[name]]
    return max(found, key=lambda item: item[1].value)


def at_settings(where):
    """The parameters of a values.csv place, as name=value words."""
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"cannot read the place {where!r} of values.csv")
    return match["at"].split()


def simulations(config, run, step_bench):
    """The signoff sim runs that the curves need: (bench, corner, samples, parameters)."""
    runs = []
    for key, bench in (("step", step_bench), ("thd", "thd"), ("loop", "loop"), ("noise", NOISE_BENCH)):
        corner, _ = worst_corner(config, run, key)
        runs.append((bench, corner, 0, []))
    _, row = worst_corner(config, run, "offset")
    if not row.get("samples"):
        raise DatasheetError(f"row {row['name']} has no samples to draw")
    runs.append((row["figure"].split(".")[0], TYPICAL, row["samples"], []))
    _, value = acquisition_worst(run)
    runs.append((ACQUISITION_BENCH, value.corner, 0, at_settings(value.where)))
    runs.append((SUPPLY_BENCH, ",".join(config.corners), 0, ["g4=0,1"]))
    return runs


# Curves

@dataclass
class Curve:
    name: str
    png: bytes
    caption: str


def sim_folder(sims, bench):
    return Path(sims) / bench


def corner_folder(sims, bench, corner):
    return sim_folder(sims, bench) / "spec" / bench / corner


def load_vectors(path, names, complex_names=()):
    """Vectors of a raw file in the order named, real unless named in complex_names."""
    if not path.is_file():
        raise DatasheetError(f"no raw file {path}")
    try:
        plot = read_raw(path)
        return [plot[name] if name in complex_names else np.real(plot[name]).astype(float) for name in names]
    except RawFileError as error:
        raise DatasheetError(str(error)) from None


def load_trace(path, name="v(vout)"):
    return load_vectors(path, ("time", name))


def sim_values(sims, bench, row, where):
    values = read_values(sim_folder(sims, bench) / "spec" / "values.csv")
    return [value.value for value in values.get(row["name"], []) if value.where == where]


def agreement(run_value, own, unit):
    if math.isclose(own, run_value, rel_tol=RELATIVE_AGREEMENT, abs_tol=1e-9):
        return ""
    return (f" The sign-off run gave {number(run_value)} {unit} at this corner and this simulation "
            f"{number(own)} {unit}, so the design has changed since that run.")


def render(figure):
    import matplotlib.pyplot as plt

    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    return stream.getvalue()


def new_figure(rows, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 2.2 + 1.9 * rows), sharex=True, squeeze=False)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    return figure, axes[:, 0]


def step_options(config):
    bench = config.benches.get("step", {})
    words = shlex.split(bench.get("post", ""))
    if words[:4] != ["python3", "-m", "griva.post", "step"]:
        raise DatasheetError(f"bench step of {config.path} has no griva.post step post script to take its edges from")
    try:
        return post.parser().parse_args(words[3:])
    except post.Failure as error:
        raise DatasheetError(f"the post script of bench step: {error}") from None


def step_curve(config, run, sims, step_bench):
    corner, row = worst_corner(config, run, "step")
    options = step_options(config)
    run_value = max(value.value for value in run.values[row["name"]] if value.corner == corner)
    folder = corner_folder(sims, step_bench, corner)
    if step_bench == MODEL_BENCH:
        missing = [name for name in ("model_step.raw", "transistor_step.raw") if not (folder / name).is_file()]
        if missing:
            raise DatasheetError(f"no {' or '.join(missing)} in {folder}: the step curve overlays the model's step, "
                                 "so the model bench must have run there (--step-bench step draws the transistors alone)")
        traces = {"transistors": load_trace(folder / "transistor_step.raw"), "model": load_trace(folder / "model_step.raw")}
        note = ""
        subject, against = "The transistor step", " against the model"
    else:
        traces = {"transistors": load_trace(folder / options.raw)}
        note = " The model's step is not drawn, because the model bench has not run (--step-bench step)."
        subject, against = "It", ""
    source = bench_source(sim_folder(sims, step_bench), step_bench)

    figure, (top, bottom) = new_figure(2, f"signoff sim {step_bench} --corner {corner}, run in {sim_folder(sims, step_bench).as_posix()}")
    settle = {}
    for (label, (time, output)), color in zip(traces.items(), ("C0", "C1")):
        try:
            worse, rise, fall = worse_edge(time, output, options.edges, options.step, options.stop)
        except ValueError as error:
            raise DatasheetError(f"{label} step at {corner}: {error}") from None
        settle[label] = worse.settle * 1e9
        top.plot(time * 1e6, output, color=color, label=label)
        for edge in (rise, fall):
            stop = max(options.edges) if edge.edge < max(options.edges) else time[-1]
            inside = (time >= edge.edge) & (time <= stop)
            bottom.plot(time[inside] * 1e6, (output[inside] - edge.final) * 1e3, color=color)
    band = ACCURACY * abs(options.step) * 1e3
    for level in (-band, band):
        bottom.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylim(-8 * band, 8 * band)
    top.set_ylabel("v(vout) (V)")
    bottom.set_ylabel("from final (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"{abs(options.step):g} V output step at {corner}, {source}{against}", fontsize=10)
    if len(traces) > 1:
        top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    if len(settle) == 1:
        words = f"{settle['transistors']:.1f} ns"
    else:
        words = " and ".join(f"{value:.1f} ns on the {label}" for label, value in settle.items())
    caption = (f"The {abs(options.step):g} V output step at {corner}, the corner with the longest settling time in the "
               f"sign-off run, from ``signoff sim`` of bench {step_bench} (run in {sim_folder(sims, step_bench).as_posix()}). "
               f"{simulated_on(source, subject)} The dashed lines are the {ACCURACY * 100:g} % band, and the worse edge "
               f"settles into it in {words}.{note}{agreement(run_value, settle['transistors'], 'ns')}")
    return Curve("step", render(figure), caption)


def spectrum_curve(config, run, sims):
    corner, row = worst_corner(config, run, "thd")
    options = post.parser().parse_args(["thd"])
    folder = corner_folder(sims, "thd", corner)
    time, signal = load_trace(folder / options.raw, options.node)
    try:
        result = distortion(time, signal, options.f0, options.cycles, options.harmonics)
        span = options.cycles / options.f0
        samples = uniform_window(time, signal, time[-1] - span, span, 32 * options.harmonics * options.cycles)
    except ValueError as error:
        raise DatasheetError(f"{folder / options.raw}: {error}") from None
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    level = 20 * np.log10(np.maximum(amplitude, 1e-15) / amplitude[options.cycles])
    frequency = np.arange(len(level)) * options.f0 / options.cycles
    shown = (frequency > 0) & (frequency <= (options.harmonics + 1) * options.f0)
    source = bench_source(sim_folder(sims, "thd"), "thd")

    floor = -140.0
    figure, (axes,) = new_figure(1, f"signoff sim thd --corner {corner}, run in {sim_folder(sims, 'thd').as_posix()}")
    axes.vlines(frequency[shown] / 1e6, floor, np.maximum(level[shown], floor), color="C0", linewidth=1)
    harmonics = np.arange(1, options.harmonics + 1) * options.cycles
    axes.plot(frequency[harmonics] / 1e6, level[harmonics], "o", color="C1", markersize=3)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Output spectrum at {options.f0 / 1e3:g} kHz, {corner}, {source}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    run_value = next(value.value for value in run.values[row["name"]] if value.corner == corner)
    caption = (f"Output spectrum at {options.f0 / 1e3:g} kHz and {corner}, the corner with the highest THD in the "
               f"sign-off run, from ``signoff sim`` of bench thd (run in {sim_folder(sims, 'thd').as_posix()}). "
               f"{simulated_on(source)} The spectrum is taken over the last {options.cycles} periods "
               f"with a rectangular window, and the dots mark the fundamental and its harmonics, which give "
               f"{result.thd_dbc:.1f} dBc THD.{agreement(run_value, result.thd_dbc, 'dBc')}")
    return Curve("spectrum", render(figure), caption)


def loop_curve(config, run, sims):
    corner, row = worst_corner(config, run, "loop")
    folder = corner_folder(sims, "loop", corner)
    path = folder / "loop.raw"
    frequency, loop_gain = load_vectors(path, ("frequency", "tloop"), complex_names=("tloop",))
    try:
        phase = phase_degrees(frequency, loop_gain)
        crossing, crossing_phase = unity_gain(frequency, loop_gain)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    margin = 180 + crossing_phase
    source = bench_source(sim_folder(sims, "loop"), "loop")

    figure, (top, bottom) = new_figure(2, f"signoff sim loop --corner {corner}, run in {sim_folder(sims, 'loop').as_posix()}")
    top.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), color="C0")
    bottom.semilogx(frequency, phase, color="C0")
    for axes in (top, bottom):
        axes.axvline(crossing, color="0.5", linestyle="--", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
    top.axhline(0, color="0.5", linewidth=0.8)
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"Loop gain at {corner}, {source}", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    run_value = next(value.value for value in run.values[row["name"]] if value.corner == corner)
    caption = (f"Loop gain T and its phase at {corner}, the corner with the least phase margin in the sign-off run, "
               f"from ``signoff sim`` of bench loop (run in {sim_folder(sims, 'loop').as_posix()}). "
               f"{simulated_on(source)} The magnitude of T crosses 0 dB at {crossing / 1e6:.2f} MHz (dashed) with {margin:.1f} deg of phase "
               f"margin.{agreement(run_value, margin, 'deg')}")
    return Curve("loop", render(figure), caption)


def noise_curve(config, run, sims):
    corner, _ = worst_corner(config, run, "noise")
    path = corner_folder(sims, NOISE_BENCH, corner) / f"{NOISE_BENCH}.raw"
    frequency, output, referred = load_vectors(path, ("frequency", "onoise_spectrum", "inoise_spectrum"))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(output <= 0) or np.any(referred <= 0):
        raise DatasheetError(f"{path}: frequency must rise and the densities must be positive")
    total = math.sqrt(np.trapezoid(output**2, frequency))
    source = bench_source(sim_folder(sims, NOISE_BENCH), NOISE_BENCH)

    from matplotlib import ticker

    figure, (axes,) = new_figure(1, f"signoff sim {NOISE_BENCH} --corner {corner}, run in {sim_folder(sims, NOISE_BENCH).as_posix()}")
    axes.loglog(frequency, output * 1e9, color="C0", label="at vout")
    axes.loglog(frequency, referred * 1e9, color="C1", label="referred to the input source")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_title(f"Noise density at {corner}, {source}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    caption = (f"Noise density at {corner}, the corner of the dynamic range row, from ``signoff sim`` of bench "
               f"{NOISE_BENCH} (run in {sim_folder(sims, NOISE_BENCH).as_posix()}), which writes the spectrum of the "
               f".noise analysis. {simulated_on(source)} The density referred to the input source includes the "
               f"1 kOhm source resistor. The output density integrates to {total * 1e6:.1f} uVrms from "
               f"{hertz(frequency[0])} to {hertz(frequency[-1])}.")
    return Curve("noise", render(figure), caption)


def offset_curve(config, run, sims):
    _, row = worst_corner(config, run, "offset")
    bench, figure_name = row["figure"].split(".")
    samples = row["samples"]
    pattern = re.compile(rf"^{re.escape(figure_name)} = (\S+)$", re.M)
    offsets = []
    for index in range(1, samples + 1):
        log = corner_folder(sims, bench, f"{TYPICAL}_sample_{index}") / "run.log"
        found = pattern.findall(read_text(log, errors="replace"))
        try:
            value = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{log} gives {len(found)} readable {figure_name} lines, expected one number")
        offsets.append(value)
    offsets = np.array(offsets)
    mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))

    # The samples must be the ones behind the simulation's own mean and 3 sigma.
    where = f"{TYPICAL}, 3sigma of {samples} samples"
    own = sorted(sim_values(sims, bench, row, where))
    expected = [mean - 3 * sigma, mean + 3 * sigma]
    if len(own) != 2 or not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9) for a, b in zip(own, expected)):
        raise DatasheetError(f"the {samples} sample logs of {sim_folder(sims, bench)} do not give the mean and 3 sigma "
                             f"of its values.csv ({', '.join(f'{value:g}' for value in own) or 'none'})")
    run_values = sorted(value.value for value in run.values[row["name"]] if value.corner == TYPICAL)
    source = bench_source(sim_folder(sims, bench), bench)

    figure, (axes,) = new_figure(1, f"signoff sim {bench} --corner {TYPICAL} --samples {samples}, run in {sim_folder(sims, bench).as_posix()}")
    axes.hist(offsets, bins=12, color="C0", edgecolor="white")
    axes.axvline(mean, color="C1", linewidth=1)
    for level in expected:
        axes.axvline(level, color="C1", linestyle="--", linewidth=1)
    for level in (row.get("min"), row.get("max")):
        if level is not None:
            axes.axvline(level, color="C3", linestyle=":", linewidth=1)
    axes.set_xlabel(f"input offset ({row.get('unit', '')})")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset, {samples} mismatch samples at {TYPICAL}, {source}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    differs = "" if all(math.isclose(a, b, rel_tol=RELATIVE_AGREEMENT) for a, b in zip(run_values, own)) else (
        f" The sign-off run gave {number(run_values[0])} to {number(run_values[1])} {row.get('unit', '')} at "
        f"{TYPICAL}, so the design has changed since that run.")
    caption = (f"Input offset of {samples} fixed-seed mismatch samples at {TYPICAL}, from ``signoff sim`` of bench "
               f"{bench} with --samples {samples} (run in {sim_folder(sims, bench).as_posix()}). "
               f"{simulated_on(source)} The mean is {mean:.2f} {row.get('unit', '')} (solid) and mean minus and plus 3 sigma "
               f"are {expected[0]:.2f} and {expected[1]:.2f} {row.get('unit', '')} (dashed). The dotted lines are the "
               f"specification's limit.{differs}")
    return Curve("offset", render(figure), caption)


def acquisition_curve(config, run, sims):
    name, worst = acquisition_worst(run)
    settings = at_settings(worst.where)
    folders = sorted(path for path in (sim_folder(sims, ACQUISITION_BENCH) / "spec" / ACQUISITION_BENCH).glob("*")
                     if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{sim_folder(sims, ACQUISITION_BENCH)} holds {len(folders)} acquisition runs, expected one")
    path = folders[0] / "acquisition.raw"
    time, output, capacitor, clock = load_vectors(path, ("time", "v(vout)", "v(sample)", "v(track)"))
    try:
        found = tracks(time, output, capacitor, clock)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    labels = dict(zip(("vss", "top"), found))
    if len(found) != 2 or not all(track.settled for track in found):
        raise DatasheetError(f"{path}: expected two settled tracks, from vss and from the top of the span")
    label, track = max(labels.items(), key=lambda item: item[1].settle)
    source = bench_source(sim_folder(sims, ACQUISITION_BENCH), ACQUISITION_BENCH)
    command = f"signoff sim {ACQUISITION_BENCH} --corner {worst.corner} " + " ".join(f"--at {item}" for item in settings)

    figure, (top, bottom) = new_figure(2, f"{command}, run in {sim_folder(sims, ACQUISITION_BENCH).as_posix()}")
    shown = (time >= track.close - 20e-9) & (time <= track.open + 20e-9)
    since = (time[shown] - track.close) * 1e9
    top.plot(since, output[shown], color="C0", label="output, v(vout)")
    top.plot(since, capacitor[shown], color="C1", label="sampling capacitor")
    bottom.plot(since, (capacitor[shown] - track.level) * 1e3, color="C1")
    for level in (-BAND * 1e3, BAND * 1e3):
        bottom.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    for axes in (top, bottom):
        axes.axvline(track.settle * 1e9, color="0.5", linestyle=":", linewidth=0.8)
        axes.axvline((track.open - track.close) * 1e9, color="0.3", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    bottom.set_ylim(-8 * BAND * 1e3, 8 * BAND * 1e3)
    top.set_ylabel("V")
    bottom.set_ylabel("capacitor from level (mV)")
    bottom.set_xlabel("time from the switch closing (ns)")
    words = {"vss": "coming back at vss", "top": "coming back at the top of the span"}[label]
    top.set_title(f"Kick of the 3 pF {words}, {worst.corner} {' '.join(settings)}, {source}", fontsize=10)
    top.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    caption = (f"The kick of the converter's 3 pF {words} and its recovery, at {worst.corner} with "
               f"{', '.join(settings)}, the longest acquisition of rows {' and '.join(ACQUISITION_ROWS)} in the sign-off "
               f"run ({name}), from ``{command}`` (run in {sim_folder(sims, ACQUISITION_BENCH).as_posix()}). "
               f"{simulated_on(source)} The output held {track.level:.4f} V before the kick and peaks at "
               f"{track.peak:.4f} V; the capacitor stays within 0.5 LSB (dashed, {BAND * 1e3:.3f} mV) from "
               f"{track.settle * 1e9:.1f} ns (dotted), and the switch opens at {(track.open - track.close) * 1e9:.1f} ns "
               f"(solid).{agreement(worst.value, track.settle * 1e9, 'ns')}")
    return Curve("acquisition", render(figure), caption)


def netlist_sentence(run, sims, benches):
    """Whether the curves' simulations ran the netlists that the sign-off run ran."""
    netlists = sorted((run.folder / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"no netlists in {run.folder / 'netlists'} to compare the curves' simulations with")
    differ = set()
    for path in netlists:
        for bench in benches:
            other = sim_folder(sims, bench) / "netlists" / path.name
            if not other.is_file() or other.read_bytes() != path.read_bytes():
                differ.add(path.name.split(".")[0])
    if not differ:
        return "Every simulation below ran on the same netlists as the sign-off run."
    return (f"The simulations below ran on other netlists of {', '.join(sorted(differ))} than the sign-off run, "
            "so their figures may differ from the table.")


def supply_curve(config, run, sims):
    folder = sim_folder(sims, SUPPLY_BENCH)
    traces = {}
    for path in sorted((folder / "spec" / SUPPLY_BENCH).glob("*/supply_rejection.raw")):
        match = re.fullmatch(r"(?P<corner>.+)_g4_(?P<g4>[01])(?:\.0)?", path.parent.name)
        if not match or match["corner"] not in config.corners:
            raise DatasheetError(f"{path.parent}: not a corner and gain of the supply-rejection simulation")
        frequency, output = load_vectors(path, ("frequency", "v(vout)"), complex_names=("v(vout)",))
        traces[match["corner"], 4 if match["g4"] == "1" else 2] = (np.real(frequency), -20 * np.log10(np.abs(output)))
    expected = {(corner, gain) for corner in config.corners for gain in (2, 4)}
    if set(traces) != expected:
        raise DatasheetError(f"{folder} holds {len(traces)} supply-rejection runs, expected every corner at both gains")
    source = bench_source(folder, SUPPLY_BENCH)

    figure, (axes,) = new_figure(1, f"signoff sim {SUPPLY_BENCH} --corner {','.join(config.corners)} --at g4=0,1, "
                                    f"run in {folder.as_posix()}")
    styles = ("-", "--", ":", "-.", (0, (5, 1, 1, 1, 1, 1)))
    for (corner, gain), (frequency, rejection) in sorted(traces.items(), key=lambda item: (item[0][1], item[0][0])):
        axes.semilogx(frequency, rejection, color="C0" if gain == 2 else "C1",
                      linestyle=styles[config.corners.index(corner) % len(styles)], linewidth=1,
                      label=f"gain {gain}, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection, output-referred (dB)")
    axes.set_title(f"Supply rejection at every corner, {source}", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    words, differs = [], []
    for gain in (2, 4):
        spots = []
        for frequency, label in SUPPLY_SPOTS:
            least = min(float(np.interp(np.log10(frequency), np.log10(trace[0]), trace[1]))
                        for (corner, trace_gain), trace in traces.items() if trace_gain == gain)
            spots.append(f"{least:.1f} dB at {hertz(frequency)}")
            name = f"supply_rejection{'_g4' if gain == 4 else ''}_{label}"
            if run.values.get(name):
                run_least = min(value.value for value in run.values[name])
                if not math.isclose(least, run_least, abs_tol=0.05):
                    differs.append(f"{name} {number(run_least)} dB")
        words.append(f"at gain {gain} {', '.join(spots)}")
    caption = (f"Supply rejection, the output's response to a unit signal on vdd, at every corner and both gains, "
               f"from ``signoff sim {SUPPLY_BENCH}`` (run in {folder.as_posix()}). {simulated_on(source)} The reference's "
               f"source and g4's high level move with vdd, as the host's would. The least rejection over the corners "
               f"is {'; '.join(words)}.")
    if differs:
        caption += f" The sign-off run gave {', '.join(differs)}, so the design has changed since that run."
    return Curve("supply", render(figure), caption)


def curves_text(run, config, sims, benches, curves):
    text = [f".. Generated by griva.datasheet from {run.folder.as_posix()} and its own simulations; do not edit.", ""]
    text += [f"{run_sentence(run, config)} The curves are drawn at the corners that this run gives as worst, from "
             f"simulations of their own, which each caption names. {netlist_sentence(run, sims, benches)}", ""]
    for curve in curves:
        text += [f".. figure:: datasheet_{curve.name}.png", "", f"   {curve.caption}", ""]
    return "\n".join(text)


