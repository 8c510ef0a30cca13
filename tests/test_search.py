"""Trip search against a synthetic threshold"""
import pytest

from narsen.search import SearchError, find_trip

THRESHOLD = 117.3


@pytest.mark.parametrize("predicted", [100.0, 114.0, 117.3, 121.0, 140.0])
def test_synthetic_threshold_found_from_either_side(predicted):
    trip, count = find_trip(lambda step: step >= THRESHOLD, predicted)
    assert trip == pytest.approx(THRESHOLD, abs=0.5)
    assert count <= 12


def test_seven_transients_when_the_prediction_holds():
    _, count = find_trip(lambda step: step >= THRESHOLD, 118.0)
    assert count == 7


def test_no_trip_at_all_fails():
    with pytest.raises(SearchError):
        find_trip(lambda step: False, 120.0)


def test_far_threshold_found_within_the_limit():
    trip, count = find_trip(lambda step: step >= 248.5, 93.0)
    assert trip == pytest.approx(248.5, abs=0.5)
    assert count <= 16


def test_far_threshold_below_found_within_the_limit():
    trip, count = find_trip(lambda step: step >= 20.0, 150.0)
    assert trip == pytest.approx(20.0, abs=0.5)
    assert count <= 16
