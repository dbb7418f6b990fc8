from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_table(path, names, scale="time", complex_values=False, min_rows=10):
    path = Path(path)
    if not names:
        raise MeasureError("no vector names given")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    # ngspice names a complex vector once per column, so both spellings are accepted.
    header = [token.lower() for token in lines[0].split()]
    wanted = [scale.lower()] + [name.lower() for name in names]
    width = 2 if complex_values else 1
    repeated = wanted[:1] + [name for name in wanted[1:] for _ in range(width)]
    if header != wanted and header != repeated:
        raise MeasureError(f"{path}: header {' '.join(header)} does not match {' '.join(wanted)}")

    # ROWS
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    try:
        data = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    columns = 1 + width * len(names)
    if data.shape[1] != columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, {columns} expected")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{path}: non-finite value in data row {bad[0] + 1}")
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        raise MeasureError(f"{path}: {scale} does not increase after data row {np.argmax(step <= 0) + 1}")

    # VECTORS
    table = {scale: data[:, 0]}
    for index, name in enumerate(names):
        column = 1 + width * index
        if complex_values:
            table[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            table[name] = data[:, column]
    return table
