"""Reader for ngspice raw files with real data, binary or ascii."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasurementError


@dataclass
class RawFile:
    path: Path
    title: str
    plotname: str
    names: list[str]
    values: np.ndarray

    def vector(self, name):
        for column, candidate in enumerate(self.names):
            if candidate.lower() == name.lower():
                return self.values[:, column]
        raise MeasurementError(f"{self.path}: no vector named {name}")


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read raw file ({error.strerror})") from None
    try:
        fields, names, values = parse_raw(content)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return RawFile(path, fields.get("Title", ""), fields.get("Plotname", ""), names, values)


def parse_raw(content):
    lines = _Lines(content)

    # header up to the variable list
    fields = {}
    while (line := lines.next()) != "Variables:":
        if line is None:
            raise MeasurementError("header ends before the variable list")
        key, colon, text = line.partition(":")
        key = key.strip()
        if not colon or not key:
            raise MeasurementError(f"garbled header line {line!r}")
        if key in fields:
            raise MeasurementError(f"header line {key!r} appears twice")
        fields[key] = text.strip()

    for required in ("Flags", "No. Variables", "No. Points"):
        if required not in fields:
            raise MeasurementError(f"header has no {required!r} line")
    flags = fields["Flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise MeasurementError(f"only real data is supported, flags are {fields['Flags']!r}")
    variables = _count(fields, "No. Variables")
    points = _count(fields, "No. Points")

    # variable list
    names = []
    for index in range(variables):
        line = lines.next()
        parts = line.split() if line is not None else []
        if len(parts) < 3 or parts[0] != str(index):
            raise MeasurementError(f"variable {index} is missing or garbled ({line!r})")
        names.append(parts[1])
    if len({name.lower() for name in names}) != len(names):
        raise MeasurementError("a variable name appears twice")

    # data section
    marker = lines.next()
    body = content[lines.position:]
    if marker == "Binary:":
        values = _binary_values(body, points, variables)
    elif marker == "Values:":
        values = _ascii_values(body, points, variables)
    else:
        raise MeasurementError(f"expected 'Binary:' or 'Values:' after the variables, found {marker!r}")

    if not np.all(np.isfinite(values)):
        column = int(np.argwhere(~np.isfinite(values))[0, 1])
        raise MeasurementError(f"vector {names[column]} holds a value that is not finite")
    return fields, names, values


class _Lines:
    def __init__(self, content):
        self.content = content
        self.position = 0

    def next(self):
        if self.position >= len(self.content):
            return None
        end = self.content.find(b"\n", self.position)
        if end < 0:
            end = len(self.content)
        line = self.content[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return line


def _count(fields, key):
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        raise MeasurementError(f"{key!r} is not an integer ({text!r})") from None
    if value < 1:
        raise MeasurementError(f"{key!r} must be at least 1, found {value}")
    return value


def _binary_values(body, points, variables):
    expected = points * variables * 8
    if len(body) < expected:
        raise MeasurementError(f"truncated, {len(body)} of {expected} data bytes for {points} points")
    if len(body) > expected:
        raise MeasurementError(f"{len(body) - expected} bytes follow the last of {points} points")
    return np.frombuffer(body, dtype="<f8").reshape(points, variables).copy()


def _ascii_values(body, points, variables):
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError("data section is not ascii text") from None
    tokens = text.split()
    expected = points * (variables + 1)

    # A cut inside the last number can leave a token that still parses, so the
    # data must also end on a line break.
    if len(tokens) < expected or not text.endswith("\n"):
        raise MeasurementError(f"truncated, {len(tokens)} of {expected} data fields for {points} points")
    if len(tokens) > expected:
        raise MeasurementError(f"{len(tokens) - expected} fields follow the last of {points} points")

    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise MeasurementError("point numbers in the data section are out of sequence")
    try:
        return table[:, 1:].astype(float)
    except ValueError:
        raise MeasurementError("data section holds a field that is not a number") from None
