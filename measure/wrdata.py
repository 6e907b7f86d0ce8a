# ----------------------------------------------------------------------------
# wrdata.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of column name to float array, in file order. A complex
    vector is written as two columns of the same name (real, imaginary) and
    is returned as one complex array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    _, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names "
                           "(set wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data")

    # rows
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"header has {len(names)}")
    try:
        rows = np.array([fields for _, fields in lines[1:]], dtype=float)
    except ValueError:
        raise _bad_field(path, names, lines[1:]) from None
    bad = ~np.isfinite(rows)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        number = lines[1 + row][0]
        raise MeasureError(f"{path}:{number}: {names[column]} is "
                           f"{rows[row, column]}")

    return _columns(path, names, rows)


def _columns(path, names, rows):
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: vector {name} appears twice "
                               "(set wr_singlescale before wrdata)")

        # real and imaginary parts of one complex vector
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index].copy()
            index += 1
    return columns


def _bad_field(path, names, lines):
    for number, fields in lines:
        for name, field in zip(names, fields):
            if not _is_number(field):
                return MeasureError(f"{path}:{number}: {name} field {field!r} "
                                    "is not a number")
    return MeasureError(f"{path}: table is not numeric")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
