"""Crossings and mismatch record of the driver, printed as reStructuredText: python3 -m griva.crossings."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
SAMPLES = 30


class RecordError(Exception):
    pass


# Crossings: corner, process, supply, temperature, passives
CROSSINGS = (
    ("ss_cold", "ss", 1.71, -40, "high"),
    ("ff_hot_low", "ff", 1.71, 105, "low"),
    ("sf_cold", "sf", 1.71, -40, "typical"),
    ("sf_hot", "sf", 1.71, 105, "typical"),
    ("fs_cold", "fs", 1.71, -40, "typical"),
    ("fs_hot", "fs", 1.71, 105, "typical"),
    ("ss_hot_passives_low", "ss", 1.71, 105, "low"),
    ("ff_cold_passives_high", "ff", 1.89, -40, "high"),
)

# Figures of each bench, with the bound that marks a miss (a locked row's limit, or zero margin)
FIGURES = {
    "transfer": (("gain", "V/V", 1.99, 2.01), ("power_mw", "mW", None, None)),
    "icmr": (("tail_margin_mv", "mV", 0, None), ("m1_margin_mv", "mV", 0, None),
             ("m2_margin_mv", "mV", 0, None), ("gain_min", "V/V", 1.99, 2.01)),
    "swing": (("m7_margin_mv", "mV", 0, None), ("m6_margin_mv", "mV", 0, None),
              ("swing_low_v", "V", None, 0.3), ("swing_high_v", "V", 1.3, None)),
    "loop": (("phase_margin_deg", "deg", 55, None), ("unity_gain_mhz", "MHz", None, None),
             ("open_loop_gain_db", "dB", None, None)),
    "startup": (("settle_us", "us", None, 10),),
    "thd": (("thd_dbc", "dBc", None, -66),),
}

# Gain 4 where it moves the loop, the step and THD, against the project's own gain-4 rows
FIGURES_G4 = {
    "loop": (("phase_margin_deg", "deg", 55, None), ("unity_gain_mhz", "MHz", None, None)),
    "step": (("settle_ns", "ns", None, 250),),
    "thd": (("thd_dbc", "dBc", None, -66),),
}

MISMATCH = (("icmr", "ff_hot"), ("icmr", "ss_cold"), ("transfer_mismatch", "ss_cold"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SINGLE = re.compile(rf"^({NUMBER})$")
SPREAD = re.compile(rf"^({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")


# signoff sim's lines

def parse_line(line, bench, corner, at=None):
    """Figures from 'BENCH CORNER[ NAME=VALUE ...][ mismatch]: name=value, ...'.

    Each figure is a float, or (least, greatest, sigma) for a mismatch run. The line's settings
    must be exactly at (none by default).
    """
    head, colon, body = line.partition(": ")
    words = head.split()
    if not colon or words[:2] != [bench, corner] or line_settings(words[2:]) != (at or {}):
        raise RecordError(f"not a line of {bench} at {corner} {at or ''}: {line!r}")
    figures = {}
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        single, spread = SINGLE.match(value), SPREAD.match(value)
        if not equals or not re.fullmatch(r"\w+", name) or not (single or spread):
            raise RecordError(f"unparsed figure {item!r} in {line!r}")
        figures[name] = float(value) if single else tuple(float(part) for part in spread.groups())
    return figures


def line_settings(words):
    settings = {}
    for word in words:
        if word == "mismatch":
            continue
        name, equals, value = word.partition("=")
        if not equals or not SINGLE.match(value):
            return None
        settings[name] = float(value)
    return settings


def pick_line(lines, bench, corner, at=None):
    """The figures of the one line of bench at corner with exactly the settings at."""
    for line in lines:
        words = line.partition(": ")[0].split()
        if words[:2] == [bench, corner] and line_settings(words[2:]) == (at or {}):
            return parse_line(line, bench, corner, at)
    raise RecordError(f"no line of {bench} at {corner} {at or ''} among {len(lines)} lines")


def simulate(bench, corner, samples, gain, environment):
    # Gain 2 is each deck's own setting (g4 low), and not every deck has g4 as a parameter.
    at = {"g4": 1.0} if gain == 4 else {}
    tag = f"{bench}.{corner}.gain{gain}" + (f".samples{samples}" if samples else "")
    out = OUT / tag
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", "g4=1"]
    if samples:
        command += ["--samples", str(samples)]
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    # signoff sim exits 1 when a row is missed; that is a result here, any other failure is not
    row_missed = any(line.startswith("row ") and ", missed " in line for line in lines)
    if run.returncode not in (0, 1) or (run.returncode == 1 and not row_missed) or not lines:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
        raise RecordError(f"{' '.join(command)} exited {run.returncode}\n{tail}")
    return pick_line(lines, bench, corner, at)


def run_all(jobs):
    if not shutil.which("signoff"):
        raise RecordError("signoff is not on PATH")
    environment = dict(os.environ)
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environment.get("PATH", "")])

    cases = [(bench, corner[0], 0, 2) for corner in CROSSINGS for bench in FIGURES]
    cases += [(bench, corner[0], 0, 4) for corner in CROSSINGS for bench in FIGURES_G4]
    cases += [(bench, corner, SAMPLES, 2) for bench, corner in MISMATCH]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(simulate, *case, environment) for case in cases}
    return {case: future.result() for case, future in futures.items()}


# Judging and tables

def missed(value, low, high):
    return math.isnan(value) or (low is not None and value < low) or (high is not None and value > high)


def bound_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    return ""


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def crossing_rows(results):
    rows, misses = [], []
    for gain, table_figures in ((2, FIGURES), (4, FIGURES_G4)):
        for bench, figures in table_figures.items():
            for name, unit, low, high in figures:
                label = f"{bench}.{name}" + (" at gain 4" if gain == 4 else "")
                cells = [label]
                for corner in CROSSINGS:
                    value = results[(bench, corner[0], 0, gain)][name]
                    flag = " (miss)" if missed(value, low, high) else ""
                    if flag:
                        misses.append(f"{label} = {value:.4g} {unit} at {corner[0]}")
                    cells.append(f"{value:.4g}{flag}")
                rows.append(cells + [bound_text(low, high, unit)])
    return rows, misses


def mismatch_rows(results):
    rows, misses = [], []
    for bench, corner in MISMATCH:
        figures = results[(bench, corner, SAMPLES, 2)]
        for name, unit, low, high in FIGURES[bench.removesuffix("_mismatch")]:
            value = figures[name]
            # signoff prints one number where every sample gave the same
            least, greatest, sigma = value if isinstance(value, tuple) else (value, value, 0.0)
            miss = missed(least, low, high) or missed(greatest, low, high)
            if miss:
                misses.append(f"{bench}.{name} from {least:.4g} to {greatest:.4g} {unit} at {corner}")
            rows.append([f"{bench}.{name}", corner, f"{least:.4g}", f"{greatest:.4g}", f"{sigma:.3g}",
                         bound_text(low, high, unit), "miss" if miss else "holds"])
    return rows, misses


def document(results):
    command = "python3 -m griva.crossings > doc/crossings.rst"
    corner_rows = [[name, process, f"{vdd:g} V", f"{temp:g} C", passives] for name, process, vdd, temp, passives
                   in CROSSINGS]
    crossing_table, crossing_misses = crossing_rows(results)
    mismatch_table, mismatch_misses = mismatch_rows(results)
    corners = [corner[0] for corner in CROSSINGS]
    parts = [
        f".. Generated by griva/crossings.py ('make crossings' runs {command}).",
        "",
        "Crossings and mismatch",
        "======================",
        "",
        "The sign-off corners put slow process with low supply and fast process with high supply. The "
        "specification's ranges also allow the crossings below, so each block's shortest bench is run once at "
        "each of them, outside CI, on the schematic. The corners are defined in benches/crossings.toml, and each "
        f"case is ``signoff sim {CONFIG} BENCH --corner CORNER --schematic``.",
        "",
        table(["Corner", "Process", "Supply", "Temperature", "Passives"], corner_rows),
        "",
        "Figures at the crossings",
        "------------------------",
        "",
        "A figure outside its bound is marked (miss). The bounds are the specification's for gain, phase "
        "margin and start-up, the 0.3 to 1.3 V output span for the swing, and zero for a headroom margin "
        "(Vds less Vdsat). THD is run too, since it is the row that a headroom miss moves first. The figures "
        "marked at gain 4 are the same benches with g4 high (``--at g4=1``), against the project's own gain-4 "
        "rows, and the others are taken with g4 low.",
        "",
        table(["Figure", *corners, "Bound"], crossing_table),
        "",
        "Mismatch at the headroom corners",
        "--------------------------------",
        "",
        f"Each case is {SAMPLES} fixed-seed mismatch samples of the schematic, ``signoff sim {CONFIG} BENCH "
        f"--corner CORNER --schematic --samples {SAMPLES}``. The 0.15 V input binds at ff_hot (pair drains) and "
        "the 0.65 V input at ss_cold (tail).",
        "",
        table(["Figure", "Corner", "Least", "Greatest", "Sigma", "Bound", "Result"], mismatch_table),
        "",
        "Misses",
        "------",
        "",
    ]
    misses = crossing_misses + mismatch_misses
    parts += [f"- {miss}" for miss in misses] if misses else ["None of the cases above missed its bound."]
    if misses:
        parts += ["", "The cause of each miss, what was tried and why it stands are in Design failures, notes 8 and 10."]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m griva.crossings")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at once")
    arguments = parser.parse_args(argv)
    try:
        results = run_all(arguments.jobs)
    except (RecordError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(document(results), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
