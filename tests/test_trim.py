"""Trim tool arithmetic"""
from types import SimpleNamespace

import numpy as np
import pytest
from test_model import R1, TAU, exponential_block

from narsen import blocks, spice, trim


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
    # 132 mV at midscale is the model's own trip, so code 12 gives 119.4 mV
    bench = synthetic_trim(monkeypatch, tmp_path, 132.0)
    untrimmed, code = trim.midscale_code(bench)
    assert untrimmed == pytest.approx(132.0, abs=0.13)
    assert code == 12


def test_trip_outside_the_trim_range_gives_no_code(monkeypatch, tmp_path, capsys):
    bench = synthetic_trim(monkeypatch, tmp_path, 190.0)
    monkeypatch.setattr(trim, "benches", lambda *args: (3.3, bench, bench))
    assert trim.main([]) == 1
    output = capsys.readouterr().out
    assert "no code" in output and "outside the trim range" in output
    assert "code =" not in output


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


def write_extracted(folder, lines):
    """An extracted comparator as signoff writes it, behind an include."""
    (folder / "narsen_cmp.spice").write_text(
        "* narsen_cmp, extracted\n.subckt narsen_cmp VDD VSS SNS CTRL I1 I2 OVP PBIAS OVPHOLD\n"
        + "\n".join(lines) + "\nC0 trip VSS 3.1f\n.ends\n")
    (folder / "cells.spice").write_text(f".include {folder / 'narsen_cmp.spice'}\n")
    return folder / "cells.spice"


EXTRACTED = [
    "X0 VSS VSS VSS VSS sg13_hv_nmos w=10.4u l=10u",
    "X1 VSS ngate ctrl VSS sg13_hv_nmos ad=3.5p w=10.4u l=10u",
    "X2 replica ngate VSS VSS sg13_hv_nmos w=10.4u l=10u",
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
