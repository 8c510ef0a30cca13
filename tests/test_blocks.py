"""Node charge runs against a synthetic comparator"""
import re

import numpy as np
import pytest

from narsen import blocks, model, spice

THRESHOLD = 2e-6
VDD = 3.3


def loop_response():
    """A sensed current that rises in 20 ns and decays in 1.5 us, as a whole-circuit step gives."""
    time = np.linspace(0, 2.5e-6, 1251)
    return {"time": time, "h": (1 - np.exp(-time / 20e-9)) * np.exp(-time / 1.5e-6) / 60e3}


def fake_runs(monkeypatch, charge, slew=1.25):
    """Comparator decks that trip once the excess charge reaches charge.

    The trip shows when the excess has reached slew times the charge, as a slewing node makes
    it do at a high peak.
    """
    runs = []

    def run_deck(folder, text):
        runs.append(folder)
        points = re.search(r"Iov ctrlx sns PWL\(([^)]*)\)", text).group(1).split()
        table = np.array([spice.spice_number(word) for word in points]).reshape(-1, 2)
        end = float(re.search(r"tran 2n (\S+)", text).group(1))
        time = np.linspace(0, end, 20001)
        excess = np.interp(time, table[:, 0], table[:, 1]) - THRESHOLD
        node = np.zeros_like(time)
        for k in range(1, len(time)):
            node[k] = max(node[k - 1] + excess[k] * (time[k] - time[k - 1]), 0.0)
        full = np.max(node) >= charge
        shown = np.nonzero(node >= min(slew * charge, np.max(node)))[0]
        stop = shown[0] if full else len(time) - 1
        ovp = np.where(np.arange(len(time)) >= stop, VDD, 0.0) if full else 0 * time
        return {"time": time[:stop + 1], "v(ovp)": ovp[:stop + 1]}

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    return runs


@pytest.mark.parametrize("charge", [20e-15, 60e-15, 150e-15])
def test_node_charge_found_within_the_resolution(monkeypatch, tmp_path, charge):
    runs = fake_runs(monkeypatch, charge)
    found = blocks.charge(tmp_path, "* header", tmp_path / "cells.spice", 16, 1.1, VDD,
                          THRESHOLD, loop_response())
    assert found == pytest.approx(charge, rel=0.05)
    assert len(runs) <= 7


def test_node_charge_below_the_bracket_is_still_found(monkeypatch, tmp_path):
    # A node that shows its trip only at three times its charge puts the bracket too high
    fake_runs(monkeypatch, 30e-15, slew=3.0)
    found = blocks.charge(tmp_path, "* header", tmp_path / "cells.spice", 16, 1.1, VDD,
                          THRESHOLD, loop_response())
    assert found == pytest.approx(30e-15, rel=0.05)


def test_node_charge_of_a_delayed_decision_found_in_few_runs(monkeypatch, tmp_path):
    # A decision stage that shows its trip only at five times its charge
    runs = fake_runs(monkeypatch, 20e-15, slew=5.0)
    found = blocks.charge(tmp_path, "* header", tmp_path / "cells.spice", 16, 1.1, VDD,
                          THRESHOLD, loop_response())
    assert found == pytest.approx(20e-15, rel=0.05)
    assert len(runs) <= 9


def test_no_trip_at_the_ceiling_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 10e-12)
    with pytest.raises(spice.SimulationError, match="no trip"):
        blocks.charge(tmp_path, "* header", tmp_path / "cells.spice", 16, 1.1, VDD, THRESHOLD,
                      loop_response())


def test_runs_end_after_the_input_falls_below_the_threshold():
    time = np.linspace(0, 2e-6, 2001)
    current = 3e-6 * np.exp(-time / 1e-6)
    # 3 uA e^(-t/1us) falls below 2 uA at 405 ns
    assert blocks.charge_run_end(time, current, 2e-6) == pytest.approx(0.405e-6 + 0.5e-6,
                                                                       abs=2e-9)
    assert blocks.charge_run_end(time, 10 * current, 2e-6) == blocks.CHARGE_RUN


def test_peak_for_inverts_the_excess_charge():
    response = loop_response()
    shape = response["h"] / np.max(response["h"])
    peak = blocks.peak_for(response["time"], shape, THRESHOLD, 50e-15, 1.4 * THRESHOLD)
    assert model.excess_charge(response["time"], peak * shape, THRESHOLD) == pytest.approx(
        50e-15, rel=1e-3)
