# ------------------------------------------------------------------
# test_waveform.py  record reader and edge finder
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cisar.convert import COLUMNS, analyse, decided
from cisar.waveform import RecordError, crossings, read_table

CASES = Path(__file__).parent / "cases"


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="cut short"):
        read_table(CASES / "convert_truncated.dat", COLUMNS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_table(tmp_path / "convert.dat", COLUMNS)


def test_short_line_fails(tmp_path):
    lines = (CASES / "convert_truncated.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="line 4 has"):
        read_table(tmp_path / "short.dat", COLUMNS)


def test_missing_column_fails(tmp_path):
    (tmp_path / "few.dat").write_text("time clock\n0 0\n1e-9 1\n")
    with pytest.raises(RecordError, match="columns missing"):
        read_table(tmp_path / "few.dat", COLUMNS)


def test_garbled_field_fails(tmp_path):
    (tmp_path / "bad.dat").write_text("time clock\n0 0\n1e-9 x\n")
    with pytest.raises(RecordError, match="not a number"):
        read_table(tmp_path / "bad.dat", ["clock"])


def test_record_without_wake_fails(tmp_path):
    # three samples cut at a line boundary read, but hold no conversion
    lines = (CASES / "convert_truncated.dat").read_text().splitlines()[:3]
    (tmp_path / "early.dat").write_text("\n".join(lines) + "\n")
    record = read_table(tmp_path / "early.dat", COLUMNS)
    with pytest.raises(RecordError):
        analyse(record, 0.9)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-6, 1001)
    ramp = np.where(time < 0.5e-6, time, 1e-6 - time) * 1e6
    assert crossings(time, ramp, 0.25, rising=True) == pytest.approx([0.25e-6])
    assert crossings(time, ramp, 0.25, rising=False) == pytest.approx([0.75e-6])


def test_decided_needs_opposite_rails():
    outp = np.array([1.2, 0.0, 0.6, 1.2, 1.0])
    outn = np.array([0.0, 1.2, 0.6, 1.2, 0.0])
    assert list(decided(outp, outn, 1.2)) == [True, True, False, False, False]
