"""Datasheet tables and typical curves from a sign-off run: python3 -m griva.datasheet corners|write."""

import argparse
import csv
import fnmatch
import hashlib
import io
import json
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from griva import post
from griva.acquisition import BAND, tracks
from griva.loop import phase_degrees, unity_gain
from griva.rawfile import RawFileError, read_raw
from griva.settling import ACCURACY, worse_edge
from griva.spectrum import uniform_window, distortion

TYPICAL = "tt"
MODEL_BENCH = "model"
NOISE_BENCH = "noise_density"
SIZE_FIGURES = ("area_um2", "width_um", "height_um")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = {"met": "met", "missed": "missed", "not measured": "pending", "measured": "no limit"}
CELL_WORDS = {"griva_opamp": "core", "griva_feedback": "divider"}
WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: \w+=\S+)*)(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples)?")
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


class DatasheetError(Exception):
    pass


# Configuration

@dataclass
class Config:
    path: Path
    corners: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    benches: dict = field(default_factory=dict)

    def row(self, figure):
        found = [row for row in self.rows if row.get("figure") == figure and not row.get("at")]
        if len(found) != 1:
            raise DatasheetError(f"{self.path} has {len(found)} rows of figure {figure}, the datasheet needs one")
        return found[0]

    def corners_of(self, row):
        return list(row.get("corners", self.corners))


def load_config(path):
    config = Config(Path(path))

    def read(file, chain):
        if file in chain:
            raise DatasheetError(f"{file} includes itself")
        try:
            data = tomllib.loads(file.read_text())
        except OSError as error:
            raise DatasheetError(f"cannot read configuration {file}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(Path(name), chain | {file})
        config.corners += [corner["name"] for corner in data.get("corner", [])]
        config.rows += data.get("spec", [])
        config.benches.update({bench["name"]: bench for bench in data.get("bench", [])})

    read(config.path, frozenset())
    if TYPICAL not in config.corners:
        raise DatasheetError(f"{config.path} has no corner {TYPICAL}")
    for row in config.rows:
        if not isinstance(row.get("name"), str) or not re.fullmatch(r"\w+\.\w+", str(row.get("figure", ""))):
            raise DatasheetError(f"{config.path}: a [[spec]] row has no name or no BENCH.NAME figure")
    return config


def load_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the pending list {path}: {error.strerror}") from None
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


# Sign-off run

@dataclass
class Value:
    where: str
    corner: str
    value: float
    unit: str
    samples: int


@dataclass
class Run:
    folder: Path
    name: str
    verdict: str
    values: dict
    table: list
    changed: list


def split_cells(line):
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    return [cell.replace(r"\|", "|") for cell in re.split(r"(?<!\\) \| ", line[2:-2])]


def read_values(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER) or not all(fields[:2]):
            raise DatasheetError(f"{path}, line {number}: garbled line {','.join(fields)!r}")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {text!r} of row {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value of row {name} is {text}")
        match = WHERE.fullmatch(where)
        corner = match["corner"] if match else None
        samples = int(match["samples"]) if match and match["samples"] else 0
        values.setdefault(name, []).append(Value(where, corner, value, unit, samples))
    return values


def read_table(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or lines[1] != "|---" * len(TABLE_HEADER) + "|":
        raise DatasheetError(f"{path}: the header is not that of a signoff table")

    table = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: garbled table line {line[:50]!r}")
        table.append(dict(zip(TABLE_HEADER, cells)))
    return table


def load_run(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {report_path}: {error.strerror}; is {folder} a signoff run?") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    if not isinstance(report, dict) or not all(isinstance(report.get(key), str) for key in ("name", "verdict")):
        raise DatasheetError(f"{report_path} names no configuration or verdict")
    inputs = report.get("inputs", {})
    if not isinstance(inputs, dict):
        raise DatasheetError(f"{report_path}: inputs is not a table of files")

    # Inputs changed since the run
    # A GDS carries the time it was written, so the layout is compared through its extracted netlist instead.
    changed = set()
    for name, digest in inputs.items():
        path = Path(os.path.normpath(name))
        if path.suffix == ".gds":
            continue
        if not path.is_file():
            changed.add(f"{path.as_posix()} (missing)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.add(path.as_posix())

    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    return Run(folder, report["name"], report["verdict"], values, table, sorted(changed))


# Electrical characteristics

@dataclass
class Line:
    name: str
    about: str
    corners: str
    least: str
    typical: str
    greatest: str
    limit: str
    unit: str
    status: str
    source: str
    run: str
    size: bool
    stretch: bool


def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_words(row, style):
    low, high = row.get("min"), row.get("max")
    if style == "signoff":
        words = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
        return ", ".join(words) or "no limit"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}" if high is not None else "none"


def cell_kinds(files):
    """Cell name to 'extracted' or 'schematic', from the header line above each .subckt."""
    kinds = {}
    for path in files:
        lines = path.read_text(errors="replace").splitlines()
        for previous, line in zip([""] + lines, lines):
            if not line.lower().startswith(".subckt "):
                continue
            name = line.split()[1]
            kind = "extracted" if re.match(rf"\*\s*{re.escape(name)}, extracted\b", previous) else "schematic"
            if kinds.setdefault(name, kind) != kind:
                raise DatasheetError(f"{name} is extracted in some runs and schematic in others ({path})")
    if not kinds:
        raise DatasheetError(f"no cells found in {', '.join(str(path) for path in files)}")
    return kinds


def source_words(kinds):
    extracted = [CELL_WORDS.get(name, name) for name, kind in kinds.items() if kind == "extracted"]
    schematic = [CELL_WORDS.get(name, name) for name, kind in kinds.items() if kind == "schematic"]
    if not schematic:
        return "extracted layout"
    if not extracted:
        return "schematic"
    return f"extracted {' and '.join(extracted)}, schematic {' and '.join(schematic)}"


def simulated_on(source, subject="It"):
    return f"{subject} was simulated on the {source.replace(', schematic', ' with the schematic')}."


def hertz(frequency):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if frequency >= scale:
            return f"{frequency / scale:g} {prefix}Hz"
    return f"{frequency:g} Hz"


# Command benches of the controller simulate no cell; their figures come from the logic itself.
LOGIC_SOURCES = {"logic": "RTL in Icarus", "flow": "routed layout of griva_ctrl"}


def bench_source(folder, bench):
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    files = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    # A command bench, such as the model's, writes its own decks, so the run's netlists stand in.
    if not files and bench == MODEL_BENCH:
        files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        raise DatasheetError(f"no cells.spice under {folder / 'spec' / bench} to tell which netlists ran")
    return source_words(cell_kinds(files))


def is_pending(keys, run, row):
    bench = row["figure"].split(".")[0]
    candidates = (f"{run.name}:spec:{row['name']}", row["name"], bench)
    return any(fnmatch.fnmatchcase(candidate, key) for key in keys for candidate in candidates)


def setting_words(value):
    """A parameter of a row: one value, or the values that the row steps through."""
    if isinstance(value, list):
        return "/".join(f"{item:g}" for item in value)
    return f"{value:g}"


def table_lines(config, run, pending):
    entries = {}
    for entry in run.table:
        entries.setdefault(entry["Row"], []).append(entry)
    lines = []
    used = set()

    for row in config.rows:
        name = row["name"]
        about = row.get("about", name)
        unit = row.get("unit", "")
        bench, figure = row["figure"].split(".")
        size = figure in SIZE_FIGURES and bench not in config.benches
        if not entries.get(about):
            raise DatasheetError(f"row {name} ({about!r}) is not in {run.folder}/spec/table.md; "
                                 "the run is older than the configuration or was cut short")
        entry = entries[about].pop(0)
        values = run.values.get(name, [])
        used.add(name)

        # Limit, unit and status as the run printed them
        if entry["Limit"] != limit_words(row, "signoff"):
            raise DatasheetError(f"row {name}: the run's limit {entry['Limit']!r} is not the configuration's "
                                 f"{limit_words(row, 'signoff')!r}")
        if entry["Unit"] != unit or any(value.unit != unit for value in values):
            raise DatasheetError(f"row {name}: the run gives another unit than {unit!r}")
        words = entry["Status"].removesuffix(" (stretch)")
        status = next((STATUSES[key] for key in STATUSES if words == key or words.startswith(key + " ")), None)
        if status is None:
            raise DatasheetError(f"row {name}: unknown status {entry['Status']!r} in table.md")
        if bool(row.get("stretch")) != entry["Status"].endswith(" (stretch)"):
            raise DatasheetError(f"row {name}: table.md and the configuration disagree on the stretch mark")

        # Rows with no values stand only when the pending list names them
        expected = config.corners_of(row)
        corners = "every corner" if expected == config.corners else ", ".join(expected)
        if row.get("at"):
            corners += " at " + ", ".join(f"{key} {setting_words(value)}" for key, value in row["at"].items())
        if row.get("samples"):
            corners += f" ({row['samples']} samples)"

        if not values:
            if status != "pending" or any(entry[key] for key in ("Worst", "Least", "Greatest")):
                raise DatasheetError(f"row {name}: table.md has figures but values.csv has none")
            if not is_pending(pending, run, row):
                raise DatasheetError(f"row {name} was not measured in {run.folder} and the pending list does not name it")
            lines.append(Line(name, about, corners, "pending", "pending", "pending",
                              limit_words(row, "datasheet"), unit, "pending",
                              "model" if bench == MODEL_BENCH else "pending", run_folder(run, bench), size,
                              bool(row.get("stretch"))))
            continue
        if status == "pending":
            raise DatasheetError(f"row {name}: values.csv has figures but table.md says {entry['Status']!r}")

        numbers = [value.value for value in values]
        for key, bound in (("Least", min(numbers)), ("Greatest", max(numbers))):
            if entry[key] != f"{bound:.5g}":
                raise DatasheetError(f"row {name}: table.md gives {key.lower()} {entry[key]!r}, "
                                     f"values.csv {bound:.5g}")

        if size:
            lines.append(Line(name, about, "", number(numbers[0]), number(numbers[0]), number(numbers[0]),
                              limit_words(row, "datasheet"), unit, status, "drawn layout", run.folder.as_posix(), True,
                              bool(row.get("stretch"))))
            continue

        # Corners
        found = [value.corner for value in values]
        if None in found or set(found) - set(expected):
            odd = [value.where for value in values if value.corner not in expected]
            raise DatasheetError(f"row {name}: values.csv has values at {', '.join(odd)}, outside its corners")
        samples = row.get("samples", 0)
        steps = math.prod(len(value) for value in row.get("at", {}).values() if isinstance(value, list))
        odd = [corner for corner in sorted(set(found)) if found.count(corner) != steps]
        if not samples and odd:
            raise DatasheetError(f"row {name}: values.csv gives {odd[0]} {found.count(odd[0])} times, expected "
                                 f"{steps}, one for each step of the row's parameters")
        if missing := [corner for corner in expected if corner not in found]:
            raise DatasheetError(f"row {name}: values.csv has no value at {', '.join(missing)}")
        if samples:
            counts = {corner: found.count(corner) for corner in expected}
            if any(count != 2 for count in counts.values()) or any(value.samples != samples for value in values):
                raise DatasheetError(f"row {name}: values.csv does not give mean minus and plus 3 sigma of "
                                     f"{samples} samples at each corner")

        typical = [value.value for value in values if value.corner == TYPICAL]
        if not typical:
            typical_text = f"not at {TYPICAL}"
        elif len(typical) > 1:
            typical_text = f"{number(min(typical))} to {number(max(typical))}"
        else:
            typical_text = number(typical[0])
        source = "model" if bench == MODEL_BENCH else bench_source(run.folder, bench)
        lines.append(Line(name, about, corners, number(min(numbers)), typical_text, number(max(numbers)),
                          limit_words(row, "datasheet"), unit, status, source, run_folder(run, bench), False,
                          bool(row.get("stretch"))))

    if unknown := sorted(set(run.values) - used):
        raise DatasheetError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")
    if left := [entry["Row"] for rows in entries.values() for entry in rows]:
        raise DatasheetError(f"table.md has rows that the configuration lacks: {'; '.join(left)}")
    return lines


def run_folder(run, bench):
    return (run.folder / "spec" / bench).as_posix()


def simple_table(header, rows):
    # A cell of punctuation alone, such as a unit of %, would read as a section adornment.
    rows = [[f"\\{cell}" if re.fullmatch(r"[^\w\s]+", cell) else cell for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def run_sentence(run, config):
    return (f"griva/datasheet.py wrote this from the sign-off run in {run.folder.as_posix()} "
            f"(configuration {run.name}, verdict {run.verdict}), with the rows of {config.path.as_posix()}.")


def changed_sentence(run):
    if not run.changed:
        return "Every input that the run recorded is unchanged in the checkout."
    return (f"These inputs have changed since the run, so the figures may not describe the checkout: "
            f"{', '.join(run.changed)}.")


def tables_text(run, config, lines):
    rows = [[line.about, line.corners, line.least, line.typical, line.greatest, line.limit, line.unit,
             f"{line.status}, stretch" if line.stretch else line.status, line.source, line.run]
            for line in lines if not line.size]
    header = ["Parameter", "Corners", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source", "Run"]
    pending = [line.name for line in lines if line.status == "pending"]
    text = [
        f".. Generated by griva/datasheet.py from {run.folder.as_posix()}; do not edit.",
        "",
        f"{run_sentence(run, config)} {changed_sentence(run)}",
        "",
        f"Min and Max are taken over the corners that each row is run at, and Typ is the {TYPICAL} corner. "
        "An offset row gives mean minus and mean plus 3 sigma of its mismatch samples at each corner. "
        "The Run column is the folder that holds the bench's decks, logs and raw files, one subfolder a corner.",
    ]
    if pending:
        text += ["", "Rows marked pending show no figure, because their bench is not built yet. "
                 "The project's pending list names them."]
    text += ["", simple_table(header, rows), ""]
    return "\n".join(text)


def area_text(run, config, lines):
    sizes = [line for line in lines if line.size]
    if not sizes:
        raise DatasheetError("the configuration has no area row")
    rows = [[line.about, line.typical, line.unit, line.source, line.run] for line in sizes]
    return "\n".join([
        f".. Generated by griva/datasheet.py from {run.folder.as_posix()}; do not edit.",
        "",
        run_sentence(run, config),
        "",
        simple_table(["Parameter", "Value", "Unit", "Source", "Run"], rows),
        "",
    ])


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
        try:
            found = pattern.findall(log.read_text(errors="replace"))
        except OSError as error:
            raise DatasheetError(f"cannot read {log}: {error.strerror}") from None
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


def curves_text(run, config, sims, benches, curves):
    text = [f".. Generated by griva/datasheet.py from {run.folder.as_posix()} and its own simulations; do not edit.", ""]
    text += [f"{run_sentence(run, config)} The curves are drawn at the corners that this run gives as worst, from "
             f"simulations of their own, which each caption names. {netlist_sentence(run, sims, benches)}", ""]
    for curve in curves:
        text += [f".. figure:: datasheet_{curve.name}.png", "", f"   {curve.caption}", ""]
    return "\n".join(text)


# Command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DatasheetError(message)


def parser():
    top = Parser(prog="python3 -m griva.datasheet")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    for name in ("corners", "write"):
        command = commands.add_parser(name)
        command.add_argument("--run", required=True, help="folder of a signoff run, holding report.json and spec/")
        command.add_argument("--config", default="signoff/griva.toml")
        command.add_argument("--step-bench", choices=(MODEL_BENCH, "step"), default=MODEL_BENCH)
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--sims", required=True, help="folder of the datasheet's own signoff sim runs")
    command.add_argument("--doc", required=True, help="folder for the tables and curves")
    command.add_argument("--no-curves", action="store_true")
    return top


def main(arguments=None):
    try:
        options = parser().parse_args(arguments)
        config = load_config(options.config)
        run = load_run(options.run)
        if options.command == "corners":
            for bench, corner, samples, settings in simulations(config, run, options.step_bench):
                print(f"{bench} --corner {corner}" + f" --samples {samples}" * bool(samples)
                      + "".join(f" --at {item}" for item in settings))
            return 0

        lines = table_lines(config, run, load_pending(options.pending))
        files = {
            "datasheet_tables.rst": tables_text(run, config, lines).encode(),
            "datasheet_area.rst": area_text(run, config, lines).encode(),
        }
        if not options.no_curves:
            curves = [
                step_curve(config, run, options.sims, options.step_bench),
                spectrum_curve(config, run, options.sims),
                loop_curve(config, run, options.sims),
                noise_curve(config, run, options.sims),
                offset_curve(config, run, options.sims),
                acquisition_curve(config, run, options.sims),
            ]
            benches = [bench for bench, _, _, _ in simulations(config, run, options.step_bench)]
            files["datasheet_curves.rst"] = curves_text(run, config, options.sims, benches, curves).encode()
            files.update({f"datasheet_{curve.name}.png": curve.png for curve in curves})
    except (DatasheetError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"griva.datasheet: {message}", file=sys.stderr)
        return 1

    # Files are written only once everything has been read and drawn, so a failure leaves the old ones.
    doc = Path(options.doc)
    doc.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        (doc / name).write_bytes(data)
        print(f"griva.datasheet: wrote {doc / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
