# ngspice wrdata files

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path, columns=()):
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames.

    Returns {vector name: array}. A complex vector, which ngspice writes as two
    columns under the same name, comes back as one complex array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WrdataError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # Check the header
    header_number, names = lines[0]
    if all(_is_number(name) for name in names):
        raise WrdataError(f"{path}: line {header_number} holds numbers, not vector names (set wr_vecnames)")
    fields = _fields(path, names)

    # Parse the rows
    rows = []
    for number, row in lines[1:]:
        if len(row) != len(names):
            raise WrdataError(f"{path}: line {number} has {len(row)} fields, the header has {len(names)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            bad = next(value for value in row if not _is_number(value))
            raise WrdataError(f"{path}: line {number} holds {bad!r}, not a number") from None
        if not all(map(math.isfinite, values)):
            raise WrdataError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise WrdataError(f"{path}: no data rows after the header")
    table = np.array(rows)

    # Gather the vectors
    data = {}
    for name, first, width in fields:
        if width == 2:
            data[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            data[name] = table[:, first]
    missing = [name for name in columns if name not in data]
    if missing:
        raise WrdataError(f"{path}: no column {', '.join(missing)} (it has {' '.join(data)})")
    return data


def write_wrdata(path, data):
    """Write {name: real array} in the layout that read_wrdata reads, scale first."""
    names = list(data)
    table = np.column_stack([np.asarray(data[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def _fields(path, names):
    # Pair a name that stands twice in a row as the real and imaginary part
    fields, seen, index = [], set(), 0
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if name in seen or width == 2 and index + 2 < len(names) and names[index + 2] == name:
            raise WrdataError(f"{path}: the header names {name} more often than one vector can take")
        seen.add(name)
        fields.append((name, index, width))
        index += width
    return fields


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
