# ------------------------------------------------------------------
# comparator.py  comparator and trim banks as one flat cell
# ------------------------------------------------------------------

# Usage: $PYTHON_EXE layout/comparator.py build/layout/comparator.gds

import os
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

N, P = "sg13_lv_nmos", "sg13_lv_pmos"

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------

# Widths are totals in um, as in circuits/comparator.sp and
# circuits/comparator_pair.sp. Fingers are what is drawn, and LVS
# merges them back into one device.
DEVICES = {
    # name          model  w      l      fingers  drain         gate          source
    "xpd_p":       (P,     0.3,   0.13,  1,       "pd_b",       "pd",         "vdda"),
    "xpd_n":       (N,     0.15,  0.13,  1,       "pd_b",       "pd",         "vss"),
    "xeval_p1":    (P,     0.5,   0.13,  1,       "evaluate_b", "strobe",     "vdda"),
    "xeval_p2":    (P,     0.5,   0.13,  1,       "evaluate_b", "pd_b",       "vdda"),
    "xeval_n1":    (N,     2.0,   0.13,  1,       "evaluate_b", "strobe",     "stack_e"),
    "xeval_n2":    (N,     2.0,   0.13,  1,       "stack_e",    "pd_b",       "vss"),
    "xeval_p":     (P,     6.0,   0.13,  4,       "evaluate",   "evaluate_b", "vdda"),
    "xeval_n":     (N,     1.0,   0.13,  1,       "evaluate",   "evaluate_b", "vss"),
    "xin_a":       (N,     14.0,  0.35,  8,       "preamp_a",   "inp",        "tail"),
    "xin_b":       (N,     14.0,  0.35,  8,       "preamp_b",   "inn",        "tail"),
    "xtail":       (N,     6.0,   0.5,   4,       "tail",       "evaluate",   "vss"),
    "xreset_pa":   (P,     0.6,   0.13,  1,       "preamp_a",   "evaluate",   "vdda"),
    "xreset_pb":   (P,     0.6,   0.13,  1,       "preamp_b",   "evaluate",   "vdda"),
    "xload_a":     (N,     10.0,  0.5,   5,       "vss",        "preamp_a",   "vss"),
    "xload_b":     (N,     10.0,  0.5,   5,       "vss",        "preamp_b",   "vss"),
    "xgain_a":     (P,     4.0,   0.26,  2,       "gain_a",     "preamp_a",   "vdda"),
    "xgain_b":     (P,     4.0,   0.26,  2,       "gain_b",     "preamp_b",   "vdda"),
    "xreset_ga":   (N,     0.5,   0.13,  1,       "gain_a",     "evaluate_b", "vss"),
    "xreset_gb":   (N,     0.5,   0.13,  1,       "gain_b",     "evaluate_b", "vss"),
    "xlatch_ia":   (N,     1.0,   0.13,  1,       "source_a",   "gain_a",     "vss"),
    "xlatch_ib":   (N,     1.0,   0.13,  1,       "source_b",   "gain_b",     "vss"),
    "xlatch_na":   (N,     1.0,   0.13,  1,       "latch_a",    "latch_b",    "source_a"),
    "xlatch_nb":   (N,     1.0,   0.13,  1,       "latch_b",    "latch_a",    "source_b"),
    "xlatch_pa":   (P,     1.0,   0.13,  1,       "latch_a",    "latch_b",    "vdda"),
    "xlatch_pb":   (P,     1.0,   0.13,  1,       "latch_b",    "latch_a",    "vdda"),
    "xreset_la":   (P,     0.5,   0.13,  1,       "latch_a",    "evaluate",   "vdda"),
    "xreset_lb":   (P,     0.5,   0.13,  1,       "latch_b",    "evaluate",   "vdda"),
    "xreset_sa":   (P,     0.3,   0.13,  1,       "source_a",   "evaluate",   "vdda"),
    "xreset_sb":   (P,     0.3,   0.13,  1,       "source_b",   "evaluate",   "vdda"),
    "xdecide_pa":  (P,     2.0,   0.13,  1,       "decide_a",   "latch_a",    "vdda"),
    "xdecide_na":  (N,     1.0,   0.13,  1,       "decide_a",   "latch_a",    "vss"),
    "xdecide_pb":  (P,     2.0,   0.13,  1,       "decide_b",   "latch_b",    "vdda"),
    "xdecide_nb":  (N,     1.0,   0.13,  1,       "decide_b",   "latch_b",    "vss"),
    "xsetp_p1":    (P,     6.0,   0.13,  4,       "stack_p1",   "pd",         "vdda"),
    "xsetp_p2":    (P,     6.0,   0.13,  4,       "stack_p2",   "outn",       "stack_p1"),
    "xsetp_p3":    (P,     6.0,   0.13,  4,       "outp",       "decide_b",   "stack_p2"),
    "xsetp_n1":    (N,     2.0,   0.13,  1,       "outp",       "decide_b",   "vss"),
    "xsetp_n2":    (N,     2.0,   0.13,  1,       "outp",       "outn",       "vss"),
    "xsetp_n3":    (N,     0.3,   0.13,  1,       "outp",       "pd",         "vss"),
    "xsetn_p1":    (P,     4.0,   0.13,  2,       "stack_n1",   "outp",       "vdda"),
    "xsetn_p2":    (P,     4.0,   0.13,  2,       "outn",       "decide_a",   "stack_n1"),
    "xsetn_n1":    (N,     2.0,   0.13,  1,       "outn",       "decide_a",   "vss"),
    "xsetn_n2":    (N,     2.0,   0.13,  1,       "outn",       "outp",       "vss"),
    "xdrive_pc":   (P,     0.15,  0.13,  1,       "bank_cal",   "cal",        "vdda"),
    "xdrive_nc":   (N,     0.15,  0.13,  1,       "bank_cal",   "cal",        "vss"),
    "xbank_afix":  (N,     0.15,  0.5,   1,       "vss",        "preamp_a",   "vss"),
    "xbank_bfix":  (N,     0.15,  0.5,   1,       "vdda",       "preamp_b",   "vdda"),
    "xcal_a":      (N,     0.225, 0.5,   1,       "bank_cal",   "preamp_a",   "bank_cal"),
    "xcal_b":      (N,     0.225, 0.5,   1,       "vdda",       "preamp_b",   "vdda"),
}

# Trim bits: the unit is one finger of 0.15 x 0.5 um, and bits 1 to 5
# are fingers of twice its width. Each bank bit is one device, and its
# four drivers have the width of that bit.
UNIT_LENGTH = 0.5
TRIM = {
    # bit  width  fingers  driver w  driver fingers
    5:     (4.8,   16,      2.4,      2),
    4:     (2.4,   8,       1.2,      1),
    3:     (1.2,   4,       0.6,      1),
    2:     (0.6,   2,       0.3,      1),
    1:     (0.3,   1,       0.15,     1),
    0:     (0.15,  1,       0.15,     1),
}

for bit, (bank_width, bank_fingers, width, fingers) in TRIM.items():
    a, b, trim = f"bank_a{bit}", f"bank_b{bit}", f"trim{bit}"
    DEVICES[f"xdrive_pb{bit}"] = (P, width, 0.13, fingers, b, trim, "vdda")
    DEVICES[f"xdrive_nb{bit}"] = (N, width, 0.13, fingers, b, trim, "vss")
    DEVICES[f"xdrive_pa{bit}"] = (P, width, 0.13, fingers, a, b, "vdda")
    DEVICES[f"xdrive_na{bit}"] = (N, width, 0.13, fingers, a, b, "vss")
    DEVICES[f"xbank_a{bit}"] = (N, bank_width, UNIT_LENGTH, bank_fingers, a, "preamp_a", a)
    DEVICES[f"xbank_b{bit}"] = (N, bank_width, UNIT_LENGTH, bank_fingers, b, "preamp_b", b)

Device = namedtuple("Device", "model width length fingers drain gate source")
DEVICES = {name: Device(*values) for name, values in DEVICES.items()}

PORTS = "inp inn strobe cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 pd vdda vss".split()
PROBES = ["preamp_a", "preamp_b", "gain_a", "gain_b", "evaluate"]


# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Rows from the bottom up, items from left to right. A row is centred
# on the axis, or placed with "|" on it. Devices joined by "+" share
# diffusion, "name:k" draws k of its fingers and "name/k" a k-th of
# them. Items left of the axis are mirrored, so the a and b halves
# are images of each other.
#
# A dummy ("dummy:name", one finger of that size) has every terminal
# on vss, so LVS drops it as shorted. One that shared diffusion with
# the pair would keep tail on its drain and stay in the netlist.
BANK_A = " ".join(f"xbank_a{bit}" for bit in (4, 3, 2, 1))
BANK_B = " ".join(f"xbank_b{bit}" for bit in (1, 2, 3, 4))
DRIVE_A = " ".join(f"xdrive_{{side}}{bit}" for bit in (5, 4, 3, 2, 1, 0))
DRIVE_B = " ".join(f"xdrive_{{side}}{bit}" for bit in (0, 1, 2, 3, 4, 5))

ROWS = [
    ("p", f"ntap {DRIVE_A.format(side='pa')} xdrive_pc {DRIVE_B.format(side='pb')} ntap"),
    ("n", f"ptap {DRIVE_A.format(side='na')} xdrive_nc {DRIVE_B.format(side='nb')} ptap"),
    ("n", "ptap dummy:xbank_a5 xbank_a5 xbank_a0 xbank_afix | xbank_bfix xbank_b0 xbank_b5 dummy:xbank_b5 ptap"),
    ("n", f"ptap dummy:xbank_a4 {BANK_A} xcal_a | xcal_b {BANK_B} dummy:xbank_b4 ptap"),
    ("n", "ptap xload_a xtail/2 dummy:xin_a xin_a:4+xin_b:8+xin_a:4 dummy:xin_b xtail/2 xload_b ptap"),
    ("p", "ntap xreset_sa xreset_la xdecide_pa xlatch_pa xreset_pa xgain_a | xgain_b xreset_pb xlatch_pb xdecide_pb xreset_lb xreset_sb ntap"),
    ("n", "ptap xdecide_na xreset_ga xlatch_ia+xlatch_na | xlatch_nb+xlatch_ib xreset_gb xdecide_nb ptap"),
    ("n", "ptap xeval_n1+xeval_n2 xeval_n xsetn_n1+xsetn_n2 | xsetp_n1+xsetp_n2 xsetp_n3 xpd_n ptap"),
    ("p", "ntap xeval_p1+xeval_p2 xeval_p xsetn_p1+xsetn_p2 | xsetp_p1 xsetp_p2 xsetp_p3 xpd_p ntap"),
]

# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------

GRID = 0.005
GAP = 0.6          # between the actives of two items
PITCH = 0.42       # tracks and trunks, Metal2 to Metal4
WIRE = 0.2
VIA = 0.19
CUT = 0.16
END = 0.15         # wire past a via centre
STRAP = 0.2        # gate poly strap above the fingers
BAR = 0.45         # and its head around the contact
HEAD = 0.3
GATE_CUT = 0.25    # contact above the finger ends
INSET = 0.6        # a long strap's contact from its end
PAD = 0.31         # Metal1 over a gate contact, over the minimum area
COVER = 0.05       # Metal1 past a stripe contact, above and below
LANDING = 0.45     # Metal1 under a stripe via, 0.21 wide, over the minimum area
MARGIN = 0.5       # row to its nearest track
SPLIT = 0.63       # between the gate tracks of one row and the stripe tracks of the next
SPACE = 0.84       # between trunks
CLEAR = 2.1        # between a quiet trunk and any other
GRID_TRUNK = 0.21
TAP = {"ptap": ("ptap1", "vss", 0.78), "ntap": ("ntap1", "vdda", 1.0)}

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "nwell": (31, 0),
}
LABEL, PIN = (30, 25), (30, 2)

# Nets whose tracks keep a free track to either side and sit beside
# the split of their channel, and whose trunks keep CLEAR from any
# other. They are placed first, in this order. Beside the split, the
# two preamp tracks under the pair came out within 0.1 fF of each
# other; nearest to the row, 0.6 fF apart.
QUIET = ["preamp_a", "preamp_b", "gain_a", "gain_b", "latch_a", "latch_b", "source_a", "source_b", "evaluate_b", "decide_a", "decide_b"]
KIT_PINS = [(8, 2), (5, 2), (31, 2), (63, 0)]


def mirror(net):
    """preamp_b for preamp_a, bank_a3 for bank_b3, otherwise None."""
    stem, _, side = net.rpartition("_")
    if stem and side[:1] in ("a", "b") and (side[1:] == "" or side[1:].isdigit()):
        return f"{stem}_{'b' if side[0] == 'a' else 'a'}{side[1:]}"
    return None


def named(net):
    return net in PORTS or net in PROBES


# ------------------------------------------------------------------
# Items
# ------------------------------------------------------------------

class Item:
    """One PCell of a row, with its stripes and gates in its own um."""

    def __init__(self, layout, text):
        self.text, self.fingers, self.net = text, [], None
        if text in TAP:
            kind, self.net, size = TAP[text]
            self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
        else:
            if text.startswith("dummy:"):
                device = DEVICES[text.partition(":")[2]]
                self.fingers, self.size = ["dummy"], (device.model, round(device.width / device.fingers, 4), device.length)
            else:
                for part in text.split("+"):
                    name, share, count = part.partition(":") if ":" in part else part.partition("/")
                    total = DEVICES[name].fingers
                    self.fingers += [name] * (total if not count else int(count) if share == ":" else total // int(count))
                sizes = {(model, round(width / fingers, 4), length)
                         for model, width, length, fingers, *_ in map(DEVICES.get, self.fingers)}
                if len(sizes) != 1:
                    raise SystemExit(f"comparator.py: {text} joins fingers of unequal size {sorted(sizes)}")
                self.size = sizes.pop()
            model, width, length = self.size
            count = len(self.fingers)
            self.cell = layout.create_cell("pmos" if model == P else "nmos", "SG13_dev", {
                "model": model, "w": f"{round(width * count, 4)}u", "l": f"{length}u", "ng": str(count)})

        def boxes(name):
            region = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()
            return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda found: found.left)

        self.active = db.DBox()
        for found in boxes("activ"):
            self.active += found
        self.width = self.active.width()
        self.metal, self.gates = boxes("metal1"), boxes("poly")
        cuts = boxes("cont")
        self.bare = [stripe for stripe in self.metal if self.fingers and not any(stripe.overlaps(cut) for cut in cuts)]
        if self.fingers and (len(self.metal) != len(self.fingers) + 1 or len(self.gates) != len(self.fingers)):
            raise SystemExit(f"comparator.py: {text} drew {len(self.metal)} stripes and {len(self.gates)} gates")
        self.top = max([gate.top + BAR for gate in self.gates] or [self.active.top])

    def nets(self, left):
        """Stripe nets and gate nets from left to right, each stripe shared by the fingers beside it."""
        if self.fingers == ["dummy"]:
            return ["vss", "vss"], ["vss"]
        fingers = [DEVICES[name] for name in (self.fingers[::-1] if left else self.fingers)]
        for flip in (False, True):
            first = fingers[0]
            stripes = [first.source, first.drain] if flip else [first.drain, first.source]
            for device in fingers[1:]:
                if device.drain == stripes[-1]:
                    stripes.append(device.source)
                elif device.source == stripes[-1]:
                    stripes.append(device.drain)
                else:
                    break
            else:
                break
        else:
            raise SystemExit(f"comparator.py: {self.text} can't share its diffusion")
        gates = [device.gate for device in fingers]
        return (stripes[::-1], gates[::-1]) if left else (stripes, gates)

    def terminals(self, left):
        """[(net, stripe box)] and [(net, left, right, top)] for each run of fingers on one gate net."""
        stripes, gates = self.nets(left)
        runs, start = [], 0
        for end in range(1, len(gates) + 1):
            if end == len(gates) or gates[end] != gates[start]:
                runs.append((gates[start], self.gates[start].left, self.gates[end - 1].right, self.gates[start].top))
                start = end
        return list(zip(stripes, self.metal)), runs


def landing(stripe):
    """Bottom of the Metal1 under a stripe's via."""
    return min(stripe.bottom, stripe.top - LANDING)


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))


def square(cell, layout, name, x, y, size):
    box(cell, layout, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def build_rows(layout):
    """[(well, [(x, item)])], with the axis at x = 0."""
    rows = []
    for well, text in ROWS:
        words = text.split()
        made = {index: Item(layout, word) for index, word in enumerate(words) if word != "|"}
        items, axis, x = [], None, 0.0
        for index, word in enumerate(words):
            if word == "|":
                axis = x - GAP / 2
                continue
            items.append((x, made[index]))
            x += made[index].width + GAP
        axis = snap((x - GAP) / 2 if axis is None else axis)
        rows.append((well, [(place - axis, item) for place, item in items]))
    return rows


def is_left(place, item):
    return place + item.width / 2 < -GRID


def contact(left, right):
    """Where a gate strap is contacted: its middle, or near its end toward the axis once it is long."""
    if right - left < 2 * INSET:
        return snap((left + right) / 2)
    return snap(min(max(0.0, left + INSET), right - INSET))


def terminals(items):
    """Stripes [(net, x, landing bottom)] and gate runs [(net, left, right, top)] of a row.

    Runs of one net on neighbouring items of one height share a strap
    and a contact."""
    stripes, runs, last = [], [], None
    for index, (place, item) in enumerate(items):
        if item.net:
            stripes.append((item.net, place + item.metal[0].center().x, item.metal[0].bottom))
            continue
        nets, gates = item.terminals(is_left(place, item))
        stripes += [(net, place + stripe.center().x, landing(stripe)) for net, stripe in nets]
        for net, left, right, high in gates:
            if last == index - 1 and runs[-1][0] == net and abs(runs[-1][3] - high) < GRID:
                runs[-1] = (net, runs[-1][1], place + right, high)
            else:
                runs.append((net, place + left, place + right, high))
        last = index
    return stripes, runs


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: comparator.py OUTPUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("comparator")
    rows = build_rows(layout)

    # pins, each in a half channel: 2 * row for stripes below the row, 2 * row + 1 for gates above it
    wiring = [terminals(items) for _, items in rows]
    pins = []
    for index, (stripes, runs) in enumerate(wiring):
        pins += [(net, x, bottom + END, 2 * index) for net, x, bottom in stripes]
        pins += [(net, contact(left, right), high + GATE_CUT, 2 * index + 1) for net, left, right, high in runs]
    count = defaultdict(int)
    for net, *_ in pins:
        count[net] += 1
    pins = [pin for pin in pins if count[pin[0]] > 1 or named(pin[0])]
    halves = defaultdict(lambda: defaultdict(list))
    for net, x, _, half in pins:
        halves[half][net].append(x)
    spans = defaultdict(set)
    for half, nets in halves.items():
        for net in nets:
            spans[net].add(half)

    # trunks on Metal4 join the halves of a net, mirrored for a and b
    trunks, taken = {}, []

    def free(x, low, high, net):
        return all(abs(x - other) > (CLEAR if net in QUIET or near in QUIET else SPACE) - GRID or high < bottom or low > top
                   for other, bottom, top, near in taken)

    for net in sorted(spans, key=lambda net: (QUIET.index(net) if net in QUIET else len(QUIET), net)):
        if net in trunks or len(spans[net]) < 2:
            continue
        twin = mirror(net) if len(spans.get(mirror(net) or "", ())) > 1 else None
        xs = sorted(x for half in spans[net] for x in halves[half][net])
        want = round(xs[len(xs) // 2] / GRID_TRUNK) * GRID_TRUNK
        reach = spans[net] | (spans[twin] if twin else set())
        low, high = min(reach), max(reach)
        if twin:
            step = GRID_TRUNK if want > 0 else -GRID_TRUNK
            x = next(want + k * step for k in range(1000) if free(want + k * step, low, high, net)
                     and free(-want - k * step, low, high, net) and 2 * abs(want + k * step) >= CLEAR)
            trunks[net], trunks[twin] = x, -x
            taken += [(x, low, high, net), (-x, low, high, twin)]
        else:
            x = next(x for k in range(1000) if free(x := want + (k + 1) // 2 * GRID_TRUNK * (1 if k % 2 else -1), low, high, net))
            trunks[net] = x
            taken.append((x, low, high, net))

    # tracks on Metal3, one a half channel for each net, with a and b nets on one when apart
    extent = {}
    for half, nets in halves.items():
        for net, xs in nets.items():
            reach = xs + ([trunks[net]] if net in trunks else [])
            extent[half, net] = (min(reach) - END, max(reach) + END)

    def apart(first, second):
        return first[1] + PITCH < second[0] or second[1] + PITCH < first[0]

    for (half, net), (low, high) in list(extent.items()):
        other = extent.get((half, mirror(net)))
        if other and not apart((low, high), other):
            extent[half, net] = (min(low, -other[1]), max(high, -other[0]))
    for key, (low, high) in extent.items():
        if high - low < 1.0:
            extent[key] = ((low + high) / 2 - 0.5, (low + high) / 2 + 0.5)
    slot, slots, last = {}, defaultdict(int), {}
    for half in sorted(halves):
        for net in sorted(halves[half], key=lambda net: (net in QUIET) == half % 2):
            if (half, net) in slot:
                continue
            if slots[half] and (net in QUIET or last[half] in QUIET):
                slots[half] += 1
            slot[half, net], last[half] = slots[half], net
            slots[half] += 1
            twin = (half, mirror(net))
            if twin in extent and twin not in slot and apart(extent[half, net], extent[twin]):
                slot[twin] = slot[half, net]

    # rows and tracks from the bottom up
    level, row_y, track_y = 0.0, [], {}
    for index, (well, items) in enumerate(rows):
        gates, stripes = slots.get(2 * index - 1, 0), slots.get(2 * index, 0)
        if index:
            level += MARGIN
        for number in range(gates):
            track_y[2 * index - 1, number] = level + number * PITCH
        if gates:
            level += (gates - 1) * PITCH + (SPLIT if stripes else MARGIN)
        for number in range(stripes):
            track_y[2 * index, number] = level + number * PITCH
        level += max(stripes - 1, 0) * PITCH + MARGIN
        row_y.append(snap(level))
        level = row_y[-1] + max(item.top for _, item in items)
    level += MARGIN
    for number in range(slots.get(2 * len(rows) - 1, 0)):
        track_y[2 * len(rows) - 1, number] = level + number * PITCH
    track_y = {key: snap(value) for key, value in track_y.items()}

    # devices, wells and implants
    for index, (well, items) in enumerate(rows):
        base = row_y[index]
        for place, item in items:
            top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(place, base)))

            # The kit's PCell rounds the contact count of a 0.225 um
            # stripe down to zero and leaves it floating. Each bare
            # stripe gets one contact centred on its pad.
            for stripe in item.bare:
                x, y = place + stripe.center().x, base + item.active.center().y
                square(top, layout, "cont", x, y, CUT)
                box(top, layout, "metal1", x - CUT / 2, y - CUT / 2 - COVER, x + CUT / 2, y + CUT / 2 + COVER)

        if well == "p":
            high = max(item.active.top for _, item in items)
            box(top, layout, "nwell", items[0][0] - 0.31, base - 0.31, items[-1][0] + items[-1][1].width + 0.31, base + high + 0.31)
            devices = [(place, item) for place, item in items if item.fingers]
            box(top, layout, "psd", devices[0][0] - 0.18, base - 0.3, devices[-1][0] + devices[-1][1].width + 0.18, base + high + 0.3)

    # stripe landings, gate straps and their contacts
    for index, (stripes, runs) in enumerate(wiring):
        base = row_y[index]
        for net, x, bottom in stripes:
            if count[net] > 1 or named(net):
                box(top, layout, "metal1", x - 0.105, base + bottom, x + 0.105, base + bottom + LANDING)
        for net, left, right, high in runs:
            middle = contact(left, right)
            box(top, layout, "poly", left, base + high, right, base + high + STRAP)
            box(top, layout, "poly", middle - HEAD / 2, base + high, middle + HEAD / 2, base + high + BAR)
            square(top, layout, "cont", middle, base + high + GATE_CUT, CUT)
            square(top, layout, "metal1", middle, base + high + GATE_CUT, PAD)

    # stubs on Metal2
    for net, x, rise, half in pins:
        pin_y, to = row_y[half // 2] + rise, track_y[half, slot[half, net]]
        square(top, layout, "via1", x, pin_y, VIA)
        square(top, layout, "via2", x, to, VIA)
        box(top, layout, "metal2", x - WIRE / 2, min(pin_y, to) - END, x + WIRE / 2, max(pin_y, to) + END)

    # tracks and trunks
    for (half, net), number in slot.items():
        low, high = extent[half, net]
        level = track_y[half, number]
        box(top, layout, "metal3", low, level - WIRE / 2, high, level + WIRE / 2)
        if net in trunks:
            square(top, layout, "via3", trunks[net], level, VIA)
    for net, x in trunks.items():
        levels = [track_y[half, slot[half, net]] for half in spans[net]]
        box(top, layout, "metal4", x - WIRE / 2, min(levels) - END, x + WIRE / 2, max(levels) + END)

    # labels on the lowest track of each named net
    for net in PORTS + PROBES:
        half = min(spans[net])
        low, high = extent[half, net]
        x, level = snap((low + high) / 2), track_y[half, slot[half, net]]
        top.shapes(layout.layer(*LABEL)).insert(db.DText(net, db.DTrans(x, level)))
        top.shapes(layout.layer(*PIN)).insert(db.DBox(x - 0.2, level - WIRE / 2, x + 0.2, level + WIRE / 2))

    top.flatten(-1, True)
    for pair in KIT_PINS:
        top.shapes(layout.layer(*pair)).clear()
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    layout.write(sys.argv[1])
    size = top.dbbox()
    print(f"comparator: {size.width():.2f} x {size.height():.2f} um, {len(trunks)} trunks, {sum(slots.values())} tracks")


if __name__ == "__main__":
    main()
