"""Start-up figures"""
import numpy as np
import pytest

from narsen import measure, post, rawfile


def ramp(rise=1e-3, end=1.2e-3, vdd=3.3, points=12001):
    time = np.linspace(0, end, points)
    return time, np.clip(time / rise, 0, 1) * vdd


def test_quiet_output_has_no_edge():
    time, supply = ramp()
    assert post.supply_edges(time, supply, np.zeros_like(time)) == 0


def test_each_window_counts_once():
    time, supply = ramp()
    output = np.where(((time > 0.3e-3) & (time < 0.4e-3)) | ((time > 0.6e-3) & (time < 0.62e-3)), supply, 0)
    assert post.supply_edges(time, supply, output) == 2


def test_output_that_follows_the_supply_from_the_floor_counts():
    time, supply = ramp()
    output = np.where(supply < 1.4, supply, 0)
    assert post.supply_edges(time, supply, output) == 1


def test_low_supply_below_the_floor_is_ignored():
    time, supply = ramp()
    output = np.where(supply < 0.5, supply, 0)
    assert post.supply_edges(time, supply, output) == 0


def test_edge_is_judged_against_half_the_present_supply():
    time, supply = ramp()
    below = np.where(time > 0.5e-3, 0.45 * supply, 0)
    above = np.where(time > 0.5e-3, 0.55 * supply, 0)
    assert post.supply_edges(time, supply, below) == 0
    assert post.supply_edges(time, supply, above) == 1


def test_edges_fail_without_a_supply():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(measure.MeasureError):
        post.supply_edges(time, np.full_like(time, 0.3), np.zeros_like(time))


def test_edges_fail_on_unequal_arrays():
    time, supply = ramp()
    with pytest.raises(measure.MeasureError):
        post.supply_edges(time, supply, np.zeros(10))


@pytest.mark.parametrize("first, second", [(1.25, 1.21), (1.21, 1.25)])
def test_rail_peak_takes_the_highest_in_either_order(first, second):
    rail = np.array([0.0, first, 1.2, second, 1.2])
    assert post.rail_peak_mv(rail) == pytest.approx(50.0)


def test_rail_peak_is_negative_below_nominal():
    assert post.rail_peak_mv(np.array([0.0, 1.1, 1.15])) == pytest.approx(-50.0)


def test_steady_rail_fails_off_regulation():
    time = np.linspace(0, 1e-4, 1001)
    assert post.steady_rail(time, np.full_like(time, 1.2), 1e-5) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        post.steady_rail(time, np.full_like(time, 1.1), 1e-5)


def start(peak=1.23):
    time, supply = ramp(rise=100e-6, end=200e-6, points=2001)
    rail = np.interp(time, [0, 60e-6, 80e-6, 100e-6, 200e-6], [0, 0, peak, 1.2, 1.2])
    return time, supply, rail


def test_start_case_reads_peak_and_edges():
    time, supply, rail = start()
    ovp = np.where((time > 20e-6) & (time < 30e-6), supply, 0)
    peak, edges, level = post.start_case(time, supply, rail, ovp)
    assert peak == pytest.approx(30.0)
    assert edges == 1
    assert level == pytest.approx(1.2)


def test_start_case_fails_off_regulation():
    time, supply, rail = start()
    with pytest.raises(measure.MeasureError):
        post.start_case(time, supply, rail - 0.1, np.zeros_like(time))


def test_start_case_fails_on_a_short_output():
    time, supply, rail = start()
    with pytest.raises(measure.MeasureError):
        post.start_case(time, supply, rail, np.zeros(10))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        post.startup(tmp_path)
    with pytest.raises(rawfile.RawFileError):
        post.startup_slow(tmp_path)
    with pytest.raises(rawfile.RawFileError):
        post.startup_ramp(tmp_path)
