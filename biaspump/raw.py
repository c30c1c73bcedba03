import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated, garbled or holds non-finite values."""


KNOWN_FLAGS = {"real", "complex", "padded"}
WRAPPER = re.compile(r"^[vi]\((.*)\)$")


@dataclass
class Raw:
    path: Path
    plotname: str
    scale: str
    vectors: dict = field(repr=False)

    def __contains__(self, name):
        return bool(self._matches(name))

    def __getitem__(self, name):
        matches = self._matches(name)
        if len(matches) == 1:
            return self.vectors[matches[0]]
        if matches:
            raise RawFileError(
                f"{self.path}: vector '{name}' is ambiguous ({', '.join(matches)})"
            )
        raise RawFileError(
            f"{self.path}: no vector '{name}' in plot '{self.plotname}' "
            f"(has {', '.join(self.vectors)})"
        )

    @property
    def time(self):
        return self.vectors[self.scale]

    def _matches(self, name):
        wanted = name.strip().lower()
        exact = [key for key in self.vectors if key.lower() == wanted]
        if exact:
            return exact
        bare = _bare(wanted)
        return [key for key in self.vectors if _bare(key.lower()) == bare]


def _bare(name):
    # ngspice names a branch current either i(vname) or vname#branch
    if name.endswith("#branch"):
        return name[: -len("#branch")]
    match = WRAPPER.match(name)
    return match.group(1) if match else name


def read_raw(path, plot=0):
    """First plot of an ngspice raw file, binary or ascii, or the one at index plot."""
    plots = read_raw_plots(path)
    try:
        return plots[plot]
    except IndexError:
        raise RawFileError(f"{path}: no plot {plot}, the file has {len(plots)}") from None


def read_raw_plots(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read the raw file ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: the raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        raw, position = _read_plot(path, data, position)
        plots.append(raw)
        while position < len(data) and data[position : position + 1].isspace():
            position += 1
    return plots


# HEADER

def _read_plot(path, data, position):
    header = {}
    names = []
    start = position
    in_variables = False
    section = None

    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in (" ", "\t"):
            names.append(_variable(path, line, len(names)))
            continue
        in_variables = False

        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon and names:
            raise RawFileError(f"{path}: no Binary or Values line after the Variables section")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip()
        if key == "Variables":
            in_variables = True
            continue
        if key in ("Binary", "Values"):
            section = key
            break
        header[key] = value.strip()

    if section is None:
        raise RawFileError(f"{path}: header at byte {start} has no Binary or Values section")

    plotname = header.get("Plotname", "")
    flags = header.get("Flags", "").lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if not flags or unknown:
        raise RawFileError(f"{path}: unknown flags '{header.get('Flags', '')}'")
    is_complex = "complex" in flags
    variables = _count(path, header, "No. Variables")
    points = _count(path, header, "No. Points")
    if not names:
        raise RawFileError(f"{path}: plot '{plotname}' has no Variables section")
    if len(names) != variables:
        raise RawFileError(
            f"{path}: No. Variables is {variables} but {len(names)} variables are listed"
        )
    if len({name.lower() for name in names}) != len(names):
        raise RawFileError(f"{path}: plot '{plotname}' repeats a variable name")

    if section == "Binary":
        table, position = _binary(path, data, position, points, variables, is_complex)
    else:
        table, position = _ascii(path, data, position, points, variables, is_complex)

    bad = ~np.isfinite(table)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawFileError(
            f"{path}: non-finite value in '{names[column]}' at point {point}"
        )

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    if is_complex:
        vectors[names[0]] = vectors[names[0]].real
    return Raw(path=path, plotname=plotname, scale=names[0], vectors=vectors), position


def _count(path, header, key):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        count = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: cannot read {key} '{header[key]}'") from None
    if count < 1:
        raise RawFileError(f"{path}: {key} is {count}")
    return count


def _variable(path, line, index):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"{path}: garbled variable line {line.strip()!r}")
    return fields[1]


# DATA

def _binary(path, data, position, points, variables, is_complex):
    width = 2 if is_complex else 1
    needed = points * variables * width * 8
    available = len(data) - position
    if available < needed:
        raise RawFileError(
            f"{path}: truncated, {available} bytes of data for {points} points "
            f"x {variables} variables ({needed} bytes)"
        )
    values = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + needed


def _ascii(path, data, position, points, variables, is_complex):
    dtype = complex if is_complex else float
    table = np.empty((points, variables), dtype=dtype)
    point = 0
    column = -1

    while point < points:
        if position >= len(data):
            raise RawFileError(
                f"{path}: truncated, {point} of {points} points x {variables} variables present"
            )
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1")
        position = end + 1

        # An unterminated last line or a header line means the data was cut short
        if end == len(data) or ":" in line:
            raise RawFileError(
                f"{path}: truncated, {point} of {points} points x {variables} variables present"
            )

        for token in line.split():
            if column < 0:
                if token != str(point):
                    raise RawFileError(f"{path}: expected point index {point}, found {token!r}")
                column = 0
                continue
            table[point, column] = _number(path, token, is_complex, point)
            column += 1
            if column == variables:
                point += 1
                column = -1
                if point == points:
                    break

    return table, position


def _number(path, token, is_complex, point):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: cannot read value {token!r} at point {point}") from None
