"""Sensitivity of the op-amp figures to device sizes, printed as reStructuredText."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from math import sqrt
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/griva.toml"
CORNER = "tt"
PROJECT_FILES = ("cells", "benches", "signoff", "griva", "pyproject.toml")

# Quantiser thresholds, per kind of change
THRESHOLDS = {"difference": (0.2, 2.0), "percent": (1.0, 10.0)}


class SensitivityError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    label: str
    unit: str
    kind: str
    digits: int
    title: str
    # the run's folder under spec/BENCH: the corner, or the corner with a row's settings
    setting: str = CORNER


FIGURES = (
    Figure("open_loop_gain_db", "loop", "A0", "dB", "difference", 2, "Open-loop gain"),
    Figure("unity_gain_mhz", "loop", "UGF", "MHz", "percent", 1, "Unity-gain frequency"),
    Figure("phase_margin_deg", "loop", "PM", "deg", "difference", 2, "Phase margin"),
    Figure("loop_gain_100k_db", "loop", "T(100k)", "dB", "difference", 2, "Loop gain at 100 kHz"),
    Figure("power_mw", "transfer", "Power", "mW", "percent", 1, "Power"),
    Figure("dynamic_range_db", "noise", "DR", "dB", "difference", 2, "Dynamic range"),
    Figure("settle_ns", "step", "Settling", "ns", "percent", 1, "Settling time"),
    Figure("thd_dbc", "thd", "THD", "dBc", "difference", 2, "THD"),
    Figure("dynamic_range_db", "noise", "DR g4", "dB", "difference", 2, "Dynamic range at gain 4", f"{CORNER}_g4_1"),
    Figure("thd_dbc", "thd", "THD g4", "dBc", "difference", 2, "THD at gain 4", f"{CORNER}_g4_1"),
    Figure("systematic_offset_mv", "transfer", "Offset", "mV", "difference", 2, "Systematic offset"),
    Figure("gain", "transfer", "Gain", "V/V", "percent", 3, "Closed-loop gain"),
)

BENCHES = tuple(dict.fromkeys(figure.bench for figure in FIGURES))


@dataclass(frozen=True)
class Parameter:
    label: str
    cell: str
    devices: tuple
    size: str


PARAMETERS = (
    Parameter("Tail W", "griva_stage1", ("XMtail",), "width"),
    Parameter("Tail L", "griva_stage1", ("XMtail",), "length"),
    Parameter("Pair W", "griva_stage1", ("XM1", "XM2"), "width"),
    Parameter("Pair L", "griva_stage1", ("XM1", "XM2"), "length"),
    Parameter("Mirror W", "griva_stage1", ("XM3", "XM4"), "width"),
    Parameter("Mirror L", "griva_stage1", ("XM3", "XM4"), "length"),
    Parameter("M6 W", "griva_stage2", ("XM6",), "width"),
    Parameter("M6 L", "griva_stage2", ("XM6",), "length"),
    Parameter("M7 W", "griva_stage2", ("XM7",), "width"),
    Parameter("M7 L", "griva_stage2", ("XM7",), "length"),
    Parameter("Cc area", "griva_stage2", ("XCc1", "XCc2", "XCc3", "XCc4"), "area"),
    Parameter("Rz L", "griva_stage2", ("XRz",), "length"),
    Parameter("Divider half L", "griva_feedback",
              ("XRf1a", "XRf1b", "XRf2a", "XRf2b", "XRg1a", "XRg1b", "XRg2a", "XRg2b"), "length"),
    Parameter("Tap switch W", "griva_feedback", ("XS2", "XS4"), "width"),
)


# Netlist scaling

SIZE_KEYS = {"w": "width", "l": "length", "ad": "width", "as": "width", "pd": "width", "ps": "width"}
ASSIGNMENT = re.compile(r"(?<=\s)(w|l|ad|as|pd|ps)=(\S+)", re.IGNORECASE)


def number(text):
    return f"{float(text):.6g}"


def scale_line(line, width=1.0, length=1.0):
    factors = {"width": width, "length": length}
    found = set()

    def scaled(match):
        key = match.group(1).lower()
        factor = factors[SIZE_KEYS[key]]
        found.add(key)
        try:
            value = float(match.group(2))
        except ValueError:
            raise SensitivityError(f"cannot read {key}={match.group(2)} in: {line.strip()}") from None
        if factor == 1.0:
            return match.group(0)
        return f"{match.group(1)}={number(value * factor)}"

    result = ASSIGNMENT.sub(scaled, line)
    if width != 1.0 and "w" not in found:
        raise SensitivityError(f"no w= to scale in: {line.strip()}")
    if length != 1.0 and "l" not in found:
        raise SensitivityError(f"no l= to scale in: {line.strip()}")
    return result


def factors(size, step):
    if size == "width":
        return 1 + step, 1.0
    if size == "length":
        return 1.0, 1 + step
    if size == "area":
        return sqrt(1 + step), sqrt(1 + step)
    raise SensitivityError(f"unknown size {size!r}")


def perturb(text, devices, width, length):
    lines = text.splitlines(keepends=True)
    counts = dict.fromkeys(devices, 0)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in counts:
            counts[words[0]] += 1
            lines[index] = scale_line(line, width, length)
    missing = [device for device, count in counts.items() if count != 1]
    if missing:
        raise SensitivityError(f"devices not found exactly once: {', '.join(missing)}")
    return "".join(lines)


# Run logs

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text, names, source):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SensitivityError(f"{source}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def bench_figures(out, bench, setting=CORNER):
    """The figures of one bench at one setting, keyed by their column labels."""
    folder = out / "spec" / bench / setting
    texts = []
    for log in ("run.log", "post.log"):
        if (folder / log).is_file():
            texts.append((folder / log).read_text(errors="replace"))
    if not texts:
        raise SensitivityError(f"{folder}: no run.log")
    figures = [figure for figure in FIGURES if figure.bench == bench and figure.setting == setting]
    values = parse_figures("\n".join(texts), [figure.name for figure in figures], folder)
    return {figure.label: values[figure.name] for figure in figures}


# Cases

@dataclass
class Case:
    label: str
    parameter: Parameter = None
    figures: dict = field(default_factory=dict)


def copy_project(folder):
    for name in PROJECT_FILES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)


def run_case(case, step, environment):
    if case.parameter:
        cell = Path("cells") / f"{case.parameter.cell}.spice"
        width, length = factors(case.parameter.size, step)
        try:
            text = perturb((ROOT / cell).read_text(), case.parameter.devices, width, length)
        except SensitivityError as error:
            raise SensitivityError(f"{case.label}: {cell}: {error}") from None

    folder = Path(tempfile.mkdtemp(prefix="griva_sensitivity_"))
    copy_project(folder)
    if case.parameter:
        (folder / cell).write_text(text)

    out = folder / "out"
    # --schematic: the sizes perturbed here are the schematic's, whatever layout the configuration names
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER, "--schematic", "-j", "1", "--out", str(out)]
    run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
        raise SensitivityError(f"{case.label}: signoff sim exited {run.returncode}, kept in {folder}\n{tail}")

    try:
        for bench, setting in dict.fromkeys((figure.bench, figure.setting) for figure in FIGURES):
            case.figures.update(bench_figures(out, bench, setting))
    except SensitivityError as error:
        raise SensitivityError(f"{case.label}: {error}, kept in {folder}") from None

    shutil.rmtree(folder)
    print(f"{case.label}: done", file=sys.stderr)
    return case


def run_cases(cases, step, jobs):
    if not shutil.which("signoff"):
        raise SensitivityError("signoff is not on PATH")

    # The post scripts run as python3 -m griva.post, so the venv must come first on PATH.
    environment = dict(os.environ)
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environment.get("PATH", "")])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, case, step, environment) for case in cases]
        errors = []
        for future in futures:
            try:
                future.result()
            except SensitivityError as error:
                errors.append(str(error))
    if errors:
        raise SensitivityError("\n".join(errors))


# Changes and symbols

def change(figure, value, nominal):
    if figure.kind == "difference":
        return value - nominal
    if nominal == 0:
        raise SensitivityError(f"nominal {figure.name} is zero, no percentage change")
    return 100 * (value - nominal) / abs(nominal)


def quantise(value, small, large):
    if abs(value) < small:
        return "0"
    sign = "+" if value > 0 else "-"
    return sign * 2 if abs(value) > large else sign


def signed(value, digits):
    text = f"{value:+.{digits}f}"
    return f"{0:.{digits}f}" if float(text) == 0 else text


def change_text(figure, value):
    return f"{signed(value, figure.digits)} ({quantise(value, *THRESHOLDS[figure.kind])})"


def change_unit(figure):
    return figure.unit if figure.kind == "difference" else "%"


# Document

def table(header_rows, rows):
    columns = list(zip(*header_rows, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, *(line(row) for row in header_rows), rule, *(line(row) for row in rows), rule])


def nominal_value(figure, value):
    return f"{value:.4g} {figure.unit}"


def levers(nominal, cases):
    sentences = []
    for figure in FIGURES:
        changes = [(change(figure, case.figures[figure.label], nominal.figures[figure.label]), case) for case in cases]
        value, case = max(changes, key=lambda item: abs(item[0]))
        amount = f"{signed(value, figure.digits)} {change_unit(figure)}"
        # a title that starts with an abbreviation (THD, THD at gain 4) keeps its capitals
        first = figure.title.split()[0]
        name = figure.title if first.isupper() else figure.title[0].lower() + figure.title[1:]
        if quantise(value, *THRESHOLDS[figure.kind]) == "0":
            sentences.append(f"No size moves the {name} out of the 0 band. The largest change is {amount}, "
                             f"from {case.label}.")
        else:
            sentences.append(f"The {name} moves most with {case.label} ({amount}).")
    return " ".join(sentences)


def document(nominal, cases, step):
    percent = f"{step * 100:g} %"
    small_difference, large_difference = THRESHOLDS["difference"]
    small_percent, large_percent = THRESHOLDS["percent"]
    command = "python3 -m griva.sensitivity" + ("" if step == 0.1 else f" --step {step:g}")
    bench_list = " ".join(BENCHES)

    nominal_rows = [
        (figure.title, figure.label, nominal_value(figure, nominal.figures[figure.label]),
         figure.bench)
        for figure in FIGURES
    ]
    header_rows = [
        ("Parameter", *(figure.label for figure in FIGURES)),
        ("", *(change_unit(figure) for figure in FIGURES)),
    ]
    rows = [
        (case.label, *(change_text(figure, change(figure, case.figures[figure.label], nominal.figures[figure.label]))
                       for figure in FIGURES))
        for case in cases
    ]

    parts = [
        f".. Generated by griva/sensitivity.py; run {command} > doc/sensitivity.rst after a change.",
        "",
        "Size sensitivity",
        "================",
        "",
        f"This table shows which device size moves which op-amp figure, and in which direction. We grow one "
        f"size or one matched group by {percent} at a time and simulate the schematic at the {CORNER} corner with "
        f"``signoff sim {CONFIG} {bench_list} --corner {CORNER} --schematic``, each case in its own copy of the project, "
        f"from ``{command}``. The idea of a table of op-amp figures against device sizes, quantised by direction "
        "and size, follows V. R. Babu, \"An Expert System Approach to Analog Circuit Synthesis\", thesis, "
        "IIT Kanpur, 1996, Section 2.2 and Table 3.8, but every entry here comes from simulation and none "
        "from stored rules.",
        "",
        f"A width step scales W with the junction areas and perimeters by the same ratio, a length step scales L "
        f"alone, and the Cc step scales both sides of the four MIM units so that the area grows {percent}. The "
        f"finger counts stay as they are. The pair steps are M1 and M2 together, the mirror steps M3 and M4, "
        "and the divider step takes all four units.",
        "",
        "Nominal figures",
        "---------------",
        "",
        "These come from the unperturbed schematic in the same run.",
        "",
        table([("Figure", "Column", "Nominal", "Bench")], nominal_rows),
        "",
        "Changes",
        "-------",
        "",
        f"Figures in dB, dBc, deg and mV change by a difference, the others by a percentage of the nominal. "
        f"The symbol is 0 when the difference is below {small_difference:g} in its unit or the percentage below "
        f"{small_percent:g} %, single when it is up to {large_difference:g} or {large_percent:g} %, and double "
        f"above that. The symbol gives the direction of the figure itself, so a + on THD or settling means a "
        f"higher number, which is worse.",
        "",
        table(header_rows, rows),
        "",
        levers(nominal, cases),
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m griva.sensitivity")
    parser.add_argument("--jobs", type=int, default=4, help="cases at once")
    parser.add_argument("--step", type=float, default=0.1, help="relative size step")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.step <= 0:
        parser.error("--step must be positive")

    nominal = Case("Nominal")
    cases = [Case(parameter.label, parameter) for parameter in PARAMETERS]
    try:
        run_cases([nominal, *cases], arguments.step, arguments.jobs)
    except SensitivityError as error:
        print(f"sensitivity failed: {error}", file=sys.stderr)
        return 1

    print(document(nominal, cases, arguments.step), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
