"""The datasheet's tables from a sign-off run: electrical characteristics by group, and area."""

import fnmatch
import math
import re
from dataclasses import dataclass
from pathlib import Path

from griva.datasheet.run import (
    MODEL_BENCH, TYPICAL, DatasheetError, bench_source, read_text,
)

SIZE_FIGURES = ("area_um2", "width_um", "height_um")
STATUSES = {"met": "met", "missed": "missed", "not measured": "pending", "measured": "no limit"}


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
    group: str = ""


# Groups of the electrical characteristics, in the datasheet's order, each with its sentence
GROUPS = {
    "Gain 2": "The specification's rows, with g4 held low.",
    "Gain 4": "The project's rows at gain 4, with g4 driven high through 2 kOhm, and the change between the gains.",
    "Acquisition": "The converter's front end behind the output in place of the fixed 3 pF: a bootstrapped switch into "
                   "3 pF, tracking 250 ns of each microsecond, the capacitor coming back at vss or at 1.3 V.",
    "Supply rejection": "A unit signal on vdd, with the reference's source and g4's high level on vdd; the rejection "
                        "is output-referred, at mid-scale, and the specification sets no limit.",
    "Power-down and wake": "pd driven high or low through 2 kOhm with a 1 ns edge.",
    "Controller": "griva_ctrl: its testbenches in Icarus, its routed layout, and the driver under it through d_cosim.",
    "Model": "The Verilog-A model, fitted at gain 2 at each corner, against the transistors.",
}
CONTROLLER_BENCHES = ("logic", "flow", "cosim", "cosim_sampled")


def group_of(row):
    name, bench = row["name"], row["figure"].split(".")[0]
    if bench == "acquisition":
        return "Acquisition"
    if bench == "supply_rejection":
        return "Supply rejection"
    if bench in ("pd_current", "wake"):
        return "Power-down and wake"
    if bench in CONTROLLER_BENCHES:
        return "Controller"
    if bench == MODEL_BENCH:
        return "Model"
    if row.get("at", {}).get("g4") or name == "gain_change":
        return "Gain 4"
    return "Gain 2"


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

    for line in lines:
        line.group = group_of(next(row for row in config.rows if row["name"] == line.name))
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
    return (f"griva.datasheet wrote this from the sign-off run in {run.folder.as_posix()} "
            f"(configuration {run.name}, verdict {run.verdict}), with the rows of {config.path.as_posix()}.")


def changed_sentence(run):
    if not run.changed:
        return "Every input that the run recorded is unchanged in the checkout."
    return (f"These inputs have changed since the run, so the figures may not describe the checkout: "
            f"{', '.join(run.changed)}.")


def tables_text(run, config, lines):
    header = ["Parameter", "Corners", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source", "Run"]
    pending = [line.name for line in lines if line.status == "pending"]
    text = [
        f".. Generated by griva.datasheet from {run.folder.as_posix()}; do not edit.",
        "",
        f"{run_sentence(run, config)} {changed_sentence(run)}",
        "",
        f"Min and Max are taken over the corners that each row is run at, and Typ is the {TYPICAL} corner. "
        "A row that steps a parameter (such as vin 0.15/0.4/0.65) is run at each of its values at each corner. "
        "An offset row gives mean minus and mean plus 3 sigma of its mismatch samples at each corner. "
        "The Run column is the folder that holds the bench's decks, logs and raw files, one subfolder a corner.",
    ]
    if pending:
        text += ["", "Rows marked pending show no figure, because their bench is not built yet. "
                 "The project's pending list names them."]
    for group, sentence in GROUPS.items():
        rows = [[line.about, line.corners, line.least, line.typical, line.greatest, line.limit, line.unit,
                 f"{line.status}, stretch" if line.stretch else line.status, line.source, line.run]
                for line in lines if not line.size and line.group == group]
        if rows:
            text += ["", group, "~" * len(group), "", sentence, "", simple_table(header, rows)]
    return "\n".join(text + [""])


def area_text(run, config, lines):
    sizes = [line for line in lines if line.size]
    if not sizes:
        raise DatasheetError("the configuration has no area row")
    rows = [[line.about, line.typical, line.unit, line.source, line.run] for line in sizes]
    return "\n".join([
        f".. Generated by griva.datasheet from {run.folder.as_posix()}; do not edit.",
        "",
        run_sentence(run, config),
        "",
        simple_table(["Parameter", "Value", "Unit", "Source", "Run"], rows),
        "",
    ])



# Controller: counts from the RTL, answers to the host, and power beside the driver's

COUNT_MEANINGS = {
    "WAKE_COUNT": "from the pd edge to ready rising",
    "SETTLE_COUNT": "from the g4 edge to ready rising",
    "TRACK_COUNT": "from the last edge at which ready was high to a move of pd or g4",
}
CLOCKS_MHZ = (50, 10)
# The synchroniser's two flip-flops and the sequencer's own edge
SEEN = 3


def rtl_counts(path):
    """The counts of griva_ctrl from its parameter list."""
    text = read_text(path)
    counts = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", text)}
    if missing := [name for name in COUNT_MEANINGS if name not in counts]:
        raise DatasheetError(f"{path} has no parameter {', '.join(missing)}")
    return counts


def clock_cells(clocks):
    return [str(clocks)] + [f"{clocks / mhz * 1e3:g} ns" if clocks / mhz < 1 else f"{clocks / mhz:g} us"
                            for mhz in CLOCKS_MHZ]


def run_value(run, name, corner=TYPICAL):
    found = [value for value in run.values.get(name, []) if value.corner == corner]
    if len(found) != 1:
        raise DatasheetError(f"values.csv gives row {name} {len(found)} times at {corner}, the datasheet needs one")
    return found[0]


def control_text(run, config, rtl):
    counts = rtl_counts(rtl)
    wake, settle, track = (counts[name] for name in COUNT_MEANINGS)
    header = ["Count", "Clocks", *(f"At {mhz} MHz" for mhz in CLOCKS_MHZ), "Meaning"]
    count_rows = [[name, *clock_cells(counts[name]), meaning] for name, meaning in COUNT_MEANINGS.items()]
    answers = [
        ("en rises, driver powered down", "pd falls", SEEN),
        ("", "ready rises", SEEN + wake),
        ("en falls, driver running", "ready falls", SEEN),
        ("", "pd rises", SEEN + track),
        ("gain_sel changes, driver running", "ready falls", SEEN),
        ("", "g4 moves", SEEN + track),
        ("", "ready rises", SEEN + track + settle),
        ("gain_sel changes, driver powered down", "g4 follows", SEEN),
    ]
    answer_rows = [[change, answer, *clock_cells(clocks)] for change, answer, clocks in answers]

    power_rows = []
    for label, name, source in (
        ("Driver, running", "power", None),
        ("Controller, clock at 50 MHz", "ctrl_power", None),
        ("Driver in power-down, reference excluded", "pd_current", None),
        ("Controller in power-down, clock stopped (leakage)", "ctrl_leakage", None),
    ):
        row = next((row for row in config.rows if row["name"] == name), None)
        if row is None:
            raise DatasheetError(f"{config.path} has no row {name} for the power table")
        value = run_value(run, name)
        bench = row["figure"].split(".")[0]
        power_rows.append([label, number(value.value), value.unit, TYPICAL,
                           bench_source(run.folder, bench), (run.folder / "spec" / bench).as_posix()])

    return "\n".join([
        f".. Generated by griva.datasheet from {run.folder.as_posix()} and {Path(rtl).as_posix()}; do not edit.",
        "",
        f"The counts are the parameters of {Path(rtl).as_posix()}. A host's change is taken on the third clock edge "
        "after it, through the two flip-flops of the synchroniser, and each answer below counts the edges from the "
        "change to the output's move.",
        "",
        simple_table(header, count_rows),
        "",
        simple_table(["Host's change", "Answer", "Clocks", *(f"At {mhz} MHz" for mhz in CLOCKS_MHZ)], answer_rows),
        "",
        f"Power and current of the driver and the controller at {TYPICAL}. {run_sentence(run, config)}",
        "",
        simple_table(["Part", "Value", "Unit", "Corner", "Source", "Run"], power_rows),
        "",
    ])


# Model: the fitted parameters at the typical corner and at the corner where the model agrees least

MODEL_PARAMETERS = (
    ("Open-loop gain", "a0_db", 1, "dB", "closed-loop DC sweep, slope at 0.80 V out"),
    ("GBW", "gbw_mhz", 1, "MHz", "open-loop AC with the divider and 3 pF"),
    ("Second pole", "fp2_mhz", 1, "MHz", "open-loop AC at 0.80 V out"),
    ("Pole slope", "fp2_slope_per_v", 100, "% per V", "open-loop AC at 0.40, 0.80 and 1.20 V out"),
    ("Zero", "fz_mhz", 1, "MHz", "open-loop AC at 0.80 V out (negative: right half-plane)"),
    ("Zero slope", "fz_slope_per_v", 100, "% per V", "of the inverse zero, from the same three runs"),
    ("Slew, input stage, rise and fall", ("slew_rise_v_per_us", "slew_fall_v_per_us"), 1, "V/us", "1 V steps"),
    ("Slew, output stage, rise and fall", ("out_slew_rise_v_per_us", "out_slew_fall_v_per_us"), 1, "V/us", "1 V steps"),
    ("Cin and Cdiff", ("cin_ff", "cdiff_ff"), 1, "fF", "closed-loop current into the inverting input"),
    ("Bias kick", "bias_kick_mv_per_v", 1, "mV per V", "tail of the 1 V steps, scaled in two model runs"),
    ("tau_bias", "tau_bias_ns", 1, "ns", "tail of the 1 V steps"),
)
MODEL_SETTLING = (
    ("0.5 V step at gain 2, transistors and model", ("settle_transistor_ns", "settle_model_ns"), "ns"),
    ("0.5 V step at gain 4, transistors and model", ("settle_g4_transistor_ns", "settle_g4_model_ns"), "ns"),
)


def bench_figures(path):
    """The 'name = number' lines of a command bench's log."""
    lines = read_text(path, errors="replace").splitlines()
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: unreadable line {line!r}") from None
    return figures


def model_text(run, config):
    settling = run.values.get("model_settling")
    if not settling:
        return "\n".join([
            f".. Generated by griva.datasheet from {run.folder.as_posix()}; do not edit.", "",
            f"The sign-off run ({run.folder.as_posix()}) has no figure of row model_settling, so no fitted "
            "parameters are given here.", ""])
    worst = max(settling, key=lambda value: value.value).corner
    corners = [TYPICAL] + [worst] * (worst != TYPICAL)
    logs = {corner: run.folder / "spec" / MODEL_BENCH / corner / "command.log" for corner in corners}
    figures = {corner: bench_figures(path) for corner, path in logs.items()}

    def cell(corner, names, scale, unit):
        names = (names,) if isinstance(names, str) else names
        missing = [name for name in names if name not in figures[corner]]
        if missing:
            raise DatasheetError(f"{logs[corner]} has no {', '.join(missing)}")
        return " and ".join(f"{figures[corner][name] * scale:.3g}" for name in names) + f" {unit}"

    rows = [[label, *(cell(corner, names, scale, unit) for corner in corners), source]
            for label, names, scale, unit, source in MODEL_PARAMETERS]
    rows += [[label, *(cell(corner, names, 1, unit) for corner in corners), "model bench, 0.1 % settling, worse edge"]
             for label, names, unit in MODEL_SETTLING]
    return "\n".join([
        f".. Generated by griva.datasheet from {run.folder.as_posix()}; do not edit.",
        "",
        f"The parameters fitted at {TYPICAL} and at {worst}, where the model agrees least with the transistors on "
        f"settling at gain 2, from the model bench of the sign-off run "
        f"({(run.folder / 'spec' / MODEL_BENCH).as_posix()}/CORNER/command.log). The gain-4 step runs the same "
        "parameters, with the divider at its gain-4 tap. " + run_sentence(run, config),
        "",
        simple_table(["Parameter", *corners, "Fitted from"], rows),
        "",
    ])


# What is not met: the pending list, and rows that the run did not meet

def open_text(run, config, pending_path, pending, lines):
    """pending: the pending list's items as (key, reason), read from pending_path."""
    rows = [[key, reason or "no reason given"] for key, reason in pending]
    missed = [line for line in lines if line.status == "missed" and not line.stretch]
    text = [
        f".. Generated by griva.datasheet from {Path(pending_path).as_posix()} and {run.folder.as_posix()}; do not edit.",
        "",
    ]
    if missed:
        text += [f"Rows that the sign-off run did not meet: {', '.join(line.name for line in missed)}.", ""]
    else:
        text += [f"Every row with a limit was met in the sign-off run ({run.folder.as_posix()}, verdict {run.verdict}).", ""]
    if rows:
        text += [f"The project's pending list ({Path(pending_path).as_posix()}) holds these open items.", "",
                 simple_table(["Item", "Reason"], rows), ""]
    else:
        text += ["The project's pending list is empty.", ""]
    return "\n".join(text)
