# ------------------------------------------------------------------
# reduce.py  merge parallel fingers of an extracted netlist
# ------------------------------------------------------------------

import re
import sys

SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def reduce(lines):
    """Merge MOS fingers that share every terminal into one device.

    Widths and junction areas and perimeters add up, with drain and
    source exchanged where a finger is drawn the other way round, and ng
    counts the fingers, so that the model still sees each finger's own
    width. The kit's mismatch model scales with the merged area, so a
    merged device draws the same spread as its fingers did together.
    """
    kept, devices, order = [], {}, []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "=" in fields[5]:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])

        # shorted dummies carry no signal
        if drain == gate == source == bulk:
            continue

        key = (model, values.get("l"), gate, bulk, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": fields[0], "drain": drain, "source": source,
                            "values": values, "sums": {name: 0.0 for name in SUMMED}, "fingers": 0}
            order.append(key)
        device = devices[key]
        flipped = drain != device["drain"]
        for name in SUMMED:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name) if flipped else name
            device["sums"][name] += number(values.get(side, "0"))
        device["fingers"] += int(values.get("ng", "1"))

    merged = []
    for key in order:
        device = devices[key]
        model, _, gate, bulk, _ = key
        values = dict(device["values"])
        for name in SUMMED:
            values[name] = f"{device['sums'][name]:.6g}"
        values["ng"] = str(device["fingers"])
        text = " ".join(f"{name}={value}" for name, value in values.items())
        merged.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} {text}\n")

    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    header = ["* parallel fingers merged by layout/reduce.py; generated, not edited\n"]
    return header + kept[:ends] + merged + kept[ends:], len(order)


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines, count = reduce(handle.readlines())
    with open(target, "w") as handle:
        handle.writelines(lines)
    print(f"reduce: {count} devices in {target}")


if __name__ == "__main__":
    main()
