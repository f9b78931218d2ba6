"""The macro's pin table for the datasheet, and the check that its LEF obstructs every routing layer."""

import sys
from bisect import bisect_left
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

PORTS = ("vin", "vout", "iref", "g4", "pd", "vdd", "vss")
LAYERS = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "met5": "metal5"}
ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")

# lef write -hide clears a pin's wide-metal spacing around it, 0.4 um on metal3 and metal4 and less below
ACCESS_MARGIN = Fraction("0.5")


class MacroError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    edge: str
    position: float
    width: float


@dataclass
class Abstract:
    """A one-macro LEF, its shapes moved by the ORIGIN so that the outline's lower-left corner is at 0, 0."""
    size: tuple
    pins: dict
    obstructions: list = field(default_factory=list)


def read_lef(text):
    """Size, the pins' directions, uses and port rectangles, and the obstruction rectangles of a one-macro LEF."""
    macro = size = None
    origin = (Fraction(0), Fraction(0))
    pins = {}
    obstructions = []
    section = "library"
    pin = layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if section == "library":
            if key == "MACRO":
                if macro is not None:
                    raise MacroError(f"line {number}: a second MACRO")
                macro, section = words[1], "macro"
            elif words == ["END", "LIBRARY"]:
                section = "done"
                break
        elif section == "macro":
            if key == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise MacroError(f"line {number}: unreadable SIZE")
                size = (number_of(words[1], number), number_of(words[3], number))
            elif key == "ORIGIN":
                if len(words) != 3:
                    raise MacroError(f"line {number}: unreadable ORIGIN")
                origin = (number_of(words[1], number), number_of(words[2], number))
            elif key == "PIN":
                pin = {"direction": None, "use": "SIGNAL", "rects": []}
                pins[words[1]] = pin
                section = "pin"
            elif key == "OBS":
                section, layer = "obs", None
            elif key == "END":
                if words[1:] != [macro]:
                    raise MacroError(f"line {number}: {raw.strip()} inside MACRO {macro}")
                section = "library"
        elif section == "pin":
            if key in ("DIRECTION", "USE"):
                pin[key.lower()] = words[1]
            elif key == "PORT":
                section, layer = "port", None
            elif key == "END":
                section = "macro"
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            if len(words) != 5 or layer is None:
                raise MacroError(f"line {number}: unreadable RECT")
            rect = (layer, *(number_of(word, number) for word in words[1:5]))
            (pin["rects"] if section == "port" else obstructions).append(rect)
        elif key == "END":
            section = "pin" if section == "port" else "macro"
    if section != "done":
        raise MacroError("no END LIBRARY: the LEF is cut short")
    if size is None:
        raise MacroError("no SIZE")
    for rects in [entry["rects"] for entry in pins.values()] + [obstructions]:
        rects[:] = [moved(rect, origin) for rect in rects]
    return Abstract(size, pins, obstructions)


def number_of(word, number):
    try:
        return Fraction(word)
    except ValueError:
        raise MacroError(f"line {number}: {word} is not a number") from None


def moved(rect, origin):
    layer, x0, y0, x1, y1 = rect
    dx, dy = origin
    if x1 < x0 or y1 < y0:
        raise MacroError(f"RECT {float(x0)} {float(y0)} {float(x1)} {float(y1)} on {layer} is turned inside out")
    return layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy


def edge_of(rect, size, tolerance=0.001):
    """The edge that a port rectangle reaches, and its centre and width along that edge.

    A rectangle in a corner reaches two edges; it is taken on the one that it runs along further.
    """
    layer, x0, y0, x1, y1 = rect
    width, height = size
    touched = [
        (edge, (low + high) / 2.0, high - low)
        for edge, touches, low, high in (
            ("left", abs(x0) < tolerance, y0, y1),
            ("right", abs(x1 - width) < tolerance, y0, y1),
            ("bottom", abs(y0) < tolerance, x0, x1),
            ("top", abs(y1 - height) < tolerance, x0, x1),
        )
        if touches
    ]
    return max(touched, key=lambda place: place[2], default=None)


def macro_pins(text, ports=PORTS):
    """Size and one Pin a port, in the schematic's order; every port must reach the cell's edge."""
    abstract = read_lef(text)
    size = tuple(float(value) for value in abstract.size)
    pins = abstract.pins
    table = []
    for name in ports:
        if name not in pins:
            raise MacroError(f"no PIN {name}")
        entry = pins[name]
        if entry["direction"] is None:
            raise MacroError(f"PIN {name} has no DIRECTION")
        found = [(rect, edge_of(rect, size)) for rect in entry["rects"]]
        found = [(rect, place) for rect, place in found if place is not None]
        if not found:
            raise MacroError(f"PIN {name} does not reach the cell's edge")
        rect, (edge, position, width) = found[0]
        table.append(Pin(name, entry["direction"].lower(), entry["use"].lower(), LAYERS.get(rect[0], rect[0]),
                         edge, float(position), float(width)))
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise MacroError(f"PIN {' '.join(extra)} is not a port of griva")
    return size, table


def open_areas(abstract, margin=ACCESS_MARGIN):
    """For each routing layer, the outline's area that no pin and no obstruction of the layer covers, and the
    part of it that lies beyond every pin's access (a pin's rectangle grown by the margin), in um2."""
    width, height = abstract.size
    outline = (Fraction(0), Fraction(0), width, height)
    pin_rects = [rect for entry in abstract.pins.values() for rect in entry["rects"]]
    areas = {}
    for layer in ROUTING:
        pins = [rect[1:] for rect in pin_rects if rect[0] == layer]
        covering = pins + [rect[1:] for rect in abstract.obstructions if rect[0] == layer]
        access = [(x0 - margin, y0 - margin, x1 + margin, y1 + margin) for x0, y0, x1, y1 in pins]
        areas[layer] = uncovered(outline, covering, access)
    return areas


def uncovered(outline, covering, access):
    """Area of the outline outside every covering rectangle, and the part of it outside every access rectangle.

    The plane is cut at every edge of every rectangle; each cell of that grid is wholly in or out of each one.
    """
    clipped = [clip(rect, outline) for rect in covering + access]
    xs = sorted({outline[0], outline[2], *(x for rect in clipped if rect for x in (rect[0], rect[2]))})
    ys = sorted({outline[1], outline[3], *(y for rect in clipped if rect for y in (rect[1], rect[3]))})
    covered = [[False] * (len(ys) - 1) for _ in range(len(xs) - 1)]
    reached = [[False] * (len(ys) - 1) for _ in range(len(xs) - 1)]
    for index, rect in enumerate(clipped):
        if rect is None:
            continue
        marks = covered if index < len(covering) else reached
        for column in range(bisect_left(xs, rect[0]), bisect_left(xs, rect[2])):
            for row in range(bisect_left(ys, rect[1]), bisect_left(ys, rect[3])):
                marks[column][row] = True
    free = beyond = Fraction(0)
    for column in range(len(xs) - 1):
        for row in range(len(ys) - 1):
            if not covered[column][row]:
                area = (xs[column + 1] - xs[column]) * (ys[row + 1] - ys[row])
                free += area
                if not reached[column][row]:
                    beyond += area
    return free, beyond


def clip(rect, outline):
    x0, y0 = max(rect[0], outline[0]), max(rect[1], outline[1])
    x1, y1 = min(rect[2], outline[2]), min(rect[3], outline[3])
    return (x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


def check_lines(areas):
    return [f"{layer:<5} {float(free):9.3f} um2 open, {float(beyond):9.3f} um2 of it beyond the pins' access"
            for layer, (free, beyond) in areas.items()]


def table_text(size, pins, source):
    width, height = size
    rows = [("Pin", "Direction", "Use", "Layer", "Edge", "Position (um)", "Width (um)")]
    rows += [(pin.name, pin.direction, pin.use, pin.layer, pin.edge, f"{pin.position:.2f}", f"{pin.width:.2f}")
             for pin in pins]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * size for size in widths)
    lines = [
        f".. Generated by griva/macro.py from {source}; do not edit.",
        "",
        f"The macro is {width:.2f} by {height:.2f} um ({width * height:.0f} um2), its origin at the lower left.",
        "A position is the pin's centre along its edge, from the lower-left corner.",
        "",
        rule,
    ]
    for index, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(widths[column]) for column, cell in enumerate(row)).rstrip())
        if index == 0:
            lines.append(rule)
    lines += [rule, ""]
    return "\n".join(lines)


def read_or_report(lef, reader):
    """reader applied to the LEF's text, or None with the reason on stderr."""
    try:
        return reader(Path(lef).read_text())
    except (MacroError, OSError, ValueError) as error:
        print(f"griva.macro: {lef}: {error}", file=sys.stderr)
        return None


def check(lef):
    areas = read_or_report(lef, lambda text: open_areas(read_lef(text)))
    if areas is None:
        return 1
    print("\n".join(check_lines(areas)))
    open_layers = [layer for layer, (_, beyond) in areas.items() if beyond]
    if open_layers:
        print(f"griva.macro: {lef}: open beyond its pins' access on {', '.join(open_layers)}", file=sys.stderr)
        return 1
    print(f"griva.macro: {lef}: every routing layer obstructed but at its pins")
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) == 2 and arguments[0] == "--check":
        return check(arguments[1])
    if len(arguments) != 2 or arguments[0].startswith("-"):
        print("usage: python3 -m griva.macro LEF RST, or python3 -m griva.macro --check LEF", file=sys.stderr)
        return 2
    lef, rst = arguments
    found = read_or_report(lef, macro_pins)
    if found is None:
        return 1
    size, pins = found
    Path(rst).write_text(table_text(size, pins, "the LEF of make layout"))
    print(f"griva.macro: wrote {rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
