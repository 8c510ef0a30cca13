"""Trim tool arithmetic"""
from types import SimpleNamespace

import numpy as np
import pytest
from test_model import R1, TAU, exponential_block

from narsen import blocks, measure, spice, trim


def synthetic_trim(monkeypatch, tmp_path, trip_mv):
    """Trim tool on a circuit that trips at a known step and a model of known curve."""
    def trips(bench, code, step_mv, vdd, power="", quiet=None):
        tripped = step_mv >= trip_mv
        if quiet is not None and not tripped and step_mv > quiet.get("step_mv", 0.0):
            time = np.linspace(0, 5e-6, 5001)
            after = np.clip(time - spice.STEP_AT, 0, None)
            drop = np.where(time > spice.STEP_AT, step_mv / 1e3 / R1 * np.exp(-after / TAU), 0)
            quiet.update(step_mv=step_mv, vectors={"time": time, "v(ctrl)": 1.1 + 0 * time,
                                                   "v(rail)": 1.2 + 0 * time,
                                                   blocks.FOLLOWER: 4e-6 - drop})
        return tripped

    monkeypatch.setattr(trim, "trips", trips)
    monkeypatch.setattr(blocks, "characterise", lambda *args, **kwargs: exponential_block())
    bench = SimpleNamespace(folder=tmp_path / "nominal", header="* header",
                            netlist=tmp_path / "cells.spice")
    return bench


def test_trim_code_from_a_synthetic_curve(monkeypatch, tmp_path):
    # 132 mV at midscale is the model's own trip, so code 14 centres the trips on 119.8 mV
    bench = synthetic_trim(monkeypatch, tmp_path, 132.0)
    untrimmed, code, predicted = trim.midscale_code(bench)
    assert untrimmed == pytest.approx(132.0, abs=0.13)
    assert code == 14
    assert predicted == pytest.approx(125.4, abs=0.2)


def test_trip_outside_the_trim_range_gives_no_code(monkeypatch, tmp_path, capsys):
    bench = synthetic_trim(monkeypatch, tmp_path, 190.0)
    monkeypatch.setattr(trim, "benches", lambda *args: (3.3, bench, bench))
    assert trim.main([]) == 1
    output = capsys.readouterr().out
    assert "no code" in output and "outside the trim range" in output
    assert "code =" not in output


def rates(table):
    return np.abs(np.diff(table[:, 1]) / np.diff(table[:, 0]))


def test_pass_ramps_through_both_spans():
    table = trim.pass_table(16)
    ramps = rates(table)
    assert table[1, 1] == pytest.approx(0.6 * 2e-6) and table[2, 1] == pytest.approx(1.5 * 2e-6)
    assert table[3, 1] == pytest.approx(0.5 * 2e-6) and table[4, 1] == pytest.approx(0.05 * 2e-6)
    assert ramps[1] == pytest.approx(trim.PASS_RATE) and ramps[3] == pytest.approx(trim.PASS_RATE)


def test_windows_around_the_readings():
    # sqrt(2 x 100 fC x 20 uA/ms) is 63.2 nA
    up, down = trim.windows(1.6e-6, 0.4e-6)
    assert up == pytest.approx((1.6e-6 - 63.25e-9 - 30e-9, 1.6e-6 + 15e-9), abs=0.01e-9)
    assert down == pytest.approx((0.4e-6 + 63.25e-9 + 30e-9, 0.4e-6 - 15e-9), abs=0.01e-9)
    wide_up, _ = trim.windows(1.6e-6, 0.4e-6, 4)
    assert wide_up[1] - wide_up[0] == pytest.approx(4 * (up[1] - up[0]))


@pytest.mark.parametrize("rise, fall", [(0.4e-6, 1.6e-6), (1.6e-6, 0.0), (0.5e-6, 0.45e-6)])
def test_swapped_or_overlapping_readings_fail(rise, fall):
    with pytest.raises(measure.MeasureError):
        trim.windows(rise, fall)


def test_triangle_slow_through_both_windows():
    up, down = trim.windows(1.6e-6, 0.4e-6)
    table = trim.triangle_table(up, down)
    # Check the rising moves through the rise window and the falling ones through the fall window
    for (t0, i0), (t1, i1), rate in zip(table[:-1], table[1:], rates(table)):
        low, high = sorted(up) if i1 > i0 else sorted(down)
        if max(i0, i1) > low and min(i0, i1) < high:
            assert rate <= trim.RAMP_RATE * 1.0001
    assert table[1, 1] == pytest.approx(up[0]) and table[4, 1] == pytest.approx(down[1])


def test_window_miss():
    table = np.array([[0.0, 0.0], [10e-6, 1.0e-6], [210e-6, 1.1e-6], [230e-6, 0.0]])
    assert trim.window_miss(table, 1, 100e-6, 20e-9) is None
    assert trim.window_miss(table, 1, None, 20e-9) == "no edge"
    assert "before the ramp" in trim.window_miss(table, 1, 5e-6, 20e-9)
    assert "inside its guard" in trim.window_miss(table, 1, 40e-6, 20e-9)
    assert "after the ramp" in trim.window_miss(table, 1, 215e-6, 20e-9)


def comparator(table, rise, fall, charge, vdd=3.3, points=200001):
    """OVP of a comparator that flips once the excess current has carried its node charge."""
    time = np.linspace(0.0, table[-1, 0], points)
    current = np.interp(time, table[:, 0], table[:, 1])
    step = time[1] - time[0]
    ovp = np.zeros_like(time)
    high, node = False, 0.0
    for k, value in enumerate(current):
        node = max(node + ((fall - value) if high else (value - rise)) * step, 0.0)
        if node >= charge:
            high, node = not high, 0.0
        ovp[k] = vdd if high else 0.0
    vectors = {"time": time, "v(ovp)": ovp, "v(rail)": 1.2 + 0 * time, "v(ctrl)": 1.1 + 0 * time}
    for device, kind in trim.MARGIN_DEVICES:
        vectors[trim.quantity(device, kind, "vds")] = 0.8 + 0 * time
        vectors[trim.quantity(device, kind, "vdss")] = 0.2 + 0 * time
    return vectors


def synthetic_release(monkeypatch, rise, fall, charge, slow_rise=None):
    """release() on a synthetic comparator; slow_rise moves the rise after the fast pass."""
    runs = []

    def triangle_run(bench, code, table, vdd, power, name, saves):
        runs.append(name)
        moved = slow_rise if slow_rise is not None and len(runs) > 1 else rise
        return comparator(table, moved, fall, charge)

    monkeypatch.setattr(trim, "triangle_run", triangle_run)
    return runs


def test_release_reads_the_slow_thresholds(monkeypatch):
    runs = synthetic_release(monkeypatch, 1.55e-6, 0.40e-6, 35e-15)
    result = trim.release(SimpleNamespace(names={}), 6, 3.3)
    # A 0.5 uA/ms ramp reads each threshold late by sqrt(2 Q rate), 5.9 nA
    assert result["rise"] == pytest.approx(1.55e-6 + 5.9e-9, abs=1e-9)
    assert result["fall"] == pytest.approx(0.40e-6 - 5.9e-9, abs=1e-9)
    assert result["ratio"] == pytest.approx(0.3941 / 1.5559, abs=0.0005)
    assert runs == ["release_pass", "release"]


def test_release_widens_a_window_that_misses(monkeypatch):
    # 300 fC puts the fast pass 110 nA high, beyond the first window
    runs = synthetic_release(monkeypatch, 1.55e-6, 0.40e-6, 300e-15)
    result = trim.release(SimpleNamespace(names={}), 6, 3.3)
    assert result["rise"] == pytest.approx(1.55e-6 + 17.3e-9, abs=1e-9)
    assert runs == ["release_pass", "release", "release"]


def test_release_fails_when_a_threshold_leaves_every_window(monkeypatch):
    synthetic_release(monkeypatch, 1.55e-6, 0.40e-6, 35e-15, slow_rise=1.9e-6)
    with pytest.raises(measure.MeasureError, match="outside its window"):
        trim.release(SimpleNamespace(names={}), 6, 3.3)


def test_release_fails_without_a_trip(monkeypatch):
    synthetic_release(monkeypatch, 5e-6, 0.40e-6, 35e-15)
    with pytest.raises(measure.MeasureError):
        trim.release(SimpleNamespace(names={}), 6, 3.3)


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


def write_extracted(folder, lines):
    """An extracted comparator as signoff writes it, behind an include."""
    (folder / "narsen_cmp.spice").write_text(
        "* narsen_cmp, extracted\n.subckt narsen_cmp VDD VSS SNS CTRL I1 I2 OVP PBIAS OVPHOLD\n"
        + "\n".join(lines) + "\nC0 trip VSS 3.1f\n.ends\n")
    (folder / "cells.spice").write_text(f".include {folder / 'narsen_cmp.spice'}\n")
    return folder / "cells.spice"


EXTRACTED = [
    "X0 VSS VSS VSS VSS sg13_hv_nmos w=31.2u l=12u",
    "X1 VSS ngate ctrl VSS sg13_hv_nmos ad=10.6p w=31.2u l=12u",
    "X2 replica ngate VSS VSS sg13_hv_nmos w=31.2u l=12u",
    "X3 replica ncas trip VSS sg13_hv_nmos w=6u l=1u",
    "X4 VDD SNS SNS VDD sg13_hv_pmos w=7u l=7u",
    "X5 mid SNS VDD VDD sg13_hv_pmos w=7u\n+ l=7u",
    "X6 trip pcas mid VDD sg13_hv_pmos w=4u l=1u",
]


def test_margin_devices_found_in_an_extraction(tmp_path):
    netlist = write_extracted(tmp_path, EXTRACTED)
    names = spice.instance_names(netlist, "narsen_cmp", [device for device, _ in trim.MARGIN_DEVICES])
    assert names == {"xm10a": "x1", "xm11a": "x2", "xm11c": "x3", "xm7a": "x4", "xm8a": "x5",
                     "xm8c": "x6"}
    assert trim.quantity("xm10a", "nmos", "vds", names) == "@n.xdut.xcore.xcmp.x1.nsg13_hv_nmos[vds]"


def test_margin_device_of_another_size_is_refused(tmp_path):
    lines = [line.replace("w=6u", "w=5u") for line in EXTRACTED]
    netlist = write_extracted(tmp_path, lines)
    with pytest.raises(spice.SimulationError):
        spice.instance_names(netlist, "narsen_cmp", ["xm11c"])


def test_schematic_keeps_its_names():
    netlist = spice.ROOT / "cells/narsen_cmp.spice"
    names = spice.instance_names(netlist, "narsen_cmp", ["xm10a", "xm8c"])
    assert names == {"xm10a": "xm10a", "xm8c": "xm8c"}


SOLUTION_LOG = """
Circuit: narsen trim step 119.50 mv code 6

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        3.3
rail                                   1.19998
xdut.xcore.xcmp.trip                   3.12438
vstep#branch                      -9.99837e-06

 Reference value :  0.00000e+00
"""


def test_initial_solution_read_from_the_log():
    voltages = spice.initial_solution(SOLUTION_LOG)
    assert voltages == {"vdd": 3.3, "rail": 1.19998, "xdut.xcore.xcmp.trip": 3.12438}
    assert spice.nodeset(voltages) == (".nodeset v(vdd)=3.3 v(rail)=1.19998 "
                                       "v(xdut.xcore.xcmp.trip)=3.12438")


def test_no_solution_in_the_log_gives_no_nodeset():
    assert spice.initial_solution("Circuit: narsen\nError: no such vector\n") == {}
    assert spice.nodeset({}) == ""


def step_deck(monkeypatch, tmp_path, **options):
    """Deck of one step run, and the bench after it."""
    bench = spice.Bench(tmp_path, "* header", tmp_path / "cells.spice")
    decks = []

    def run(name, text, timeout=600):
        decks.append(text)
        bench.count += 1
        bench.last = tmp_path
        (tmp_path / "run.log").write_text(SOLUTION_LOG)
        return {"time": np.array([0.0, 1e-6]), "v(rail)": np.array([1.2, 1.2]),
                "v(ovp)": np.array([0.0, 0.0])}

    monkeypatch.setattr(bench, "run", run)
    trim.step_run(bench, 6, 118.0, 3.3, **options)
    trim.step_run(bench, 6, 119.0, 3.3, **options)
    return decks, bench


def test_step_runs_share_the_first_operating_point(monkeypatch, tmp_path):
    decks, bench = step_deck(monkeypatch, tmp_path)
    assert spice.REGULATION_NODESET in decks[0]
    assert ".nodeset v(vdd)=3.3 v(rail)=1.19998" in decks[1]
    assert spice.REGULATION_NODESET not in decks[1]
    assert list(bench.nodesets) == [(6, "")]


def test_step_run_stops(monkeypatch, tmp_path):
    decks, _ = step_deck(monkeypatch, tmp_path)
    assert "stop when" not in decks[0]
    decks, _ = step_deck(monkeypatch, tmp_path, stop=True)
    assert "stop when v(ovp) > 1.65\n" in decks[0] and "stop when time" not in decks[0]
    decks, _ = step_deck(monkeypatch, tmp_path, stop=True, settle=True)
    assert "stop when time > 1.2e-06 when v(xdut.xcore.xcmp.trip) > 2.805\n" in decks[0]
    assert "write out.raw v(ovp) v(rail) v(ctrl)" in decks[0] and "xcmp.trip)\n.endc" in decks[0]


def test_triangle_repeats_with_a_shorter_step(monkeypatch, tmp_path):
    bench = spice.Bench(tmp_path, "* header", tmp_path / "cells.spice")
    decks = []

    def run(name, text, timeout=600):
        decks.append(text)
        if len(decks) == 1:
            raise spice.TimestepError("timestep too small")
        return {"time": np.array([0.0, 1e-6]), "v(rail)": np.array([1.2, 1.2]),
                "v(ovp)": np.array([0.0, 0.0])}

    monkeypatch.setattr(bench, "run", run)
    trim.triangle_run(bench, 6, trim.pass_table(6), 3.3, "", "release_pass", "v(ovp) v(rail)")
    assert len(decks) == 2
    assert "trtol=1" in decks[0] and "tran 1e-07 " in decks[0] and "tran 7e-08 " in decks[1]
