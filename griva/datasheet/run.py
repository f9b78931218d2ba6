"""The sign-off run and its configuration, as the datasheet reads them: rows, values, table and sources."""

import csv
import hashlib
import io
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TYPICAL = "tt"
MODEL_BENCH = "model"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CELL_WORDS = {"griva_opamp": "core", "griva_feedback": "divider"}
WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: \w+=\S+)*)(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples)?")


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


def read_text(path, what="", hint="", errors="strict"):
    """A file's text; a file that cannot be read fails with what it is and a hint."""
    try:
        return Path(path).read_text(errors=errors)
    except OSError as error:
        raise DatasheetError(f"cannot read {what}{path}: {error.strerror}{hint}") from None


def load_config(path):
    config = Config(Path(path))

    def read(file, chain):
        if file in chain:
            raise DatasheetError(f"{file} includes itself")
        text = read_text(file, "configuration ")
        try:
            data = tomllib.loads(text)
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
    """The pending list's items as (key, reason), the reason's spaces folded."""
    lines = read_text(path, "the pending list ").splitlines()
    return [(words[0], " ".join(words[1:])) for words in (line.split() for line in lines)
            if words and not words[0].startswith("#")]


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
    lines = list(csv.reader(io.StringIO(read_text(path))))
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
    lines = read_text(path).splitlines()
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
    text = read_text(report_path, hint=f"; is {folder} a signoff run?")
    try:
        report = json.loads(text)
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

