# ngspice raw file reader

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "option",
               "offset")


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    title: str
    flags: str
    variables: list
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def points(self):
        return len(self.data[self.variables[0]]) if self.variables else 0

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"plot {self.name!r} has no vector {name!r}, "
                           f"only {', '.join(self.variables)}") from None


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(content):
        # Skip blank lines between plots
        rest = content[position:]
        stripped = rest.lstrip()
        if not stripped:
            break
        position += len(rest) - len(stripped)

        plot, position = _read_plot(path, content, position, len(plots) + 1)
        plots.append(plot)
    return plots


def read_raw_plot(path, plotname_substring):
    plots = read_raw(path)
    wanted = plotname_substring.lower()
    for plot in plots:
        if wanted in plot.name.lower():
            return plot
    names = ", ".join(repr(plot.name) for plot in plots)
    raise RawFileError(f"{path}: no plot named like {plotname_substring!r} "
                       f"(plots: {names})")


def _read_plot(path, content, position, number):
    where = f"{path}: plot {number}"
    header = {}
    variables = []
    data_kind = None

    # Read the header up to the data marker
    while data_kind is None:
        line, position = _next_line(content, position)
        if line is None:
            raise RawFileError(f"{where}: header ends before the data "
                               f"(no 'Binary:' or 'Values:' line)")
        text = _decode(line, where)
        if not text.strip():
            continue
        if text.strip() in ("Binary:", "Values:"):
            data_kind = text.strip()[:-1].lower()
            break
        if text.strip() == "Variables:":
            count = _count(header, "no. variables", where)
            for index in range(count):
                line, position = _next_line(content, position)
                if line is None:
                    raise RawFileError(f"{where}: file ends in the variable "
                                       f"list after {index} of {count}")
                variables.append(_variable(_decode(line, where), index, where))
            continue
        key, colon, value = text.partition(":")
        if not colon or key.strip().lower() not in HEADER_KEYS:
            raise RawFileError(f"{where}: unexpected header line "
                               f"{text.strip()[:60]!r}")
        header[key.strip().lower()] = value.strip()

    # Check the header
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{where}: header has no '{key}' line")
    count = _count(header, "no. variables", where)
    points = _count(header, "no. points", where)
    if count < 1:
        raise RawFileError(f"{where}: no variables")
    if len(variables) != count:
        raise RawFileError(f"{where}: variable list missing")
    if len(set(variables)) != count:
        raise RawFileError(f"{where}: repeated variable names")
    flags = header["flags"].lower()
    is_complex = "complex" in flags.split()
    if not is_complex and "real" not in flags.split():
        raise RawFileError(f"{where}: flags {header['flags']!r} are neither "
                           f"real nor complex")

    if data_kind == "binary":
        values, position = _binary(content, position, points, count,
                                   is_complex, where)
    else:
        values, position = _ascii(content, position, points, count,
                                  is_complex, where)

    # Return the scale as real when it carries no imaginary part
    data = {}
    for index, name in enumerate(variables):
        column = values[:, index]
        if is_complex and index == 0 and not np.any(column.imag):
            column = column.real.copy()
        data[name] = column
    plot = Plot(name=header["plotname"], title=header.get("title", ""),
                flags=flags, variables=variables, data=data)
    return plot, position


def _next_line(content, position):
    if position >= len(content):
        return None, position
    end = content.find(b"\n", position)
    if end < 0:
        return content[position:], len(content)
    return content[position:end], end + 1


def _decode(line, where):
    try:
        return line.decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: header line is not text "
                           f"({line[:40]!r})") from None


def _count(header, key, where):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{where}: bad '{key}' value "
                           f"{header.get(key)!r}") from None
    if value < 0:
        raise RawFileError(f"{where}: negative '{key}' value {value}")
    return value


def _variable(text, index, where):
    fields = text.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"{where}: bad variable line {index}: "
                           f"{text.strip()!r}")
    return fields[1].lower()


def _binary(content, position, points, count, is_complex, where):
    width = 16 if is_complex else 8
    needed = points * count * width
    available = len(content) - position
    if available < needed:
        raise RawFileError(f"{where}: expected {points} points of {count} "
                           f"variables ({needed} bytes), found "
                           f"{available} bytes")
    raw = np.frombuffer(content, dtype="<f8", count=needed // 8,
                        offset=position)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    values = raw.reshape(points, count).copy()

    # Refuse anything after the data but another plot
    position += needed
    following = content[position:].lstrip()
    if following and not following.startswith(b"Title:"):
        raise RawFileError(f"{where}: {len(content) - position} bytes after "
                           f"the data do not start a new plot")
    return values, position


def _ascii(content, position, points, count, is_complex, where):
    # Find where this block ends
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    block = content[position:end]
    if not block.endswith(b"\n"):
        raise RawFileError(f"{where}: expected {points} points of {count} "
                           f"variables, found the last value line cut "
                           f"short")
    try:
        tokens = block.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: value block is not text") from None

    # Expect each point as its index and one value per variable
    needed = points * (count + 1)
    if len(tokens) != needed:
        raise RawFileError(f"{where}: expected {points} points of {count} "
                           f"variables ({needed} fields), found "
                           f"{len(tokens)} fields")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    expected = [str(index) for index in range(points)]
    if list(table[:, 0]) != expected:
        raise RawFileError(f"{where}: point indices are not 0 to "
                           f"{points - 1} in order")
    try:
        if is_complex:
            values = np.empty((points, count), dtype=complex)
            for row in range(points):
                for column in range(count):
                    real, comma, imag = table[row, column + 1].partition(",")
                    if not comma:
                        raise ValueError(table[row, column + 1])
                    values[row, column] = complex(float(real), float(imag))
        else:
            values = table[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{where}: bad value {error}") from None
    return values, end
