"""Trip model against hand-computed cases"""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from narsen import model

CASES = Path(__file__).parent / "cases"
R1 = 60e3
IREF = 2e-6
TAU = 1.9e-6


def exponential_block(temp=27.0, vdd=3.3, offset=0.0, charge=None, peak=1.0):
    """Parameter set with the design's DAC law and a sensed current decaying as exp(-t/tau)."""
    if charge is None:
        charge = 2e-6 * TAU * (0.1 - math.log(1.1))
    time = np.linspace(0, 12e-6, 6001)
    h = peak / R1 * np.exp(-time / TAU)
    return {"temp": temp, "vdd": vdd, "r1": R1, "iref": IREF,
            "dac": [IREF * model.nominal_factor(code) for code in model.CODES],
            "offset": offset, "charge": charge, "time": time.tolist(),
            "responses": [{"step": 0.12, "h": h.tolist()}]}


def exact_trip(level, charge=2e-6 * TAU * (0.1 - math.log(1.1))):
    """Trip for an exponential decay: It tau (eps - ln(1 + eps)) = Q, solved by halving."""
    low, high = 0.0, 1.0
    for _ in range(60):
        eps = 0.5 * (low + high)
        if level * TAU * (eps - math.log1p(eps)) < charge:
            low = eps
        else:
            high = eps
    return R1 * level * (1 + eps)


def synthetic_params(drift=0.0):
    """Sets at every temperature and supply; the offset moves by drift per degree."""
    sets = {}
    for temp in model.TEMPERATURES:
        sets[f"{temp:g}C_3.3V"] = exponential_block(temp, 3.3, drift * (temp - 27))
    for vdd in (3.0, 3.6):
        sets[f"27C_{vdd:g}V"] = exponential_block(27.0, vdd)
    return {"sets": sets, "sigma_offset": 1e-9, "noise_current": 5e-9,
            "noise_bandwidth": 9e6}


# Static threshold

@pytest.mark.parametrize("code, factor", [(0, 0.6), (16, 1.0), (31, 1.375)])
def test_dac_factor(code, factor):
    assert model.dac_factor(exponential_block(), code) == pytest.approx(factor)


def test_threshold_adds_the_offset():
    block = exponential_block(offset=50e-9)
    assert model.threshold(block, 16) == pytest.approx(2.05e-6)
    assert model.threshold(block, 0, offset=-20e-9) == pytest.approx(1.23e-6)


def test_static_trip_is_r1_times_the_threshold():
    assert model.static_trip(exponential_block(offset=50e-9), 16) == pytest.approx(0.123)


# Dynamic shift

def test_excess_charge_of_a_held_excess():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 2.1e-6, 1.0e-6)
    assert model.excess_charge(time, current, 2.0e-6) == pytest.approx(100e-15, rel=2e-3)


def test_excess_charge_ignores_a_deficit_before_the_excess():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1.0e-6, 2.1e-6)
    assert model.excess_charge(time, current, 2.0e-6) == pytest.approx(100e-15, rel=2e-3)


def test_exponential_shift_by_hand():
    # sqrt(2 x 35 fC x 60 kOhm x 0.12 V / 1.9 us)
    assert model.exponential_shift(35e-15, R1, 0.12, TAU) == pytest.approx(16.287e-3, rel=1e-4)


def test_step_trip_of_an_exponential_decay():
    # The excess of a step 10% over the threshold carries It tau (0.1 - ln 1.1) = 17.82 fC
    block = exponential_block(charge=2e-6 * TAU * (0.1 - math.log(1.1)))
    assert model.step_trip(block, 16) == pytest.approx(0.132, abs=0.02e-3)


def test_step_trip_near_the_closed_form():
    block = exponential_block(charge=5e-15)
    closed = 0.12 + model.exponential_shift(5e-15, R1, 0.12, TAU)
    assert model.step_trip(block, 16) == pytest.approx(closed, abs=0.3e-3)


def test_lag_scales_the_step_trip():
    terms = model.shift_terms(exponential_block(peak=0.9), 16)
    assert terms["static"] == pytest.approx(0.12)
    assert terms["lag"] == pytest.approx(0.12 / 0.9 - 0.12, rel=1e-3)
    assert terms["trip"] == pytest.approx(0.132 / 0.9, abs=0.05e-3)


def test_decay_time_of_an_exponential():
    block = exponential_block()
    assert model.decay_time(block, 0.12) == pytest.approx(TAU, rel=0.01)


# Production trim

def test_exact_trip_by_hand():
    # 10% over the threshold at midscale, by construction of the charge
    assert exact_trip(2e-6) == pytest.approx(0.132, rel=1e-9)


def centred_by_hand(level):
    return 0.5 * (exact_trip(level) + R1 * level)


def test_trim_code_of_a_known_curve():
    curve = model.Curve(exponential_block())
    code, trips = model.trim_code(curve, 0.132)
    # Code 14 centres the step and static trips on 119.8 mV, code 15 on 123.0 mV
    assert centred_by_hand(2e-6 * 38 / 40) == pytest.approx(0.1198, abs=0.1e-3)
    assert code == 14
    assert trips[14] == pytest.approx(exact_trip(2e-6 * 38 / 40), abs=0.05e-3)


def test_trim_code_follows_the_offset():
    curve = model.Curve(exponential_block())
    measured = exact_trip(2.2e-6)
    code, _ = model.trim_code(curve, measured)
    expected = [abs(centred_by_hand(2e-6 * (24 + c) / 40 + 0.2e-6) - 0.120) for c in range(32)]
    assert code == int(np.argmin(expected))


def test_trip_outside_the_trim_range_gives_no_code():
    curve = model.Curve(exponential_block())
    with pytest.raises(model.TrimRangeError):
        model.trim_code(curve, 0.065)
    with pytest.raises(model.TrimRangeError):
        model.trim_code(curve, 0.185)


# Temperature, supply and yield

def test_trip_at_interpolates_the_sets():
    params = synthetic_params(drift=0.2e-9)
    curves = model.condition_curves(params)
    at_hot = model.trip_at(curves, params, 16, 105.0, 3.3)
    assert at_hot == pytest.approx(curves["105C_3.3V"].trip(16), abs=1e-6)
    at_27 = model.trip_at(curves, params, 16, 27.0, 3.6)
    assert at_27 == pytest.approx(curves["27C_3.3V"].trip(16), abs=1e-6)


def test_monte_carlo_is_repeatable_and_bounded():
    params = synthetic_params()
    curves = model.condition_curves(params)
    first = model.monte_carlo(params, curves, draws=400, seed=5)
    second = model.monte_carlo(params, curves, draws=400, seed=5)
    assert np.array_equal(first["errors"], second["errors"])
    # The step trip sits half its 12 mV shift above the centred target, within half a step
    assert 4.0e-3 < np.min(first["errors"]) and np.max(first["errors"]) < 8.0e-3
    assert set(first["codes"]) <= {13, 14, 15}
    assert first["yield"] == 1.0


def test_monte_carlo_sees_a_temperature_drift():
    params = synthetic_params(drift=2e-9)
    result = model.monte_carlo(params, draws=400, seed=5)
    # 2 nA per degree moves the trip by about 10 mV at either end of the range
    assert result["yield_stretch"] < 0.9


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model.save(synthetic_params(), path)
    assert model.load(path)["sets"]["27C_3.3V"]["r1"] == R1


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ParameterError):
        model.load(CASES / "params_garbled.json")


def test_parameter_set_without_a_charge_fails(tmp_path):
    params = synthetic_params()
    del params["sets"]["27C_3.3V"]["charge"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ParameterError):
        model.load(path)
