"""ngspice raw file reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is truncated, garbled or lacks a requested variable."""


@dataclass
class RawPlot:
    """One analysis from a raw file, with its vectors keyed by lower-case name."""

    title: str
    name: str
    flags: str
    names: list
    kinds: list
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def points(self):
        return len(self.data[self.names[0]])

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(
                f"plot '{self.name}' has no variable '{name}' "
                f"(it has {', '.join(self.names)})"
            )
        return self.data[key]


HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "dimensions")


def read(path):
    """Return every plot in the raw file at path, in file order."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not content:
        raise RawFileError(f"{path}: file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(content, offset, path)
        plots.append(plot)

        # Skip blank lines between plots
        while offset < len(content) and content[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots


def plot_named(plots, name):
    """Return the single plot whose plot name is name (case-insensitive)."""
    found = [plot for plot in plots if plot.name.lower() == name.lower()]
    if len(found) != 1:
        names = ", ".join(plot.name for plot in plots) or "none"
        raise RawFileError(
            f"expected one plot named '{name}', found {len(found)} (plots: {names})"
        )
    return found[0]


def _next_line(content, offset, path):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: truncated, line at byte {offset} has no end")
    try:
        line = content[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header line at byte {offset} is not text") from error
    return line, end + 1


def _parse_count(text, key, path):
    try:
        count = int(text)
    except ValueError as error:
        raise RawFileError(f"{path}: '{key}' is not an integer ('{text}')") from error
    if count < 1:
        raise RawFileError(f"{path}: '{key}' is {count}, expected at least 1")
    return count


def _read_plot(content, offset, path):
    header = {}

    # Read header lines up to the variable list
    while True:
        line, offset = _next_line(content, offset, path)
        if not line.strip() and not header:
            continue
        if line.strip() == "Variables:":
            break
        key, separator, value = line.partition(":")
        if not separator or key.strip().lower() not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line '{line[:60]}'")
        header[key.strip().lower()] = value.strip()

    # Check the mandatory keys
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header lacks '{key}'")
    variable_count = _parse_count(header["no. variables"], "No. Variables", path)
    point_count = _parse_count(header["no. points"], "No. Points", path)
    flags = header["flags"].lower()
    if "complex" in flags.split():
        is_complex = True
    elif "real" in flags.split():
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")

    # Read the variable list
    names = []
    kinds = []
    for index in range(variable_count):
        line, offset = _next_line(content, offset, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line '{line[:60]}' (expected index {index})")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())

    # Read the values in the declared format
    line, offset = _next_line(content, offset, path)
    marker = line.strip()
    if marker == "Binary:":
        values, offset = _read_binary(content, offset, variable_count, point_count, is_complex, path)
    elif marker == "Values:":
        values, offset = _read_ascii(content, offset, variable_count, point_count, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:60]}'")

    # Accept a repeated name only with equal values
    # ngspice writes an operating point's first vector again as its scale.
    data = {}
    for column, name in enumerate(names):
        if name in data and not np.array_equal(data[name], values[:, column]):
            raise RawFileError(f"{path}: plot '{header['plotname']}' repeats variable '{name}' "
                               "with other values")
        data.setdefault(name, values[:, column])

    # Make the sweep frequency of a complex plot real
    for name, kind in zip(names, kinds):
        if is_complex and kind == "frequency":
            if np.any(data[name].imag != 0):
                raise RawFileError(f"{path}: frequency '{name}' has an imaginary part")
            data[name] = data[name].real.copy()
    plot = RawPlot(title=header.get("title", ""), name=header["plotname"], flags=flags,
                   names=names, kinds=kinds, data=data)
    return plot, offset


def _read_binary(content, offset, variable_count, point_count, is_complex, path):
    width = 16 if is_complex else 8
    size = variable_count * point_count * width

    # Check the length against the declared point count
    if offset + size > len(content):
        available = (len(content) - offset) // (variable_count * width)
        raise RawFileError(
            f"{path}: truncated, header declares {point_count} points, file holds {available}"
        )
    end = offset + size
    rest = content[end:].lstrip(b"\r\n ")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: data does not end after the declared {point_count} points")

    # Decode little-endian doubles
    raw = np.frombuffer(content, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = raw[0::2] + 1j * raw[1::2]
    else:
        values = raw.copy()
    return values.reshape(point_count, variable_count), end


def _parse_value(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"{path}: value '{text[:40]}' does not parse") from error


def _read_ascii(content, offset, variable_count, point_count, is_complex, path):
    values = np.empty((point_count, variable_count), dtype=complex if is_complex else float)

    for point in range(point_count):
        for column in range(variable_count):

            # Skip the blank line between points
            while True:
                if offset >= len(content):
                    raise RawFileError(
                        f"{path}: truncated, header declares {point_count} points, file holds {point}"
                    )
                line, offset = _next_line(content, offset, path)
                if line.strip():
                    break

            # Expect the point index ahead of the first value
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: expected point {point}, found '{line[:60]}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: bad value line '{line[:60]}' at point {point}")
                text = fields[0]
            values[point, column] = _parse_value(text, is_complex, path)

    # Check that the next plot or the end follows
    rest = content[offset:].lstrip(b"\r\n ")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: data does not end after the declared {point_count} points")
    return values, offset

