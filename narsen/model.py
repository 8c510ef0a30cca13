"""Narsen trip model"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from .spice import MIDSCALE

TARGET = 0.120
STEP_LIMIT = 0.012
STRETCH_LIMIT = 0.006
CODES = range(32)
SEARCH_RESOLUTION = 0.25e-3
TEMPERATURES = (-20.0, 27.0, 105.0)
SUPPLIES = (3.0, 3.3, 3.6)
TRIM_CONDITION = (27.0, 3.3)
DRAWS = 10000
SEED = 1
SET_KEYS = ("temp", "vdd", "r1", "iref", "dac", "offset", "charge", "time", "responses")


class ParameterError(ValueError):
    pass


class TrimRangeError(ValueError):
    pass


# Static threshold

def dac_factor(block, code):
    """I1 + I2 at a code over IREF: (24 + code)/40 in the design."""
    return np.asarray(block["dac"])[code] / block["iref"]


def nominal_factor(code):
    return (24 + code) / 40


def threshold(block, code, offset=0.0):
    """Compared current at the trip: IREF times the DAC factor, plus the comparator's offset."""
    return block["iref"] * dac_factor(block, code) + block["offset"] + offset


def static_trip(block, code, offset=0.0):
    """Trip of a slow overshoot: R1 times the compared current."""
    return block["r1"] * threshold(block, code, offset)


# Dynamic shift of a step

def exponential_shift(charge, r1, vt, tau):
    """Shift of a step whose sensed current decays as exp(-t/tau) from vt/r1 upward."""
    return math.sqrt(2 * charge * r1 * vt / tau)


def excess_charge(time, current, level):
    """Largest charge that the excess over a level puts on a node that rests at zero."""
    excess = current - level
    total = np.concatenate([[0.0], np.cumsum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))])
    return float(np.max(total - np.minimum.accumulate(np.minimum(total, 0.0))))


def response_at(block, step):
    """Sensed current per volt of step, between the measured step heights."""
    responses = sorted(block["responses"], key=lambda item: item["step"])
    heights = [item["step"] for item in responses]
    if step <= heights[0]:
        return np.asarray(responses[0]["h"])
    if step >= heights[-1]:
        return np.asarray(responses[-1]["h"])
    k = int(np.searchsorted(heights, step))
    share = (step - heights[k - 1]) / (heights[k] - heights[k - 1])
    return (1 - share) * np.asarray(responses[k - 1]["h"]) + share * np.asarray(responses[k]["h"])


def step_trip_at(block, level):
    """Lowest step whose sensed current puts the node charge above a threshold current."""
    time = np.asarray(block["time"])

    def trips(step):
        return excess_charge(time, step * response_at(block, step), level) >= block["charge"]

    peak = np.max(response_at(block, level * block["r1"]))
    low, high = level / peak, 2 * level / peak
    if not trips(high):
        raise ParameterError("no step up to twice the threshold trips the model")
    while high - low > 1e-6:
        middle = 0.5 * (low + high)
        if trips(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def step_trip(block, code, offset=0.0):
    """Trip of a step: the static trip raised by the follower's lag and the node charge."""
    return step_trip_at(block, threshold(block, code, offset))


def shift_terms(block, code):
    """Static trip, the follower's lag (peak of the sensed current) and the charge term."""
    level = threshold(block, code)
    static = block["r1"] * level
    peak = level / np.max(response_at(block, static))
    trip = step_trip(block, code)
    return {"static": static, "lag": peak - static, "charge": trip - peak, "trip": trip}


def decay_time(block, step):
    """Time constant of the sensed current's decay from half to a quarter of its peak."""
    time, h = np.asarray(block["time"]), response_at(block, step)
    k = int(np.argmax(h))
    half = k + int(np.argmax(h[k:] < 0.5 * h[k]))
    quarter = k + int(np.argmax(h[k:] < 0.25 * h[k]))
    if quarter <= half:
        return float("nan")
    return (time[quarter] - time[half]) / math.log(2)


# Trip against temperature and supply

class Curve:
    """Step trip against threshold current for one block set, for fast lookups."""

    def __init__(self, block, span=(0.3, 2.0), points=70):
        self.block = block
        nominal = block["iref"]
        self.levels = np.linspace(span[0] * nominal, span[1] * nominal, points)
        self.trips = np.array([step_trip_at(block, level) for level in self.levels])

    def trip(self, code, offset=0.0):
        level = threshold(self.block, code) + np.asarray(offset)
        return np.interp(level, self.levels, self.trips)

    def static(self, code, offset=0.0):
        return static_trip(self.block, code, np.asarray(offset))

    def offset_for(self, code, trip):
        """Offset that brings the trip at a code to a measured value."""
        trip = np.asarray(trip)
        if np.any(trip < self.trips[0]) or np.any(trip > self.trips[-1]):
            raise TrimRangeError(f"a trip outside {self.trips[0] * 1e3:.1f} to "
                                 f"{self.trips[-1] * 1e3:.1f} mV is beyond the model's curve")
        return np.interp(trip, self.trips, self.levels) - threshold(self.block, code)


def condition_curves(params):
    sets = params["sets"]
    return {key: Curve(sets[key]) for key in sets}


def trip_at(curves, params, code, temp, vdd, offset=0.0):
    """Trip at a temperature and supply: quadratic in temperature, linear in supply."""
    sets = params["sets"]
    by_temp = np.array([curves[key].trip(code, offset) for key in condition_keys(sets, "temp")])
    coefficients = np.polyfit(TEMPERATURES, by_temp, 2)
    temp, vdd = np.asarray(temp, dtype=float), np.asarray(vdd, dtype=float)
    trip = coefficients[0] * temp ** 2 + coefficients[1] * temp + coefficients[2]
    low, middle, high = [curves[key].trip(code, offset) for key in condition_keys(sets, "vdd")]
    slope = np.where(vdd < 3.3, (middle - low) / 0.3, (high - middle) / 0.3)
    return trip + slope * (vdd - 3.3)


def condition_keys(sets, axis):
    """Sets at the three temperatures (3.3 V) or the three supplies (27 C)."""
    keys = []
    values = TEMPERATURES if axis == "temp" else SUPPLIES
    for value in values:
        temp, vdd = (value, 3.3) if axis == "temp" else (27.0, value)
        match = [key for key, block in sets.items()
                 if math.isclose(block["temp"], temp) and math.isclose(block["vdd"], vdd)]
        if not match:
            raise ParameterError(f"no parameter set at {temp:g} C and {vdd:g} V")
        keys.append(match[0])
    return keys


# Production trim

def centred(curve, code, offset):
    """Midpoint of the step trip and the static trip, which a lasting overshoot meets."""
    return 0.5 * (curve.trip(code, offset) + curve.static(code, offset))


def trim_code(curve, measured, target=TARGET):
    """Code from the measured midscale trip and the model's curve.

    The offset that brings the model's midscale trip to the measurement is carried to every
    code, and the code that centres the step trip and the static trip on the target is taken,
    so that heavy and light loads share the window.
    """
    offset = curve.offset_for(MIDSCALE, measured)
    trips = np.array([curve.trip(code, offset) for code in CODES])
    middles = np.array([centred(curve, code, offset) for code in CODES])
    step = (middles[-1] - middles[0]) / (len(middles) - 1)
    if not middles[0] - step / 2 <= target <= middles[-1] + step / 2:
        raise TrimRangeError(
            f"a midscale trip of {measured * 1e3:.2f} mV puts the target outside the trim "
            f"range ({middles[0] * 1e3:.2f} to {middles[-1] * 1e3:.2f} mV)")
    return int(np.argmin(np.abs(middles - target))), trips


# Yield

def monte_carlo(params, curves=None, draws=DRAWS, seed=SEED):
    """Post-trim trip error over offset, temperature, supply and code quantisation."""
    curves = curves or condition_curves(params)
    trim = curves[condition_keys(params["sets"], "vdd")[1]]
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, params["sigma_offset"], draws)
    temps = rng.uniform(TEMPERATURES[0], TEMPERATURES[-1], draws)
    supplies = rng.uniform(SUPPLIES[0], SUPPLIES[-1], draws)
    readings = rng.uniform(-SEARCH_RESOLUTION / 2, SEARCH_RESOLUTION / 2, draws)

    # Trim each draw at 27 C and 3.3 V as the production trim does
    measured = trim.trip(MIDSCALE, offsets) + readings
    inferred = trim.offset_for(MIDSCALE, measured)
    middles = np.array([centred(trim, code, inferred) for code in CODES])
    codes = np.argmin(np.abs(middles - TARGET), axis=0)

    # Hold the code over temperature and supply
    errors = trip_at(curves, params, codes, temps, supplies, offsets) - TARGET
    return {"errors": errors, "codes": codes,
            "yield": float(np.mean(np.abs(errors) <= STEP_LIMIT)),
            "yield_stretch": float(np.mean(np.abs(errors) <= STRETCH_LIMIT))}


# Parameter file

def check(params):
    """Refuse a parameter set with a missing or unphysical entry."""
    try:
        sets = params["sets"]
        for key, block in sets.items():
            for name in SET_KEYS:
                if name not in block:
                    raise ParameterError(f"set {key} has no {name}")
            if len(block["dac"]) != 32 or min(block["dac"]) <= 0:
                raise ParameterError(f"set {key}: DAC needs 32 positive currents")
            for name in ("r1", "iref", "charge"):
                if not block[name] > 0:
                    raise ParameterError(f"set {key}: {name} must be positive")
            if not block["responses"]:
                raise ParameterError(f"set {key} has no loop response")
            for item in block["responses"]:
                if len(item["h"]) != len(block["time"]) or not np.all(np.isfinite(item["h"])):
                    raise ParameterError(f"set {key}: a loop response is garbled")
        for name in ("sigma_offset", "noise_current"):
            if not params[name] > 0:
                raise ParameterError(f"{name} must be positive")
    except (KeyError, TypeError) as error:
        raise ParameterError(f"parameter file garbled: {error}") from error
    return params


def load(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(params)


def save(params, path):
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, np.generic):
            return value.item()
        raise TypeError(f"cannot write {type(value)}")

    Path(path).write_text(json.dumps(check(params), default=plain))


# Figures

def noise_rms(params, block):
    """Comparator noise at the rail, a .noise estimate (ngspice's devices are silent in transient)."""
    return block["r1"] * params["noise_current"]


def report(params, key, curves=None):
    """Model figures at one set, printed as name = value."""
    block = params["sets"][key]
    curves = curves or condition_curves(params)
    result = monte_carlo(params, curves)
    lines = []
    for code in (0, MIDSCALE, 31):
        terms = shift_terms(block, code)
        lines.append(f"model: code {code}: static {terms['static'] * 1e3:.2f} mV, lag "
                     f"{terms['lag'] * 1e3:+.2f} mV, node charge {terms['charge'] * 1e3:+.2f} mV")
        lines.append(f"model_trip_code{code}_mv = {terms['trip'] * 1e3:.3f}")
        lines.append(f"static_trip_code{code}_mv = {terms['static'] * 1e3:.3f}")
        lines.append(f"dac_factor_code{code} = {dac_factor(block, code):.4f}")
    # Compare with the closed form of an exponential decay at midscale
    terms = shift_terms(block, MIDSCALE)
    tau = decay_time(block, terms["static"])
    closed = exponential_shift(block["charge"], block["r1"], terms["static"], tau)
    lines.append(f"model: decay time {tau * 1e6:.2f} us, node charge "
                 f"{block['charge'] * 1e15:.1f} fC, closed-form step trip at code {MIDSCALE} "
                 f"{(terms['static'] + closed) * 1e3:.2f} mV")
    lines.append(f"noise_mv_rms = {noise_rms(params, block) * 1e3:.3f}")
    lines.append(f"offset_sigma_mv = {block['r1'] * params['sigma_offset'] * 1e3:.3f}")
    lines.append(f"yield_12mv_pct = {100 * result['yield']:.2f}")
    lines.append(f"yield_6mv_pct = {100 * result['yield_stretch']:.2f}")
    return lines, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Narsen trip model from a parameter file")
    parser.add_argument("params", type=Path)
    parser.add_argument("--set", default="corner")
    args = parser.parse_args(argv)
    params = load(args.params)
    lines, _ = report(params, args.set)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
