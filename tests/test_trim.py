"""Trim tool arithmetic"""
import numpy as np
import pytest

from narsen import spice, trim


@pytest.mark.parametrize("trip, code", [(120.0, 16), (132.0, 12), (105.0, 22), (200.0, 0), (80.0, 31)])
def test_code_from_dac_law(trip, code):
    assert trim.code_for(trip) == code


def test_triangle_slow_through_both_thresholds():
    table = trim.triangle_table(16)
    rates = np.abs(np.diff(table[:, 1]) / np.diff(table[:, 0]))
    nominal = 2.0e-6
    for (t0, i0), (t1, i1), rate in zip(table[:-1], table[1:], rates):
        threshold = nominal if i1 > i0 else 0.25 * nominal
        if min(i0, i1) < threshold < max(i0, i1):
            assert rate <= 0.5e-6 / 1e-3 * 1.0001


def test_nominal_header_keeps_the_corner():
    header = ".lib x mos_ss\n.option seed=3\n.temp -20\n.param vdd=3.0\n.param vin=1.62\n"
    text = spice.nominal_header(header)
    assert ".temp 27" in text and ".param vdd=3.3" in text
    assert "mos_ss" in text and "seed=3" in text and "vin=1.62" in text
    assert "-20" not in text


def test_code_bits():
    assert spice.code_params(16).split()[1:] == ["bit0=0", "bit1=0", "bit2=0", "bit3=0", "bit4=1"]
    with pytest.raises(ValueError):
        spice.code_params(32)


def test_power_parameters_reach_the_power_stage(tmp_path):
    bench = spice.Bench(tmp_path, "* header", tmp_path / "cells.spice")
    text = bench.deck("title", 16, "", "op", "v(rail)", "offset=0.6")
    assert "Xpower ctrl rail vin 0 power_stage offset=0.6\n" in text
    text = bench.deck("title", 16, "", "op", "v(rail)")
    assert "Xpower ctrl rail vin 0 power_stage\n" in text


def test_margins_read_at_the_edge():
    time = np.array([0.0, 1.0, 2.0])
    vectors = {"time": time}
    for device, kind in trim.MARGIN_DEVICES:
        sign = 1 if kind == "nmos" else -1
        vectors[trim.quantity(device, kind, "vds")] = sign * np.array([0.5, 0.7, 0.9])
        vectors[trim.quantity(device, kind, "vdss")] = sign * np.array([0.2, 0.2, 0.2])
    margins = trim.margins_at(vectors, 1.5)
    assert set(margins) == {device for device, _ in trim.MARGIN_DEVICES}
    assert all(abs(value - 0.6) < 1e-12 for value in margins.values())
