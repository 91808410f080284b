# ------------------------------------------------------------------
# test_offset.py  trip bracket and offset magnitude of a probe
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cisar.offset import COLUMNS, analyse, offset_magnitude, trip_bracket
from cisar.waveform import RecordError, read_table

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("low, high", [(-0.05e-3, 0.01e-3), (-0.01e-3, 0.05e-3)])
def test_worst_bound_of_either_sign(low, high):
    assert offset_magnitude(low, high) == pytest.approx(0.05e-3, abs=1e-12)


@pytest.mark.parametrize("low, high", [(-0.33e-3, -0.30e-3), (0.30e-3, 0.33e-3)])
def test_worst_bound_of_one_sign(low, high):
    assert offset_magnitude(low, high) == pytest.approx(0.33e-3, abs=1e-12)


def test_bracket_of_a_search():
    # A search of a trip point at +1.3 mV: 32 mV steps halving.
    trip, level, inputs = 1.3e-3, 0.0, []
    for step in 32e-3 * 0.5 ** np.arange(10):
        inputs.append(level)
        level += -step if level > trip else step
    inputs = np.array(inputs)
    low, high = trip_bracket(inputs, inputs > trip)
    assert low < trip < high
    assert high - low <= 2 * 32e-3 * 0.5 ** 9


def test_bracket_out_of_range_fails():
    with pytest.raises(RecordError, match="one way"):
        trip_bracket([0.0, 0.032, 0.048], [True, True, True])


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="cut short"):
        read_table(CASES / "calibrate_truncated.dat", COLUMNS)


def test_search_unfinished_fails():
    # probe starts at 1 us while cal_done is still low
    time = np.linspace(0, 2e-6, 201)
    record = {
        "time": time,
        "input": np.zeros_like(time),
        "outp": np.zeros_like(time),
        "strobe": np.zeros_like(time),
        "probe": (time > 1e-6).astype(float),
        "cal_done": (time > 1.5e-6).astype(float),
        "supply": np.full_like(time, 1.2),
        "trim_code": np.full_like(time, 32.0),
    }
    with pytest.raises(RecordError, match="cal_done is still low"):
        analyse(record)
