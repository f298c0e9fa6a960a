"""ngspice raw file reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """Raw file that is missing, empty, truncated or garbled."""


@dataclass
class Plot:
    """One plot of a raw file, with its data by lower-case variable name."""

    title: str
    plotname: str
    flags: str
    names: list
    types: list
    data: dict = field(default_factory=dict)

    @property
    def scale(self):
        """Return the first variable, real even in a complex plot."""
        return np.real(self.data[self.names[0].lower()])

    @property
    def points(self):
        """Return the number of points."""
        return len(self.scale)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no variable {name!r} in plot {self.plotname!r}, "
                           f"only {', '.join(self.data)}")
        return self.data[key]


def read(path):
    """Return every plot of a binary or ASCII ngspice raw file."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content:
        raise RawFileError(f"{path}: file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        try:
            plot, offset = _read_plot(content, offset)
        except RawFileError as error:
            raise RawFileError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)
    return plots


def _next_line(content, offset):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError("file ends inside a line")
    try:
        line = content[offset:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"non-ASCII byte in line at byte {offset}") from None
    return line, end + 1


def _count(header, key):
    text = header.get(key)
    if text is None:
        raise RawFileError(f"header has no {key!r} line")
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{key!r} is not a whole number: {text!r}") from None
    if value < 1:
        raise RawFileError(f"{key!r} is {value}, no data")
    return value


def _read_plot(content, offset):
    # Read header lines up to the variable list
    header = {}
    line, offset = _next_line(content, offset)
    if not line.startswith("Title:"):
        raise RawFileError(f"expected 'Title:', found {line[:40]!r}")
    while True:
        key, separator, value = line.partition(":")
        if not separator:
            raise RawFileError(f"header line without a key: {line[:40]!r}")
        if key == "Variables":
            break
        header[key] = value.strip()
        line, offset = _next_line(content, offset)

    # Check flags and counts
    flags = header.get("Flags", "").lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"flags {header.get('Flags')!r} name neither real nor complex")
    is_complex = "complex" in flags
    variable_count = _count(header, "No. Variables")
    point_count = _count(header, "No. Points")

    # Read the variable list
    names, types = [], []
    for index in range(variable_count):
        line, offset = _next_line(content, offset)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index) or not line[:1].isspace():
            raise RawFileError(f"variable {index} line is garbled: {line[:60]!r}")
        names.append(fields[1])
        types.append(fields[2])
    keys = [name.lower() for name in names]
    if len(set(keys)) != len(keys):
        raise RawFileError("variable names repeat")

    # Read the values
    line, offset = _next_line(content, offset)
    if line == "Binary:":
        values, offset = _binary_values(content, offset, point_count,
                                        variable_count, is_complex)
    elif line == "Values:":
        values, offset = _ascii_values(content, offset, point_count,
                                       variable_count, is_complex)
    else:
        raise RawFileError(f"expected 'Binary:' or 'Values:', found {line[:40]!r}")
    if not np.all(np.isfinite(values)):
        raise RawFileError("data holds a value that is not finite")

    data = {key: values[:, column].copy() for column, key in enumerate(keys)}
    plot = Plot(title=header.get("Title", ""), plotname=header.get("Plotname", ""),
                flags="complex" if is_complex else "real", names=names,
                types=types, data=data)
    return plot, offset


def _binary_values(content, offset, point_count, variable_count, is_complex):
    width = 2 if is_complex else 1
    size = point_count * variable_count * width * 8
    if len(content) - offset < size:
        raise RawFileError(f"binary data holds {len(content) - offset} bytes, "
                           f"header needs {size}")
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=offset)
    offset += size
    if offset < len(content) and not content.startswith(b"Title:", offset):
        raise RawFileError("bytes after the binary data do not start a plot")
    values = values.reshape(point_count, variable_count * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, offset


def _parse_value(text, is_complex):
    if is_complex:
        parts = text.split(",")
        if len(parts) != 2:
            raise ValueError(text)
        return complex(float(parts[0]), float(parts[1]))
    return float(text)


def _ascii_values(content, offset, point_count, variable_count, is_complex):
    values = np.zeros((point_count, variable_count),
                      dtype=complex if is_complex else float)
    for point in range(point_count):
        for column in range(variable_count):
            line, offset = _next_line(content, offset)
            while not line.strip() and column == 0:
                line, offset = _next_line(content, offset)
            fields = line.split()
            try:
                if column == 0:
                    if len(fields) != 2 or int(fields[0]) != point:
                        raise ValueError(line)
                    values[point, 0] = _parse_value(fields[1], is_complex)
                else:
                    if len(fields) != 1 or not line[:1].isspace():
                        raise ValueError(line)
                    values[point, column] = _parse_value(fields[0], is_complex)
            except ValueError:
                raise RawFileError(f"point {point}, variable {column}: "
                                   f"cannot parse {line[:60]!r}") from None

    # Skip blank lines up to the next plot
    while offset < len(content):
        line, next_offset = _next_line(content, offset)
        if line.strip():
            if not line.startswith("Title:"):
                raise RawFileError(f"{line[:40]!r} follows the last point")
            break
        offset = next_offset
    return values, offset
