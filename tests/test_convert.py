# ------------------------------------------------------------------
# test_convert.py  trip-point probes of the convert testbench
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from cisar.convert import trim_figures
from cisar.waveform import RecordError, read_table

CASES = Path(__file__).parent / "cases"
PROBE_COLUMNS = ["vdda_source", "strobe", "outp", "probe", "probe_input", "trim_code"]


def probes(name):
    return read_table(CASES / name, PROBE_COLUMNS)


def test_figures_of_two_probes():
    # trip points of +1.3 mV at code 32 and -6.7 mV at code 48
    figures = trim_figures(probes("convert_probes.dat"), 35)
    assert figures["trip32_mv"] == pytest.approx(1.3, abs=0.07)
    assert figures["trip48_mv"] == pytest.approx(-6.7, abs=0.07)
    assert figures["trim_step_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["implied_code"] == pytest.approx(34.6, abs=0.2)
    assert figures["trim_code_error_steps"] == pytest.approx(35 - figures["implied_code"])
    assert figures["probe_undecided"] == 0


def test_probe_out_of_reach_fails():
    # the trip point at code 48 lies at -80 mV, beyond the 64 mV reach
    with pytest.raises(RecordError, match="one way"):
        trim_figures(probes("convert_probe_one_way.dat"), 35)


def test_code_not_held_fails():
    record = probes("convert_probes.dat")
    record["trim_code"][:] = 32
    with pytest.raises(RecordError, match="through the probe at code 48"):
        trim_figures(record, 35)


def test_step_of_wrong_sign_fails():
    # the two probes swapped: code 48 above code 32
    record = probes("convert_probes.dat")
    record["probe"] = 3 - record["probe"]
    record["probe"][record["probe"] > 2.5] = 0
    record["trim_code"] = 80 - record["trim_code"]
    with pytest.raises(RecordError, match="not below"):
        trim_figures(record, 35)
