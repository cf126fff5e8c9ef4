import math
from pathlib import Path

import numpy as np

from scord.errors import TableError


def read_table(path, required=()):
    path = Path(path)
    lines = _read_lines(path)
    names = _header(path, lines[0][1])
    if len(lines) == 1:
        raise TableError(f"{path}: header but no rows")

    rows = [_parse_row(path, number, text, names, last=index == len(lines) - 1)
            for index, (number, text) in enumerate(lines[1:], start=1)]
    table = _columns(path, names, np.array(rows))

    for name in required:
        if name.lower() not in table:
            raise TableError(f"{path}: no column '{name}' (columns: {', '.join(table)})")
    return table


def read_row(path, required=()):
    table = read_table(path, required)
    count = len(next(iter(table.values())))
    if count != 1:
        raise TableError(f"{path}: expected one row, found {count}")
    return {name: float(values[0]) for name, values in table.items()}


def read_waveform(path, signal):
    table = read_table(path, ("time", signal))
    time = table["time"]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise TableError(f"{path}: time does not increase at row {index + 1} "
                         f"({time[index - 1]:.9g} s then {time[index]:.9g} s)")
    return time, table[signal.lower()]


def _read_lines(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise TableError(f"{path}: file is empty")
    return lines


def _header(path, text):
    names = [name.lower() for name in text.split()]
    for name in names:
        if _is_number(name):
            raise TableError(f"{path}: first line holds no column names ('{text.strip()}')")
    return names


def _parse_row(path, number, text, names, last):
    fields = text.split()
    if len(fields) != len(names):
        if last and len(fields) < len(names):
            raise TableError(f"{path}: last row (line {number}) is truncated, "
                             f"{len(fields)} of {len(names)} fields")
        raise TableError(f"{path}: line {number} has {len(fields)} fields, "
                         f"the header names {len(names)}")

    values = []
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError:
            raise TableError(f"{path}: line {number}, column '{name}' is not a number "
                             f"('{field}')") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}, column '{name}' holds {field}")
        values.append(value)
    return values


def _columns(path, names, rows):
    table = {}
    for index, name in enumerate(names):
        column = rows[:, index]
        if name in table:
            # wr_singlescale writes the plot scale first, so a scale that is
            # also asked for by name appears twice with the same values
            if not np.array_equal(table[name], column):
                raise TableError(f"{path}: column '{name}' appears twice with different values")
            continue
        table[name] = column
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
