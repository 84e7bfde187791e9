"""Tables written by ngspice."""

import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure could not be measured from what the simulation wrote."""


def read_table(path, names=()):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector is written as two columns under the same name; it is
    returned as one complex array. Every name in `names` must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    header, rows = lines[0], lines[1:]

    # parse the numbers
    short = [k + 2 for k, row in enumerate(rows) if len(row) != len(header)]
    if short:
        raise MeasurementError(f"{path}: rows do not match the {len(header)} names of the header (line {short[0]})")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: the table holds nan or inf")

    # pair the columns of complex vectors
    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1

    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return table


def band(x, y, low, high):
    """Samples of y for low <= x <= high, with both edges interpolated in log x.

    x must rise. Interpolating the edges keeps a figure from depending on
    where the sweep happens to place its points.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape[:1]:
        raise MeasurementError("band: x and y differ in length")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("band: the sweep does not rise")
    if x[0] > low or x[-1] < high:
        raise MeasurementError(f"band: the sweep {x[0]:.4g} to {x[-1]:.4g} does not cover {low:.4g} to {high:.4g}")

    def at(point):
        logs = np.log(x)
        if np.iscomplexobj(y):
            return np.interp(np.log(point), logs, y.real) + 1j * np.interp(np.log(point), logs, y.imag)
        return np.interp(np.log(point), logs, y)

    inside = (x > low) & (x < high)
    return (np.concatenate(([low], x[inside], [high])),
            np.concatenate(([at(low)], y[inside], [at(high)])))


def read_point(path, names=()):
    """Read a one-row wrdata file, as an operating point writes it.

    A complex value is written as two columns under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: {len(lines) - 1} rows where one is expected")
    header, row = lines
    if len(row) != len(header):
        raise MeasurementError(f"{path}: the row does not match the {len(header)} names of the header")
    try:
        values = [float(value) for value in row]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: the row holds nan or inf")

    # pair the columns of complex values
    point, column = {}, 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            point[name] = values[column] + 1j * values[column + 1]
            column += 2
        else:
            point[name] = values[column]
            column += 1

    missing = [name for name in names if name not in point]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return point


LOG_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def log_figures(path, names):
    """Figures printed as "name = value" in a log, every one of names required."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = LOG_FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is not a number ('{match.group(2)}')") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures
