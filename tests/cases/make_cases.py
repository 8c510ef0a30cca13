#!/usr/bin/env python3
"""Raw-file cases for the reader tests"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def raw_text(names, table, binary=True, plot="Transient Analysis", flags="real"):
    header = [
        "Title: narsen reader case, written by tests/cases/make_cases.py",
        "Date: none",
        f"Plotname: {plot}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    kinds = [names[0] if names[0] in ("time", "frequency") else "time"] + ["voltage"] * len(names)
    header += [f"\t{k}\t{name}\t{kinds[k]}" for k, name in enumerate(names)]
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    lines = []
    for k, row in enumerate(table):
        lines.append(f"{k}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return ("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n").encode()


def main():
    time = np.linspace(0, 1e-6, 101)
    ovp = np.where(time > 0.5e-6, 3.3, 0.0)
    table = np.column_stack([time, ovp])
    (HERE / "step.raw").write_bytes(raw_text(["time", "v(ovp)"], table))
    (HERE / "step_ascii.raw").write_bytes(raw_text(["time", "v(ovp)"], table, binary=False))
    good = raw_text(["time", "v(ovp)"], table)
    (HERE / "cut.raw").write_bytes(good[:-100])
    garbled = bytearray(good)
    garbled[20:60] = b"\x00\xff" * 20
    (HERE / "garbled.raw").write_bytes(bytes(garbled))

    # Write a single pole as an AC run, each value as real and imaginary parts
    frequency = np.logspace(1, 9, 33)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    pairs = np.column_stack([frequency, np.zeros_like(frequency), gain.real, gain.imag])
    (HERE / "pole.raw").write_bytes(raw_text(["frequency", "loop"], pairs, plot="AC Analysis",
                                             flags="complex"))
    print(f"wrote raw cases in {HERE}")


if __name__ == "__main__":
    main()
