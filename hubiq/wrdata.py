"""Reader for ngspice wrdata files (each vector written as its own scale column and values)."""

import numpy as np

from hubiq.measure import MeasureError


def read(path, vectors, is_complex=False):
    """Scale and vectors from a wrdata file; a garbled or short file is an error."""
    per = 3 if is_complex else 2
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"wrdata: cannot read {path}: {e}") from e
    if len(rows) < 3:
        raise MeasureError(f"wrdata: {path} holds {len(rows)} rows")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise MeasureError(f"wrdata: {path} has a line that is not numbers") from e
    if data.ndim != 2 or data.shape[1] != per * vectors:
        raise MeasureError(f"wrdata: {path} has {data.shape[1] if data.ndim == 2 else '?'} columns, "
                           f"expected {per * vectors}")
    scale = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, k * per], scale):
            raise MeasureError(f"wrdata: {path} vector {k} has another scale")
    out = []
    for k in range(vectors):
        if is_complex:
            out.append(data[:, k * per + 1] + 1j * data[:, k * per + 2])
        else:
            out.append(data[:, k * per + 1])
    return scale, out
