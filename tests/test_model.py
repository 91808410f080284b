# ------------------------------------------------------------------
# test_model.py  behavioural model on synthetic block results
# ------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from cisar.dc import ideal_code
from cisar.blocks import Run, SimulationError
from cisar.model import (
    KICK_PATHS, Converter, DacCells, HoldLeak, SamplingFit, SplitDac, StrobeKick, TrimCurve, cmim_sigma,
    held_trip, wake_search,
)

VREF = 0.9
LSB = 2 * VREF / 1024


def ideal_steps():
    return VREF / 4 * 2.0 ** np.arange(9) / 256


# ------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------

def test_dac_cells_of_the_netlist():
    cells = DacCells()
    counts = [len(cells.units[bit]) for bit in range(cells.bits)]
    assert counts == [1, 2, 4, 8, 1, 2, 4, 8, 16]
    assert [cells.side[bit] for bit in range(9)] == ["lsb"] * 4 + ["top"] * 5
    assert len(cells.bridge) == 1 and len(cells.termination) == 1
    # sized above 16/15 of a unit for the drawn lsbtop's load
    assert 16 / 15 < sum(cells.bridge) / cells.unit_area < 17 / 15


def test_sampling_load_holds_every_unit():
    load = DacCells().sampling_load(1e-3, 5e-15).splitlines()
    assert load[0].startswith(".subckt sampling_load")
    # bits, termination, bridge and the vcm decoupling
    assert sum("cap_cmim" in line for line in load) == 31 + 15 + 1 + 1 + 1
    assert sum(line.startswith("rswitch_") for line in load) == 9


def synthetic_dac(parasitic_top, parasitic_lsb):
    """Steps of a half with the given parasitics, in units of Cu."""
    cells = DacCells()
    model = SplitDac(cells, ideal_steps(), VREF / 2)
    model.parasitic_top, model.parasitic_lsb = parasitic_top, parasitic_lsb
    return cells, model.weights(model.nominal())


def test_split_dac_finds_its_parasitics():
    cells, steps = synthetic_dac(0.65, 0.12)
    fitted = SplitDac(cells, steps, VREF / 2)
    assert fitted.parasitic_top == pytest.approx(0.65, rel=1e-9)
    assert fitted.parasitic_lsb == pytest.approx(0.12, rel=1e-9)
    assert fitted.reference == pytest.approx(steps, rel=1e-12)


def test_split_dac_without_parasitics_is_binary():
    cells, steps = synthetic_dac(0.0, 0.0)
    bridge = sum(cells.bridge) / cells.unit_area
    # each LSB unit reaches top through the bridge in series with the 16
    # units on lsbtop, so it weighs bridge / (16 + bridge) of an MSB unit
    assert steps[:4] / steps[4] == pytest.approx(np.array([1, 2, 4, 8]) * bridge / (16 + bridge), rel=1e-3)
    assert steps[4:] == pytest.approx(VREF / 2 / 32 * np.array([1, 2, 4, 8, 16]), rel=1e-3)


def test_mismatch_spread_follows_the_kit():
    cells, steps = synthetic_dac(0.65, 0.12)
    dac = SplitDac(cells, steps, VREF / 2)
    generator = np.random.default_rng(5)
    draws = np.array([dac.with_mismatch(0.01, generator) for _ in range(2000)])
    assert np.mean(draws, axis=0) == pytest.approx(steps, rel=2e-4)

    # bit 8 against bit 7 is 24 units against 8 of the rest in its ratio
    ratio = draws[:, 8] / draws[:, 7]
    sigma_unit = 0.01 / np.sqrt(min(cells.units[8]))
    assert np.std(ratio) / np.mean(ratio) == pytest.approx(sigma_unit * np.sqrt(1 / 16 + 1 / 8), rel=0.1)


def test_kit_mismatch_coefficient(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/cornerCAP.lib cap_typ\n")
    assert cmim_sigma(header) == pytest.approx(0.01)


# ------------------------------------------------------------------
# Sampling and leakage
# ------------------------------------------------------------------

def test_sampling_fit_recovers_error_and_time_constant():
    generator = np.random.default_rng(2)
    inputs = generator.uniform(0.05, 0.85, 60)
    slopes = generator.uniform(-1.3e6, 1.3e6, 60)
    x = (inputs - 0.45) / 0.4

    def truth(x, slopes):
        return -7e-3 + 1e-3 * x**3 - 0.2e-3 * x**5 - slopes * (0.5e-9 + 0.1e-9 * x + 0.05e-9 * x**2)

    fit = SamplingFit(inputs, slopes, truth(x, slopes), 0.45, 0.4)
    assert np.max(np.abs(fit.residual)) < 1e-10
    assert fit.tau(np.array([0.05, 0.45, 0.85])) == pytest.approx([0.45e-9, 0.5e-9, 0.65e-9])
    assert fit.error(0.65, 1e5) == pytest.approx(truth(0.5, 1e5))


def test_hold_leak_reads_its_table():
    inputs, tops = np.meshgrid(np.linspace(0, 0.9, 10), np.linspace(0, 0.9, 4), indexing="ij")
    current = 1e-9 * (inputs - tops)
    leak = HoldLeak(inputs.ravel(), tops.ravel(), current.ravel(), 62.5e-9, 1.25e-12)
    assert leak.step(0.335, 0.45) == pytest.approx(1e-9 * (0.335 - 0.45) * 62.5e-9 / 1.25e-12)


# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------

def test_ideal_converter_gives_the_ideal_codes():
    converter = Converter(ideal_steps(), ideal_steps(), None, None, 0.0)
    codes = np.array([1, 64, 288, 511, 512, 736, 960, 1022])
    vdiff = (codes - 511.5) * LSB
    assert np.array_equal(converter.convert(VREF / 2 + vdiff / 2, VREF / 2 - vdiff / 2), codes)
    assert np.array_equal(np.floor(ideal_code(vdiff, LSB) + 0.5), codes)


def test_trip_point_shifts_the_transfer():
    # inputs 0.8 LSB into their codes
    vdiff = (np.array([100, 700]) - 511.5 + 0.3) * LSB
    for trip, codes in ((0.0, [100, 700]), (0.7 * LSB, [100, 700]), (0.9 * LSB, [99, 699])):
        converter = Converter(ideal_steps(), ideal_steps(), None, None, trip)
        assert list(converter.convert(VREF / 2 + vdiff / 2, VREF / 2 - vdiff / 2)) == codes


def test_gain_of_attenuated_steps():
    converter = Converter(0.98 * ideal_steps(), 0.98 * ideal_steps(), None, None, 0.0)
    vdiff = (np.array([64, 960]) - 511.5) * LSB
    codes = converter.convert(VREF / 2 + vdiff / 2, VREF / 2 - vdiff / 2)
    assert list(codes) == list(np.floor(511.5 + (np.array([64, 960]) - 511.5) / 0.98 + 0.5).astype(int))


def test_settled_kick_is_a_weight_error():
    # an offset that every later decision sees, from the cycle a bit
    # switched on, moves the decisions as half of it on each half's step
    offsets = np.linspace(-0.6e-3, 1.4e-3, 9)
    kicked = Converter(ideal_steps(), ideal_steps(), None, None, 0.0, strobe_kick=StrobeKick(offsets, offsets))
    weighted = Converter(ideal_steps() + offsets / 2, ideal_steps() + offsets / 2, None, None, 0.0)
    vdiff = np.random.default_rng(3).uniform(-0.99 * VREF, 0.99 * VREF, 20000)
    assert np.array_equal(kicked.convert(VREF / 2 + vdiff / 2, VREF / 2 - vdiff / 2),
                          weighted.convert(VREF / 2 + vdiff / 2, VREF / 2 - vdiff / 2))


def test_new_kick_only_in_its_own_cycle():
    # bit 9 decides high and sends bit 8's P capacitor to vrefn, which
    # leaves +0.5 mV for the decision of bit 8
    vdiff = np.array([VREF / 2 + 0.5e-3])
    offset = np.zeros(9)
    offset[8] = 1e-3
    plain = Converter(ideal_steps(), ideal_steps(), None, None, 0.0)
    new = Converter(ideal_steps(), ideal_steps(), None, None, 0.0, strobe_kick=StrobeKick(offset, np.zeros(9)))
    settled = Converter(ideal_steps(), ideal_steps(), None, None, 0.0, strobe_kick=StrobeKick(np.zeros(9), offset))
    bit8 = [(converter.convert(VREF / 2 + vdiff / 2, VREF / 2 - vdiff / 2)[0] >> 8) & 1
            for converter in (plain, new, settled)]
    assert bit8 == [1, 0, 1]


def test_kick_fit_recovers_its_offsets():
    new = np.array([0, 0, 0, 0, 0.05, 0.3, -0.2, 0.5, 0.3]) * 1e-3
    settled = np.array([0, 0, 0, 0, 0, 0.1, 0.35, -0.4, 0.6]) * 1e-3
    offsets = []
    for signs in KICK_PATHS:
        # decisions 1 to 5 of the path: the newest bit, then the settled ones
        for decision in range(1, 6):
            newest = 9 - decision
            total = new[newest] * signs[8 - newest]
            total += sum(settled[bit] * signs[8 - bit] for bit in range(newest + 1, 9))
            offsets.append(total)
    fitted = StrobeKick.fit(offsets)
    assert fitted.new == pytest.approx(new, abs=1e-12)
    assert fitted.settled == pytest.approx(settled, abs=1e-12)
    assert fitted.residual < 1e-12


def test_held_trip_follows_the_gain_stage():
    kick = StrobeKick(np.zeros(9), np.zeros(9), quiet=2e-3, gain=10.0)
    trim = Run("model_trim", "model_trim.sp")
    # the last strobe of search 0 ran 20 uV above the trip point of -485 uV
    trim.log = "trip 0 -485.0\ntrip_gain 0 -465.0 -1287.0\n"
    # the latch flips at -1.487 mV in the trim run, reached in the held DAC at -348.7 uV
    assert held_trip(trim, 0, -485e-6, kick) == pytest.approx(-348.7e-6, abs=1e-9)
    with pytest.raises(SimulationError):
        held_trip(trim, 1, -485e-6, kick)


# ------------------------------------------------------------------
# Wake trim
# ------------------------------------------------------------------

def offset_curve(offset, step=0.6e-3, shift=0.45e-3):
    """Trip points of a comparator with the given offset at code 32."""
    return TrimCurve([0, 63], [offset + shift + 32 * step, offset + shift - 31 * step], shift)


def last_code_above_zero(curve):
    codes = np.arange(64)
    above = codes[curve.trip(codes, cal=True) > 0]
    return int(above.max()) if above.size else 0


@pytest.mark.parametrize("offsets", [(4.3e-3, -2.9e-3), (-2.9e-3, 4.3e-3)])
def test_search_offsets_of_unequal_sign(offsets):
    for offset in offsets:
        curve = offset_curve(offset)
        code = wake_search(curve, 0.0, None, 1)[0]
        assert code == last_code_above_zero(curve)
        assert -curve.step <= curve.trip(code, cal=True) <= curve.step
        assert abs(curve.trip(code)) < curve.step


class ScriptedNoise:
    """Noise that reads a fixed sequence of signs, one per vote."""

    def __init__(self, signs):
        self.signs = list(signs)

    def normal(self, mean, sigma, size):
        return np.full(size, self.signs.pop(0) * sigma)


def test_majority_in_every_order():
    flat = TrimCurve([0, 63], [0.0, 0.0], 0.0)
    # high low high, low high high and high high low drop their bits;
    # low high low, high low low and low low high keep them
    votes = [1, -1, 1, -1, 1, 1, 1, 1, -1, -1, 1, -1, 1, -1, -1, -1, -1, 1]
    assert wake_search(flat, 1e-3, ScriptedNoise(votes), 1)[0] == 0b000111

    # one vote a step reads only the first of each three
    assert wake_search(flat, 1e-3, ScriptedNoise(votes[::3]), 1, votes=1)[0] == 0b010101
