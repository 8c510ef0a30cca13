"""Noise and offset arithmetic"""
import math
from pathlib import Path

import numpy as np
import pytest

from narsen import blocks, noise

CASES = Path(__file__).resolve().parent / "cases"


def grid(low=10.0, high=1e9, per_decade=20):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), round(decades * per_decade) + 1)


def test_white_density_integrates_exactly():
    freq = grid()
    density = np.full_like(freq, 2e-12)
    rms = noise.integrate_density(freq, density, 10.0, 1e6)
    assert rms == pytest.approx(2e-12 * math.sqrt(1e6 - 10), rel=1e-9)


def test_flicker_density_integrates_exactly():
    freq = grid()
    density = np.sqrt(1e-20 / freq)
    rms = noise.integrate_density(freq, density, 10.0, 1e5)
    assert rms == pytest.approx(math.sqrt(1e-20 * math.log(1e4)), rel=1e-9)


def test_flicker_and_white_between_grid_points():
    # 1e-20/f + (1.5 pA)^2 from 10 Hz to 330 kHz, by hand 0.92007 nA
    freq = grid()
    density = np.sqrt(1e-20 / freq + 1.5e-12 ** 2)
    rms = noise.integrate_density(freq, density, 10.0, 3.3e5)
    hand = math.sqrt(1e-20 * math.log(3.3e4) + 1.5e-12 ** 2 * (3.3e5 - 10))
    assert hand == pytest.approx(0.92007e-9, rel=1e-4)
    assert rms == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "negative", "missing", "short"])
def test_bad_density_fails(damage):
    freq = grid()
    density = np.full_like(freq, 2e-12)
    if damage == "nan":
        density[40] = np.nan
    elif damage == "negative":
        density[40] = -1e-12
    elif damage == "missing":
        density = np.array([])
    else:
        density = density[:-1]
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(freq, density, 10.0, 1e6)


def test_band_outside_the_run_fails():
    freq = grid(high=1e6)
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(freq, np.full_like(freq, 1e-12), 10.0, 2e6)


def test_corner_of_a_single_pole():
    freq = grid()
    gain = 0.998 / np.sqrt(1 + (freq / 5e6) ** 2)
    assert noise.corner_frequency(freq, gain) == pytest.approx(5e6, rel=0.01)


def test_flat_gain_has_no_corner():
    freq = grid(high=1e6)
    with pytest.raises(noise.NoiseError):
        noise.corner_frequency(freq, np.ones_like(freq))


def test_figures_of_a_white_input():
    freq = grid()
    ac = np.column_stack([freq, 1 / np.sqrt(1 + (freq / 4e6) ** 2)])
    spectrum = np.column_stack([freq, np.full_like(freq, 1.8e-12)])
    figures = noise.noise_figures(ac, spectrum)
    assert figures["bandwidth"] == pytest.approx(math.pi / 2 * figures["f3db"])
    hand = 1.8e-12 * math.sqrt(math.pi / 2 * figures["f3db"] - 10)
    assert figures["rms"] == pytest.approx(hand, rel=1e-9)
    assert figures["density_1meg"] == pytest.approx(1.8e-12)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+01  2.0e-12  3.0e-12 \n 2.0e+01  2.1e-12  3.1e-12 \n")
    table = noise.read_columns(path, 3)
    assert table.shape == (2, 3) and table[1, 2] == 3.1e-12
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, 2)
    path.write_text(" 1.0e+01  nan  3.0e-12 \n 2.0e+01  2.1e-12  3.1e-12 \n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, 3)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "absent.txt", 3)


def test_pelgrom_hand_case():
    # gm 20 uS, 2 uA, 10 um by 10 um, 7 mV um and 0.5 % um: 14 nA and 1 nA in quadrature
    sigma = noise.pelgrom_sigma(20e-6, 2e-6, 10e-6, 10e-6, 0.007, 0.005)
    hand = math.sqrt(14e-9 ** 2 + 1e-9 ** 2)
    assert hand == pytest.approx(14.0357e-9, rel=1e-5)
    assert sigma == pytest.approx(hand, rel=1e-6)
    for wrong in (2 * hand, hand / 2):
        assert sigma != pytest.approx(wrong, rel=1e-6)


def test_offset_sum_of_both_pairs():
    figures = {"nmos": (0.007, 0.005), "pmos": (0.0045, 0.004)}
    devices = {}
    for name, kind in noise.PAIRS["sink"]:
        devices[name] = (kind, "sink", 20e-6, 2e-6, 2e-8, 10e-6, 10e-6)
    for name, kind in noise.PAIRS["sense"]:
        devices[name] = (kind, "sense", 10e-6, 2e-6, 6e-9, 5e-6, 5e-6)
    devices["xm11c"] = ("nmos", "drain level", 50e-6, 4e-6, 1e-7, 4e-6, 1e-6)
    result = noise.offset_table(devices, figures)

    # Four sinks of 14.036 nA and four sense devices of 9.141 nA, by hand 33.50 nA
    sink = math.hypot(20e-6 * 0.007 / 10, 2e-6 * 0.005 / 10)
    sense = math.hypot(10e-6 * 0.0045 / 5, 2e-6 * 0.004 / 5)
    hand = math.sqrt(4 * sink ** 2 + 4 * sense ** 2)
    assert hand == pytest.approx(33.50e-9, rel=1e-3)
    assert result["sigma"] == pytest.approx(hand, rel=1e-6)
    assert result["sigma"] != pytest.approx(2 * hand, rel=1e-6)

    # The cascode moves REPLICA by its own sigma, which two replica gds turn into current
    level = 2 * 2e-8 * math.hypot(0.007 / 2, 4e-6 * 0.005 / 2 / 50e-6)
    assert result["drain_level"] == pytest.approx(level, rel=1e-6)
    assert result["sigma_all"] == pytest.approx(math.hypot(hand, level), rel=1e-6)
    assert len(result["devices"]) == 9


def test_mismatch_figures_read_from_the_file():
    figures = noise.read_mismatch(CASES / "mismatch.lib")
    assert figures == {"nmos": (0.008, 0.006), "pmos": (0.005, 0.003)}


@pytest.mark.parametrize("name", ["mismatch_garbled.lib", "mismatch_short.lib", "absent.lib"])
def test_bad_mismatch_file_fails(name):
    with pytest.raises(noise.MismatchError):
        noise.read_mismatch(CASES / name)


def test_deck_takes_the_header_and_includes_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = blocks.held_deck("title", "* corner header\n.temp 27", netlist, 16, 1.1, "op")
    assert text.startswith("title\n* corner header\n.temp 27\n")
    assert f".include {netlist.resolve()}" in text
    assert ".lib" not in text and ".subckt" not in text
    assert "Xdut vdd 0 sns ctrl i1 i2 ovp pbias 0 narsen_cmp" in text
