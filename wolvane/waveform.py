# ==============================================================================
# waveform.py    ngspice wrdata reader and level crossings
# ==============================================================================

import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

def print_figures(produce):
    """Print the lines that produce() returns, as a command's exit status.

    A refused input exits 1 and anything unexpected 3, with one line on stderr
    and no figure on stdout.
    """
    try:
        lines = produce()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: internal {type(error).__name__}: {error}", file=sys.stderr)
        return 3
    for line in lines:
        print(line)
    return 0


class Waveform:

    def __init__(self, names, data, source="<memory>"):
        data = np.asarray(data, dtype=float)
        names = list(names)
        if data.ndim != 2 or data.shape[1] != len(names):
            raise MeasurementError(f"{source}: {len(names)} names for data of shape {data.shape}")
        if data.shape[0] < 2:
            raise MeasurementError(f"{source}: fewer than two rows of data")
        if not names or names[0].lower() != "time":
            raise MeasurementError(f"{source}: first column must be time")

        index = {}
        for position, name in enumerate(names):
            key = name.lower()
            if key in index:
                raise MeasurementError(f"{source}: duplicated column {name}")
            index[key] = position

        if not np.all(np.isfinite(data)):
            row = int(np.argwhere(~np.isfinite(data))[0][0])
            raise MeasurementError(f"{source}: non-finite value in data row {row + 1}")
        steps = np.diff(data[:, 0])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasurementError(f"{source}: time not strictly increasing at data row {row + 1}")

        self.names = names
        self.data = data
        self.source = source
        self._index = index

    @classmethod
    def from_columns(cls, columns, source="<memory>"):
        names = list(columns)
        data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
        return cls(names, data, source)

    @property
    def time(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        try:
            return self.data[:, self._index[name.lower()]]
        except KeyError:
            raise MeasurementError(f"{self.source}: no column {name}") from None

    def columns(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise MeasurementError(f"{self.source}: no column {', '.join(missing)}")
        return [self[name] for name in names]


# ------------------------------------------------------------------------------
# File reader
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header_line, names = lines[0]
    if all(_is_number(field) for field in names):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames in the deck)")

    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")

    flat = [field for _, fields in rows for field in fields]
    try:
        values = np.array(flat, dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasurementError(f"{path}:{number}: non-numeric field {field!r}") from None
        raise
    if not np.all(np.isfinite(values)):
        position = int(np.argmax(~np.isfinite(values)))
        number = rows[position // len(names)][0]
        raise MeasurementError(f"{path}:{number}: non-finite field {flat[position]!r}")

    return Waveform(names, values.reshape(len(rows), len(names)), str(path))


# ------------------------------------------------------------------------------
# Level crossings
# ------------------------------------------------------------------------------

def crossings(t, v, level, direction="rise"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("crossings: time and signal differ in shape")

    offset = v - level
    before, after = offset[:-1], offset[1:]
    if direction == "rise":
        hits = (before < 0) & (after >= 0)
    elif direction == "fall":
        hits = (before > 0) & (after <= 0)
    elif direction == "either":
        hits = ((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0))
    else:
        raise MeasurementError(f"crossings: direction {direction!r} is not rise, fall or either")

    index = np.flatnonzero(hits)
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return t[index] + fraction * (t[index + 1] - t[index])
