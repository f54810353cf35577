import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


class Table:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def column(self, *names, complex_valued=False):
        for name in names:
            values = self.columns.get(name.lower())
            if values is None:
                continue
            if np.iscomplexobj(values) != complex_valued:
                kind = "complex" if complex_valued else "real"
                raise DataError(f"{self.path}: column {name} is not {kind}")
            return values
        found = ", ".join([self.scale_name, *self.columns])
        raise DataError(f"{self.path}: no column {' or '.join(names)} (found {found})")

    def single(self, name):
        values = self.column(name)
        if len(values) != 1:
            raise DataError(f"{self.path}: {len(values)} rows of {name}, expected one")
        return float(values[0])

    def expect_scale(self, name):
        if self.scale_name != name:
            raise DataError(f"{self.path}: first column is {self.scale_name}, expected {name} "
                            "(the deck needs set wr_singlescale)")
        if len(self.scale) < 2:
            raise DataError(f"{self.path}: {len(self.scale)} row, too short")
        steps = np.diff(self.scale)
        if name == "frequency" and np.any(steps <= 0):
            raise DataError(f"{self.path}: frequency does not rise")
        if np.any(steps < 0):
            raise DataError(f"{self.path}: {name} runs backwards")


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    header = [name.lower() for name in lines[0][1]]
    if any(_is_number(name) for name in header):
        raise DataError(f"{path}: no header of vector names (the deck needs set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        row = []
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path}:{number}: cannot read {field!r} in {name}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {name} is {field}")
            row.append(value)
        rows.append(row)
    if not rows:
        raise DataError(f"{path}: no data rows")
    data = np.array(rows)

    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns or name == header[0]:
            raise DataError(f"{path}: column {name} appears twice apart (the deck needs set wr_singlescale)")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, header[0], data[:, 0], columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
