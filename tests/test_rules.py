"""Rule script on drawn cases"""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
DRAW = ROOT / "tests" / "cases" / "rule_cases.py"
KLAYOUT_PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "python3"

RULE_NAMES = ["LU.b", "M1.e", "M1.f"]
RULE_NAMES += [f"M{number}.{letter}" for number in range(2, 6) for letter in "ef"]
RULE_NAMES += ["TM2.bR"]

# Violations expected in each case, every other rule at zero
EXPECTED = {
    # LU.b, far edge of N+ at 19, 20 and 21 um from the tie, near edge at 25 um
    "lu_near": {},
    "lu_edge": {},
    "lu_partial": {"LU.b": 1},
    "lu_far": {"LU.b": 1},
    "lu_diagonal_near": {},
    "lu_diagonal_far": {"LU.b": 1},
    "lu_uncontacted": {"LU.b": 1},
    "lu_tie_in_well": {"LU.b": 1},
    "lu_nplus_in_well": {},
    "lu_pplus_far": {},
    "lu_two_ties_near_left": {},
    "lu_two_ties_near_right": {},
    "lu_two_areas_far_left": {"LU.b": 1},
    "lu_two_areas_far_right": {"LU.b": 1},

    # Metal1, space 0.21 and 0.22 um, width 0.3 and 0.32 um, run 1.0 and 1.1 um, then 10 um lines
    "m1_fail": {"M1.e": 1},
    "m1_pass": {},
    "m1_narrow": {},
    "m1_wide_left": {"M1.e": 1},
    "m1_wide_right": {"M1.e": 1},
    "m1_short_run": {},
    "m1_long_run": {"M1.e": 1},
    "m1_10um_fail": {"M1.f": 1},
    "m1_10um_pass": {},
    "m1_10um_narrow": {},
    "m1_10um_short_run": {},
    "m1_10um_long_run": {"M1.f": 1},

    # Metal2, space 0.2, 0.22 and 0.24 um, width 0.39 and 0.4 um, run 1.0 and 1.1 um
    "m2_fail": {"M2.e": 1},
    "m2_pass": {},
    "m2_space_022": {"M2.e": 1},
    "m2_narrow": {},
    "m2_wide_left": {"M2.e": 1},
    "m2_wide_right": {"M2.e": 1},
    "m2_short_run": {},
    "m2_long_run": {"M2.e": 1},
    "m2_neck_short": {},
    "m2_neck_long": {"M2.e": 1},
    "m2_notch": {"M2.e": 1},
    "m2_three": {"M2.e": 2},
    "m2_hierarchy": {"M2.e": 1},
    "m2_slant_fail": {"M2.e": 1},
    "m2_slant_pass": {},

    # Metal3 to Metal5
    "m3_fail": {"M3.e": 1},
    "m3_pass": {},
    "m4_fail": {"M4.e": 1},
    "m4_pass": {},
    "m5_fail": {"M5.e": 1},
    "m5_pass": {},

    # 10 um lines on Metal3, space 0.5 and 0.6 um, width 10.0 and 10.5 um, run 10.0 and 10.1 um
    "m3_10um_fail": {"M3.f": 1},
    "m3_10um_pass": {},
    "m3_10um_narrow": {},
    "m3_10um_short_run": {},
    "m3_10um_long_run": {"M3.f": 1},

    # TopMetal2, space 4 and 5 um, width 5 and 6 um, run 50.0 and 50.1 um
    "tm2_fail": {"TM2.bR": 1},
    "tm2_pass": {},
    "tm2_narrow": {},
    "tm2_short_run": {},
    "tm2_long_run": {"TM2.bR": 1},
}
REFUSED = ["no_layers", "no_psd", "two_tops"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    result = subprocess.run([KLAYOUT_PYTHON, str(DRAW), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run(*paths):
    result = subprocess.run([KLAYOUT_PYTHON, str(RULES), *map(str, paths)],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    pattern = re.compile(r"(\S+) (\d+) violations\b")
    counts = [(match[1], int(match[2])) for match in map(pattern.match, lines) if match]
    return result.returncode, lines, counts


def test_every_drawn_case_is_expected(cases):
    drawn = sorted(path.stem for path in cases.glob("*.gds"))
    assert drawn == sorted(list(EXPECTED) + REFUSED)


@pytest.mark.parametrize("name", EXPECTED)
def test_case_counts(cases, name):
    code, lines, counts = run(cases / f"{name}.gds")
    expected = [(rule, EXPECTED[name].get(rule, 0)) for rule in RULE_NAMES]
    assert counts == expected, "\n".join(lines)
    failing = bool(EXPECTED[name])
    assert code == (1 if failing else 0)
    assert lines[-1] == ("FAIL" if failing else "PASS")


def test_part_beyond_reach_starts_at_20_um(cases):
    lines = run(cases / "lu_partial.gds")[1]
    assert "    at 21.000 0.000 to 22.000 1.000 um" in lines


def test_marker_spans_the_gap(cases):
    lines = run(cases / "m2_fail.gds")[1]
    assert "    at 100.500 0.000 to 100.700 20.000 um" in lines


def test_unused_layer_reported_absent(cases):
    lines = run(cases / "m2_pass.gds")[1]
    assert "TopMetal2 134/0 0 polygons, absent" in lines
    assert any(line.startswith("TM2.bR 0 violations") and "TopMetal2 absent" in line for line in lines)
    assert "Metal2 10/0 2 polygons" in lines


@pytest.mark.parametrize("name", REFUSED)
def test_refused_layout_fails(cases, name):
    code, lines, counts = run(cases / f"{name}.gds")
    assert code == 2
    assert counts == []
    assert any(line.startswith("error: ") for line in lines)
    assert lines[-1] == "FAIL"


def test_missing_gds_fails(tmp_path):
    code, lines, _ = run(tmp_path / "none.gds")
    assert code == 2
    assert lines[-1] == "FAIL"


@pytest.mark.parametrize("damage", ["truncated", "garbled", "text"])
def test_unreadable_gds_fails(cases, tmp_path, damage):
    good = (cases / "m2_pass.gds").read_bytes()
    if damage == "truncated":
        data = good[:len(good) // 2]
    elif damage == "garbled":
        data = bytearray(good)
        data[200:260] = b"\x00\xff" * 30
    else:
        data = b"this is not a stream file\n"
    path = tmp_path / f"{damage}.gds"
    path.write_bytes(bytes(data))
    code, lines, _ = run(path)
    assert code == 2
    assert any(line.startswith("error: cannot read") for line in lines)
    assert lines[-1] == "FAIL"


def test_no_argument_fails():
    code, lines, _ = run()
    assert code == 2
    assert lines[-1] == "FAIL"


@pytest.mark.parametrize("order", ["clean_first", "failing_first"])
def test_one_failing_gds_fails_the_run(cases, order):
    paths = [cases / "m2_pass.gds", cases / "lu_far.gds"]
    if order == "failing_first":
        paths.reverse()
    code, lines, counts = run(*paths)
    assert code == 1
    assert len(counts) == 2 * len(RULE_NAMES)
    assert sum(count for _, count in counts) == 1
    assert lines[-1] == "FAIL"


def test_missing_gds_beside_a_clean_one_fails(cases, tmp_path):
    code, lines, counts = run(cases / "m2_pass.gds", tmp_path / "none.gds")
    assert code == 2
    assert len(counts) == len(RULE_NAMES)
    assert lines[-1] == "FAIL"
