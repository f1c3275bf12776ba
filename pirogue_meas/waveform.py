# ============================================================================
# waveform.py  reading ngspice wrdata tables
# ============================================================================

import math
from pathlib import Path

import numpy as np

from . import MeasurementError


def read(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the first line must name the columns, starting with time")
    absent = [name for name in needed if name.lower() not in names]
    if absent:
        raise MeasurementError(f"{path}: no column {', '.join(absent)}")

    rows = numbers(path, enumerate(lines[1:], start=2), len(names))
    if len(rows) < 10:
        raise MeasurementError(f"{path}: only {len(rows)} samples")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def numbers(path, numbered_lines, width):
    """Rows of finite numbers, width to a row, from (line number, text)
    pairs; blank lines are passed over."""
    rows = []
    for number, line in numbered_lines:
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != width or not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path}:{number}: expected {width} finite numbers")
        rows.append(row)
    return rows
