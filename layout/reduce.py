# ------------------------------------------------------------------
# reduce.py  merge parallel fingers of an extracted netlist
# ------------------------------------------------------------------

import re
import sys

SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
EXCHANGED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

# The kit's MOS subcircuit puts its own estimate in place of as, ad, ps
# and pd wherever as is at most 1e-50. Magic gives a node's diffusion to
# one finger and zero to the others, so a zero area is written as 1 nm^2
# to keep Magic's junctions.
LEAST_AREA = 1e-18

# Outer gate fringe of the kit's LV cards, per side and per metre of
# finger width, with its width offset (cfrw and dwq in
# sg13g2_moslv_parm.lib). The card divides cfrw by ng, so a device of
# ng fingers carries the fringe of a single finger. A merged device gets
# the fringe of its other fingers as capacitors to keep the gate load
# of Magic's fingers. The HV cards have no fringe when pre_layout=0.
FRINGE = {
    "sg13_lv_nmos": (2e-16 / 1e-6, -1e-8),
    "sg13_lv_pmos": (1e-16 / 1e-6, 1.5e-8),
}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    """Terminals, model and values of a MOS line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "=" in fields[5]:
        return None
    values = dict(field.split("=", 1) for field in fields[6:])
    return fields[0], fields[1:5], fields[5], values


def write(name, terminals, model, values):
    text = " ".join(f"{key}={value}" for key, value in values.items())
    return f"{name} {' '.join(terminals)} {model} {text}\n"


def keep_areas(lines):
    """Give every zero junction area the least area, so that the kit keeps Magic's values."""
    kept = []
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, terminals, model, values = found
        for key in ("as", "ad"):
            if number(values.get(key, "0")) <= 0.0:
                values[key] = f"{LEAST_AREA:g}"
        kept.append(write(name, terminals, model, values))
    return kept


def reduce(lines):
    """Merge MOS fingers of one model, length and finger width that share every terminal.

    Widths and junction areas and perimeters add up, with drain and
    source exchanged where a finger is drawn the other way round, and ng
    counts the fingers, so that the model still sees each finger's own
    width. Fingers of another width stay apart for the same reason. The
    kit's mismatch model scales with the merged area, so a merged device
    draws the same spread as its fingers did together.
    """
    kept, devices, order = [], {}, []
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = found

        # shorted dummies carry no signal
        if drain == gate == source == bulk:
            continue

        fingers = int(values.get("ng", "1"))
        finger_width = f"{number(values.get('w', '0')) / fingers:.6g}"
        key = (model, values.get("l"), finger_width, gate, bulk, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "values": values,
                            "sums": {total: 0.0 for total in SUMMED}, "fingers": 0, "instances": 0}
            order.append(key)
        merged = devices[key]
        flipped = drain != merged["drain"]
        for total in SUMMED:
            side = EXCHANGED.get(total, total) if flipped else total
            merged["sums"][total] += number(values.get(side, "0"))
        merged["fingers"] += fingers
        merged["instances"] += 1

    written = []
    for key in order:
        merged = devices[key]
        model, _, finger_width, gate, bulk, _ = key
        values = dict(merged["values"])
        for total in SUMMED:
            values[total] = f"{merged['sums'][total]:.6g}"
        values["ng"] = str(merged["fingers"])
        written.append(write(merged["name"], [merged["drain"], gate, merged["source"], bulk], model, values))

        # fringe of the other fingers
        if model in FRINGE and merged["instances"] > 1:
            per_width, offset = FRINGE[model]
            fringe = (merged["instances"] - 1) * per_width * (float(finger_width) + offset)
            for side in ("drain", "source"):
                written.append(f"Cfringe_{side}_{merged['name']} {gate} {merged[side]} {fringe:.6g}\n")

    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    header = ["* parallel fingers merged by layout/reduce.py; generated, not edited\n"]
    return header + kept[:ends] + written + kept[ends:], len(order)


def ground_small(lines, below, keep, ground="vss"):
    """Move each coupling capacitor under below to ground at both its ends.

    Every node keeps its total capacitance, and only the crosstalk of
    the small couplings is lost. Couplings that touch a net of keep stay
    as they are. Capacitors to ground are summed a node. Returns the
    lines and the number of couplings moved.
    """
    kept, grounded, moved = [], {}, 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or len(fields) != 4:
            kept.append(line)
            continue
        first, second, value = fields[1], fields[2], number(fields[3])
        if ground in (first, second):
            node = second if first == ground else first
            grounded[node] = grounded.get(node, 0.0) + value
        elif value < below and not {first, second} & keep:
            for node in (first, second):
                grounded[node] = grounded.get(node, 0.0) + value
            moved += 1
        else:
            kept.append(line)
    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    written = [f"Cground_{index} {node} {ground} {value:.6g}\n"
               for index, (node, value) in enumerate(grounded.items()) if node != ground]
    return kept[:ends] + written + kept[ends:], moved


def main():
    arguments = sys.argv[1:]
    below, keep = None, set()
    if arguments[:1] == ["--ground"]:
        below, keep = number(arguments[1]), set(arguments[2].split(","))
        arguments = arguments[3:]
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: reduce.py [--ground BELOW KEPT,NETS] EXTRACTED MERGED [FINGERS]")
    source, reduced = arguments[:2]
    with open(source) as handle:
        lines = keep_areas(handle.readlines())
    if below is not None:
        lines, moved = ground_small(lines, below, keep)
        print(f"reduce: {moved} couplings under {below:g} F grounded, those of {', '.join(sorted(keep))} kept")

    # unmerged fingers
    if len(arguments) > 2:
        fingers = arguments[2]
        header = ["* Magic's fingers with zero areas kept by layout/reduce.py; generated, not edited\n"]
        with open(fingers, "w") as handle:
            handle.writelines(header + lines)
        count = sum(1 for line in lines if device(line) is not None)
        print(f"reduce: {count} devices in {fingers}")

    # merged fingers
    merged, count = reduce(lines)
    with open(reduced, "w") as handle:
        handle.writelines(merged)
    print(f"reduce: {count} devices in {reduced}")


if __name__ == "__main__":
    main()
