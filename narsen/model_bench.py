"""Model bench: block parameters, model trips and transistor trips at one corner"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, model, noise
from .search import find_trip
from .spice import Bench, instance_names, nominal_header
from .trim import MARGIN_DEVICES, release, trips

CHECK_CODES = (0, model.MIDSCALE, 31)
RESPONSE_MARGIN = 1.05


def log(text):
    print(f"model: {text}", flush=True)


def conditions(temp, vdd):
    """The corner's own condition first, then the temperature and supply sets at 27 C, 3.3 V."""
    found = [(temp, vdd)]
    for value in model.TEMPERATURES:
        found.append((value, 3.3))
    for value in model.SUPPLIES:
        found.append((27.0, value))
    unique = []
    for item in found:
        if not any(np.isclose(item, other).all() for other in unique):
            unique.append(item)
    return unique


def response_steps(codes):
    """Steps just above the nominal static trips of some codes."""
    return [RESPONSE_MARGIN * model.TARGET * model.nominal_factor(code) for code in codes]


def parameters(folder, header, netlist, temp, vdd):
    sets = {}
    for k, (set_temp, set_vdd) in enumerate(conditions(temp, vdd)):
        # Measure the response at every checked code only at the corner's own condition
        steps = response_steps(CHECK_CODES if k == 0 else (model.MIDSCALE,))
        name = blocks.set_name(set_temp, set_vdd)
        sets[name] = blocks.characterise(folder / name, header, netlist, set_temp, set_vdd, steps)

    # Estimate the comparator's noise and offset sigma at the corner
    own = sets[blocks.set_name(temp, vdd)]
    corner_header = nominal_header(header, temp, vdd)
    estimate = noise.comparator_noise(folder / "noise", corner_header, netlist, own["ctrl"])
    spread = noise.offset_sigma(folder / "offset", corner_header, netlist, own["ctrl"])
    log(f"noise estimate (.noise) {estimate['rms'] * 1e9:.2f} nA rms over "
        f"{estimate['bandwidth'] / 1e6:.2f} MHz, offset sigma {spread['sigma'] * 1e9:.1f} nA")
    return {"sets": sets, "noise_current": estimate["rms"],
            "noise_bandwidth": estimate["bandwidth"], "sigma_offset": spread["sigma"]}


def transistor_trips(folder, header, netlist, vdd, predicted):
    """Step-searched trips of the whole circuit at the checked codes."""
    bench = Bench(folder, header, netlist)
    found = {}
    for code in CHECK_CODES:
        trip, count = find_trip(lambda step: trips(bench, code, step, vdd),
                                predicted[code] * 1e3)
        found[code] = trip / 1e3
        log(f"code {code}: transistors trip at {trip:.2f} mV in {count} transients")
    return found, bench.count


def static_trips(folder, header, netlist, vdd, block):
    """Slow triangle thresholds into CTRL at the checked codes, times R1."""
    bench = Bench(folder, header, netlist)
    bench.names = instance_names(netlist, "narsen_cmp", [name for name, _ in MARGIN_DEVICES])
    found = {}
    for code in CHECK_CODES:
        found[code] = block["r1"] * release(bench, code, vdd, name=f"triangle_{code}")["rise"]
    return found


def write_tables(folder, params, curves, own, measured):
    block = params["sets"][own]
    with open(folder / "trip_codes.csv", "w") as table:
        table.write("code,model_mv,transistor_mv\n")
        for code in model.CODES:
            value = f"{measured[code] * 1e3:.3f}" if code in measured else ""
            table.write(f"{code},{model.step_trip(block, code) * 1e3:.3f},{value}\n")

    # Trip against temperature with the code that trims the model at 27 C and 3.3 V
    trim = curves[blocks.set_name(*model.TRIM_CONDITION)]
    code, _ = model.trim_code(trim, float(trim.trip(model.MIDSCALE)))
    with open(folder / "trip_temps.csv", "w") as table:
        table.write("temp_c,model_mv\n")
        for temp in np.linspace(-20, 105, 26):
            trip = model.trip_at(curves, params, code, temp, 3.3)
            table.write(f"{temp:g},{float(trip) * 1e3:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--static", action="store_true",
                        help="also measure the slow triangle's threshold at each checked code")
    args = parser.parse_args(argv)
    if None in (args.header, args.netlist, args.temp, args.vdd):
        parser.error("give --header, --netlist, --temp and --vdd, or run under signoff")
    start = time.time()
    header = args.header.read_text()
    args.folder.mkdir(parents=True, exist_ok=True)

    # Fit the model to the block runs, through its parameter file
    path = args.folder / "params.json"
    model.save(parameters(args.folder / "blocks", header, args.netlist, args.temp, args.vdd),
               path)
    params = model.load(path)
    own = blocks.set_name(args.temp, args.vdd)
    curves = model.condition_curves(params)
    lines, _ = model.report(params, own, curves)
    block = params["sets"][own]
    predicted = {code: model.step_trip(block, code) for code in CHECK_CODES}

    # Search the transistors' trips and compare
    measured, count = transistor_trips(args.folder / "steps", header, args.netlist, args.vdd,
                                       predicted)
    errors = {code: predicted[code] - measured[code] for code in CHECK_CODES}
    for code in CHECK_CODES:
        lines.append(f"transistor_trip_code{code}_mv = {measured[code] * 1e3:.3f}")
    lines.append(f"trip_error_mv = {max(abs(value) for value in errors.values()) * 1e3:.3f}")
    write_tables(args.folder, params, curves, own, measured)

    if args.static:
        triangles = static_trips(args.folder / "static", header, args.netlist, args.vdd, block)
        for code in CHECK_CODES:
            static = model.static_trip(block, code)
            log(f"code {code}: static trip {triangles[code] * 1e3:.2f} mV (triangle), model "
                f"{static * 1e3:.2f} mV; step trip {measured[code] * 1e3:.2f} mV, model "
                f"{predicted[code] * 1e3:.2f} mV; step less static "
                f"{(measured[code] - triangles[code]) * 1e3:.2f} mV")
    print("\n".join(lines))
    log(f"{count} transistor transients, {time.time() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
