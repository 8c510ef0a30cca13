"""Datasheet figures and table of results"""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

import matplotlib.image as mpimg
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from narsen import measure, rawfile, spice  # noqa: E402

CONFIG = ROOT / "signoff/narsen.toml"
SIZE_IN = (6, 3.5)
DPI = 100
MAX_PNG_BYTES = 150_000
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red"}
AT_UNITS = {"temp": " C", "vdd": " V"}
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


class DatasheetError(RuntimeError):
    pass


def log(text):
    print(f"datasheet: {text}", flush=True)


def inputs(spec, config):
    """Every file the datasheet reads."""
    try:
        release = release_folder(spec)
    except DatasheetError:
        release = spec / "trim/tt/corner/NN_release"
    paths = [spec / "values.csv", spec / "function/tt/function.raw", spec / "function/tt/run.sp",
             spec / "loop/tt/loop.raw", release / "out.raw", release / "run.sp",
             spec / "model/tt/trip_temps.csv"]
    paths += [spec / bench / corner["name"] / log for corner in config["corners"]
              for bench, log in (("loop_loads", "run.log"), ("ctrl_range", "command.log"))]
    paths += [spec / "model" / corner["name"] / "trip_codes.csv" for corner in config["corners"]]
    paths += [ROOT / gds for gds in config["drawn"].values()]
    return paths


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def spice_number(text):
    try:
        return spice.spice_number(text)
    except ValueError as error:
        raise DatasheetError(str(error)) from error


def pwl_table(deck, source):
    """Time and value columns of one PWL source of a deck."""
    for line in need(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == source.lower():
            match = re.search(r"pwl\s*\(([^)]*)\)", line, re.I)
            if not match:
                break
            numbers = [spice_number(word) for word in match.group(1).split()]
            if len(numbers) < 4 or len(numbers) % 2:
                break
            return np.array(numbers).reshape(-1, 2)
    raise DatasheetError(f"{deck}: no PWL source {source}")


def source_value(deck, source):
    """DC value of a plain source line such as 'Vdd vdd 0 3.3'."""
    for line in need(deck).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == source.lower():
            return spice_number(words[3])
    raise DatasheetError(f"{deck}: no DC source {source}")


# Configuration and results

def load_config(path):
    """Rows, corners and cells of a configuration with its included files."""
    config = tomllib.loads(need(path).read_text())
    includes = config.get("include", [])
    included = [tomllib.loads(need(ROOT / name).read_text())
                for name in ([includes] if isinstance(includes, str) else includes)]
    specification = [row for part in included for row in part.get("spec", [])]
    corners = [corner for part in included + [config] for corner in part.get("corner", [])]
    drawn = {cell["name"]: cell["layout"] for cell in config.get("cell", []) if "layout" in cell}
    return {"specification": specification, "own": config.get("spec", []), "corners": corners,
            "cells": config["library"]["cells"], "drawn": drawn}


def load_values(path):
    values = {}
    with need(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            try:
                record["value"] = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}, line {number}: no number in {record}") from error
            values.setdefault(record["row"], []).append(record)
    return values


def read_columns(path, header):
    """Numeric columns of a small CSV file, NaN where a cell is empty."""
    with need(path).open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(row)} fields")
        try:
            table.append([float(cell) if cell.strip() else np.nan for cell in row])
        except ValueError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from error
    if not table:
        raise DatasheetError(f"{path}: no data")
    return {name: np.array(column) for name, column in zip(header, zip(*table))}


def circuit_words(config):
    drawn = [f"``{cell}``" for cell in config["drawn"]]
    others = [cell for cell in config["cells"] if cell not in config["drawn"]]
    count = NUMBERS.get(len(others), str(len(others)))
    return (f"the whole circuit with {' and '.join(drawn)} extracted from layout and the other "
            f"{count} leaves from schematic")


# Figures

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.95, bottom=0.26 if rows == 1 else 0.27,
                           hspace=0.12)
    return figure, axes[:, 0]


def caption(figure, run, source):
    words = f"{run[0].upper()}{run[1:]}. {source}".replace("``", "")
    figure.text(0.01, 0.015, textwrap.fill(words, 112), fontsize=7, va="bottom", ha="left")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size / 1000:.0f} kB, over {MAX_PNG_BYTES / 1000:.0f} kB")
    log(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
        f"({size / 1000:.0f} kB)")
    return size


def trip_codes(spec, config, run, out):
    figure, (axis,) = new_figure()
    window = next(row for row in config["specification"] if row["name"] == "trip")
    axis.axhspan(window["min"], window["max"], color="0.9", label="trip window after trim")
    for corner in (corner["name"] for corner in config["corners"]):
        table = read_columns(spec / "model" / corner / "trip_codes.csv",
                             ["code", "model_mv", "transistor_mv"])
        colour = COLOURS.get(corner)
        axis.plot(table["code"], table["model_mv"], color=colour, lw=1.2,
                  label=f"model, {corner}")
        measured = ~np.isnan(table["transistor_mv"])
        if not measured.any():
            raise DatasheetError(f"{spec / 'model' / corner / 'trip_codes.csv'}: "
                                 "no transistor trip")
        axis.plot(table["code"][measured], table["transistor_mv"][measured], "o", color=colour,
                  ms=5, mfc="none", label=f"transistors, {corner}")
    axis.set_xlabel("trim code")
    axis.set_ylabel("rising trip (mV)")
    axis.set_xlim(-0.5, 31.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    caption(figure, run, "Lines come from the Python model, points from the step-searched trip "
            f"of {circuit_words(config)}.")
    return save(figure, out / "trip_codes.png")


def trip_temps(spec, config, values, run, out):
    points = []
    for record in values.get("trip_temp", []):
        match = re.fullmatch(r"tt temp=(-?[0-9.]+)", record["where"])
        if not match:
            raise DatasheetError(f"values.csv: trip_temp at an unexpected place {record['where']}")
        points.append((float(match.group(1)), record["value"]))
    if not points:
        raise DatasheetError(f"{spec / 'values.csv'}: no trip_temp rows")
    points.sort()
    model = read_columns(spec / "model/tt/trip_temps.csv", ["temp_c", "model_mv"])

    figure, (axis,) = new_figure()
    row = next(row for row in config["specification"] if row["name"] == "trip_temp")
    axis.axhspan(row["min"], row["max"], color="0.9", label="stretch limits")
    axis.plot(model["temp_c"], model["model_mv"], color="tab:blue", lw=1.2, label="model")
    axis.plot(*zip(*points), "o", color="tab:blue", mfc="none", ms=6, label="transistors")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("rising trip after trim (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    caption(figure, run, "Trip at tt with the code trimmed at 27 C and 3.3 V. The line comes "
            f"from the Python model, the points from {circuit_words(config)}.")
    return save(figure, out / "trip_temps.png")


def step_intervals(table):
    """Start, end and height of each pulse of a PWL table that rests at zero."""
    high = table[:, 1] != 0
    starts = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    stops = np.flatnonzero(~high[1:] & high[:-1])
    if not starts.size or len(starts) != len(stops):
        raise DatasheetError("the step source holds no pulse")
    return [(table[start - 1, 0], table[stop + 1, 0], table[start, 1])
            for start, stop in zip(starts, stops)]


def function_wave(spec, config, run, out):
    folder = spec / "function/tt"
    vectors = rawfile.read(need(folder / "function.raw"))
    step = pwl_table(folder / "run.sp", "Vstep")
    time = vectors["time"]
    # SENSE is not saved, but the step source sits between SENSE and the rail
    sense = vectors["v(rail)"] + np.interp(time, step[:, 0], step[:, 1])
    steps = step_intervals(step)
    shown = time >= steps[0][0] - 5e-6
    micro = time[shown] * 1e6

    figure, (top, bottom) = new_figure(2)
    top.plot(micro, sense[shown], color="tab:red", lw=1, label="SENSE")
    top.plot(micro, vectors["v(rail)"][shown], color="tab:blue", lw=1, label="rail")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)
    bottom.plot(micro, vectors["v(ovp)"][shown], color="black", lw=1)
    bottom.set_ylabel("OVP (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    for start, stop, height in steps:
        top.text((start + stop) / 2 * 1e6, 0.9, f"{height * 1e3:.0f} mV step", fontsize=7,
                 ha="center", transform=top.get_xaxis_transform())
    caption(figure, run, f"Function bench at tt, {circuit_words(config)}.")
    return save(figure, out / "function.png")


def release_folder(spec):
    """Folder of the trim bench's release run at tt."""
    folders = sorted((spec / "trim/tt/corner").glob("*_release"),
                     key=lambda folder: int(folder.name.split("_")[0]))
    if not folders:
        raise DatasheetError(f"{spec / 'trim/tt/corner'}: no release run (NN_release)")
    # An attempt that stopped on a short timestep leaves its folder, so take the last one
    return folders[-1]


def release_triangle(spec, config, run, out):
    folder = release_folder(spec)
    vectors = rawfile.read(need(folder / "out.raw"))
    table = pwl_table(folder / "run.sp", "Iinject")
    vdd = source_value(folder / "run.sp", "Vdd")
    time = vectors["time"]
    if time[-1] < 0.99 * table[-1, 0]:
        raise DatasheetError(f"{folder / 'out.raw'}: run stopped at {time[-1] * 1e3:.3f} ms")
    current = np.interp(time, table[:, 0], table[:, 1])
    ratio, rise, fall = measure.release_ratio(time, current, vectors["v(ovp)"], vdd / 2)

    figure, (top, bottom) = new_figure(2)
    milli = time * 1e3
    top.plot(milli, current * 1e6, color="tab:blue", lw=1)
    for level, name in ((rise, "rises"), (fall, "falls")):
        top.axhline(level * 1e6, color="0.5", lw=0.8, ls="--")
        top.annotate(f"OVP {name} at {level * 1e6:.2f} uA", (0.05, level * 1e6),
                     xytext=(0, 3), textcoords="offset points", fontsize=7)
    top.set_ylabel("into CTRL (uA)")
    top.grid(alpha=0.3)
    bottom.plot(milli, vectors["v(ovp)"], color="black", lw=1)
    bottom.set_ylabel("OVP (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(alpha=0.3)
    caption(figure, run, f"Release triangle of the trim bench at tt, ratio {ratio:.3f}, "
            f"{circuit_words(config)}.")
    return save(figure, out / "release.png")


def loop_gain(spec, config, run, out):
    vectors = rawfile.read(need(spec / "loop/tt/loop.raw"))
    frequency = vectors["frequency"].real
    gain = vectors["loop_db"].real
    phase = vectors["loop_deg"].real
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not falls.size:
        raise DatasheetError(f"{spec / 'loop/tt/loop.raw'}: the gain never falls through 0 dB")
    k = falls[0]
    unity = np.exp(np.interp(0, [gain[k + 1], gain[k]],
                             np.log([frequency[k + 1], frequency[k]])))
    margin = 180 + np.interp(np.log(unity), np.log(frequency), phase)

    figure, (top, bottom) = new_figure(2)
    top.semilogx(frequency, gain, color="tab:blue", lw=1)
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("gain (dB)")
    top.grid(alpha=0.3, which="both")
    bottom.semilogx(frequency, phase, color="tab:red", lw=1)
    bottom.axhline(-180, color="0.5", lw=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    for axis in (top, bottom):
        axis.axvline(unity, color="0.5", lw=0.8, ls="--")
    bottom.annotate(f"phase margin {margin:.1f} deg at {unity / 1e3:.0f} kHz", (unity, -180),
                    xytext=(6, 6), textcoords="offset points", fontsize=7)
    caption(figure, run, "Regulation loop broken in the SENSE wire at tt, "
            f"{circuit_words(config)}.")
    return save(figure, out / "loop.png")


LOADS = (("60ohm", 60), ("120ohm", 120), ("1k2", 1.2e3), ("10k", 10e3), ("idle", 1e6))
STEP_LOADS = (("60ohm", 60), ("120ohm", 120), ("1200ohm", 1.2e3), ("10000ohm", 10e3),
              ("idle", 1e6))
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


def bench_figures(spec, bench, corner):
    """Figures that a bench printed at a corner, from its deck's or its command's log.

    A row with a corner that printed no figure is left out of values.csv as a whole, so the
    curves against load read the benches' own logs.
    """
    folder = spec / bench / corner
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def against_load(axis, spec, config, bench, pattern, loads, **style):
    """One line a corner through a bench's figures against the load; a missing figure is a gap."""
    for corner in (corner["name"] for corner in config["corners"]):
        figures = bench_figures(spec, bench, corner)
        points = [(load, figures[pattern.format(name)]) for name, load in loads
                  if pattern.format(name) in figures]
        if points:
            axis.semilogx(*zip(*points), "o-", color=COLOURS.get(corner), label=corner, **style)


def margin_loads(spec, config, run, out):
    figure, (axis,) = new_figure()
    against_load(axis, spec, config, "loop_loads", "pm_{}_deg", LOADS, lw=1, ms=5)
    for corner in (corner["name"] for corner in config["corners"]):
        value = bench_figures(spec, "loop_loads", corner).get("pm_idle_47n_deg")
        if value is None:
            raise DatasheetError(f"loop_loads at {corner}: no pm_idle_47n_deg")
        axis.semilogx([1e6], [value], "s", color=COLOURS.get(corner), mfc="none", ms=7)
    axis.axhline(55, color="0.5", lw=0.8, ls="--")
    axis.axhline(45, color="0.5", lw=0.8, ls=":")
    axis.set_xlabel("load (Ohm), idle plotted at 1 MOhm")
    axis.set_ylabel("phase margin (deg)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    caption(figure, run, "Regulation loop margin against load with 4.7 nF (circles) and at idle "
            "with 47 nF (squares), limits 55 deg (dashed) and 45 deg at idle with 47 nF (dotted), "
            f"{circuit_words(config)}. A corner without a point did not regulate at that load.")
    return save(figure, out / "margin_loads.png")


def trip_loads(spec, config, run, out):
    figure, (axis,) = new_figure()
    window = next(row for row in config["specification"] if row["name"] == "trip")
    axis.axhspan(window["min"], window["max"], color="0.9", label="trip window after trim")
    against_load(axis, spec, config, "ctrl_range", "step_trip_{}_mv", STEP_LOADS, lw=1, ms=5)
    axis.set_xlabel("load (Ohm), idle plotted at 1 MOhm")
    axis.set_ylabel("step trip after trim (mV)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    caption(figure, run, "Step-searched trip with the code trimmed at 120 Ohm, 27 C and 3.3 V, "
            "OVP watched 2.5 us from 60 Ohm to 1.2 kOhm and 6 us at 10 kOhm and idle, "
            f"{circuit_words(config)}. A corner without a point did not regulate at that load.")
    return save(figure, out / "trip_loads.png")


def layout_python():
    return os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "python3"


def layout_picture(cell, gds, run, out, scratch):
    picture = scratch / f"{cell}.png"
    # Render at the axes' own pixel size, because resampled stipples bloat the PNG
    frame = [0.1, 0.22, 0.87, 0.75]
    pixels = round(frame[3] * SIZE_IN[1] * DPI)
    result = subprocess.run([layout_python(), str(ROOT / "tools/layout_image.py"), str(gds),
                             str(picture), str(pixels)], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"KLayout picture of {gds} failed: "
                             f"{(result.stderr or result.stdout).strip()}")
    match = re.search(r"^box (\S+) (\S+) (\S+) (\S+)$", result.stdout, re.M)
    if not match or not picture.is_file():
        raise DatasheetError(f"KLayout picture of {gds}: no box reported")
    left, bottom_edge, right, top_edge = (float(word) for word in match.groups())

    figure = plt.figure(figsize=SIZE_IN, dpi=DPI)
    axis = figure.add_axes(frame)
    axis.imshow(mpimg.imread(picture), extent=(left, right, bottom_edge, top_edge),
                interpolation="nearest")
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.tick_params(labelsize=7)
    width, height = right - left, top_edge - bottom_edge
    caption(figure, run, f"Drawn layout of ``{cell}`` ({gds.relative_to(ROOT)}), "
            f"{width:.1f} x {height:.1f} um, drawn by KLayout.")
    return save(figure, out / f"layout_{cell}.png")


# Table

def number(value):
    return f"{value:.4g}"


def limit_words(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        words = f"{number(low)} to {number(high)}"
    elif low is not None:
        words = f"at least {number(low)}"
    elif high is not None:
        words = f"at most {number(high)}"
    else:
        words = "none"
    if "corners" in row and words != "none":
        words += f" at {', '.join(row['corners'])}"
    if row.get("stretch"):
        words += " (stretch)"
    return words


def scope_words(row, config):
    if "samples" in row:
        words = f"{row['samples']} samples at tt"
        if "statistic" in row:
            words += f", {row['statistic']} bounds"
        return words
    corners = row.get("corners") or [corner["name"] for corner in config["corners"]]
    words = ", ".join(corners)
    for name, levels in row.get("at", {}).items():
        levels = [number(level) for level in (levels if isinstance(levels, list) else [levels])]
        listed = levels[0] if len(levels) == 1 else f"{', '.join(levels[:-1])} and {levels[-1]}"
        words += f" at {listed}{AT_UNITS.get(name, f' ({name})')}"
    return words


def typical(row, values, records, config):
    tt = next(corner for corner in config["corners"] if corner["name"] == "tt")
    for place in ("tt", f"tt temp={number(tt['temp'])}"):
        found = [record["value"] for record in records if record["where"] == place]
        if found:
            return found[0]

    # Take a mismatch row's typical from its figure's own tt run
    for other in config["specification"] + config["own"]:
        if other["figure"] == row["figure"] and "samples" not in other:
            found = [record["value"] for record in values.get(other["name"], [])
                     if record["where"] == "tt"]
            if found:
                return found[0]
    return None


def table_rows(rows, values, config):
    lines = []
    for row in rows:
        records = values.get(row["name"], [])
        if records:
            numbers = [record["value"] for record in records]
            low, high = number(min(numbers)), number(max(numbers))
            middle = typical(row, values, records, config)
            middle = "not measured" if middle is None else number(middle)
        else:
            low = middle = high = "not measured"
        source = f"``{row['figure']}``, {scope_words(row, config)}"
        if row["figure"].startswith("model."):
            source += ", the Python model against the transistors"
        netlists = sorted({record["netlist"] for record in records} - {"schematic"})
        if netlists:
            source += f" ({', '.join(netlists)})"
        cells = [f"{row.get('about', row['name'])} (``{row['name']}``)", limit_words(row), low,
                 middle, high, row.get("unit", ""), source]
        lines.append(("   * - " + "\n     - ".join(cells)).replace("- \n", "-\n"))
    return lines


def list_table(title, rows, values, config):
    head = ["Row", "Limit", "Minimum", "Typical", "Maximum", "Unit", "Source"]
    return ([f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 34 12 9 9 9 5 22", "",
             "   * - " + "\n     - ".join(head)] + table_rows(rows, values, config) + [""])


def write_table(path, config, values, run, build):
    # Name the folder as it sits in a checkout, wherever the run was made
    where = Path(*build.parts[-3:])
    lines = [f".. Generated by tools/datasheet.py from the {run} ({where}). Do not edit.", "",
             f"This table is generated by ``tools/datasheet.py`` from the {run}. Every measured "
             f"value comes from {circuit_words(config)}, except the model's row, which "
             "compares the Python model with it. The minimum and the maximum are taken "
             "over the corners and samples of each row, and the typical value is the one at tt "
             "(for a mismatch row, the same figure at tt without mismatch). Limits and values "
             "are in the row's unit.", ""]
    lines += list_table("Rows of the specification", config["specification"], values, config)
    lines += list_table("Rows of the project", config["own"], values, config)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    measured = sum(1 for row in config["specification"] + config["own"] if row["name"] in values)
    total = len(config["specification"]) + len(config["own"])
    log(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
        f"({measured} of {total} rows measured)")


def head_words():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("git rev-parse failed, so give --run")
    return f"signoff run of commit {result.stdout.strip()}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/signoff/narsen")
    parser.add_argument("--run", help="words that name the run in each caption")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc/datasheet")
    parser.add_argument("--table", type=Path, default=ROOT / "doc/datasheet_table.rst")
    args = parser.parse_args()

    try:
        run = args.run or head_words()
        build = args.build.resolve()
        spec = build / "spec"
        config = load_config(CONFIG)
        log(f"reading {build} for the {run}")

        # Check every input before any output is written
        missing = [str(path) for path in inputs(spec, config) if not path.is_file()]
        if missing:
            raise DatasheetError("missing input files:\n  " + "\n  ".join(missing))
        values = load_values(spec / "values.csv")

        plt.switch_backend("Agg")
        write_table(args.table.resolve(), config, values, run, build)
        out = args.figures.resolve()
        trip_codes(spec, config, run, out)
        trip_temps(spec, config, values, run, out)
        function_wave(spec, config, run, out)
        release_triangle(spec, config, run, out)
        loop_gain(spec, config, run, out)
        margin_loads(spec, config, run, out)
        trip_loads(spec, config, run, out)
        with tempfile.TemporaryDirectory() as scratch:
            for cell, gds in config["drawn"].items():
                layout_picture(cell, ROOT / gds, run, out, Path(scratch))
    except (DatasheetError, rawfile.RawFileError) as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
