"""Reading the columns that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A run that cannot give a figure: missing or garbled data, or a record that is not steady."""


def read_wrdata(path):
    """{column name: values} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the simulation wrote no data")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds {max(len(lines) - 1, 0)} rows of data, too few to measure")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise MeasurementError(f"{path} starts with no header of column names (set wr_vecnames): {' '.join(names)[:80]}")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(row)} columns where the header has {len(names)}")
        try:
            parsed = [float(word) for word in row]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number in {' '.join(row)[:80]}") from None
        if not all(map(math.isfinite, parsed)):
            raise MeasurementError(f"{path}, line {number}: a value is not finite")
        values.append(parsed)
    table = np.array(values)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
