"""ngspice raw files"""
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: array} of a binary or ASCII raw file, complex for an AC run."""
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
    complex_data = "complex" in fields.get("flags", "").lower()
    width = 2 if complex_data else 1
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: no point count") from error
    if binary:
        size = 8 * width * points * len(names)
        body = data[offset:offset + size]
        if len(body) != size:
            raise RawFileError(f"{path}: data cut short")
        table = np.frombuffer(body, dtype="<f8").reshape(points, len(names) * width)
    else:
        tokens = data[offset:].split()
        numbers = [t for k, t in enumerate(tokens) if k % (len(names) + 1) != 0]
        if len(numbers) != points * len(names):
            raise RawFileError(f"{path}: data cut short")
        # Each complex value is written as real,imaginary
        try:
            values = [float(part) for number in numbers for part in number.split(b",")]
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value") from error
        if len(values) != points * len(names) * width:
            raise RawFileError(f"{path}: garbled value")
        table = np.array(values).reshape(points, len(names) * width)
    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: table[:, k].copy() for k, name in enumerate(names)}
