"""Command bench flow: DRC, slack and power of griva_ctrl as routed by make flow."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "griva_ctrl"
PLATFORM = "sky130hd"
SUPPLY_V = 1.8
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
INPUT_ACTIVITY = 0.1

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
SLACK_CORNERS = ("slow", "fast")

FIGURES = (
    "drc_violations",
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "power_tt_uw",
    "leakage_tt_ua",
)

# worst_slack gives about 1e30 where no path is constrained
UNCONSTRAINED_NS = 1e6


class Failure(Exception):
    pass


# paths

class Flow:
    def __init__(self, root, work):
        stem = Path(PLATFORM) / DESIGN / "base"
        results = work / "results" / stem
        self.root = root
        self.odb = results / "6_final.odb"
        self.spef = results / "6_final.spef"
        self.drc_report = work / "reports" / stem / "5_route_drc.rpt"
        self.route_log = work / "logs" / stem / "5_2_route.log"
        self.sdc = root / "flow" / "constraint.sdc"

    def outputs(self):
        return [self.odb, self.spef, self.drc_report, self.route_log]

    def sources(self):
        flow_files = sorted(path for path in (self.root / "flow").iterdir() if path.is_file())
        return [self.root / "rtl" / f"{DESIGN}.sv", *flow_files]


def liberty_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def shown(path, root):
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def require_files(paths, root):
    missing = [shown(path, root) for path in paths if not path.is_file()]
    if missing:
        raise Failure("missing " + ", ".join(missing) + "; run make flow")


def check_fresh(outputs, sources, root):
    newest = max(sources, key=lambda path: path.stat().st_mtime_ns)
    newest_ns = newest.stat().st_mtime_ns
    stale = [path.name for path in outputs if path.stat().st_mtime_ns <= newest_ns]
    if stale:
        raise Failure(f"flow results older than {shown(newest, root)}; run make flow again ({', '.join(stale)})")


# detailed-route DRC

MARKER = re.compile(r"violation type: (\S.*)")
MARKER_DETAIL = re.compile(r"\t(srcs:.*|comment:.*)")
MARKER_BOX = re.compile(r"\tbbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def count_markers(text, name="DRC report"):
    markers = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if MARKER.fullmatch(line):
            markers += 1
        elif MARKER_BOX.fullmatch(line):
            boxes += 1
        elif not MARKER_DETAIL.fullmatch(line):
            raise Failure(f"{name} line {number} unparsed: {line!r}")
    if boxes != markers:
        raise Failure(f"{name} has {markers} violations but {boxes} boxes")
    return markers


def last_route_count(text, name="route log"):
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise Failure(f"{name} gives no number of violations")
    return int(counts[-1])


def drc_violations(report, route_log):
    # The router leaves an empty report when it ends clean, so the count is checked
    # against the log's last count too, to tell a clean report from a stale or cut one.
    markers = count_markers(report.read_text(), report.name)
    logged = last_route_count(route_log.read_text(), route_log.name)
    if markers != logged:
        raise Failure(f"{report.name} lists {markers} violations, {route_log.name} ends with {logged}")
    return markers


# OpenSTA on the routed database

def tcl_word(text):
    if re.search(r"[\s{}\\\[\]$\"]", str(text)):
        raise Failure(f"path not usable in Tcl: {text}")
    return str(text)


def sta_script(flow, liberty, power_json=None):
    lines = [
        f"read_liberty {tcl_word(liberty)}",
        f"read_db {tcl_word(flow.odb)}",
        f"read_spef {tcl_word(flow.spef)}",
        "set ::clock_tree_built 1",
        f"read_sdc {tcl_word(flow.sdc)}",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        f'if {{[[ord::get_db_block] getName] ne "{DESIGN}"}} {{ error "the database holds no {DESIGN}" }}',
    ]
    if power_json is None:
        lines += [
            'puts [format "figure setup_slack_ns = %.4f" [worst_slack -max]]',
            'puts [format "figure hold_slack_ns = %.4f" [worst_slack -min]]',
        ]
    else:
        lines += [
            f"set_power_activity -input -activity {INPUT_ACTIVITY}",
            f"report_power -format json -digits 8 > {tcl_word(power_json)}",
        ]
    lines.append('puts "figure done = 1"')
    return "\n".join(lines) + "\n"


FIGURE_LINE = re.compile(r"figure (\w+) = (\S+)")


def sta_figures(text, names, name="openroad log"):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise Failure(f"{name}: {line.strip()!r} is no number") from None
    missing = [figure for figure in (*names, "done") if figure not in found]
    if missing:
        raise Failure(f"{name} gives no {', '.join(missing)}")
    for figure in names:
        if abs(found[figure]) >= UNCONSTRAINED_NS:
            raise Failure(f"{name}: {figure} is {found[figure]:g}, no constrained path")
    return {figure: found[figure] for figure in names}


def power_figures(text, name="power report"):
    try:
        total = json.loads(text)["Total"]
        return float(total["total"]), float(total["leakage"])
    except (ValueError, KeyError, TypeError) as error:
        raise Failure(f"{name} unreadable: {error!r}") from None


def run_openroad(script_text, script, log):
    script.write_text(script_text)
    with open(log, "w") as out:
        run = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
    text = log.read_text()
    if run.returncode != 0:
        tail = text.strip().splitlines()[-1:] or ["no output"]
        raise Failure(f"openroad exited {run.returncode} on {script.name}: {tail[0]}")
    return text


# bench

def measure(flow, folder):
    if shutil.which("openroad") is None:
        raise Failure("openroad is not on PATH")
    libraries = {corner: liberty_dir() / name for corner, name in LIBERTY.items()}
    require_files([*flow.outputs(), *flow.sources(), flow.sdc, *libraries.values()], flow.root)
    check_fresh(flow.outputs(), flow.sources(), flow.root)

    figures = {"drc_violations": drc_violations(flow.drc_report, flow.route_log)}

    folder.mkdir(parents=True, exist_ok=True)
    for corner in SLACK_CORNERS:
        log = folder / f"sta_{corner}.log"
        text = run_openroad(sta_script(flow, libraries[corner]), folder / f"sta_{corner}.tcl", log)
        slacks = sta_figures(text, ["setup_slack_ns", "hold_slack_ns"], log.name)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold_slack_ns"]

    power_json = folder / "power_tt.json"
    power_json.unlink(missing_ok=True)
    log = folder / "power_tt.log"
    text = run_openroad(sta_script(flow, libraries["tt"], power_json), folder / "power_tt.tcl", log)
    sta_figures(text, [], log.name)
    if not power_json.is_file():
        raise Failure(f"openroad wrote no {power_json}")
    total_w, leakage_w = power_figures(power_json.read_text(), power_json.name)
    figures["power_tt_uw"] = total_w * 1e6
    figures["leakage_tt_ua"] = leakage_w / SUPPLY_V * 1e6
    return figures


def format_figures(figures):
    lines = []
    for name in FIGURES:
        value = figures[name]
        if name == "drc_violations":
            lines.append(f"{name} = {value:d}")
        elif name.endswith("_ns"):
            lines.append(f"{name} = {value:.4f}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m griva.flow_report", description=__doc__)
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root (default: here)")
    parser.add_argument("--work", type=Path, help="the flow's WORK_HOME (default: ROOT/build/flow)")
    parser.add_argument("--out", type=Path, help="scripts and logs (default: $SIGNOFF_DIR or WORK/report)")
    options = parser.parse_args(arguments)

    root = options.root.resolve()
    work = (options.work or root / "build" / "flow").resolve()
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else work / "report")
    try:
        figures = measure(Flow(root, work), folder.resolve())
    except (Failure, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
