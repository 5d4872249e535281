"""Reader for ngspice binary raw files (real transient or dc data)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return a dict of vector name (lower case) to numpy array."""
    names, table = read_table(path)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_table(path):
    """Vector names in file order (repeats kept) and the table of points by vector."""
    with open(path, "rb") as handle:
        blob = handle.read()

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} names for {count} variables")
    if len(data) < 8 * count * points:
        raise RawError(f"{path}: data cut short")

    table = np.frombuffer(data[: 8 * count * points], dtype="<f8").reshape(points, count)
    return names, table


def vector(vectors, name):
    """Look a vector up by name, accepting v(name) and plain name forms."""
    key = name.lower()
    for candidate in (key, f"v({key})", key.removeprefix("v(").removesuffix(")")):
        if candidate in vectors:
            return vectors[candidate]
    raise RawError(f"no vector {name}")
