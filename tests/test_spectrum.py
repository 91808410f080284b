# ------------------------------------------------------------------
# test_spectrum.py  SNDR, THD, DNL and INL of synthetic records
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cisar.spectrum import linearity, read_codes, sndr, thd
from cisar.waveform import RecordError

CASES = Path(__file__).parent / "cases"
POINTS = 4096
CYCLES = 2039
MIDDLE = 511.5


def sine(amplitude, harmonic_dbc=None, noise=0.0, seed=1):
    """A quantised 10-bit sine in LSB, with a third harmonic and noise."""
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS + 0.3
    wave = amplitude * np.sin(phase)
    if harmonic_dbc is not None:
        wave += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase)
    wave += np.random.default_rng(seed).normal(0.0, noise, POINTS)
    return np.clip(np.floor(MIDDLE + wave + 0.5), 0, 1023)


def expected_db(amplitude, harmonic_dbc, noise):
    """Signal over noise, quantisation and harmonic power, in LSB2."""
    signal = amplitude**2 / 2
    harmonic = signal * 10 ** (harmonic_dbc / 10)
    return 10 * np.log10(signal / (noise**2 + 1 / 12 + harmonic))


# ------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------

def test_sndr_of_known_noise_and_harmonic():
    # The harmonic carries about two thirds of the error power, so a
    # lost harmonic bin reads 4.8 dB high and power counted twice or
    # half reads 3 dB off.
    result = sndr(sine(485, harmonic_dbc=-50, noise=0.7), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected_db(485, -50, 0.7), abs=0.25)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)


def test_sndr_of_quantisation_alone():
    assert sndr(sine(485, noise=0.3), CYCLES)["sndr_db"] == pytest.approx(
        expected_db(485, -200, 0.3), abs=0.25
    )


def test_thd_of_known_harmonic():
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    wave = np.sin(phase) + 10 ** (-66 / 20) * np.sin(3 * phase) + 10 ** (-72 / 20) * np.sin(2 * phase)
    total = 10 * np.log10(10 ** -6.6 + 10 ** -7.2)
    assert thd(wave, CYCLES) == pytest.approx(total, abs=0.01)


def test_clipped_sine_fails():
    with pytest.raises(RecordError, match="clipped"):
        sndr(sine(530), CYCLES)


def test_sine_at_the_top_code_fails():
    codes = sine(485)
    codes[17] = 1023
    with pytest.raises(RecordError, match="code 0 or 1023"):
        sndr(codes, CYCLES)


def test_clipped_sine_falls_as_computed():
    # A sine 6 % past full scale, its error power taken in the time
    # domain against a least-squares sine at the known frequency.
    amplitude = 1.06 * 512
    codes = sine(amplitude, noise=0.3)
    phase = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(POINTS)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    computed = 10 * np.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(residual**2))

    clipped = sndr(codes, CYCLES, clipped=True)["sndr_db"]
    assert clipped == pytest.approx(computed, abs=0.05)
    assert clipped < sndr(sine(485, noise=0.3), CYCLES)["sndr_db"] - 15


def test_incoherent_record_fails():
    with pytest.raises(RecordError, match="bin"):
        sndr(sine(485), CYCLES + 2)


def test_truncated_sine_record_fails():
    with pytest.raises(RecordError, match="cut short"):
        read_codes(CASES / "sine_truncated.txt", POINTS)


def test_short_sine_record_fails(tmp_path):
    lines = (CASES / "sine_truncated.txt").read_text().splitlines()[:-1]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="4096 expected"):
        read_codes(tmp_path / "short.txt", POINTS)


def test_garbled_code_fails():
    with pytest.raises(RecordError, match="line 1001 is not a code"):
        read_codes(CASES / "ramp_garbled.txt")


def test_fractional_code_fails():
    codes = sine(485)
    codes[5] += 0.5
    with pytest.raises(RecordError, match="whole code"):
        sndr(codes, CYCLES)


# ------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------

def ramp(points_per_code=16):
    level = np.linspace(-4, 1028, 1032 * points_per_code)
    return np.clip(np.floor(level), 0, 1023).astype(int)


def test_ideal_ramp_is_linear():
    result = linearity(ramp())
    assert result["dnl_lsb"] < 0.01
    assert result["inl_lsb"] < 0.01
    assert result["missing"] == 0


def test_one_missing_code():
    codes = ramp()
    codes[codes == 300] = 299
    result = linearity(codes)
    assert result["missing"] == 1
    assert result["dnl"][300 - 1] == pytest.approx(-1)
    assert result["dnl"][299 - 1] == pytest.approx(1, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(1, abs=0.01)
    assert result["inl"][299] == pytest.approx(1, abs=0.01)


def test_ramp_cut_short_fails():
    codes = ramp()
    with pytest.raises(RecordError, match="both code 0 and code 1023"):
        linearity(codes[: codes.size // 2])


def test_falling_record_fails():
    codes = ramp()
    with pytest.raises(RecordError, match="ramp"):
        linearity(np.random.default_rng(3).permutation(codes))
