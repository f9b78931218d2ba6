"""griva_line from extraction: the macro's capacitance on the line's nets less the core's and the divider's own."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CELL = ROOT / "cells" / "griva_line.spice"

NETS = ("vin", "vout", "inn", "iref", "g4", "pd", "vdd", "vss")

# each block's ports on the line's nets, and its instance's prefix in the flat macro
BLOCKS = {
    "griva_opamp": ("xcore_", {"inp": "vin", "inn": "inn", "out": "vout", "iref": "iref", "pd": "pd",
                               "vdd": "vdd", "vss": "vss"}),
    "griva_feedback": ("xfeedback_", {"out": "vout", "inn": "inn", "g4": "g4", "vdd": "vdd", "vss": "vss"}),
}

FLOOR = 0.01e-15
TRACE = 1e-20
UNNAMED = "unnamed"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpn]?)f?", re.IGNORECASE)


class LineError(Exception):
    pass


class Netlist:
    """Ports, nets and capacitance by net pair of one flat netlist, subnodes folded to their net."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise LineError(f"no file {path}")
        self.ports = None
        self.nets = set()
        self.pairs = defaultdict(float)
        ended = False
        for number, text in enumerate(path.read_text().splitlines(), 1):
            words = text.split()
            if not words or words[0].startswith("*"):
                continue
            where = f"{path}:{number}"
            keyword = words[0].lower()
            if ended:
                raise LineError(f"{where}: text after .ends")
            if keyword == ".subckt":
                if self.ports is not None or words[1:2] != [cell]:
                    raise LineError(f"{where}: expected one .subckt {cell}")
                self.ports = words[2:]
                self.nets.update(self.ports)
            elif self.ports is None:
                raise LineError(f"{where}: line before .subckt {cell}")
            elif keyword == ".ends":
                ended = True
            elif keyword[0] == "c" and len(words) == 4:
                first, second = fold(words[1]), fold(words[2])
                self.nets.update((first, second))
                if first != second:
                    self.pairs[frozenset((first, second))] += value(words[3], where)
            elif keyword[0] == "r" and len(words) == 4:
                self.nets.update(fold(word) for word in words[1:3])
            elif keyword[0] == "x" and len(words) >= 3:
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                self.nets.update(fold(word) for word in nodes)
            else:
                raise LineError(f"{where}: unparsed line: {text.strip()}")
        if not ended:
            raise LineError(f"{path}: no .ends {cell}, the netlist is cut short")


def fold(node):
    return node.split("__")[0]


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise LineError(f"{where}: unparsed value {text}")
    return float(match[1]) * UNITS.get(match[2].lower(), 1.0)


def femto(farads):
    return farads * 1e15


def rank(net):
    return (NETS.index(net), "") if net in NETS else (len(NETS), net)


def pair_name(pair):
    return " ".join(sorted(pair, key=rank))


def pair_rank(pair):
    return sorted(rank(net) for net in pair)


# subtraction

def subtract(macro, blocks):
    """Line capacitance by pair, and what is left out: at inner nets, negative, under the floor."""
    missing = [net for net in NETS if net not in macro.nets]
    if missing:
        raise LineError(f"the macro has no net {', '.join(missing)}")

    # Nets that the macro's extraction cannot name from the schematic (between resistors in series)
    # go into one pool with the block nets that the macro lacks, so that they cancel as a group.
    prefixes = tuple(prefix for prefix, _ in BLOCKS.values())
    unnamed = set()

    def placed(net):
        if net in NETS or (net in macro.nets and net.startswith(prefixes)):
            return net
        unnamed.add(net)
        return UNNAMED

    difference = defaultdict(float)
    for pair, farads in macro.pairs.items():
        difference[frozenset(map(placed, pair))] += farads
    for cell, netlist in blocks.items():
        prefix, ports = BLOCKS[cell]
        if sorted(netlist.ports) != sorted(ports):
            raise LineError(f"{cell} has ports {' '.join(netlist.ports)}, expected {' '.join(ports)}")
        for pair, farads in netlist.pairs.items():
            difference[frozenset(placed(ports.get(net, prefix + net)) for net in pair)] -= farads

    line, inner, negative, small = {}, defaultdict(dict), {}, {}
    for pair, farads in difference.items():
        if len(pair) < 2:
            continue
        if pair <= set(NETS):
            if farads >= FLOOR:
                line[pair] = farads
            elif farads <= -FLOOR:
                negative[pair] = farads
            elif abs(farads) >= TRACE:
                small[pair] = farads
        elif abs(farads) >= FLOOR:
            for net in pair - set(NETS):
                inner[net][next(iter(pair - {net}), net)] = farads
    return line, inner, negative, small, sorted(unnamed)


def report(inner, negative, small, unnamed):
    if unnamed:
        print(f"pooled as {UNNAMED}: {' '.join(unnamed)}")
    if inner:
        print("left out, added at nets inside a block (fF):")
        for net in sorted(inner):
            partners = ", ".join(f"{partner} {femto(farads):+.3f}" for partner, farads in sorted(inner[net].items()))
            print(f"  {net}: {femto(sum(inner[net].values())):+.3f} ({partners})")
    for pair in sorted(negative, key=pair_rank):
        print(f"left out, negative: {pair_name(pair)} {femto(negative[pair]):+.3f} fF")
    for pair in sorted(small, key=pair_rank):
        print(f"left out, under {femto(FLOOR):g} fF: {pair_name(pair)} {femto(small[pair]):+.4f} fF")


# output

def ordered(line):
    return sorted(line.items(), key=lambda item: pair_rank(item[0]))


def write(path, line, run):
    rows = []
    for pair, farads in ordered(line):
        first, second = pair_name(pair).split()
        rows.append(f"C{first}_{second} {first} {second} {femto(farads):.3f}f")
    text = "\n".join([
        f"* griva_line, generated by griva/line.py from {run}: the macro's extraction less the core's and the divider's",
        "",
        f".subckt griva_line {' '.join(NETS)}",
        *rows,
        ".ends griva_line",
        "",
    ])
    Path(path).write_text(text)


def compare(committed, line):
    pairs = sorted(set(committed.pairs) | set(line), key=pair_rank)
    print(f"{'pair':<12}{'committed':>10}{'fresh':>10}{'change':>10}  (fF)")
    for pair in pairs:
        old, new = femto(committed.pairs.get(pair, 0.0)), femto(line.get(pair, 0.0))
        print(f"{pair_name(pair):<12}{old:>10.3f}{new:>10.3f}{new - old:>+10.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m griva.line", description=__doc__)
    parser.add_argument("--macro", type=Path, default=EXTRACTED / "griva.spice")
    parser.add_argument("--core", type=Path, default=EXTRACTED / "griva_opamp.spice")
    parser.add_argument("--divider", type=Path, default=EXTRACTED / "griva_feedback.spice")
    parser.add_argument("--cell", type=Path, default=CELL, help="griva_line netlist, written or checked")
    parser.add_argument("--run", help="the extraction's name, for the first line of the cell")
    parser.add_argument("--check", action="store_true", help="compare with the cell and write nothing")
    args = parser.parse_args(argv)
    if not args.check and not args.run:
        parser.error("--run names the extraction in the written cell")

    try:
        macro = Netlist(args.macro, "griva")
        blocks = {"griva_opamp": Netlist(args.core, "griva_opamp"),
                  "griva_feedback": Netlist(args.divider, "griva_feedback")}
        line, inner, negative, small, unnamed = subtract(macro, blocks)
        report(inner, negative, small, unnamed)
        if args.check:
            committed = Netlist(args.cell, "griva_line")
            if committed.ports != list(NETS):
                raise LineError(f"{args.cell} has ports {' '.join(committed.ports)}, expected {' '.join(NETS)}")
            compare(committed, line)
        else:
            write(args.cell, line, args.run)
            for pair, farads in ordered(line):
                print(f"{pair_name(pair):<12}{femto(farads):>10.3f} fF")
            print(f"wrote {args.cell}")
    except LineError as error:
        print(f"griva.line: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
