# -----------------------------------------------------------------------------
# rawfile.py    Reader of ngspice binary raw files
# -----------------------------------------------------------------------------
"""Read one real-valued plot of an ngspice binary raw file into numpy arrays."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, cut short or not a real binary plot."""


def read_raw(path):
    """{vector name in lower case: array}, with the scale (time) under its own name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True

    if "complex" in fields.get("flags", "").lower():
        raise RawFileError(f"{path}: complex plots are not read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variable names for {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawFileError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
