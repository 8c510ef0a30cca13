"""Raw file reader"""
from pathlib import Path

import numpy as np
import pytest

from narsen import rawfile

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name", ["step.raw", "step_ascii.raw"])
def test_reads_a_known_step(name):
    vectors = rawfile.read(CASES / name)
    assert set(vectors) == {"time", "v(ovp)"}
    assert vectors["time"][-1] == pytest.approx(1e-6)
    assert np.count_nonzero(vectors["v(ovp)"] > 1.65) == 50


def test_reads_a_complex_pole():
    vectors = rawfile.read(CASES / "pole.raw")
    assert np.iscomplexobj(vectors["loop"])
    frequency = vectors["frequency"].real
    assert frequency[0] == pytest.approx(10)
    corner = np.interp(1e3, frequency, np.abs(vectors["loop"]))
    assert corner == pytest.approx(1000 / np.sqrt(2), rel=0.02)


@pytest.mark.parametrize("name", ["garbled.raw", "cut.raw", "missing.raw"])
def test_bad_files_fail(name):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / name)
