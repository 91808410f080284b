# ------------------------------------------------------------------
# cdac_half.py  capacitor array, switch row and decoupling
# ------------------------------------------------------------------

# Usage: $PYTHON_EXE layout/cdac_half.py build/layout/cdac_half.gds

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

import dac_switch

# ------------------------------------------------------------------
# Array
# ------------------------------------------------------------------

# Columns from left to right, each from the bottom up. A digit is the
# bit whose bottom plate the unit carries, T the termination (bottom
# plate on vcm) and D a spare unit. Each segment is point-symmetric
# about its own centre but for its single units, which pair up across
# it: bit 4 with the spare, bit 0 with T.
LSB = ["0323", "3132", "2313", "323T"]
MSB = ["8787", "7868", "8586", "8784", "D878", "6858", "8687", "7878"]

# The ring, with a column on each side of the channel between the
# segments, and the spare unit are dummies with both plates on vss. The
# channel holds the bridge, level with the bottom row of units so that
# the Metal4 of lsbtop and top down to dac_reset stays short. The
# ring's Metal5 is left open there.
COLUMNS = ["ring"] + LSB + ["ring", "ring"] + MSB + ["ring"]
CHANNEL = len(LSB) + 1       # the channel follows this column
ROWS = 6
BRIDGE_ROW = 1

# Switches from the left, dac_reset (None) under the channel.
SWITCH_BITS = [0, 1, 2, 3, None, 4, 5, 6, 7, 8]

# ------------------------------------------------------------------
# Rules and sizes
# ------------------------------------------------------------------

GRID = 0.005
UNIT = 5.2
BRIDGE = dac_switch.read_size("cdac_half.sp", "xc_bridge")   # from the schematic
DECAP = 57.7
PLATE = 0.6                  # Metal5 past a MIM
INSET = 0.08                 # TopMetal1 inside a unit's MIM
DECAP_INSET = 0.5
VMIM = 0.42
VMIM_FIRST = 0.71            # MIM edge to the first via centre, as the PCell draws them
VMIM_PITCH = 1.26

# array, from a column's MIM left edge and a row's MIM bottom edge
PITCH_X = 7.6
PITCH_Y = 6.8
RING_GAP = 1.0               # ring further out than the pitch, 1 fF less on top
BRIDGE_GAP = 2.0             # Metal5 of the bridge from the dummies' beside it
TRACKS = (5.35, 5.9, 6.45)   # bottom-plate tracks of a column
TRACK = 0.3
TAP = 0.6                    # via from a bottom plate to its track
SHELF = 6.7                  # bottom plate widened over its column's tracks

# routes
RUN = 0.4                    # Metal5 runs above the switch row
RUN_PITCH = 0.8
WIRE = 0.3                   # Metal4 from a run to a switch
CLEAR = 0.6                  # Metal4 centres closer than this cross
JOG = 0.5                    # Metal4 above the row to top and lsbtop of dac_reset
RUN_BASE = 2.6               # row top to the lowest run
TM1_SPACE = 1.64
TM1_WIDTH = 1.64
TM2_WIDTH = 2.0
M5_SPACE = 0.21
PAD = 0.62                   # Metal5 under a TopVia1

# switch row
ROW_Y = 2.0
PD_BUS = (0.6, 1.2)
END_LAYERS = [(31, 0), (14, 0), (32, 0)]   # NWell, pSD, nSD
END_EXTENSION = 0.4

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUTS = {
    # metal above   cut        size   enclosure below and above
    "metal2":      ("via1",    0.19,  0.1,  0.1),
    "metal3":      ("via2",    0.19,  0.1,  0.1),
    "metal4":      ("via3",    0.19,  0.1,  0.1),
    "metal5":      ("via4",    0.19,  0.1,  0.1),
    "topmetal1":   ("topvia1", 0.42,  0.1,  0.42),
    "topmetal2":   ("topvia2", 0.9,   0.5,  0.5),
}
LEAST = {"topmetal1": TM1_WIDTH, "topmetal2": TM2_WIDTH}

LAYER = {
    "mim": (36, 0), "vmim": (129, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
NAMES = {number: name for name, number in LAYER.items()}


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYER[name])).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, at, start, end, width, across=False):
        """A vertical wire at x = at, or a horizontal one at y = at."""
        low, high = min(start, end), max(start, end)
        if across:
            self.box(name, low, at - width / 2, high, at + width / 2)
        else:
            self.box(name, at - width / 2, low, at + width / 2, high)

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def stack(self, x, y, lower, upper):
        """Vias from metal lower up to metal upper, with a pad on each metal."""
        low, high = METALS.index(lower), METALS.index(upper)
        for index in range(low, high + 1):
            name, sizes = METALS[index], [LEAST.get(METALS[index], 0.4)]
            if index > low:
                cut, size, _, above = CUTS[name]
                sizes.append(size + 2 * above)
                self.square(cut, x, y, size)
            if index < high:
                _, size, below, _ = CUTS[METALS[index + 1]]
                sizes.append(size + 2 * below)
            self.square(name, x, y, max(sizes))

    def label(self, net, name, x, y, size=0.4):
        number, half = LAYER[name][0], size / 2
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def cmim(layout, size):
    return layout.create_cell("cmim", "SG13_dev", {"model": "cap_cmim", "w": f"{size}u", "l": f"{size}u"})


def pins(cell_name, x0, y0):
    """PINS of a switch-row cell placed at (x0, y0): {net: (metal, DBox)}."""
    return {net: (NAMES[tuple(layer)], box.moved(db.DVector(x0, y0)))
            for net, (layer, box) in dac_switch.PINS[cell_name].items()}


# ------------------------------------------------------------------
# Array geometry
# ------------------------------------------------------------------

def column_x():
    """MIM left edge of every column, from the first."""
    xs = [0.0]
    for column in range(len(COLUMNS) - 1):
        step = channel_x()["pitch"] if column == CHANNEL else PITCH_X
        if column != CHANNEL and (COLUMNS[column] == "ring") != (COLUMNS[column + 1] == "ring"):
            step += RING_GAP
        xs.append(xs[-1] + step)
    return xs


def channel_x():
    """Offsets in the channel from the MIM left edge of the column before it.

    lsbtop comes up under the bridge's centre and top under the edge of
    the bridge's bottom plate. Top's bar comes down to that plate at
    TopMetal1 space from the bridge's top plate, and the next column
    keeps MIM space from the stack."""
    bridge = UNIT + PLATE + BRIDGE_GAP + PLATE
    stack = snap(bridge + BRIDGE - INSET + TM1_SPACE + tm1_pad() / 2 + GRID)
    return {"bridge": bridge, "lsbtop": snap(bridge + BRIDGE / 2), "top": snap(bridge + BRIDGE + PLATE / 2),
            "stack": stack, "pitch": snap(stack + tm1_pad() / 2 + PLATE + GRID)}


def tm1_pad():
    """TopMetal1 of a stack up to TopMetal2."""
    _, size, below, _ = CUTS["topmetal2"]
    return max(TM1_WIDTH, size + 2 * below)


def units():
    """[(column, row, net)] of the segments' units, net None for the spare."""
    found = []
    for column, kind in enumerate(COLUMNS):
        if kind == "ring":
            continue
        for row in range(1, ROWS - 1):
            code = kind[row - 1]
            found.append((column, row, None if code == "D" else "vcm" if code == "T" else f"bot{code}"))
    return found


def column_tracks():
    """{column: {net: track offset}}, a column's nets in bit order."""
    nets = {}
    for column, _, net in units():
        if net:
            nets.setdefault(column, set()).add(net)
    return {column: {net: TRACKS[index] for index, net in enumerate(sorted(found, reverse=True))}
            for column, found in nets.items()}


# ------------------------------------------------------------------
# Runs above the switch row
# ------------------------------------------------------------------

def order_runs(tracks, drops):
    """Nets of the runs from the switch row up, or None.

    A track comes down from the array to its run and a drop goes from
    its run down to the row, both on Metal4. Where the two would touch,
    the track's run is placed above the drop's."""
    nets = sorted({net for net, _ in tracks + drops})
    below = {net: set() for net in nets}
    for net, x in drops:
        if any(other != net and abs(x - ox) < CLEAR for other, ox in drops):
            return None
        for other, tx in tracks:
            if other != net and abs(x - tx) < CLEAR:
                below[other].add(net)
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            return None
        order.append(max(ready, key=lambda net: (net in ("vss", "vcm"), net)))
    return order


# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cdac_half.py OUTPUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cdac_half")
    draw = Canvas(layout, top)

    unit, bridge, decap = cmim(layout, UNIT), cmim(layout, BRIDGE), cmim(layout, DECAP)
    switch, reset = dac_switch.switch_cell(layout), dac_switch.reset_cell(layout)
    row_top = ROW_Y + max(switch.dbbox().top, reset.dbbox().top)

    # ------------------------------------------------------------------
    # Decoupling and switch row
    # ------------------------------------------------------------------

    # decoupling left of the row, tied to the rails in the gap right of each
    ref_x = PLATE
    ref_gap = ref_x + DECAP + PLATE + M5_SPACE + PAD / 2
    cm_x = ref_gap + 2.0         # vref's TopMetal1 pad clear of dec_cm's
    cm_gap = cm_x + DECAP + PLATE + M5_SPACE + PAD / 2
    vss_x = cm_gap + 1.0
    row_x = vss_x + 1.0
    draw.place(decap, ref_x, PLATE)
    draw.place(decap, cm_x, PLATE)

    row, x = [], row_x
    for bit in SWITCH_BITS:
        name = "dac_switch" if bit is not None else "dac_reset"
        row.append((name, x, bit))
        x += dac_switch.PINS[name]["vss"][1].width()
    for name, x, _ in row:
        draw.place(switch if name == "dac_switch" else reset, x, ROW_Y)
    placed = [(pins(name, x, ROW_Y), bit) for name, x, bit in row]
    rails = {net: placed[0][0][net] for net in ("vss", "vdda", "vref", "vcm", "vrefn")}
    rail_y = {net: box.center().y for net, (_, box) in rails.items()}

    # wells and implants past the row's outer ends
    for (name, x, _), side in ((row[0], -1), (row[-1], 1)):
        cell = switch if name == "dac_switch" else reset
        edge = 0.0 if side < 0 else cell.dbbox().right
        for pair in END_LAYERS:
            for shape in db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged().each():
                found = shape.bbox().to_dtype(layout.dbu)
                if abs((found.left if side < 0 else found.right) - edge) < GRID:
                    low, high = sorted((x + edge, x + edge + side * END_EXTENSION))
                    top.shapes(layout.layer(*pair)).insert(db.DBox(low, ROW_Y + found.bottom, high, ROW_Y + found.top))

    # rails reach out to the decoupling
    reach = {"vref": ref_gap, "vrefn": ref_gap, "vcm": cm_gap, "vss": vss_x, "vdda": row_x - 0.3}
    for net, left in reach.items():
        metal, box = rails[net]
        draw.box(metal, left - 0.3, box.bottom, row_x, box.top)
    for plate_x, gap, lower_x, upper, lower in ((ref_x, ref_gap, ref_gap, "vref", "vrefn"),
                                                 (cm_x, cm_gap, vss_x, "vcm", "vss")):
        y = rail_y[upper]
        draw.box("topmetal1", plate_x + DECAP - DECAP_INSET - 1.0, y - TM1_WIDTH / 2, gap, y + TM1_WIDTH / 2)
        draw.stack(gap, y, rails[upper][0], "topmetal1")
        y = rail_y[lower]
        draw.box("metal5", plate_x + DECAP, y - PAD / 2, lower_x, y + PAD / 2)
        draw.stack(lower_x, y, rails[lower][0], "metal5")

    # pd bus below the row, with set, dir and reset carried to the cell's edge
    pd_x = [cell["pd"][1].center().x for cell, _ in placed]
    draw.box("metal3", min(pd_x) - 0.3, PD_BUS[0], max(pd_x) + 0.3, PD_BUS[1])
    for cell, bit in placed:
        for net, (metal, box) in cell.items():
            if metal != "metal2":
                continue
            if net == "pd":
                draw.box(metal, box.left, PD_BUS[0], box.right, box.bottom)
                draw.stack(box.center().x, sum(PD_BUS) / 2, "metal2", "metal3")
            else:
                draw.box(metal, box.left, 0.0, box.right, box.bottom)
                draw.label(net if bit is None else f"{net}{bit}", metal, box.center().x, 0.3, min(box.width(), 0.4))

    # ------------------------------------------------------------------
    # Array position and runs
    # ------------------------------------------------------------------

    # array offset: the first, from the channel over dac_reset outward,
    # where tracks and drops can be ordered and stay clear of the channel
    drops = [(f"bot{bit}", cell["bot"][1]) for cell, bit in placed if bit is not None]
    drops = [(net, pin.center().x, pin) for net, pin in drops] + [("vcm", cm_gap, None), ("vss", vss_x, None)]
    relative = column_x()
    tracks_of = column_tracks()
    least = cm_x + DECAP + 2 * PLATE + M5_SPACE
    reset_pins = next(cell for cell, bit in placed if bit is None)
    pin_x = {net: reset_pins[net][1].center().x for net in ("lsbtop", "top")}
    channel = {net: channel_x()[net] for net in ("lsbtop", "top")}

    # The offset stays on twice the grid, so that the vias centred on
    # units and dummies stay on grid.
    middle = (sum(pin_x.values()) - sum(channel.values())) / 2 - relative[CHANNEL]
    middle = round(middle / (2 * GRID)) * 2 * GRID
    order = None
    for step in range(1000):
        offset = middle + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
        if offset < least:
            continue
        down = {net: offset + relative[CHANNEL] + dx for net, dx in channel.items()}
        tracks = [(net, offset + relative[column] + dx) for column, nets in tracks_of.items() for net, dx in nets.items()]
        tracks.append(("vss", offset + UNIT / 2))
        if any(min(down[net], pin_x[net]) - CLEAR < x < max(down[net], pin_x[net]) + CLEAR
               for net in down for _, x in tracks + [(net, x) for net, x, _ in drops]):
            continue
        # A track and a drop of one net too close for two vias on the run
        if any(net == other and 0 < abs(x - tx) < CLEAR for net, x, _ in drops for other, tx in tracks):
            continue
        order = order_runs(tracks, [(net, x) for net, x, _ in drops])
        if order:
            break
    if not order:
        raise SystemExit("cdac_half.py: no array position keeps tracks and drops apart")
    xs = [offset + x for x in relative]

    # runs, then the array above them
    run_base = row_top + RUN_BASE
    run_y = {net: run_base + index * RUN_PITCH for index, net in enumerate(order)}
    ys = [run_y[order[-1]] + RUN / 2 + M5_SPACE + 0.4 + PLATE + row * PITCH_Y + RING_GAP * ((row > 0) + (row == ROWS - 1))
          for row in range(ROWS)]

    spans = {}
    for net, x in tracks + [(net, x) for net, x, _ in drops]:
        spans.setdefault(net, []).append(x)
    for net, found in spans.items():
        draw.box("metal5", min(found) - 0.2, run_y[net] - RUN / 2, max(found) + 0.2, run_y[net] + RUN / 2)
    for net, x, pin in drops:
        draw.square("via4", x, run_y[net], 0.19)
        if pin is not None:
            draw.wire("metal4", x, pin.top - 0.2, run_y[net] + 0.2, WIRE)
        else:
            draw.wire("metal4", x, rail_y[net], run_y[net] + 0.2, WIRE)
            draw.stack(x, rail_y[net], rails[net][0], "metal4")

    # ------------------------------------------------------------------
    # Units and dummies
    # ------------------------------------------------------------------

    bridge_x = xs[CHANNEL] + channel_x()["bridge"]
    bridge_y = ys[BRIDGE_ROW] - (BRIDGE - UNIT) / 2
    draw.place(bridge, bridge_x, bridge_y)
    active = {(column, row) for column, row, net in units() if net}
    for column, x in enumerate(xs):
        for row, y in enumerate(ys):
            if (column, row) in active:
                draw.place(unit, x, y)
            else:
                draw.box("mim", x, y, x + UNIT, y + UNIT)

    # Dummies are drawn without the PCell's full top plate. A strip along
    # the far edge of the ring, or down an inner dummy column, keeps vss
    # on TopMetal1 over 5 um from the edge units' top plates.
    spare = [(column, row) for column, row, net in units() if net is None]
    pieces = [(0, row, CHANNEL, row) for row in (0, ROWS - 1)]
    pieces += [(CHANNEL + 1, row, len(xs) - 1, row) for row in (0, ROWS - 1)]
    pieces += [(column, 0, column, ROWS - 1) for column, kind in enumerate(COLUMNS) if kind == "ring"]
    pieces += [(column, 0, column, row) for column, row in spare]
    for left, bottom, right, high in pieces:
        draw.box("metal5", xs[left] - PLATE, ys[bottom] - PLATE, xs[right] + UNIT + PLATE, ys[high] + UNIT + PLATE)

    near, far = INSET + TM1_WIDTH / 2, UNIT - INSET - TM1_WIDTH / 2
    strips = [("row", ys[0] + near, 0, len(xs) - 1), ("row", ys[-1] + far, 0, len(xs) - 1),
              ("column", xs[0] + near, 0, ROWS - 1), ("column", xs[-1] + far, 0, ROWS - 1)]
    strips += [("column", xs[column] + UNIT / 2, 0, ROWS - 1) for column, kind in enumerate(COLUMNS[1:-1], 1) if kind == "ring"]
    strips += [("column", xs[column] + UNIT / 2, 0, row) for column, row in spare]
    offsets = [VMIM_FIRST + step * VMIM_PITCH for step in range(4)]
    for kind, at, first, last in strips:
        if kind == "row":
            draw.wire("topmetal1", at, xs[first] + INSET, xs[last] + UNIT - INSET, TM1_WIDTH, across=True)
            for column in range(first, last + 1):
                for offset in offsets:
                    draw.square("vmim", xs[column] + offset, at, VMIM)
            continue

        # The spare's strip stops TopMetal1 space short of the cross of
        # the unit above it, and drops the vias it no longer covers.
        end = ys[last] + UNIT - INSET
        if last < ROWS - 1:
            end = ys[last + 1] - PLATE - TM1_SPACE
        draw.wire("topmetal1", at, ys[first] + INSET, end, TM1_WIDTH)
        for row in range(max(first, 1), min(last, ROWS - 2) + 1):
            for offset in offsets:
                if ys[row] + offset <= end - (VMIM_FIRST - INSET):
                    draw.square("vmim", at, ys[row] + offset, VMIM)

    # dummy top plates to their bottom plates in the ring's gaps
    for column in range(len(xs) - 1):
        middle_x = (xs[column] + UNIT + xs[column + 1]) / 2
        for y in (ys[0] + near, ys[-1] + far):
            if column != CHANNEL:
                draw.stack(middle_x, y, "metal5", "topmetal1")
    for x in (xs[0] + near, xs[-1] + far):
        for row in range(ROWS - 1):
            draw.stack(x, (ys[row] + UNIT + ys[row + 1]) / 2, "metal5", "topmetal1")
    ring_x = xs[0] + UNIT / 2
    draw.stack(ring_x, ys[0] - PLATE / 2, "metal4", "metal5")
    draw.wire("metal4", ring_x, run_y["vss"] - 0.2, ys[0] - PLATE / 2, TRACK)
    draw.square("via4", ring_x, run_y["vss"], 0.19)

    # Bottom plates are widened over their column's tracks, so that no
    # track sees a top plate.
    lowest = {}
    for column, row, net in units():
        if net is None:
            continue
        x, y = xs[column], ys[row]
        track = x + tracks_of[column][net]
        draw.box("metal5", x + UNIT, y - PLATE, x + SHELF, y + UNIT + PLATE)
        draw.square("via4", track, y + TAP, 0.19)
        lowest[column, net] = max(lowest.get((column, net), y), y)
    for (column, net), y in lowest.items():
        track = xs[column] + tracks_of[column][net]
        draw.wire("metal4", track, run_y[net] - 0.2, y + TAP + 0.145, TRACK)
        draw.square("via4", track, run_y[net], 0.19)

    # ------------------------------------------------------------------
    # Top plates
    # ------------------------------------------------------------------

    # Top plates are joined on TopMetal1 alone. Every unit carries a
    # cross of TopMetal1 that ends over the edges of its own bottom
    # plate, and neighbours' crosses meet over the gap, so every unit has
    # the same strap over its own plate whether or not it has a
    # neighbour on that side.
    joined = {(column, row) for column, row, net in units() if net}
    for column, row in joined:
        x, y = xs[column], ys[row]
        draw.wire("topmetal1", y + UNIT / 2, x - PLATE, x + SHELF, TM1_WIDTH, across=True)
        draw.wire("topmetal1", x + UNIT / 2, y - PLATE, y + UNIT + PLATE, TM1_WIDTH)
        if (column + 1, row) in joined:
            draw.wire("topmetal1", y + UNIT / 2, x + SHELF, xs[column + 1] - PLATE, TM1_WIDTH, across=True)
        if (column, row + 1) in joined:
            draw.wire("topmetal1", x + UNIT / 2, y + UNIT + PLATE, ys[row + 1] - PLATE, TM1_WIDTH)

    # Each segment reaches the channel on TopMetal2 over the ring, from a
    # pad on the strap of its unit beside the channel.
    bar_y = ys[BRIDGE_ROW] + UNIT / 2
    pad = tm1_pad() / 2
    lsb_pad = xs[CHANNEL - 1] + SHELF - pad
    msb_pad = xs[CHANNEL + 2] - PLATE + pad
    for x in (lsb_pad, msb_pad):
        draw.stack(x, bar_y, "topmetal1", "topmetal2")

    # The bridge's strap runs from the LSB bar down past the bridge to
    # the stack that takes lsbtop to Metal4. Top's bar comes down to the
    # bridge's bottom plate, and top's Metal4 meets the plate below. The
    # lsbtop stack keeps TopMetal1 space from the ring's bottom strip
    # only with a RING_GAP of 0.2 um or more.
    half = TM2_WIDTH / 2
    bridge_centre = bridge_x + BRIDGE / 2
    lsb_y = snap(bridge_y + INSET - TM1_SPACE - tm1_pad() / 2 - GRID)
    draw.stack(bridge_centre, bridge_y + BRIDGE / 2, "topmetal1", "topmetal2")
    draw.wire("topmetal2", bridge_centre, lsb_y - half, bar_y + half, TM2_WIDTH)
    draw.box("topmetal2", lsb_pad - half, bar_y - half, bridge_centre + half, bar_y + half)
    stack_x = xs[CHANNEL] + channel_x()["stack"]
    draw.box("topmetal2", stack_x - half, bar_y - half, msb_pad + half, bar_y + half)
    draw.stack(stack_x, bar_y, "metal5", "topmetal2")
    draw.box("metal5", bridge_x + BRIDGE, bar_y - PAD / 2, stack_x, bar_y + PAD / 2)
    stacks = {"lsbtop": (lsb_y, "topmetal2"), "top": (bridge_y + PLATE / 2, "metal5")}

    pin_end = reset_pins["top"][1].top
    for net, x in down.items():
        pin = pin_x[net]
        y, upper = stacks[net]
        draw.stack(x, y, "metal4", upper)
        draw.wire("metal4", pin, pin_end - 0.2, row_top + JOG + WIRE / 2, WIRE)
        draw.box("metal4", min(pin, x) - WIRE / 2, row_top + JOG - WIRE / 2, max(pin, x) + WIRE / 2, row_top + JOG + WIRE / 2)
        draw.wire("metal4", x, row_top + JOG - WIRE / 2, y, WIRE)

    # ------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------

    draw.label("top", "topmetal2", (stack_x + msb_pad) / 2, bar_y, 1.0)
    draw.label("lsbtop", "topmetal2", (lsb_pad + xs[CHANNEL] + UNIT / 2) / 2, bar_y, 1.0)
    draw.label("pd", "metal3", (min(pd_x) + max(pd_x)) / 2, sum(PD_BUS) / 2, 0.4)
    for net in ("vss", "vdda", "vref", "vcm", "vrefn"):
        metal, box = rails[net]
        draw.label(net, metal, row_x - 0.15, box.center().y, 0.3)

    top.flatten(-1, True)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    layout.write(sys.argv[1])
    size = top.dbbox()
    print(f"cdac_half: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2, "
          f"runs from the row up: {' '.join(order)}")


if __name__ == "__main__":
    main()
