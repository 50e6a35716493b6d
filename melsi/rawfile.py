# ----------------------------------------------------------------------------
# rawfile.py  --  read ngspice ASCII raw files
# ----------------------------------------------------------------------------
"""Plots that ngspice writes with `set filetype=ascii` and `write`."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, truncated or garbled."""


def read(path):
    """Return {vector name: array of reals} of the one plot in `path`."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if "complex" in header.get("flags", ""):
        raise RawError(f"{path}: complex plot, real expected")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"{path}: garbled variable line: {line}")
        names.append(fields[1].strip('"').lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{path}: variables or values missing")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise RawError(f"{path}: garbled value line: {line}") from None
    if len(numbers) != count * points:
        raise RawError(f"{path}: {len(numbers)} values, {count * points} expected")

    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}
