# ------------------------------------------------------------------
# spectrum.py  SNDR, THD, DNL and INL of code records
# ------------------------------------------------------------------

from math import gcd
from pathlib import Path

import numpy as np

from cisar.waveform import RecordError

BITS = 10


def check_codes(codes, points=None, bits=BITS):
    """Codes as an integer array, or RecordError for a garbled record."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the record holds a value that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise RecordError("the record is not a single column of codes")
    if points is not None and values.size != points:
        raise RecordError(f"the record holds {values.size} codes, {points} expected")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds a value that is not finite")
    if np.any(values != np.round(values)):
        raise RecordError("the record holds a value that is not a whole code")
    if values.min() < 0 or values.max() > 2**bits - 1:
        raise RecordError(f"the record holds a code outside 0 to {2**bits - 1}")
    return values.astype(int)


def read_codes(path, points=None, bits=BITS):
    """Codes from a file of one code a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = path.read_text()
    if not text.endswith("\n"):
        raise RecordError(f"{path}: record ends inside a line, so it was cut short")
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            values.append(float(line))
        except ValueError:
            raise RecordError(f"{path}: line {number} is not a code") from None
    return check_codes(values, points, bits)


# ------------------------------------------------------------------
# Coherent sine
# ------------------------------------------------------------------

def _power(values, cycles):
    """Two-sided power spectrum of a coherent record, and its bins."""
    points = values.size
    if not 0 < cycles < points / 2:
        raise RecordError(f"{cycles} cycles do not fit a record of {points} points below Nyquist")
    if gcd(cycles, points) != 1:
        raise RecordError(f"{cycles} cycles in {points} points repeat the same samples")
    power = np.abs(np.fft.fft(values - np.mean(values))) ** 2
    peak = int(np.argmax(power[1:points // 2 + 1])) + 1
    if peak != cycles:
        raise RecordError(f"the largest tone is in bin {peak}, not in bin {cycles}")
    return power


def sndr(codes, cycles, bits=BITS, clipped=False):
    """SNDR and ENOB of a coherent sine record of codes.

    A record that reaches the end codes has clipped, and its SNDR would
    describe the clipping, so it fails unless clipped is set.
    """
    codes = check_codes(codes, bits=bits)
    if not clipped and (codes.min() == 0 or codes.max() == 2**bits - 1):
        raise RecordError(f"the sine reaches code 0 or {2**bits - 1}, so it clipped")
    power = _power(codes.astype(float), cycles)
    signal = power[cycles] + power[codes.size - cycles]
    rest = np.sum(power) - signal
    if rest <= 0:
        raise RecordError("the record has no noise or distortion at all")
    ratio_db = 10 * np.log10(signal / rest)
    return {"sndr_db": float(ratio_db), "enob": float((ratio_db - 1.76) / 6.02)}


def thd(values, cycles, harmonics=9):
    """THD in dB of a coherent sine record, harmonics 2 up, aliases folded."""
    values = np.asarray(values, dtype=float)
    power = _power(values, cycles)
    points = values.size
    signal = power[cycles] + power[points - cycles]
    distortion = 0.0
    for order in range(2, harmonics + 1):
        alias = (order * cycles) % points
        if alias in (0, cycles, points - cycles):
            continue
        distortion += power[alias] + power[points - alias] if alias != points // 2 else power[alias]
    return float(10 * np.log10(distortion / signal))


# ------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------

def linearity(codes, bits=BITS):
    """DNL and INL in LSB from the code density of a ramp.

    The ramp must run past both end codes, whose bins are open, so a
    record cut short fails. dnl[k] belongs to code k + 1, and inl[k] to
    the transition from code k to k + 1, against the line through the
    end transitions.
    """
    codes = check_codes(codes, bits=bits)
    top = 2**bits - 1
    if codes.min() != 0 or codes.max() != top:
        raise RecordError(f"the ramp does not reach both code 0 and code {top}")
    if np.mean(np.diff(codes) < 0) > 0.25:
        raise RecordError("the record does not rise as a ramp")

    hits = np.bincount(codes, minlength=top + 1)[1:top].astype(float)
    width = hits / np.mean(hits)
    dnl = width - 1

    # the transition from code 0 to 1 is the origin
    transitions = np.concatenate([[0.0], np.cumsum(width)])
    line = np.linspace(0, transitions[-1], transitions.size)
    inl = transitions - line
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing": int(np.sum(hits == 0)),
    }
