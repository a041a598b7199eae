"""Reader of ngspice's binary raw files."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """{vector name: array} of the first plot in a binary raw file. Names are lower case."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section (was filetype=binary set?)")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[-1])
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name.lower(): table[:, column].copy() for column, name in enumerate(names)}
