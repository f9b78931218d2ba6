"""Logic bench: runs griva_ctrl's testbenches in Icarus and prints their counts.

Run by signoff as a command bench (python3 -m griva.logic), in $SIGNOFF_DIR."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "griva_ctrl.sv"

# figure, top module and source of each testbench
TESTBENCHES = (
    ("failures", "griva_ctrl_tb", ROOT / "tb" / "griva_ctrl_tb.sv"),
    ("unknown_outputs", "griva_ctrl_reset_tb", ROOT / "tb" / "griva_ctrl_reset_tb.sv"),
)

# testbench lines shown on stderr when a count is not zero; the whole log stays in the folder
SHOWN_LINES = 10


class BenchError(RuntimeError):
    pass


def parse_count(text, name):
    """The count that a testbench prints once as 'NAME = N'."""
    values = []
    for line in text.splitlines():
        if not line.strip().startswith(name):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"unparsed line: {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines")
    return values[0]


def run(command, folder, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        shown = " | ".join(text.strip().splitlines()[-3:]) or "no output"
        raise BenchError(f"{command[0]} exited with status {result.returncode}: {shown}")
    return text


def simulate(folder, name, top, source):
    """Compile one testbench with the RTL, run it, and return its count."""
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(program), str(RTL), str(source)],
        folder, folder / f"{top}.compile.log")
    if not program.is_file():
        raise BenchError(f"iverilog wrote no {program.name}")

    log = folder / f"{top}.log"
    text = run(["vvp", "-n", str(program)], folder, log)
    count = parse_count(text, name)
    if count:
        messages = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        for line in messages[:SHOWN_LINES]:
            print(f"{top}: {line}", file=sys.stderr)
        if len(messages) > SHOWN_LINES:
            print(f"{top}: {len(messages) - SHOWN_LINES} more in {log}", file=sys.stderr)
    return count


def main():
    figures = {}
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR not set; the bench runs under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        for path in [RTL] + [source for _, _, source in TESTBENCHES]:
            if not path.is_file():
                raise BenchError(f"no file {path}")

        for name, top, source in TESTBENCHES:
            figures[name] = simulate(folder, name, top, source)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"griva.logic: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
