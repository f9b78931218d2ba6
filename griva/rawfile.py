"""Reader for ngspice raw files, binary and ASCII, real and complex."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# We read raw files by hand because spicelib 1.6 returns numbers for a file whose
# point count is shorter than its data, and it pulls matplotlib in as well.

HEADER_LINE = re.compile(rb"^([A-Za-z][A-Za-z. ]*):(.*)$")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors)
            raise RawFileError(f"no vector {name!r} in plot {self.name!r} (has {known})")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors


def read_raw(path, plot=None):
    """Return one plot of an ngspice raw file; plot picks by name when the file holds several."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        try:
            found, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: {error}") from None
        plots.append(found)

    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    if plot is not None:
        chosen = [p for p in plots if p.name.lower().startswith(plot.lower())]
        if len(chosen) != 1:
            names = ", ".join(p.name for p in plots)
            raise RawFileError(f"{path}: {len(chosen)} plots match {plot!r} (has {names})")
        return chosen[0]
    if len(plots) > 1:
        names = ", ".join(p.name for p in plots)
        raise RawFileError(f"{path}: holds {len(plots)} plots ({names}), name one")
    return plots[0]


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("file ends inside the header")
    return data[position:end].rstrip(b"\r"), end + 1


def _read_plot(data, position):
    header = {}
    names = []

    # Header
    while True:
        line, position = _next_line(data, position)
        match = HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"garbled header line {line[:40].decode('latin-1')!r}")
        key = match.group(1).decode().strip().lower()
        value = match.group(2).decode("latin-1").strip()
        if key in ("binary", "values"):
            layout = key
            break
        if key == "variables":
            count = _header_int(header, "no. variables")
            for index in range(count):
                line, position = _next_line(data, position)
                fields = line.decode("latin-1").split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"garbled variable line {line[:40].decode('latin-1')!r}")
                names.append(fields[1].lower())
            continue
        header[key] = value

    for required in ("title", "plotname", "flags"):
        if required not in header:
            raise RawFileError(f"header has no {required!r} line")
    count = _header_int(header, "no. variables")
    points = _header_int(header, "no. points")
    if len(names) != count:
        raise RawFileError(f"header lists {len(names)} variables, expects {count}")
    if len(set(names)) != count:
        raise RawFileError("header names a variable twice")
    is_complex = "complex" in header["flags"].lower().split()

    # Data
    if layout == "binary":
        table, position = _read_binary(data, position, count, points, is_complex)
    else:
        table, position = _read_ascii(data, position, count, points, is_complex)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"plot {header['plotname']!r} holds NaN or infinite values")

    plot = Plot(header["title"], header["plotname"], is_complex)
    for index, name in enumerate(names):
        plot.vectors[name] = table[:, index]
    return plot, position


def _header_int(header, key):
    try:
        value = int(header[key])
    except KeyError:
        raise RawFileError(f"header has no {key!r} line") from None
    except ValueError:
        raise RawFileError(f"header line {key!r} is not a whole number: {header[key]!r}") from None
    if value < 1:
        raise RawFileError(f"header line {key!r} is {value}")
    return value


def _read_binary(data, position, count, points, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(data) - position < size:
        raise RawFileError(
            f"binary data holds {len(data) - position} bytes, {points} points need {size}"
        )
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    position += size
    _check_end(data, position, points)
    if is_complex:
        return values.view("<c16").reshape(points, count).copy(), position
    return values.reshape(points, count).copy(), position


def _read_ascii(data, position, count, points, is_complex):
    end = position
    while end < len(data):
        line_end = data.find(b"\n", end)
        line_end = len(data) if line_end < 0 else line_end + 1
        if HEADER_LINE.match(data[end:line_end].rstrip()):
            break
        end = line_end

    block = data[position:end]
    if not block.endswith(b"\n"):
        raise RawFileError("ASCII data ends inside a line")
    tokens = block.split()
    if len(tokens) != points * (count + 1):
        raise RawFileError(
            f"ASCII data holds {len(tokens)} fields, {points} points need {points * (count + 1)}"
        )

    table = np.empty((points, count), dtype=complex if is_complex else float)
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise RawFileError(f"ASCII point {point} is numbered {row[0].decode()}")
            for index, token in enumerate(row[1:]):
                if is_complex:
                    real, imaginary = token.split(b",")
                    table[point, index] = complex(float(real), float(imaginary))
                else:
                    table[point, index] = float(token)
    except RawFileError:
        raise
    except ValueError:
        raise RawFileError(f"unreadable ASCII value near point {point}") from None
    return table, end


def _check_end(data, position, points):
    rest = data[position:].lstrip()
    if rest and not HEADER_LINE.match(rest.split(b"\n", 1)[0].rstrip()):
        raise RawFileError(f"data runs on past the header's {points} points")
