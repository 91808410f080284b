# ------------------------------------------------------------------
# dac_switch.py  DAC bottom-plate switch and reset cells
# ------------------------------------------------------------------

# Usage: $PYTHON_EXE layout/dac_switch.py OUTPUT.gds

import os
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
N, P = "sg13_lv_nmos", "sg13_lv_pmos"

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Both cells have an NMOS row over the vss rail, a channel of Metal1
# tracks and a PMOS row under the vdda rail. Blocks are placed from
# left to right. A chain lists its stripe nets and its fingers in
# turn, one name for each finger, and becomes one PCell.
#
# In a paired block the NMOS and PMOS gates of each column are one
# poly band across the channel, contacted on the net's track. A joined
# block also shares its first stripe (vss below, vdda above) with the
# block before it. An apart block keeps its gates separate, and its
# stripes go straight up or down to the straps and plates.
SWITCH_BLOCKS = [
    ("pair",  "gp_b xm23 vss",                                "gp_b xm24 vdda"),
    ("pair",  "vss xm4 n_en xm3 en_b",                        "vdda xm6 en_b xm5 vdda"),
    ("pair",  "pd_b xm1 vss xm7 en",                          "pd_b xm2 vdda xm8 en"),
    ("pair",  "cm_on xm11 vss xm10 cm_on xm9 vss",            "cm_on xm14 n_cm2 xm13 n_cm1 xm12 vdda"),
    ("join",  "vss xm25 gn xm26 vss xm27 gn",                 "vdda xm28 n_gn1 xm29 n_gn2 xm30 gn"),
    ("pair",  "gp xm17 n_gp1 xm18 n_gp2 xm19 vss",            "gp xm20 vdda xm21 gp xm22 vdda"),
    ("join",  "vss xm15 cm_off",                              "vdda xm16 cm_off"),
    ("apart", "vcm xm33 bot xm33 vcm xm33 bot xm33 vcm",      "vcm xm34 bot xm31 vref xm31 bot xm34 vcm"),
    ("apart", "bot xm32 vrefn",                               ""),
]

# The lsbtop and top switches sit at opposite ends of the cell, so that
# their plates leave it 4 um apart. Their coupling adds to the bridge.
RESET_BLOCKS = [
    ("apart", "lsbtop xm9 vcm",                               "lsbtop xm10 vcm"),
    ("pair",  "vss xm1 short_b xm2 vss",                      "vdda xm3 n_short xm4 short_b"),
    ("pair",  "short xm5 vss",                                "short xm6 vdda"),
    ("apart", "vcm xm7 top xm7 vcm",                          "vcm xm8 top xm8 vcm"),
]

# Channel tracks from the bottom up. The NMOS gate net of an apart
# column stays two tracks below the PMOS gate net of that column, so
# that their poly lines keep apart.
SWITCH_TRACKS = ["gp_b gn", "set pd cm_on", "pd_b en", "gp", "en_b dir cm_off"]
RESET_TRACKS = ["short", "reset pd", "short_b"]

# Port stubs rise on Metal2 from the bottom edge, over a stripe that
# has no stub of its own: (block, stripe).
SWITCH_PORTS = {"set": (1, 0), "pd": (2, 1), "dir": (5, 1)}
RESET_PORTS = {"reset": (1, 0), "pd": (2, 1)}

# plates leave on Metal4 through the top edge
SWITCH_PLATES = ["bot"]
RESET_PLATES = ["top", "lsbtop"]

SWITCH_NAMES = [f"xm{k}" for k in range(1, 35)]
RESET_NAMES = [f"xm{k}" for k in range(1, 11)]

CELLS = {
    # name          blocks          schematic        devices       tracks          ports          plates
    "dac_switch":  (SWITCH_BLOCKS, "dac_switch.sp", SWITCH_NAMES, SWITCH_TRACKS,  SWITCH_PORTS,  SWITCH_PLATES),
    "dac_reset":   (RESET_BLOCKS,  "cdac_half.sp",  RESET_NAMES,  RESET_TRACKS,   RESET_PORTS,   RESET_PLATES),
}

# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------

GRID = 0.005
EDGE = 0.11        # cell side to an NMOS active, half the active space
WELL_EDGE = 0.31   # cell side to a PMOS active, inside the well
GAP = 0.21         # between the actives of two blocks
JOIN_SHIFT = 0.03  # keeps a gate end clear of the taller stripe it joins
ROW = 1.0          # active height of both rows
TAP_GAP = 0.67     # cell bottom to the NMOS row, clear of the tap implant
TRACK = 0.21
PITCH = 0.39
FIRST = 0.285      # row edge to the nearest track
SPACE = 0.18       # Metal1 and poly
WIRE = 0.2
VIA = 0.19
CUT = 0.16
END = 0.15         # wire past a via or contact centre
HEAD = 0.3         # poly around a gate contact
BAND_GAP = 0.1     # gate band to the actives, inside the PCell's end caps
LANDING = 0.45     # Metal1 under a stripe via, 0.21 wide
STUB = 0.72        # shortest Metal2 stub, for its area
STRAP_VIA = 0.65   # row edge to the via on a strap over that row
VCM_VIA = 0.35     # vcm strap bottom to its vias
ISLAND = 0.38      # Metal3 under a plate via
WIDE_SPACE = 0.24  # beside a wide Metal3 strap
RAIL = 0.45        # vss on Metal1
PTAP = 0.3
PTAP_EDGE = 0.105
NTAP = 1.0
NTAP_EDGE = 0.24
NTAP_GAP = 0.33    # PMOS row to the ntap, past the row's pSD
WELL = 0.31
PSD = 0.3
PLATE = 0.5        # Metal4 plate straps

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "nwell": (31, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}
KIT_PINS = [(8, 2), (5, 2), (31, 2), (63, 0)]

# PINS[cell][net] = ((layer, datatype), DBox) in the cell's own um
PINS = {}

Device = namedtuple("Device", "model width drain gate source")


def snap(value):
    return round(value / GRID) * GRID


def read_size(schematic, name):
    """Width in um of one square device of a schematic, such as a MIM."""
    for line in (CIRCUITS / schematic).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            return float(values["w"].rstrip("u"))
    raise SystemExit(f"dac_switch.py: no {name} in {schematic}")


def read_devices(path, names):
    """Models, widths and nets of the named transistors in a schematic."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.partition("$")[0].split()
        if words and words[0] in names:
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = Device(words[5], float(values["w"].rstrip("u")), words[1], words[2], words[3])
    missing = set(names) - set(found)
    if missing:
        raise SystemExit(f"dac_switch.py: {path.name} has no {' '.join(sorted(missing))}")
    return found


# ------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------

class Chain:
    """One PCell of shared diffusion, with its active's lower left at (x, y) once placed."""

    def __init__(self, layout, text, devices, fingers):
        words = text.split()
        self.stripes, names = words[0::2], words[1::2]
        self.gates = [devices[name].gate for name in names]
        for index, name in enumerate(names):
            device = devices[name]
            if {self.stripes[index], self.stripes[index + 1]} != {device.drain, device.source}:
                raise SystemExit(f"dac_switch.py: {name} is not between {self.stripes[index]} and {self.stripes[index + 1]}")
        widths = {round(devices[name].width / fingers[name], 4) for name in names}
        models = {devices[name].model for name in names}
        if len(widths) != 1 or len(models) != 1:
            raise SystemExit(f"dac_switch.py: '{text}' joins fingers of unequal size")
        self.model, width = models.pop(), widths.pop()
        self.cell = layout.create_cell("pmos" if self.model == P else "nmos", "SG13_dev", {
            "model": self.model, "w": f"{round(width * len(names), 4)}u", "l": "0.13u", "ng": str(len(names))})

        def merged(name):
            region = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()
            return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda found: found.left)

        self.active = db.DBox()
        for found in merged("activ"):
            self.active += found
        self.metal, self.poly = merged("metal1"), merged("poly")
        cuts = merged("cont")
        if len(self.metal) != len(self.stripes) or len(self.poly) != len(self.gates):
            raise SystemExit(f"dac_switch.py: '{text}' drew {len(self.metal)} stripes and {len(self.poly)} gates")
        self.cuts = [[cut for cut in cuts if stripe.overlaps(cut)] for stripe in self.metal]
        if not all(self.cuts):
            raise SystemExit(f"dac_switch.py: '{text}' drew a stripe without contacts")
        self.width = self.active.width()
        self.x = self.y = 0.0

    def place(self, found):
        return found.moved(db.DVector(self.x - self.active.left, self.y - self.active.bottom))

    def stripe_x(self):
        return [self.place(stripe).center().x for stripe in self.metal]

    def gate_x(self):
        return [self.place(gate).center().x for gate in self.poly]


def place_blocks(layout, name, blocks, devices):
    """Chains from left to right, the stripes that joined chains share, and the cell width."""
    fingers = defaultdict(int)
    for _, *texts in blocks:
        for text in texts:
            for word in text.split()[1::2]:
                fingers[word] += 1
    placed, shared, right = [], [], 0.0
    for kind, n_text, p_text in blocks:
        n = Chain(layout, n_text, devices, fingers) if n_text else None
        p = Chain(layout, p_text, devices, fingers) if p_text else None
        if kind != "apart" and n.gates != p.gates:
            raise SystemExit(f"dac_switch.py: {name} pairs '{n_text}' with '{p_text}'")
        width = max(chain.width for chain in (n, p) if chain)
        inset = {chain: (width - chain.width) / 2 for chain in (n, p) if chain}
        if kind == "join":
            _, last_n, last_p = placed[-1]
            if (last_n.stripes[-1], last_p.stripes[-1], n.stripes[0], p.stripes[0]) != ("vss", "vdda") * 2:
                raise SystemExit(f"dac_switch.py: {name} joins '{n_text}' on a signal stripe")
            n.x = snap(last_n.stripe_x()[-1] - n.stripe_x()[0] + JOIN_SHIFT)
            p.x = snap(last_p.stripe_x()[-1] - p.stripe_x()[0] + JOIN_SHIFT)
            if max(abs(low - high) for low, high in zip(n.gate_x(), p.gate_x())) > 0.13:
                raise SystemExit(f"dac_switch.py: {name} joins '{n_text}' off its columns")
            shared += [(last_n, -1, n, 0), (last_p, -1, p, 0)]
        else:
            x = max(right + GAP if placed else 0.0, EDGE - inset[n] if n else 0.0, WELL_EDGE - inset[p] if p else 0.0)
            for chain in (n, p):
                if chain:
                    chain.x = snap(x + inset[chain])
        placed.append((kind, n, p))
        right = max(chain.x + chain.width for chain in (n, p) if chain)
    _, n, p = placed[-1]
    width = max(n.x + n.width + EDGE if n else 0.0, p.x + p.width + WELL_EDGE if p else 0.0)
    return placed, shared, snap(width)


# ------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------

def terminals(placed, ports):
    """Gate contacts [(side, NMOS x, PMOS x)] and stubs [(side, x)] of each channel net."""
    stripe_count = defaultdict(int)
    for _, n, p in placed:
        for chain in (n, p):
            for net in chain.stripes if chain else []:
                stripe_count[net] += 1
    gate_nets = {net for _, n, p in placed for chain in (n, p) if chain for net in chain.gates}
    gates, stubs, columns = defaultdict(list), defaultdict(list), []
    for kind, n, p in placed:
        if kind != "apart":
            for net, low, high in zip(n.gates, n.gate_x(), p.gate_x()):
                gates[net].append(("both", low, high))
            for side, chain in (("n", n), ("p", p)):
                for net, x in zip(chain.stripes, chain.stripe_x()):
                    if net not in ("vss", "vdda") and (stripe_count[net] > 1 or net in gate_nets):
                        stubs[net].append((side, x))
            continue
        for side, chain in (("n", n), ("p", p)):
            for net, x in zip(chain.gates, chain.gate_x()) if chain else []:
                gates[net].append((side, x, x))
        if n and p:
            columns += [(low, high) for low, high in zip(n.gates, p.gates) if low != high]
    for net, (block, stripe) in ports.items():
        stubs[net].append(("port", placed[block][1].stripe_x()[stripe]))
    return gates, stubs, columns


def channel(table, gates, stubs, columns):
    """Track and span of each channel net, checked against its neighbours."""
    track = {net: level for level, nets in enumerate(table) for net in nets.split()}
    if set(track) != set(gates) | set(stubs):
        raise SystemExit(f"dac_switch.py: tracks for {sorted(track)}, channel nets {sorted(set(gates) | set(stubs))}")
    spans = {}
    for net in track:
        xs = [x for _, low, high in gates[net] for x in (low, high)] + [x for _, x in stubs[net]]
        low, high = min(xs) - END, max(xs) + END
        if high - low < LANDING:
            low, high = (low + high - LANDING) / 2, (low + high + LANDING) / 2
        spans[net] = (snap(low), snap(high))
    for first in track:
        for second in track:
            if first < second and track[first] == track[second]:
                if spans[first][1] + SPACE > spans[second][0] and spans[second][1] + SPACE > spans[first][0]:
                    raise SystemExit(f"dac_switch.py: {first} and {second} overlap on track {track[first]}")

    # Metal2 rising to a track passes under a stub coming down to a
    # higher one, and poly lines likewise.
    below = list(columns)
    for net, found in stubs.items():
        for side, x in found:
            if side != "p":
                below += [(net, other) for other, near in stubs.items() if other != net
                          for other_side, other_x in near if other_side == "p" and abs(other_x - x) < WIRE + 0.21]
    for low, high in below:
        if track[high] < track[low] + 2:
            raise SystemExit(f"dac_switch.py: {low} must be two tracks below {high}")
    return track, spans


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Frame:
    """Heights shared by both cells, so that their rails and straps line up."""

    def __init__(self, tracks):
        self.n_bottom = TAP_GAP
        self.n_top = self.n_bottom + ROW
        self.tracks = [snap(self.n_top + FIRST + level * PITCH) for level in range(tracks)]
        self.p_bottom = snap(self.tracks[-1] + FIRST)
        self.p_top = self.p_bottom + ROW
        self.ntap = snap(self.p_top + NTAP_GAP)
        self.height = snap(self.ntap + NTAP + NTAP_EDGE)
        self.island = (self.p_top + WIDE_SPACE, self.p_top + WIDE_SPACE + ISLAND)
        self.rails = {"vss": (0.0, RAIL), "vdda": (self.ntap + 0.03, self.ntap + NTAP - 0.03)}
        self.straps = {
            "vrefn": (self.n_bottom, self.n_top),
            "vcm": (self.n_top + WIDE_SPACE, self.p_bottom - WIDE_SPACE),
            "vref": (self.p_bottom, self.p_top),
        }

    def via(self, net):
        """Height of the via from a switch stripe's Metal2 to its strap or plate island."""
        if net == "vrefn":
            return snap(self.n_top - STRAP_VIA)
        if net == "vref":
            return snap(self.p_bottom + STRAP_VIA)
        if net == "vcm":
            return snap(self.straps["vcm"][0] + VCM_VIA)
        return snap(sum(self.island) / 2)


class Sheet:
    def __init__(self, layout, cell, frame):
        self.layout, self.cell, self.frame = layout, cell, frame

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYER[name])).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(self, name, x, low, high, width=WIRE):
        self.box(name, x - width / 2, min(low, high), x + width / 2, max(low, high))

    def pad(self, side, x):
        """Metal1 on a stripe at the channel side of its row."""
        if side == "n":
            self.box("metal1", x - 0.105, self.frame.n_top - LANDING, x + 0.105, self.frame.n_top)
        else:
            self.box("metal1", x - 0.105, self.frame.p_bottom, x + 0.105, self.frame.p_bottom + LANDING)

    def land(self, side, x):
        """Pad and via on a stripe; returns the far end of the Metal2 over the via."""
        self.pad(side, x)
        y = self.frame.n_top - END if side == "n" else self.frame.p_bottom + END
        self.square("via1", x, y, VIA)
        return y - END if side == "n" else y + END


def draw(layout, cell, frame, width, placed, gates, stubs, track, spans, plates):
    sheet = Sheet(layout, cell, frame)
    level = {net: frame.tracks[number] for net, number in track.items()}
    pins = {}

    # devices
    for _, n, p in placed:
        for chain in (n, p):
            if chain:
                chain.y = frame.n_top - chain.active.height() if chain is n else frame.p_bottom
                origin = db.DVector(chain.x - chain.active.left, chain.y - chain.active.bottom)
                cell.insert(db.DCellInstArray(chain.cell.cell_index(), db.DTrans(origin)))

    # The taps stop short of the sides, so that abutted cells keep the
    # active space and the well encloses each ntap on its own.
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(width - 2 * PTAP_EDGE)}u", "l": f"{PTAP}u"})
    cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(PTAP_EDGE, 0.03))))
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{snap(width - 2 * NTAP_EDGE)}u", "l": f"{NTAP}u"})
    cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(NTAP_EDGE, frame.ntap))))

    # wells, implants, rails and straps
    sheet.box("psd", 0, 0, width, PTAP + 0.06)
    sheet.box("nwell", 0, frame.p_bottom - WELL, width, frame.height)
    sheet.box("psd", 0, frame.p_bottom - PSD, width, frame.p_top + PSD)
    for net, (low, high) in frame.rails.items():
        sheet.box("metal1", 0, low, width, high)
        pins[net] = ("metal1", db.DBox(0, low, width, high))
    for net, (low, high) in frame.straps.items():
        sheet.box("metal3", 0, low, width, high)
        pins[net] = ("metal3", db.DBox(0, low, width, high))

    # supply stripes to their rails, pads on the others
    stubbed = {(side, x) for found in stubs.values() for side, x in found}
    for kind, n, p in placed:
        if kind == "apart":
            continue
        for side, chain, supply in (("n", n, "vss"), ("p", p, "vdda")):
            for index, net in enumerate(chain.stripes):
                x, stripe = chain.stripe_x()[index], chain.place(chain.metal[index])
                if net == "vss":
                    sheet.box("metal1", stripe.left, RAIL - 0.01, stripe.right, stripe.bottom + 0.01)
                elif net == "vdda":
                    sheet.box("metal1", stripe.left, stripe.top - 0.01, stripe.right, frame.rails["vdda"][0] + 0.01)
                elif (side, x) not in stubbed:
                    sheet.pad(side, x)

    # gate bands and their contacts
    for net, found in gates.items():
        y = level[net]
        for side, left, right in found:
            low = frame.n_top + BAND_GAP if side != "p" else y - HEAD / 2
            high = frame.p_bottom - BAND_GAP if side != "n" else y + HEAD / 2
            sheet.box("poly", min(left, right) - 0.065, low, max(left, right) + 0.065, high)
            sheet.square("poly", (left + right) / 2, y, HEAD)
            sheet.square("cont", (left + right) / 2, y, CUT)

    # tracks
    for net, (low, high) in spans.items():
        sheet.box("metal1", low, level[net] - TRACK / 2, high, level[net] + TRACK / 2)

    # Stubs of one net that nearly line up share a single via on the
    # track, where their Metal2 overlaps.
    for net, found in stubs.items():
        y, vias = level[net], []
        for side, x in found:
            if all(abs(x - other) > WIRE + 0.21 for other in vias):
                sheet.square("via1", x, y, VIA)
                vias.append(x)
            if side == "port":
                sheet.vertical("metal2", x, 0, y + END)
                pins[net] = ("metal2", db.DBox(x - WIRE / 2, 0, x + WIRE / 2, snap(y + END)))
                continue
            start = sheet.land(side, x)
            reach = y + END if side == "n" else y - END
            if abs(reach - start) < STUB:
                reach = start + STUB if side == "n" else start - STUB
            sheet.vertical("metal2", x, start, reach)

    # switch stripes to their straps and plate islands
    for kind, n, p in placed:
        if kind != "apart":
            continue
        for index, net in enumerate(n.stripes):
            x = n.stripe_x()[index]
            low = sheet.land("n", x)
            high = sheet.land("p", x) if p and p.stripes[index] == net else low
            if net == "vrefn":
                sheet.vertical("metal2", x, frame.n_top, frame.via(net) - END)
            else:
                sheet.vertical("metal2", x, low, max(high, frame.via(net) + END))
            sheet.square("via2", x, frame.via(net), VIA)
        for index, net in enumerate(p.stripes if p else []):
            if net == n.stripes[index]:
                continue
            if net != "vref":
                raise SystemExit(f"dac_switch.py: no strap over the PMOS row for {net}")
            x = p.stripe_x()[index]
            sheet.land("p", x)
            sheet.vertical("metal2", x, frame.p_bottom, frame.via(net) + END)
            sheet.square("via2", x, frame.via(net), VIA)

    # plates on Metal4
    low, high = frame.island
    for net in plates:
        xs = sorted(x for kind, n, _ in placed if kind == "apart"
                    for x, stripe in zip(n.stripe_x(), n.stripes) if stripe == net)
        sheet.box("metal3", xs[0] - ISLAND / 2, low, xs[-1] + ISLAND / 2, high)
        middle = xs[len(xs) // 2]
        sheet.square("via3", middle, (low + high) / 2, VIA)
        sheet.vertical("metal4", middle, low, frame.height, PLATE)
        pins[net] = ("metal4", db.DBox(snap(middle - PLATE / 2), snap(low), snap(middle + PLATE / 2), frame.height))
    return pins


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

def plan(scratch, name):
    blocks, schematic, names, table, ports, _ = CELLS[name]
    devices = read_devices(CIRCUITS / schematic, names)
    used = {word for _, *texts in blocks for text in texts for word in text.split()[1::2]}
    if used != set(names):
        raise SystemExit(f"dac_switch.py: {name} draws {len(used)} of its {len(names)} devices")
    placed, shared, width = place_blocks(scratch, name, blocks, devices)
    gates, stubs, columns = terminals(placed, ports)
    track, spans = channel(table, gates, stubs, columns)
    return placed, shared, width, gates, stubs, track, spans


def make(layout, name, labels):
    """Draws one cell flat in a scratch layout and copies it into layout."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    frame = Frame(max(len(CELLS[other][3]) for other in CELLS))
    placed, shared, width, gates, stubs, track, spans = plan(scratch, name)
    cell = scratch.create_cell(name)
    pins = draw(scratch, cell, frame, width, placed, gates, stubs, track, spans, CELLS[name][5])
    cell.flatten(-1, True)

    # A shared stripe gets the contacts of the shorter chain alone,
    # because the taller chain's sit lower and would overlap them.
    cuts = cell.shapes(scratch.layer(*LAYER["cont"]))
    kept = db.Region(cuts)
    for first, first_index, second, second_index in shared:
        column = first.place(first.metal[first_index]) + second.place(second.metal[second_index])
        kept -= kept.interacting(db.Region(column.to_itype(scratch.dbu)))
        shorter, index = min((first, first_index), (second, second_index), key=lambda found: found[0].active.height())
        for cut in shorter.cuts[index]:
            kept.insert(shorter.place(cut).to_itype(scratch.dbu))
    cuts.clear()
    cuts.insert(kept)

    # clipped to the boundary, so that the cell's box is its pitch
    boundary = db.Region(db.DBox(0, 0, width, frame.height).to_itype(scratch.dbu))
    for index in scratch.layer_indexes():
        shapes = cell.shapes(index)
        inside = db.Region(shapes) & boundary
        shapes.clear()
        shapes.insert(inside)
    for pair in KIT_PINS:
        cell.shapes(scratch.layer(*pair)).clear()
    if labels:
        for net, (layer, found) in pins.items():
            cell.shapes(scratch.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(found.center().x, found.center().y)))
            cell.shapes(scratch.layer(*PIN[layer])).insert(found)
    PINS[name] = {net: (LAYER[layer], found) for net, (layer, found) in pins.items()}

    if layout.has_cell(name):
        return layout.cell(name)
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def switch_cell(layout, labels=False):
    return make(layout, "dac_switch", labels)


def reset_cell(layout, labels=False):
    return make(layout, "dac_reset", labels)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: dac_switch.py OUTPUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    for made in (switch_cell(layout, labels=True), reset_cell(layout, labels=True)):
        size = made.dbbox()
        print(f"{made.name}: {size.width():.2f} x {size.height():.2f} um")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
