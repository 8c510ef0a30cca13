"""ngspice raw files"""
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: array} of a real-valued binary or ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no raw file")
    data = path.read_bytes()
    fields, names, offset, binary = {}, [], 0, None
    lines = iter(data.split(b"\n"))
    for line in lines:
        offset += len(line) + 1
        if any(byte < 32 and byte not in (9, 13) or byte > 126 for byte in line):
            raise RawFileError(f"{path}: garbled header")
        text = line.decode("ascii").strip()
        if text.lower().startswith("variables:"):
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                entry = next(lines)
                offset += len(entry) + 1
                parts = entry.decode("ascii", errors="replace").split()
                if len(parts) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(parts[1].lower())
            continue
        if text.lower() in ("binary:", "values:"):
            binary = text.lower() == "binary:"
            break
        key, sep, value = text.partition(":")
        if not sep:
            raise RawFileError(f"{path}: garbled header line {text[:40]!r}")
        fields[key.strip().lower()] = value.strip()
    if binary is None or not names:
        raise RawFileError(f"{path}: no data section")
    if "complex" in fields.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: no point count") from error
    if binary:
        body = data[offset:offset + 8 * points * len(names)]
        if len(body) != 8 * points * len(names):
            raise RawFileError(f"{path}: data cut short")
        table = np.frombuffer(body, dtype="<f8").reshape(points, len(names))
    else:
        tokens = data[offset:].split()
        numbers = [t for k, t in enumerate(tokens) if k % (len(names) + 1) != 0]
        if len(numbers) != points * len(names):
            raise RawFileError(f"{path}: data cut short")
        table = np.array([float(t) for t in numbers]).reshape(points, len(names))
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: table[:, k].copy() for k, name in enumerate(names)}
