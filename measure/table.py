from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the file ({error})") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: needs a header and at least two rows")

    # header and shape
    header = rows[0]
    if header[0] != names[0]:
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected {names[0]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(row)} cells, header has {len(header)}")

    # values
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} is not strictly increasing")
    return [data[:, header.index(name)] for name in names]


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
