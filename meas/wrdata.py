"""Reading ngspice wrdata files."""

import numpy as np


class MeasurementError(Exception):
    pass


def read_text(path):
    """The whole text of a file, or a MeasurementError naming it."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def read_columns(path, columns):
    """Return the rows of a wrdata file as an array of `columns` columns.

    wrdata writes a scale column before every vector, so a file of k vectors has 2k columns.
    """
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: too few rows ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return data
