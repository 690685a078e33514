from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str  # Plotname
    flags: str
    variables: list[tuple[str, str]]
    data: dict[str, np.ndarray]
    path: str = ""

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"{self.path}: no vector {name!r} in plot {self.name!r}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


REQUIRED = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


# HEADER

def _next_line(text, pos, path):
    end = text.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: header ends without Binary: or Values:")
    try:
        line = text[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header line at byte {pos} is not ASCII") from None
    return line.rstrip("\r"), end + 1


def _count(header, key, path):
    try:
        value = int(header[key])
    except ValueError:
        raise RawError(f"{path}: {key}: {header[key]!r} is not a number") from None
    if value < 0:
        raise RawError(f"{path}: {key}: {value} is negative")
    return value


def _parse_variable(line, order, path):
    words = line.split()
    if len(words) < 3 or words[0] != str(order):
        raise RawError(f"{path}: variable {order} does not parse: {line!r}")
    return words[1].lower(), words[2]


def _read_header(text, pos, path):
    header = {}
    variables = None
    while True:
        line, pos = _next_line(text, pos, path)
        if line in ("Binary:", "Values:"):
            break
        if variables is not None and line[:1].isspace():
            variables.append(_parse_variable(line, len(variables), path))
            continue
        key, colon, value = line.partition(":")
        if not colon or not key or key[:1].isspace():
            raise RawError(f"{path}: header line does not parse: {line!r}")
        if key == "Variables":
            variables = []
            if value.strip():
                variables.append(_parse_variable(value, 0, path))
            continue
        header[key] = value.strip()

    missing = [key for key in REQUIRED if key not in header]
    if missing or variables is None:
        raise RawError(f"{path}: header lacks {', '.join(missing) or 'Variables'}")

    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if count == 0 or len(variables) != count:
        raise RawError(f"{path}: No. Variables is {count} but {len(variables)} are listed")

    flags = header["Flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawError(f"{path}: Flags {header['Flags']!r} are neither real nor complex")

    return header, variables, points, is_complex, line == "Binary:", pos


# DATA

def _read_binary(text, pos, variables, points, is_complex, path):
    width = 2 if is_complex else 1
    size = points * len(variables) * width * 8
    if pos + size > len(text):
        raise RawError(f"{path}: truncated, {len(text) - pos} data bytes where {size} are declared")
    flat = np.frombuffer(text, dtype="<f8", count=points * len(variables) * width, offset=pos)
    table = flat.reshape(points, len(variables), width)
    if is_complex:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0].copy()
    return table, pos + size


def _read_ascii(text, pos, variables, points, is_complex, path):
    end = text.find(b"\nTitle:", pos)
    end = len(text) if end < 0 else end + 1
    try:
        words = text[pos:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: values at byte {pos} are not ASCII") from None

    row = len(variables) + 1
    if len(words) != points * row:
        raise RawError(f"{path}: {len(words)} value fields where {points} points of "
                       f"{len(variables)} variables are declared")

    table = np.empty((points, len(variables)), dtype=complex if is_complex else float)
    for point in range(points):
        fields = words[point * row:(point + 1) * row]
        if fields[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered {fields[0]!r}")
        try:
            for column, word in enumerate(fields[1:]):
                if is_complex:
                    real, comma, imag = word.partition(",")
                    if not comma:
                        raise ValueError(word)
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(word)
        except ValueError:
            raise RawError(f"{path}: point {point} has a value that does not parse") from None
    return table, end


# FILE

def read_raw(path) -> list[Plot]:
    path = str(path)
    try:
        text = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None

    plots = []
    pos = 0
    while True:
        header, variables, points, is_complex, binary, pos = _read_header(text, pos, path)
        reader = _read_binary if binary else _read_ascii
        table, pos = reader(text, pos, variables, points, is_complex, path)

        # The operating point repeats its first vector as the scale, so the
        # first column of a repeated name is kept.
        data = {}
        for column, (name, _) in enumerate(variables):
            data.setdefault(name, table[:, column])

        plots.append(Plot(title=header["Title"], date=header["Date"], name=header["Plotname"],
                          flags=header["Flags"], variables=variables, data=data, path=path))

        if pos == len(text):
            return plots
        if not text.startswith(b"Title:", pos):
            raise RawError(f"{path}: {len(text) - pos} bytes after the last plot")


def read_vectors(path, names) -> dict[str, np.ndarray]:
    plots = read_raw(path)
    if not plots:
        raise RawError(f"{path}: no plots")
    last = plots[-1]
    return {name: last[name] for name in names}
