"""Measurement code against signals with known answers"""
import numpy as np
import pytest

from narsen import measure


def comparator(rise_ua, fall_ua, peak_ua=3.0, span=1e-3, points=20001):
    """Triangle of current and an ideal hysteretic output."""
    time = np.linspace(0, span, points)
    current = peak_ua * 1e-6 * (1 - np.abs(2 * time / span - 1))
    output, high = np.zeros_like(time), False
    for k, i in enumerate(current):
        if not high and i >= rise_ua * 1e-6:
            high = True
        elif high and i < fall_ua * 1e-6:
            high = False
        output[k] = 3.3 if high else 0.0
    return time, current, output


def test_step_threshold_found_at_known_time():
    time = np.linspace(0, 1e-6, 1001)
    signal = 3.3 * np.clip((time - 400e-9) / 20e-9, 0, 1)
    edge = measure.first_crossing(time, signal, 1.65, +1)
    assert edge == pytest.approx(410e-9, abs=1e-10)


def test_falling_edge_is_not_a_rising_one():
    time = np.linspace(0, 1e-6, 1001)
    signal = 3.3 * np.clip((600e-9 - time) / 20e-9, 0, 1)
    assert measure.first_crossing(time, signal, 1.65, +1) is None
    assert measure.first_crossing(time, signal, 1.65, -1) == pytest.approx(590e-9, abs=1e-10)


def test_edges_counted_after_a_time_only():
    time = np.linspace(0, 4, 4001)
    signal = np.where((time % 1) > 0.5, 1.0, 0.0)
    assert measure.count_edges(time, signal, 0.5, +1) == 4
    assert measure.count_edges(time, signal, 0.5, +1, after=2.0) == 2


def test_release_ratio_of_quarter():
    ratio, rise, fall = measure.release_ratio(*comparator(2.0, 0.5), 1.65)
    assert rise == pytest.approx(2.0e-6, rel=2e-3)
    assert fall == pytest.approx(0.5e-6, rel=2e-3)
    assert ratio == pytest.approx(0.25, abs=2e-3)


def test_release_ratio_of_unequal_thresholds_both_orders():
    assert measure.release_ratio(*comparator(2.4, 0.3), 1.65)[0] == pytest.approx(0.125, abs=2e-3)
    assert measure.release_ratio(*comparator(1.2, 0.6), 1.65)[0] == pytest.approx(0.5, abs=2e-3)


def test_release_ratio_fails_with_swapped_edges():
    time, current, output = comparator(2.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.release_ratio(time, current, 3.3 - output, 1.65)


def test_release_ratio_fails_without_a_trip():
    time, current, _ = comparator(2.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.release_ratio(time, current, np.zeros_like(time), 1.65)


def hold_signal(settle, leave, end=4e-6, step=1e-9):
    """FB excursion that decays by the settling time and drifts out at leave."""
    time = np.arange(0, end, step)
    signal = 0.6 + np.where(time < settle, 0.03 * (1 - time / settle), 0.0)
    signal = signal + np.where(time > leave, 1e-3 * (time - leave) / 1e-7, 0.0)
    return time, signal


def test_hold_time_known():
    time, signal = hold_signal(settle=200e-9, leave=2.5e-6)
    hold, settle, peak = measure.hold_time(time, signal, 0.6, 3e-3, 0.0, 300e-9)
    assert hold == pytest.approx(2.8e-6, abs=5e-9)
    assert settle == pytest.approx(180e-9, abs=5e-9)
    assert peak == pytest.approx(0.03, rel=1e-2)


def test_hold_is_zero_when_late():
    time, signal = hold_signal(settle=500e-9, leave=3e-6)
    hold, settle, _ = measure.hold_time(time, signal, 0.6, 3e-3, 0.0, 300e-9)
    assert hold == 0.0
    assert settle == pytest.approx(450e-9, abs=5e-9)


def test_hold_runs_to_the_end_when_it_never_leaves():
    time, signal = hold_signal(settle=100e-9, leave=10e-6)
    hold, _, _ = measure.hold_time(time, signal, 0.6, 3e-3, 0.0, 300e-9)
    assert hold == pytest.approx(time[-1], abs=1e-9)


def test_hold_fails_on_a_short_run():
    time, signal = hold_signal(settle=100e-9, leave=10e-6, end=200e-9)
    with pytest.raises(measure.MeasureError):
        measure.hold_time(time, signal, 0.6, 3e-3, 0.0, 300e-9)
