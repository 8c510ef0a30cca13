"""Comparator noise and offset"""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks
from .spice import MIDSCALE, instance_names, run_deck, subckt_devices

BAND = (10.0, 1e9)
POINTS_PER_DECADE = 20
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

# Pairs whose mismatch sets the offset
PAIRS = {
    "sink": (("xm10a", "nmos"), ("xm10b", "nmos"), ("xm11a", "nmos"), ("xm11b", "nmos")),
    "sense": (("xm7a", "pmos"), ("xm7b", "pmos"), ("xm8a", "pmos"), ("xm8b", "pmos")),
}

# Devices that set a pair's drain level, with the pair that turns it into current
DRAIN_LEVEL = {
    "xm11c": ("nmos", "sink"), "xncb": ("nmos", "sink"), "xnrf": ("nmos", "sink"),
    "xm8c": ("pmos", "sense"), "xpr1": ("pmos", "sense"),
}
# Only the output side of each pair sees the drain level
DRAIN_SIDE = {"sink": ("xm11a", "xm11b"), "sense": ("xm8a", "xm8b")}


class NoiseError(ValueError):
    pass


class MismatchError(ValueError):
    pass


def log(text):
    print(f"noise: {text}", flush=True)


# Pure parts

def read_columns(path, count):
    """Columns of a wrdata file with one scale, as an array of shape (points, count)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: garbled line") from error
        if len(row) != count:
            raise NoiseError(f"{path}:{number}: {len(row)} columns, expected {count}")
        rows.append(row)
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: nan or inf in the data")
    return table


def check_density(freq, density):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.shape != density.shape or freq.size < 2:
        raise NoiseError("noise density missing or of another length than its frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("nan or inf in the noise density")
    if np.any(density < 0) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError("negative noise density or frequencies out of order")
    return freq, density


def density_at(freq, density, where):
    """Density at one frequency, interpolated on log scales."""
    freq, density = check_density(freq, density)
    if not freq[0] <= where <= freq[-1]:
        raise NoiseError(f"{where:.3g} Hz lies outside the run")
    return float(np.exp(np.interp(np.log(where), np.log(freq), np.log(np.maximum(density, 1e-300)))))


def integrate_density(freq, density, low, high):
    """RMS of an amplitude density (unit/sqrt(Hz)) from low to high.

    Each interval is taken as a power law, which is exact for white and 1/f noise alike.
    """
    freq, density = check_density(freq, density)
    if not freq[0] <= low < high <= freq[-1]:
        raise NoiseError(f"band {low:.3g} to {high:.3g} Hz lies outside the run")

    # Cut the grid to the band
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    power = np.array([density_at(freq, density, f) for f in points]) ** 2

    # Sum the power-law segments
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def corner_frequency(freq, gain):
    """Frequency where the gain magnitude has fallen 3 dB below its first point."""
    freq, gain = np.asarray(freq, float), np.abs(np.asarray(gain, float))
    if freq.size < 2 or not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise NoiseError("no usable gain")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise NoiseError(f"gain stays within 3 dB up to {freq[-1]:.3g} Hz")
    k = below[0]
    ratio = math.log(gain[k - 1] / level) / math.log(gain[k - 1] / gain[k])
    return float(math.exp(math.log(freq[k - 1]) + ratio * math.log(freq[k] / freq[k - 1])))


def noise_figures(ac, spectrum, low=BAND[0]):
    """Bandwidth and input-referred noise from the gain (f, |H|) and the densities (f, in, out)."""
    f3db = corner_frequency(ac[:, 0], ac[:, 1])
    bandwidth = math.pi / 2 * f3db
    freq, density = spectrum[:, 0], spectrum[:, 1]
    return {
        "rms": integrate_density(freq, density, low, bandwidth),
        "f3db": f3db,
        "bandwidth": bandwidth,
        "gain": float(ac[0, 1]),
        "density_1k": density_at(freq, density, 1e3),
        "density_1meg": density_at(freq, density, 1e6),
    }


def read_mismatch(path):
    """Threshold and current factor figures of the hv devices, in V um and um."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no mismatch library")
    values = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if found:
            values[found.group(1).lower()] = found.group(2)
    figures = {}
    for kind in ("nmos", "pmos"):
        pair = []
        for name in ("delvto", "factuo"):
            key = f"sg13g2_hv_{kind}_{name}_mm"
            if key not in values:
                raise MismatchError(f"{path}: no {key}")
            try:
                value = float(values[key])
            except ValueError as error:
                raise MismatchError(f"{path}: {key} = {values[key]!r} is no number") from error
            if not 0 < value < 1:
                raise MismatchError(f"{path}: {key} = {value} out of range")
            pair.append(value)
        figures[kind] = tuple(pair)
    return figures


def area_um2(width, length):
    """Gate area in um2 from W and L in metres, as the kit scales its draws."""
    return width * length * 1e12


def pelgrom_sigma(gm, current, width, length, avt, abeta):
    """Drain current sigma of one device (A) from its own threshold and current factor draws."""
    root = math.sqrt(area_um2(width, length))
    return math.hypot(gm * avt / root, current * abeta / root)


def level_sigma(gm, current, width, length, avt, abeta):
    """Sigma of the gate-source voltage of a device held at its current (V)."""
    return pelgrom_sigma(gm, current, width, length, avt, abeta) / gm


def offset_table(devices, figures):
    """Per-device sigma of the offset and the totals.

    devices maps a name to (kind, role, gm, ids, gds, w, l) with role a pair name or
    "drain level". A drain-level device moves its pair's output drain, which the output
    side's gds turns into current.
    """
    rows, pair_power, level_power = [], 0.0, 0.0
    for name, (kind, role, gm, ids, gds, width, length) in devices.items():
        avt, abeta = figures[kind]
        if role in PAIRS:
            sigma = pelgrom_sigma(gm, ids, width, length, avt, abeta)
            pair_power += sigma ** 2
        else:
            pair = DRAIN_LEVEL[name][1]
            drain_gds = sum(devices[side][4] for side in DRAIN_SIDE[pair])
            sigma = drain_gds * level_sigma(gm, ids, width, length, avt, abeta)
            level_power += sigma ** 2
        rows.append({"device": name, "role": role, "w": width, "l": length, "gm": gm,
                     "ids": ids, "gm_id": gm / ids, "sigma": sigma})
    return {"sigma": math.sqrt(pair_power), "drain_level": math.sqrt(level_power),
            "sigma_all": math.sqrt(pair_power + level_power), "devices": rows}


# Decks

def comparator_noise(folder, header, netlist, vctrl=1.1, code=MIDSCALE,
                     above=blocks.HOLD_ABOVE):
    """Input-referred current noise of the comparator at the rising threshold.

    TRIP is held by a source and the output is that source's short-circuit current. The
    figure is an estimate from .noise, because ngspice's devices make no noise in a
    transient. TRIP is held just above the decision stage's threshold as cmp_static does,
    because with FLAG at half supply the Schmitt trigger may have turned the I2 switch off and
    the block would sit at the falling threshold (I1 alone). Give above=0 to hold TRIP at the
    stage's threshold itself.
    """
    low, high = BAND
    sweep = f"dec {POINTS_PER_DECADE} {low:g} {high:g}"
    control = "\n".join([
        blocks.hold_control(above=above),
        "set wr_singlescale",
        f"ac {sweep}",
        "let gain = mag(i(vtrip))",
        "wrdata ac.txt gain",
        f"noise v(nout) iov {sweep}",
        "setplot previous",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
    ])
    # Keep the Sparse solver, because KLU breaks .noise.
    text = blocks.held_deck("Narsen comparator noise at the rising threshold", header, netlist,
                            code, vctrl, control, (".option sparse", "Hout nout 0 Vtrip 1"))
    folder = Path(folder)
    point = blocks.held_point(folder, run_deck(folder, text), above)
    ac = read_columns(folder / "ac.txt", 2)
    spectrum = read_columns(folder / "noise.txt", 3)
    figures = noise_figures(ac, spectrum[:, :2])

    # Check the input referral against the AC gain
    gain_1k = float(np.interp(1e3, ac[:, 0], ac[:, 1]))
    referred = density_at(spectrum[:, 0], spectrum[:, 2], 1e3) / gain_1k
    if not math.isclose(referred, figures["density_1k"], rel_tol=0.02):
        raise NoiseError(f"input density {figures['density_1k']:.3g} against {referred:.3g} "
                         "from the output and the AC gain at 1 kHz")
    figures.update(threshold=point["threshold"], trip=point["trip"])
    return figures


def offset_sigma(folder, header, netlist, vctrl=1.1, code=MIDSCALE, mismatch_lib=None,
                 above=blocks.HOLD_ABOVE):
    """Sigma of the offset current at the rising threshold from the kit's mismatch figures."""
    if mismatch_lib is None:
        mismatch_lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MISMATCH_LIB
    figures = read_mismatch(mismatch_lib)

    # Find the devices, which an extraction renumbers
    kinds = {name: (kind, role) for role, pair in PAIRS.items() for name, kind in pair}
    kinds.update({name: (kind, "drain level") for name, (kind, _) in DRAIN_LEVEL.items()})
    names = instance_names(netlist, "narsen_cmp", list(kinds))
    sizes = subckt_devices(netlist, "narsen_cmp")

    def quantity(name, item):
        return f"@n.xdut.{names[name]}.nsg13_hv_{kinds[name][0]}[{item}]"

    saves = " ".join(quantity(name, item) for name in kinds for item in ("gm", "ids", "gds"))
    text = blocks.held_deck("Narsen comparator operating point at the rising threshold", header,
                            netlist, code, vctrl, blocks.hold_control(saves, above))
    vectors = run_deck(folder, text)
    blocks.held_point(folder, vectors, above)

    def read(name, item):
        return abs(blocks.scalar(vectors, quantity(name, item)))

    devices = {}
    for name, (kind, role) in kinds.items():
        width, length = sizes[names[name]][5:7]
        devices[name] = (kind, role, read(name, "gm"), read(name, "ids"), read(name, "gds"),
                         width, length)
    result = offset_table(devices, figures)
    result["instances"] = names
    return result


# Command line

def report_noise(figures):
    print(f"noise estimate from .noise at a threshold of {figures['threshold'] * 1e6:.4f} uA, "
          f"TRIP held at {figures['trip']:.3f} V")
    print(f"  rms input current  {figures['rms'] * 1e9:.3f} nA")
    print(f"  -3 dB frequency    {figures['f3db'] / 1e6:.3f} MHz")
    print(f"  noise bandwidth    {figures['bandwidth'] / 1e6:.3f} MHz")
    print(f"  low-frequency gain {figures['gain']:.4f}")
    print(f"  density at 1 kHz   {figures['density_1k'] * 1e12:.3f} pA/sqrt(Hz)")
    print(f"  density at 1 MHz   {figures['density_1meg'] * 1e12:.3f} pA/sqrt(Hz)")


def report_offset(result):
    print("offset sigma from the kit's mismatch figures")
    print(f"  {'device':8} {'instance':9} {'role':12} {'W um':>6} {'L um':>6} {'ids uA':>8} "
          f"{'gm/ID':>6} {'sigma nA':>9}")
    for row in result["devices"]:
        print(f"  {row['device']:8} {result['instances'][row['device']]:9} {row['role']:12} "
              f"{row['w'] * 1e6:6.2f} {row['l'] * 1e6:6.2f} {row['ids'] * 1e6:8.4f} "
              f"{row['gm_id']:6.2f} {row['sigma'] * 1e9:9.3f}")
    print(f"  pairs {result['sigma'] * 1e9:.2f} nA, drain levels {result['drain_level'] * 1e9:.2f}"
          f" nA, together {result['sigma_all'] * 1e9:.2f} nA")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator noise and offset sigma")
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--vctrl", type=float, default=1.1)
    parser.add_argument("--code", type=int, default=MIDSCALE)
    parser.add_argument("--folder", type=Path, default=Path("build/noise"))
    args = parser.parse_args(argv)
    header = args.header.read_text()

    start = time.time()
    log(f"noise run in {args.folder / 'noise'}")
    report_noise(comparator_noise(args.folder / "noise", header, args.netlist, args.vctrl,
                                  args.code))
    log(f"noise run took {time.time() - start:.1f} s")

    start = time.time()
    log(f"operating point in {args.folder / 'offset'}")
    report_offset(offset_sigma(args.folder / "offset", header, args.netlist, args.vctrl,
                               args.code))
    log(f"offset run took {time.time() - start:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
