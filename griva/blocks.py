"""Figures of signoff sim runs, and the block bench record: python3 -m griva.blocks FOLDER BENCH..."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
ASSIGNMENT = re.compile(rf"^({NAME})\s*=\s*(.*)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

# Units by the last word of a figure's name
UNITS = {
    "db": "dB",
    "dbc": "dBc",
    "deg": "deg",
    "mv": "mV",
    "uv": "uV",
    "nv": "nV/rtHz",
    "v": "V",
    "mw": "mW",
    "hz": "Hz",
    "khz": "kHz",
    "mhz": "MHz",
    "us": "us",
    "ns": "ns",
    "pct": "%",
    "um2": "um2",
}


class RunError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    netlists: dict
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    samples: int = 0

    @property
    def core(self):
        return self.netlists["griva_opamp"]

    def label(self):
        parts = [self.bench, self.corner, f"{self.core} core"]
        if "griva_feedback" in self.netlists:
            parts.append(f"{self.netlists['griva_feedback']} divider")
        if self.samples:
            parts.append(f"{self.samples} samples")
        return ", ".join(parts)


def unit(name):
    words = name.lower().split("_")
    if name.lower().endswith("_v_per_us"):
        return "V/us"
    if words[-1] in UNITS:
        return UNITS[words[-1]]
    if "pct" in words:
        return "%"
    return ""


# Reading a run

def parse_figures(text, source):
    """Figures printed as 'name = number', the form that signoff judges; a name with no number raises."""
    figures = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line.strip())
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        if not words or not NUMBER.match(words[0]):
            raise RunError(f"{source}: {name} has no number: {line.strip()!r}")
        value = float(words[0])
        if not math.isfinite(value):
            raise RunError(f"{source}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise RunError(f"{source}: {name} is printed twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def read_netlists(folder):
    netlists = {}
    for path in sorted((folder / "netlists").glob("*.spice")):
        cell, dot, kind = path.name.removesuffix(".spice").partition(".")
        netlists[cell] = "schematic" if kind == "schematic" else "extracted"
    if "griva_opamp" not in netlists:
        raise RunError(f"{folder}: no netlist of griva_opamp under netlists/")
    return netlists


def read_rows(folder, corner):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"no {path}")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path}: no row, where and value columns")
        rows = {}
        for record in reader:
            # a sampled row gives its statistic's two ends at "tt, 3sigma of 30 samples"
            where = record["where"] or ""
            if where != corner and not where.startswith(f"{corner}, "):
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
            rows.setdefault(record["row"], []).append(value)
    return rows


def read_run(folder, bench, corner):
    """One corner of one bench from a 'signoff sim ... --out FOLDER' run."""
    folder = Path(folder)
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise RunError(f"no run of {bench} in {folder}")
    netlists = read_netlists(folder)
    rows = read_rows(folder, corner)

    # a sampled bench keeps one folder per sample and is judged by its rows alone
    single = runs / corner
    samples = list(runs.glob(f"{corner}_sample_*"))
    if samples and not single.is_dir():
        return Run(bench, corner, netlists, rows=rows, samples=len(samples))
    if not single.is_dir():
        raise RunError(f"no run of {bench} at {corner} in {folder}")

    figures = {}
    for name in ("run.log", "post.log"):
        path = single / name
        if name == "run.log" and not path.is_file():
            raise RunError(f"no {path}")
        if path.is_file():
            for figure, value in parse_figures(path.read_text(errors="replace"), path).items():
                if figure in figures:
                    raise RunError(f"{path}: {figure} is printed by the deck and by its post script")
                figures[figure] = value
    if not figures:
        raise RunError(f"{single}: the run printed no figures")
    return Run(bench, corner, netlists, figures, rows)


# Block bench record

def text_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [line(header), line(["-" * width for width in widths]), *(line(row) for row in rows)]


def bench_table(bench, runs):
    kinds = {tuple(sorted(run.netlists.items())) for run in runs}
    if len(kinds) != 1:
        raise RunError(f"{bench}: the corners simulated different netlists")
    cells = sorted(runs[0].netlists.items(), key=lambda item: (item[0] != "griva_opamp", item[0]))
    netlists = ", ".join(f"{cell} {kind}" for cell, kind in cells)
    names = list(runs[0].figures)
    for run in runs[1:]:
        if list(run.figures) != names:
            raise RunError(f"{bench}: {run.corner} printed other figures than {runs[0].corner}")
    rows = [[name, unit(name), *(f"{run.figures[name]:.5g}" for run in runs)] for name in names]
    return [f"{bench} ({netlists})", "", *text_table(["Figure", "Unit", *(run.corner for run in runs)], rows)]


def record(folder, benches, corners=CORNERS):
    folder = Path(folder)
    lines = [
        "Generated by griva/blocks.py from the signoff sim runs of make blocks, one folder",
        f"{folder}/BENCH.CORNER for each block bench and corner. Each table's heading says whether each",
        "cell was simulated from its schematic or from the netlist extracted from its layout. Benches",
        "that probe devices by name run on the schematic, since extraction renumbers the devices.",
    ]
    for bench in benches:
        runs = [read_run(folder / f"{bench}.{corner}", bench, corner) for corner in corners]
        lines += ["", "", *bench_table(bench, runs)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m griva.blocks")
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.folder, arguments.benches, arguments.corners.replace(",", " ").split())
    except RunError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
