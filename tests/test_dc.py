# ------------------------------------------------------------------
# test_dc.py  known answers of the DC code errors
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cisar.dc import dc_errors, ideal_code

CASES = Path(__file__).parent / "cases"
LSB = 2 * 0.9 / 1024


def load(name):
    table = np.loadtxt(CASES / name, delimiter=",", comments="#", skiprows=2)
    return table[:, 0] * LSB, table[:, 1]


def test_ideal_code_at_centres():
    vdiff = (np.array([64, 512, 960]) - 511.5) * LSB
    assert ideal_code(vdiff, LSB) == pytest.approx([64, 512, 960])


def test_gain_and_offset():
    # gain +2 %, offset +3 LSB, so every code lies on its line
    vdiff, codes = load("dc_gain.csv")
    result = dc_errors(vdiff, codes, LSB)
    assert result["gain_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["fit_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["midscale_lsb"] == pytest.approx(3.01, abs=1e-6)
    # 0.02 * 448.5 + 3 = 11.97 LSB at code 960
    assert result["worst_fs_pct"] == pytest.approx(11.97 / 1024 * 100, abs=1e-6)


def test_gain_sign():
    vdiff, codes = load("dc_gain.csv")
    mirrored = 2 * ideal_code(vdiff, LSB) - codes
    result = dc_errors(vdiff, mirrored, LSB)
    assert result["gain_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert result["midscale_lsb"] == pytest.approx(-3.01, abs=1e-6)


def test_bow():
    # The bump sits at the mean input, so the slope stays ideal, the line
    # rises by 2/5 LSB and the mid-scale code is 1.6 LSB above it.
    vdiff, codes = load("dc_bow.csv")
    result = dc_errors(vdiff, codes, LSB)
    assert result["gain_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["fit_error_lsb"] == pytest.approx(1.6, abs=1e-6)
    assert result["midscale_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert result["worst_fs_pct"] == pytest.approx(2 / 1024 * 100, abs=1e-6)


@pytest.mark.parametrize("errors", [[5, 0, 0, 0, -7], [-7, 0, 0, 0, 5]])
def test_worst_error_of_either_sign(errors):
    vdiff, _ = load("dc_bow.csv")
    codes = ideal_code(vdiff, LSB) + np.array(errors)
    result = dc_errors(vdiff, codes, LSB)
    assert result["worst_fs_pct"] == pytest.approx(7 / 1024 * 100, abs=1e-9)


def test_no_midscale_input():
    vdiff, codes = load("dc_bow.csv")
    with pytest.raises(ValueError):
        dc_errors(vdiff[[0, 1, 3, 4]], codes[[0, 1, 3, 4]], LSB)
