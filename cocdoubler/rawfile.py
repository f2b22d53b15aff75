"""ngspice raw file reader"""

import re

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, flags, vectors):
        self.title = title
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def names(self):
        return list(self.vectors)

    def get(self, name):
        """Vector by name, with or without its v() or i() wrapper."""
        wanted = bare_name(name)
        found = [key for key in self.vectors if bare_name(key) == wanted]
        if not found:
            raise RawError(f"vector {name} is missing (have {', '.join(self.vectors)})")
        if len(found) > 1:
            raise RawError(f"vector {name} is ambiguous ({', '.join(found)})")
        return self.vectors[found[0]]


def bare_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"[vi]\((.*)\)", name)
    return match.group(1) if match else name


def read(path):
    """Every plot in the file, in order."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_first(path):
    return read(path)[0]


def _read_plot(data, position, path):
    header = {}
    variables = []

    # Read header lines up to the data marker
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without a data section")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(variables):
                    raise RawError(f"{path}: bad variable line {' '.join(fields)!r}")
                variables.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        if not colon or key not in ("title", "date", "command", "plotname", "flags", "no. variables",
                                "no. points", "option", "dimensions"):
            raise RawError(f"{path}: unexpected header line {line[:60]!r}")
        header[key] = value.strip()

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(variables) != count or count < 1:
        raise RawError(f"{path}: variable list does not match its count")
    flags = header.get("flags", "").lower().split()
    complex_data = "complex" in flags
    if not complex_data and "real" not in flags:
        raise RawError(f"{path}: unknown flags {header.get('flags')!r}")
    if points < 1:
        raise RawError(f"{path}: no points")

    # Read the values
    if key == "binary":
        width = 2 if complex_data else 1
        size = points * count * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: data cut short ({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        if complex_data:
            table = table[0::2] + 1j * table[1::2]
        table = table.reshape(points, count)
    else:
        table, position = _read_ascii(data, position, points, count, complex_data, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    vectors = {name: np.array(table[:, index]) for index, name in enumerate(variables)}

    # Check the scale
    scale = vectors[variables[0]]
    if not complex_data and np.any(np.diff(scale) < 0):
        raise RawError(f"{path}: scale {variables[0]} goes backwards")
    return Plot(header.get("title", ""), header.get("plotname", ""), flags, vectors), position


def _read_ascii(data, position, points, count, complex_data, path):
    table = np.empty((points, count), dtype=complex if complex_data else float)
    # Leave out a last line with no newline, so that a cut inside a number is caught
    lines = data[position:].split(b"\n")[:-1]
    used = 0
    row = 0
    column = 0
    for line in lines:
        used += len(line) + 1
        text = line.decode("ascii", errors="replace").strip()
        if not text:
            continue
        fields = text.split()
        try:
            if column == 0:
                if len(fields) != 2 or int(fields[0]) != row:
                    raise ValueError
                value = fields[1]
            else:
                if len(fields) != 1:
                    raise ValueError
                value = fields[0]
            if complex_data:
                real, imaginary = value.split(",")
                table[row, column] = complex(float(real), float(imaginary))
            else:
                table[row, column] = float(value)
        except ValueError:
            raise RawError(f"{path}: bad value line {text[:60]!r}") from None
        column += 1
        if column == count:
            column = 0
            row += 1
            if row == points:
                return table, position + used
    raise RawError(f"{path}: data cut short ({row} of {points} points)")


def _header_int(header, key, path):
    try:
        return int(header[key].split()[0])
    except (KeyError, ValueError, IndexError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
