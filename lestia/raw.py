# ------------------------------------------------------------------
# raw.py    ngspice raw file reader
# ------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


# ------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------

class RawError(ValueError):
    """The raw file is malformed, truncated or not understood."""


class MissingNode(RawError):
    """A vector asked for is not in the plot."""


class MissingPlot(RawError):
    """No plot, or more than one, carries the name asked for."""


# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------

@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list[str]
    types: list[str]
    data: np.ndarray
    date: str = ""
    commands: list[str] = field(default_factory=list)
    options: list[str] = field(default_factory=list)

    @property
    def is_complex(self) -> bool:
        return self.flags == "complex"

    @property
    def points(self) -> int:
        return self.data.shape[0]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.names

    def vector(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.names:
            raise MissingNode(
                f"vector {name!r} not in plot {self.name!r} "
                f"(has {', '.join(self.names)})")
        index = self.names.index(key)
        values = self.data[:, index]
        if index == 0 and self.types[0] == "frequency":
            # The frequency of an AC plot is stored as complex. In batch
            # mode (ngspice -r) the imaginary part is left uninitialised,
            # so it is dropped instead of checked.
            values = values.real
        return values.copy()

    @property
    def scale(self) -> np.ndarray:
        return self.vector(self.names[0])


def find_plots(plots: list[Plot], name: str) -> list[Plot]:
    key = name.strip().lower()
    return [plot for plot in plots if plot.name.lower() == key]


def find_plot(plots: list[Plot], name: str) -> Plot:
    """The one plot called name; two or more of that name are an error."""
    found = find_plots(plots, name)
    if len(found) != 1:
        have = ", ".join(repr(plot.name) for plot in plots) or "none"
        raise MissingPlot(f"{len(found)} plots named {name!r} (plots: {have})")
    return found[0]


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

_KEYS = ("title", "date", "plotname", "flags", "no. variables",
         "no. points", "dimensions", "command", "option",
         "variables", "values", "binary")
_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")


def _next_line(blob: bytes, pos: int, path: Path) -> tuple[str, int]:
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: file ends inside the header at byte {pos}")
    try:
        line = blob[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: non-ASCII header line at byte {pos}") from None
    return line.rstrip("\r"), end + 1


def _count(text: str, key: str, path: Path) -> int:
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: bad {key!r} value {text!r}") from None
    if value < 1:
        raise RawError(f"{path}: {key!r} is {value}, so the plot holds no data")
    return value


def _read_header(blob: bytes, pos: int, path: Path):
    fields: dict[str, str] = {}
    commands: list[str] = []
    options: list[str] = []
    names: list[str] = []
    types: list[str] = []

    while True:
        line, pos = _next_line(blob, pos, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon or key not in _KEYS:
            raise RawError(f"{path}: garbled header line {line!r}")
        if key == "title" and fields:
            raise RawError(f"{path}: plot {fields.get('plotname', '?')!r} "
                           "has no data section")
        if not fields and key != "title":
            raise RawError(f"{path}: plot starts with {line!r}, not 'Title:'")

        if key == "command":
            commands.append(value)
        elif key == "option":
            options.append(value)
        elif key == "variables":
            for required in _REQUIRED:
                if required not in fields:
                    raise RawError(f"{path}: header has no {required!r} line")
            count = _count(fields["no. variables"], "No. Variables", path)
            if value:
                raise RawError(f"{path}: unexpected text after 'Variables:'")
            for index in range(count):
                line, pos = _next_line(blob, pos, path)
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1].lower())
                types.append(parts[2])
            if len(set(names)) != len(names):
                raise RawError(f"{path}: duplicate vector names")
        elif key in ("values", "binary"):
            if not names:
                raise RawError(f"{path}: {key!r} section before 'Variables:'")
            if value:
                raise RawError(f"{path}: unexpected text after {line!r}")
            fields[key] = ""
            return fields, commands, options, names, types, key, pos
        else:
            if key in fields:
                raise RawError(f"{path}: repeated header line {line!r}")
            fields[key] = value


def _parse_flags(text: str, path: Path) -> str:
    words = text.lower().split()
    kinds = [word for word in words if word in ("real", "complex")]
    others = [word for word in words if word not in ("real", "complex", "padded")]
    if others:
        # Unpadded plots hold vectors of unequal length, which are not read.
        raise RawError(f"{path}: unknown or unsupported flag(s) {others}")
    if len(kinds) != 1:
        raise RawError(f"{path}: flags {text!r} name neither real nor complex")
    return kinds[0]


# ------------------------------------------------------------------
# Data sections
# ------------------------------------------------------------------

def _read_binary(blob, pos, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if pos + size > len(blob):
        raise RawError(f"{path}: binary data truncated "
                       f"({len(blob) - pos} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=pos)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), pos + size


def _parse_number(text, is_complex, path):
    try:
        if is_complex:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: bad value {text!r}") from None


def _read_ascii(blob, pos, points, count, is_complex, path):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    tokens: list[str] = []
    point = 0
    while point < points:
        if pos >= len(blob):
            raise RawError(f"{path}: ASCII data truncated "
                           f"({point} of {points} points)")
        end = blob.find(b"\n", pos)
        end = len(blob) if end < 0 else end
        line = blob[pos:end].decode("ascii", errors="replace")
        if line.lower().startswith("title:"):
            raise RawError(f"{path}: ASCII data truncated "
                           f"({point} of {points} points)")
        pos = end + 1
        tokens.extend(line.split())
        while len(tokens) >= count + 1 and point < points:
            if tokens[0] != str(point):
                raise RawError(f"{path}: point index {tokens[0]!r} "
                               f"where {point} was expected")
            for index in range(count):
                values[point, index] = _parse_number(tokens[index + 1],
                                                     is_complex, path)
            del tokens[:count + 1]
            point += 1
    if tokens:
        raise RawError(f"{path}: stray values after point {points - 1}")
    return values, pos


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def read_raw(path) -> list[Plot]:
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error})") from None

    plots = []
    pos = 0
    while True:
        # Skip the blank lines between ASCII plots
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
        if pos >= len(blob):
            break

        fields, commands, options, names, types, kind, pos = \
            _read_header(blob, pos, path)
        flags = _parse_flags(fields["flags"], path)
        points = _count(fields["no. points"], "No. Points", path)
        reader = _read_binary if kind == "binary" else _read_ascii
        data, pos = reader(blob, pos, points, len(names),
                           flags == "complex", path)
        plots.append(Plot(title=fields["title"], name=fields["plotname"],
                          flags=flags, names=names, types=types, data=data,
                          date=fields.get("date", ""), commands=commands,
                          options=options))

    if not plots:
        raise RawError(f"{path}: no plot in file")
    return plots
