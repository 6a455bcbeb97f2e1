import math
from pathlib import Path

import numpy as np

from shred import DataError


class Record:
    """Vectors of one wrdata file, keyed by the names in its header."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __getitem__(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.vectors:
                return self.vectors[candidate]
        known = ", ".join(self.vectors) or "none"
        raise DataError(f"{self.path}: no vector {name} (the file has {known})")

    def expect_scale(self, name):
        if self.scale_name != name:
            raise DataError(f"{self.path}: scale is {self.scale_name}, expected {name}")


def read(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    A vector written as two columns under the same name (every .ac vector)
    is returned as one complex array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read: {error}") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise DataError(f"{path}: empty file")
    # wrdata ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise DataError(f"{path}:{len(lines)}: last line has no newline (file cut short?)")
    header = [name.lower() for name in lines[0].split()]
    if not header or any(_is_number(name) for name in header):
        raise DataError(f"{path}:1: no header of vector names (the deck must set wr_vecnames)")
    columns = _layout(path, header)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise DataError(f"{path}:{number}: {len(tokens)} values where the header names {len(header)}")
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {token!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: non-finite value {token!r}")
            row.append(value)
        rows.append(row)
    if not rows:
        raise DataError(f"{path}: header but no data")

    data = np.array(rows)
    vectors = {}
    for name, (real, imaginary) in columns.items():
        vectors[name] = data[:, real] if imaginary is None else data[:, real] + 1j * data[:, imaginary]
    return Record(path, header[0], data[:, 0], vectors)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(path, header):
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns or name == header[0]:
            hint = " (the deck must set wr_singlescale)" if name == header[0] else ""
            raise DataError(f"{path}:1: column name {name} repeats{hint}")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index, None)
            index += 1
    return columns
