"""Tables that the plot benches write into their run folders and the drawing reads back."""

from pathlib import Path

import numpy as np

from probiq import measure


def write(path, columns):
    """Write named columns of one length as a wrdata-style table: a header of names, then one row per point."""
    names = list(columns)
    values = [np.asarray(columns[name], float) for name in names]
    if not names or any(value.ndim != 1 or len(value) != len(values[0]) for value in values) or not len(values[0]):
        raise measure.MeasureError(f"{path}: columns {names} are not 1-D arrays of one non-zero length")
    rows = [" ".join(names)] + [" ".join(f"{number:.10g}" for number in row) for row in zip(*values)]
    Path(path).write_text("\n".join(rows) + "\n")


def read(path, names):
    """The named columns of a table; a missing file, a missing column or a garbled row raises MeasureError."""
    return measure.read_table(path, names)


def row(path, names):
    """The values of a table that holds exactly one row."""
    table = read(path, names)
    lengths = {len(column) for column in table.values()}
    if lengths != {1}:
        raise measure.MeasureError(f"{path}: {lengths.pop()} rows, not one")
    return {name: float(column[0]) for name, column in table.items()}
