"""Reader for ngspice wrdata records."""

import math
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record that is missing, short or garbled."""


class Record:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    def __getitem__(self, name):
        return self.data[:, self.index(name)]

    def __contains__(self, name):
        return name.lower() in (n.lower() for n in self.names)

    def index(self, name):
        for position, known in enumerate(self.names):
            if known.lower() == name.lower():
                return position
        raise RecordError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")

    def column(self, position):
        if not 0 <= position < len(self.names):
            raise RecordError(f"{self.path}: no column {position}, it has {len(self.names)}")
        return self.data[:, position]

    @property
    def time(self):
        return self.data[:, 0]


def read_record(path, columns=(), min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names and the first column is time. Every listed
    column must be present, and the record must hold at least min_rows rows.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise RecordError(f"{path}: record is empty")

    names = lines[0].split()
    if names[0].lower() != "time":
        raise RecordError(f"{path}: header starts with {names[0]!r}, not time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}: line {number} has {len(fields)} values, "
                              f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)

    if len(rows) < min_rows:
        raise RecordError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise RecordError(f"{path}: time does not increase at line {row}")

    record = Record(path, names, data)
    for name in columns:
        record.index(name)
    return record


def read_columns(path, columns, min_rows=10):
    """A record whose columns are exactly these, by position, as a dict of arrays."""
    record = read_record(path, min_rows=min_rows)
    if len(record.names) != len(columns):
        raise RecordError(f"{path}: {len(record.names)} columns, expected {len(columns)} "
                          f"({' '.join(columns)})")
    return {name: record.column(position) for position, name in enumerate(columns)}
