# ============================================================================
#  reader.py    strict reader of ngspice wrdata tables
# ============================================================================

import math
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class OutputError(ValueError):
    """Simulator output that is missing, truncated or garbled."""


def read_columns(path, columns, min_rows=1):
    """Return a (rows, columns) array from an ngspice wrdata file.

    Every row must hold exactly `columns` finite numbers. One leading row of
    vector names is skipped.
    """
    try:
        with open(path, "r", encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError as error:
        raise OutputError(f"{path}: no such output") from error
    except UnicodeDecodeError as error:
        raise OutputError(f"{path}: not ASCII") from error

    if text and not text.endswith("\n"):
        raise OutputError(f"{path}: last row is cut off")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if not rows and not any(map(_is_number, tokens)):
            # vector names, as written under wr_vecnames
            continue
        if len(tokens) != columns:
            raise OutputError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        values = []
        for token in tokens:
            if not _is_number(token):
                raise OutputError(f"{path}:{number}: not a number: {token!r}")
            value = float(token)
            if not math.isfinite(value):
                raise OutputError(f"{path}:{number}: not finite: {token!r}")
            values.append(value)
        rows.append(values)

    if len(rows) < min_rows:
        raise OutputError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    return np.array(rows, dtype=float).reshape(len(rows), columns)


def read_sweep(path, vectors, min_points=3):
    """Return the scale and the `vectors` value columns of a wrdata sweep.

    The file is written under `set wr_singlescale`, so one scale column
    leads each row. The scale must be strictly monotonic; a falling sweep
    is turned round.
    """
    table = read_columns(path, 1 + vectors, min_points)
    steps = np.diff(table[:, 0])
    if np.all(steps < 0):
        table = table[::-1]
    elif not np.all(steps > 0):
        raise OutputError(f"{path}: sweep is not monotonic")
    return table[:, 0], table[:, 1:]


def _is_number(token):
    return NUMBER.fullmatch(token) is not None
