from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import TwinageError


class RawError(TwinageError):
    pass


HEADER_FIELDS = ("title", "date", "command", "plotname", "flags", "no. variables",
                 "no. points", "option")
REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS = {"real", "complex", "padded"}


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    flags: tuple
    variables: list
    points: int
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    def vector(self, name):
        if name not in self.data:
            present = ", ".join(self.data)
            raise RawError(f"{self.path}: plot '{self.plotname}' has no vector {name} "
                           f"(it holds {present})")
        return self.data[name]


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file is missing")
    content = path.read_bytes()
    if not content:
        raise RawError(f"{path}: raw file is empty")

    plots = []
    reader = _Reader(path, content)
    while True:
        plot, form = _read_plot(reader, len(plots) + 1)
        plots.append(plot)
        if form == "values:":
            reader.pass_blank_lines()
        if reader.at_end():
            return plots
        if not reader.startswith(b"Title:"):
            raise RawError(f"{path}: {len(content) - reader.offset} bytes of trailing data "
                           f"from byte {reader.offset} on, after plot {len(plots)}, "
                           f"that are not another plot")


class _Reader:
    """A cursor over the bytes of a raw file that keeps the line number for messages."""

    def __init__(self, path, content):
        self.path = path
        self.content = content
        self.offset = 0
        self.line_number = 1

    def at_end(self):
        return self.offset >= len(self.content)

    def startswith(self, prefix):
        return self.content.startswith(prefix, self.offset)

    def line(self, what):
        end = self.content.find(b"\n", self.offset)
        if end < 0:
            raise RawError(f"{self.path}: truncated at line {self.line_number}, "
                           f"expected {what}")
        text = self.content[self.offset:end].decode("latin-1").rstrip("\r")
        self.offset = end + 1
        self.line_number += 1
        return text

    def pass_blank_lines(self):
        while not self.at_end():
            end = self.content.find(b"\n", self.offset)
            if end < 0 or self.content[self.offset:end].strip():
                return
            self.offset = end + 1
            self.line_number += 1

    def block(self, size, what):
        if self.offset + size > len(self.content):
            missing = self.offset + size - len(self.content)
            raise RawError(f"{self.path}: truncated, {what} lacks {missing} of {size} bytes")
        start = self.offset
        self.offset += size
        return self.content[start:self.offset]

    def fail(self, message):
        raise RawError(f"{self.path}: line {self.line_number - 1}: {message}")


def _read_plot(reader, number):
    path = reader.path
    fields = {}

    # header lines up to Variables:
    while True:
        text = reader.line(f"the header of plot {number}")
        if text.strip().lower() == "variables:":
            break
        if text.strip().lower() in ("binary:", "values:"):
            reader.fail(f"plot {number} reaches its data without a Variables: section")
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_FIELDS:
            reader.fail(f"unrecognised line '{text}' in the header of plot {number}, "
                        f"before its Variables: line")
        if key in fields and key not in ("command", "option"):
            reader.fail(f"plot {number} repeats its {key} field")
        fields[key] = value.strip()

    for key in REQUIRED_FIELDS:
        if key not in fields:
            raise RawError(f"{path}: plot {number} has no '{key}' field in its header")

    variable_count = _count(reader, fields, "no. variables", number, least=1)
    point_count = _count(reader, fields, "no. points", number, least=0)
    flags = tuple(fields["flags"].lower().split())
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: plot {number} has flags '{fields['flags']}', "
                       f"which must name real or complex and nothing but padded")

    # variable list
    variables = []
    for position in range(variable_count):
        text = reader.line(f"variable {position} of plot {number}")
        words = text.split()
        if len(words) < 3 or words[0] != str(position):
            reader.fail(f"plot {number} expects variable {position}, found '{text}'")
        if any("=" not in word for word in words[3:]) or any(
                word.lower().startswith("dims=") for word in words[3:]):
            reader.fail(f"unreadable attributes in variable line '{text}'")
        name, kind = words[1], words[2]
        if name in (known for known, _ in variables):
            reader.fail(f"plot {number} lists variable {name} twice")
        variables.append((name, kind))

    # data section
    marker = reader.line(f"Binary: or Values: after the variables of plot {number}")
    form = marker.strip().lower()
    complex_values = "complex" in flags
    if form == "binary:":
        rows = _binary_rows(reader, variable_count, point_count, complex_values, number)
    elif form == "values:":
        rows = _ascii_rows(reader, variable_count, point_count, complex_values, number)
    else:
        reader.fail(f"plot {number} expects Binary: or Values: after its "
                    f"{variable_count} variables, found '{marker}'")

    data = {name: rows[:, column].copy() for column, (name, _) in enumerate(variables)}
    plot = Plot(path=path, title=fields["title"], plotname=fields["plotname"], flags=flags,
                variables=variables, points=point_count, data=data)
    return plot, form


def _count(reader, fields, key, number, least):
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        value = None
    if value is None or value < least:
        raise RawError(f"{reader.path}: plot {number} has '{key}' of '{text}', "
                       f"not a whole number of at least {least}")
    return value


def _binary_rows(reader, variable_count, point_count, complex_values, number):
    # ngspice writes native doubles, little-endian on every machine we run, one point at
    # a time with all its variables together
    width = 2 if complex_values else 1
    size = 8 * width * variable_count * point_count
    raw = reader.block(size, f"the binary data of plot {number}")
    values = numpy.frombuffer(raw, dtype="<f8").astype(numpy.float64)
    if complex_values:
        pairs = values.reshape(point_count, variable_count, 2)
        return pairs[:, :, 0] + 1j * pairs[:, :, 1]
    return values.reshape(point_count, variable_count)


def _ascii_rows(reader, variable_count, point_count, complex_values, number):
    dtype = numpy.complex128 if complex_values else numpy.float64
    rows = numpy.empty((point_count, variable_count), dtype=dtype)
    what = f"the values of plot {number}"
    for point in range(point_count):
        for column in range(variable_count):
            text = reader.line(what)
            words = text.split()
            if column == 0:
                if len(words) != 2 or words[0] != str(point):
                    reader.fail(f"expected point {point} of plot {number}, found '{text}'")
                words = words[1:]
            if len(words) != 1:
                reader.fail(f"expected one value in {what}, found '{text}'")
            rows[point, column] = _ascii_value(reader, words[0], complex_values)
        if reader.line(what).strip():
            reader.fail(f"point {point} of plot {number} holds more than "
                        f"{variable_count} values")
    return rows


def _ascii_value(reader, word, complex_values):
    parts = word.split(",")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        numbers = None
    if numbers is None or len(numbers) != (2 if complex_values else 1):
        kind = "complex" if complex_values else "real"
        reader.fail(f"'{word}' is not a {kind} value")
    if complex_values:
        return complex(numbers[0], numbers[1])
    return numbers[0]
