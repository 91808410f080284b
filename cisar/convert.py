# ------------------------------------------------------------------
# convert.py  figures of the whole-converter testbench
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from cisar import blocks
from cisar.dc import dc_errors, ideal_code
from cisar.model import predict_dc_codes
from cisar.offset import probe as trip_probe
from cisar.waveform import RecordError, crossings, print_figures, read_table, value_at

COLUMNS = [
    "clock", "power_down", "reset_n", "vddd_pin", "vdda_source", "vref_source",
    "track", "strobe", "outp", "outn", "valid", "cal_done", "code", "trim_code",
    "vdiff", "residue", "supply_current", "reference_current", "probe", "probe_input",
]

CONVERSIONS = 5
NOMINAL = [64, 288, 512, 736, 960]   # the codes whose centres the bench applies
SETTLE = 20e-9      # data and trim are read this long after their strobe
BEFORE_HOLD = 2e-9  # the input is read this long before track falls
RAIL = 0.1          # a decided output is within 10 % of vdda of its rail
PROBE_CODES = {1: 32, 2: 48}   # trim code held through each probe phase


def decided(outp, outn, vdda):
    """True where the two comparator outputs sit at opposite rails."""
    high_p = outp > (1 - RAIL) * vdda
    low_p = outp < RAIL * vdda
    high_n = outn > (1 - RAIL) * vdda
    low_n = outn < RAIL * vdda
    return (high_p & low_n) | (low_p & high_n)


def trim_figures(record, trim_code):
    """Trip points at codes 32 and 48, and the code that they imply.

    The probes run with cal low. The trim code on the pins is checked
    against each probe's code at its first strobe. Undecided probe
    strobes are counted apart from the conversions' own.
    """
    time = record["time"]
    vdda = float(np.median(record["vdda_source"]))
    view = {
        "time": time,
        "supply": record["vdda_source"],
        "strobe": record["strobe"],
        "probe": record["probe"],
        "input": record["probe_input"],
        "outp": record["outp"],
    }
    falls = crossings(time, record["strobe"], vdda / 2, rising=False)
    phase_at = np.rint(value_at(time, record["probe"], falls))

    trips = {}
    undecided = 0
    for phase, code in PROBE_CODES.items():
        mine = falls[phase_at == phase]
        if mine.size == 0:
            raise RecordError(f"the probe at trim code {code} has no strobe")
        held = float(value_at(time, record["trim_code"], mine[0]))
        if round(held) != code:
            raise RecordError(f"trim code {held:.0f} on the pins through the probe at code {code}")
        low, high, missed = trip_probe(view, phase)
        trips[code] = (low + high) / 2
        undecided += missed

    step = (trips[32] - trips[48]) / 16
    if step <= 0:
        raise RecordError(
            f"trip point {1e3 * trips[48]:.3f} mV at code 48 is not below {1e3 * trips[32]:.3f} mV at code 32"
        )
    implied = 32 + trips[32] / step
    return {
        "trip32_mv": 1e3 * trips[32],
        "trip48_mv": 1e3 * trips[48],
        "trim_step_mv": 1e3 * step,
        "implied_code": implied,
        "trim_code_error_steps": trim_code - implied,
        "probe_undecided": undecided,
    }


def analyse(record, vref, probes=True):
    """Figures of the record, with the held inputs and their codes."""
    time = record["time"]
    half_vddd = float(np.median(record["vddd_pin"])) / 2
    vdda = float(np.median(record["vdda_source"]))
    lsb = 2 * vref / 1024

    def rises(name, level):
        return crossings(time, record[name], level, rising=True)

    def falls(name, level):
        return crossings(time, record[name], level, rising=False)

    pd_release = falls("power_down", half_vddd)
    reset_release = rises("reset_n", half_vddd)
    valid = rises("valid", half_vddd)
    cal_done = rises("cal_done", half_vddd)
    track_end = falls("track", vdda / 2)
    if pd_release.size == 0:
        raise RecordError("pd never falls, so the macro never wakes")
    if reset_release.size == 0:
        raise RecordError("rst_n is never released")
    awake = max(pd_release[0], reset_release[0])

    figures = {}

    # valid while cal_done is low, including a cut conversion
    done_at_valid = value_at(time, record["cal_done"], valid)
    figures["valid_before_cal"] = int(np.sum(done_at_valid < half_vddd))

    # five DC conversions after the wake from power-down
    first = valid[valid > awake]
    if first.size < CONVERSIONS:
        raise RecordError(f"{first.size} valid codes after the wake, {CONVERSIONS} expected")
    first = first[:CONVERSIONS]

    codes = np.round(value_at(time, record["code"], first + SETTLE))
    # The switch's turn-off kicks the pins through the source resistance.
    held = np.array([track_end[track_end < instant][-1] for instant in first])
    vdiff = value_at(time, record["vdiff"], held - BEFORE_HOLD)
    errors = dc_errors(vdiff, codes, lsb)

    # named after the planned code nearest to each held input
    names = [NOMINAL[int(np.argmin(np.abs(np.array(NOMINAL) - held_code)))] for held_code in ideal_code(vdiff, lsb)]
    for nominal, code, error in zip(names, codes, errors["error_lsb"]):
        figures[f"code_{nominal}"] = int(code)
        figures[f"error_lsb_{nominal}"] = float(error)
    figures["fit_error_lsb"] = errors["fit_error_lsb"]
    figures["midscale_error_lsb"] = errors["midscale_lsb"]
    figures["gain_error_pct"] = errors["gain_pct"]
    figures["worst_error_fs_pct"] = errors["worst_fs_pct"]
    figures["wake_to_code_us"] = float((first[0] - pd_release[0]) * 1e6)

    trim_ready = cal_done[cal_done > awake]
    if trim_ready.size == 0:
        raise RecordError("cal_done never rises after the wake")
    figures["trim_code"] = int(round(value_at(time, record["trim_code"], trim_ready[0] + SETTLE)))

    # supply and reference power over four whole conversions
    window = (time >= first[0]) & (time < first[4])
    figures["analog_power_uw"] = float(
        np.mean(record["supply_current"][window] * record["vdda_source"][window]) * 1e6
    )
    figures["ref_power_uw"] = float(
        np.mean(record["reference_current"][window] * record["vref_source"][window]) * 1e6
    )

    # comparator state at each clock edge that ends a strobe, up to the probes
    probe_start = rises("probe", 0.5)
    if probe_start.size == 0:
        raise RecordError("the record never reaches the trip-point probes")
    edges = rises("clock", half_vddd)
    edges = edges[edges < probe_start[0]]
    strobed = value_at(time, record["strobe"], edges - 2e-9) > vdda / 2
    edges = edges[strobed]
    if edges.size == 0:
        raise RecordError("no strobe found in the record")
    settled = decided(value_at(time, record["outp"], edges), value_at(time, record["outn"], edges), vdda)
    figures["decisions"] = int(edges.size)
    figures["undecided"] = int(np.sum(~settled))

    # trim step and the code that the offset implies
    if probes:
        figures.update(trim_figures(record, figures["trim_code"]))

    return figures, names, vdiff, codes


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as name:
        print(f"convert: {name} is not set, run through signoff", file=sys.stderr)
        return 1

    # A mismatch sample feeds only rows that read no model figure, so it
    # leaves out the model's block runs, and a nominal run leaves out the
    # trip-point probes, which feed only the samples' row. Both keep CI
    # within its time.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        run = blocks.Run("run", blocks.BENCHES / "convert.sp", {"probes": int(sample)})
        blocks.simulate([run], folder, header, netlist)
        record = read_table(folder / "convert.dat", COLUMNS)
        figures, names, vdiff, codes = analyse(record, vref, probes=sample)

        if sample:
            print_figures(figures)
            return 0

        # the model's codes from this corner's block runs, at the trim code reached
        predicted = predict_dc_codes(folder, header, netlist, vdiff, figures["trim_code"])
    except (blocks.SimulationError, RecordError, ValueError) as problem:
        print(f"convert: {problem}", file=sys.stderr)
        return 1

    for nominal, code in zip(names, predicted):
        figures[f"model_code_{nominal}"] = int(code)
    figures["model_error_lsb"] = float(np.max(np.abs(np.asarray(predicted) - codes)))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
