# ------------------------------------------------------------------
# test_reduce.py  merging the fingers of an extracted netlist
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_merge_with_drain_and_source_exchanged():
    lines, count = reduce.reduce((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    merged = devices(lines)
    assert count == 2
    terminals, values = merged["X0"]
    assert terminals == ["a", "g", "s", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(2e-6)
    assert values["ng"] == "2"
    # X1 is drawn the other way round: its source is X0's drain
    assert float(values["ad"]) == pytest.approx(0.2e-12)
    assert float(values["as"]) == pytest.approx(0.4e-12)


def test_other_length_stays_apart_and_dummy_goes():
    lines, _ = reduce.reduce((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    merged = devices(lines)
    assert "X2" in merged and float(merged["X2"][1]["w"]) == pytest.approx(1e-6)
    assert "X3" not in merged
    assert any(line.startswith("Cw0") for line in lines)


def test_unequal_finger_widths_stay_apart():
    lines, count = reduce.reduce((CASES / "unequal_fingers.spice").read_text().splitlines(keepends=True))
    merged = devices(lines)
    assert count == 4

    # wider finger first
    assert float(merged["X0"][1]["w"]) == pytest.approx(0.75e-6)
    assert merged["X0"][1]["ng"] == "1"

    # narrower finger first, joined by a device of the same finger width
    assert float(merged["X1"][1]["w"]) == pytest.approx(1.5e-6)
    assert merged["X1"][1]["ng"] == "3"
    assert float(merged["X2"][1]["w"]) == pytest.approx(0.5e-6)
    assert float(merged["X3"][1]["w"]) == pytest.approx(0.75e-6)
    assert "X4" not in merged


def test_zero_areas_kept():
    lines = reduce.keep_areas((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    _, values = devices(lines)["X1"]
    assert float(values["as"]) == pytest.approx(reduce.LEAST_AREA)
    assert values["ad"] == "0.1p" and values["ps"] == "0"
    assert lines[0].startswith("* two fingers")


def test_merged_fingers_keep_their_fringe():
    lines, _ = reduce.reduce((CASES / "fingers.spice").read_text().splitlines(keepends=True))
    fringe = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Cfringe")}
    assert fringe == {("g", "a"): pytest.approx(1.98e-16), ("g", "s"): pytest.approx(1.98e-16)}


def test_garbled_value_fails():
    text = (CASES / "fingers.spice").read_text().replace("w=1u l=0.13u", "w=1x l=0.13u")
    with pytest.raises(ValueError):
        reduce.reduce(text.splitlines(keepends=True))


def capacitors(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] == "C":
            key = frozenset(fields[1:3])
            found[key] = found.get(key, 0.0) + reduce.number(fields[3])
    return found


def test_small_couplings_go_to_ground_at_both_ends():
    lines = (CASES / "couplings.spice").read_text().splitlines(keepends=True)
    grounded, moved = reduce.ground_small(lines, 1e-16, {"top"})
    found = capacitors(grounded)
    assert moved == 1
    assert found[frozenset(("a", "b"))] == pytest.approx(4e-16)
    assert found[frozenset(("top", "a"))] == pytest.approx(2e-17)
    assert found[frozenset(("a", "vss"))] == pytest.approx(1.05e-15)
    assert found[frozenset(("b", "vss"))] == pytest.approx(2.05e-15)
    assert sum(found.values()) == pytest.approx(sum(capacitors(lines).values()) + 5e-17)
    assert grounded[-1].startswith(".ends")
