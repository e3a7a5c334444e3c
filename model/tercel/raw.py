# ---------------------------------------------------------------------------
# raw.py : reader for ngspice binary raw files
# ---------------------------------------------------------------------------
import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of the first plot in an ngspice binary raw file, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section, so not a binary raw file")
    head = blob[:marker].decode("latin-1").splitlines()
    fields, names, index = {}, [], 0
    while index < len(head):
        line = head[index]
        if line.startswith("Variables:"):
            count = int(fields["no. variables"])
            for entry in head[index + 1:index + 1 + count]:
                parts = entry.split()
                if len(parts) < 3:
                    raise RawError(f"{path}: garbled variable line {entry!r}")
                names.append(parts[1].lower())
            index += count + 1
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        index += 1
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    complex_data = "complex" in fields.get("flags", "")
    dtype = np.complex128 if complex_data else np.float64
    body = np.frombuffer(blob, dtype=dtype, offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise RawError(f"{path}: {body.size // max(count, 1)} points stored, {points} announced")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
