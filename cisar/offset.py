# ------------------------------------------------------------------
# offset.py  comparator offset before and after the wake trim
# ------------------------------------------------------------------

# Post script of the calibrate bench. The record holds the bench's
# differential input (input), the comparator's outp, its strobe, the
# probe phase (0 during the controller's search, 1 while the trip point
# is probed at the code the search reached, 2 while it is probed at
# mid code 32), cal_done and the trim code on the controller's pins.

import os
import sys
from pathlib import Path

import numpy as np

from cisar.waveform import RecordError, crossings, print_figures, read_table, value_at

COLUMNS = ["input", "outp", "strobe", "probe", "cal_done", "supply", "trim_code"]

READ_BEFORE_FALL = 1e-9   # a decision is read this long before its strobe falls
RAIL = 0.1                # a decided output is within 10 % of vdda of its rail


def trip_bracket(inputs, decisions):
    """Bounds of the trip point from one successive approximation.

    decisions are True where outp went high, that is where the input was
    above the trip point. Returns (low, high): the largest input decided
    low and the smallest decided high. Noise near the trip point can
    leave low above high; the trip point is then somewhere in between
    all the same.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise RecordError("every decision of a probe went one way, so the trip point is outside its range")
    return float(inputs[~decisions].max()), float(inputs[decisions].min())


def offset_magnitude(low, high):
    """The larger magnitude of the two bounds: the worst the offset can be."""
    return max(abs(low), abs(high))


def probe(record, phase):
    """Trip bracket of one probe phase, in volts, and its undecided count."""
    time = record["time"]
    vdda = float(np.median(record["supply"]))
    falls = crossings(time, record["strobe"], vdda / 2, rising=False)
    phase_at = np.rint(value_at(time, record["probe"], falls))
    falls = falls[phase_at == phase]
    if falls.size < 4:
        raise RecordError(f"probe {phase} has {falls.size} strobes, too few for a trip point")

    instants = falls - READ_BEFORE_FALL
    inputs = value_at(time, record["input"], instants)
    outp = value_at(time, record["outp"], instants)
    undecided = int(np.sum((outp > RAIL * vdda) & (outp < (1 - RAIL) * vdda)))
    low, high = trip_bracket(inputs, outp > vdda / 2)
    return low, high, undecided


def analyse(record):
    time = record["time"]
    starts = crossings(time, record["probe"], 0.5, rising=True)
    if starts.size == 0:
        raise RecordError("the record never reaches the first probe")
    if value_at(time, record["cal_done"], starts[0]) < 0.5:
        raise RecordError("cal_done is still low when the bench takes the strobe")

    figures = {"trim_code": int(round(float(value_at(time, record["trim_code"], starts[0]))))}
    undecided = 0
    for phase, name in ((1, "after"), (2, "before")):
        low, high, missed = probe(record, phase)
        undecided += missed
        figures[f"trip_{name}_mv"] = 1e3 * (low + high) / 2
        figures[f"offset_{name}_mv"] = 1e3 * offset_magnitude(low, high)
    figures["probe_undecided"] = undecided
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: SIGNOFF_DIR is not set, run through signoff", file=sys.stderr)
        return 1
    try:
        record = read_table(Path(folder) / "calibrate.dat", COLUMNS)
        figures = analyse(record)
    except RecordError as problem:
        print(f"offset: {problem}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
