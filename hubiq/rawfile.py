"""Reader for ngspice raw files written as text (set filetype=ascii), one real plot each."""

import numpy as np

from hubiq.measure import MeasureError


def _header(lines, key, path):
    found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
    if len(found) != 1:
        raise MeasureError(f"raw: {path} has no single '{key}' line")
    return found[0]


def read(path):
    """Names of the vectors and their values, one column each; names may repeat."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"raw: cannot read {path}: {e}") from e
    if "Values:" not in lines or "Variables:" not in lines:
        raise MeasureError(f"raw: {path} is not a text raw file")
    if "complex" in _header(lines, "Flags", path):
        raise MeasureError(f"raw: {path} holds a complex plot")
    try:
        count = int(_header(lines, "No. Variables", path))
        points = int(_header(lines, "No. Points", path))
    except ValueError as e:
        raise MeasureError(f"raw: {path} has a garbled size") from e
    if count < 2 or points < 2:
        raise MeasureError(f"raw: {path} holds {count} vectors of {points} points")

    start = lines.index("Variables:") + 1
    names = []
    for k, line in enumerate(lines[start:start + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(k):
            raise MeasureError(f"raw: {path} has a garbled variable line: {line!r}")
        names.append(words[1])

    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"raw: {path} holds {len(words)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as e:
        raise MeasureError(f"raw: {path} has a value that is not a number") from e
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"raw: {path} has its points out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"raw: {path} holds NaN or inf")
    return names, data
