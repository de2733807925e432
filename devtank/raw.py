"""ngspice raw files"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = {"Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points",
               "Dimensions", "Option", "Offset"}
REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")
FLAG_WORDS = {"real", "complex", "padded", "unpadded", "forward", "log"}


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    names: list
    types: list
    vectors: dict = field(repr=False)

    @property
    def points(self):
        return len(self.vectors[self.names[0]]) if self.names else 0

    def find(self, name):
        """Name of a vector as written, or as ngspice wraps a node voltage or a branch current."""
        for candidate in (name, f"v({name})", f"i({name})"):
            if candidate in self.vectors:
                return candidate
        return None

    def __contains__(self, name):
        return self.find(name) is not None

    def __getitem__(self, name):
        found = self.find(name)
        if found is None:
            raise KeyError(f"no vector {name!r} in plot {self.name!r} (has {', '.join(self.names)})")
        return self.vectors[found]


class _Cursor:
    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.position = 0
        self.line_number = 0

    def at_end(self):
        return self.position >= len(self.data)

    def line(self, what):
        if self.at_end():
            raise RawError(f"{self.path}: file ends in {what}")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            raise RawError(f"{self.path}: file ends inside a line of {what}")
        raw_line = self.data[self.position:end]
        self.position = end + 1
        self.line_number += 1
        try:
            return raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{self.path}:{self.line_number}: non-text bytes in {what}") from None

    def skip_blank(self):
        while not self.at_end():
            end = self.data.find(b"\n", self.position)
            end = len(self.data) if end < 0 else end
            if self.data[self.position:end].strip():
                return
            self.position = min(end + 1, len(self.data))
            self.line_number += 1


def read(path):
    """Every plot of a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file not found")
    cursor = _Cursor(path.read_bytes(), path)
    plots = []
    cursor.skip_blank()
    while not cursor.at_end():
        plots.append(_read_plot(cursor, len(plots) + 1))
        cursor.skip_blank()
    if not plots:
        raise RawError(f"{path}: no plots in file")
    return plots


def _number(text, path, line_number, what):
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{path}:{line_number}: {what} is not a whole number: {text!r}") from None


def _read_plot(cursor, index):
    path = cursor.path
    where = f"header of plot {index}"

    # Read the header
    header = {}
    first = cursor.line(where)
    if not first.startswith("Title:"):
        raise RawError(f"{path}:{cursor.line_number}: expected 'Title:' to open plot {index}, got {first[:60]!r}")
    header["Title"] = first[len("Title:"):].strip()
    while True:
        text = cursor.line(where)
        if text.strip() == "Variables:":
            break
        key, colon, value = text.partition(":")
        if not colon or key.strip() not in HEADER_KEYS:
            raise RawError(f"{path}:{cursor.line_number}: unknown line in {where}: {text[:60]!r}")
        if key.strip() in ("Command", "Option"):
            continue
        if key.strip() in header:
            raise RawError(f"{path}:{cursor.line_number}: '{key.strip()}' given twice in {where}")
        header[key.strip()] = value.strip()
    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        raise RawError(f"{path}: {where} lacks {', '.join(missing)}")

    # Check counts and flags
    count = _number(header["No. Variables"], path, cursor.line_number, "No. Variables")
    length = _number(header["No. Points"], path, cursor.line_number, "No. Points")
    if count < 1 or length < 0:
        raise RawError(f"{path}: {where} gives {count} variables and {length} points")
    flags = tuple(header["Flags"].lower().split())
    unknown = set(flags) - FLAG_WORDS
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: {where} has unreadable flags {header['Flags']!r}")
    complex_data = "complex" in flags

    # Read the variable list
    names, types = [], []
    for position in range(count):
        fields = cursor.line(where).split()
        if len(fields) < 3 or fields[0] != str(position):
            raise RawError(f"{path}:{cursor.line_number}: variable {position} of plot {index} is garbled")
        if fields[1] in names:
            raise RawError(f"{path}:{cursor.line_number}: variable {fields[1]!r} given twice in plot {index}")
        names.append(fields[1])
        types.append(fields[2])

    # Read the values
    kind = cursor.line(where).strip()
    if kind == "Binary:":
        table = _binary(cursor, index, count, length, complex_data)
    elif kind == "Values:":
        table = _ascii(cursor, index, count, length, complex_data)
    else:
        raise RawError(f"{path}:{cursor.line_number}: expected 'Binary:' or 'Values:' in plot {index}, "
                       f"got {kind[:60]!r}")
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return Plot(header["Title"], header["Plotname"], flags, names, types, vectors)


def _binary(cursor, index, count, length, complex_data):
    width = 16 if complex_data else 8
    size = count * length * width
    available = len(cursor.data) - cursor.position
    if available < size:
        raise RawError(f"{cursor.path}: plot {index} is truncated: header gives {length} points, "
                       f"file holds {available // max(count * width, 1)}")
    values = np.frombuffer(cursor.data, dtype="<f8", count=size // 8, offset=cursor.position)
    cursor.position += size
    if complex_data:
        pairs = values.reshape(length, count, 2)
        return pairs[:, :, 0] + 1j * pairs[:, :, 1]
    return values.reshape(length, count)


def _ascii(cursor, index, count, length, complex_data):
    table = np.empty((length, count), dtype=complex if complex_data else float)
    what = f"values of plot {index}"
    for point in range(length):
        cursor.skip_blank()
        if cursor.at_end():
            raise RawError(f"{cursor.path}: plot {index} is truncated: header gives {length} points, "
                           f"file holds {point}")
        for column in range(count):
            text = cursor.line(what)
            fields = text.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{cursor.path}:{cursor.line_number}: expected point {point} of plot {index}, "
                                   f"got {text[:60]!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawError(f"{cursor.path}:{cursor.line_number}: unparsed line in {what}: {text[:60]!r}")
            table[point, column] = _value(fields[0], complex_data, cursor, what)
    return table


def _value(text, complex_data, cursor, what):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{cursor.path}:{cursor.line_number}: unparsed value in {what}: {text[:60]!r}") from None
