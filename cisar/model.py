# ------------------------------------------------------------------
# model.py  behavioural model of the cisar converter
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from cisar.blocks import BENCHES, ROOT, Run, SimulationError, simulate

BOLTZMANN = 1.380649e-23
BITS = 10
DAC_CELL = ROOT / "circuits" / "cdac_half.sp"


# ------------------------------------------------------------------
# Netlist and kit
# ------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined, comments and $ notes dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(path, name):
    """Ports and element lines (as token lists) of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(Path(path).read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1] == name:
            ports, inside = tokens[2:], True
        elif inside and keyword == ".ends":
            return ports, body
        elif inside:
            body.append(tokens)
    raise SimulationError(f"{path}: no subcircuit {name}")


def size_um(token):
    """A w= or l= value such as 5.2u, in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", token.split("=")[1].lower())
    if not match:
        raise SimulationError(f"cannot read the size {token}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


class DacCells:
    """Capacitor units of one DAC half, read from a cdac_half netlist.

    Each bit's units hang between its bottom plate and the top or the
    LSB top; the bridge joins the two tops and the termination ties the
    LSB top to vcm. The netlist is the schematic, with one dac_switch
    instance a bit, or Magic's flat extraction, whose bottom plates keep
    the schematic's names bot0 to bot8. Areas are in um2.
    """

    def __init__(self, path=DAC_CELL):
        ports, body = subcircuit(path, "cdac_half")
        top, lsbtop = ports[0], ports[1]

        # ports: top lsbtop set8..set0 dir8..dir0 reset pd vdda vss vref vcm vrefn
        supplies = {"vss": ports[-4], "vcm": ports[-2]}

        # bottom plate of each bit, from the switch that its set port
        # drives (switch ports: bot set dir pd vdda vss vref vcm vrefn),
        # or from its name once the switches are flat
        bottoms = {}
        for tokens in body:
            if tokens[-1] == "dac_switch" and re.fullmatch(r"set\d+", tokens[2]):
                bottoms[tokens[1]] = int(tokens[2][3:])
        if not bottoms:
            for tokens in body:
                if "cap_cmim" in tokens:
                    for net in tokens[1:3]:
                        found = re.fullmatch(r"bot(\d+)", net)
                        if found:
                            bottoms[net] = int(found.group(1))

        self.units = {bit: [] for bit in bottoms.values()}
        self.side = {}
        self.bridge, self.termination = [], []
        for tokens in body:
            if not (tokens[0].lower().startswith("x") and "cap_cmim" in tokens):
                continue
            sizes = {t.split("=")[0].lower(): size_um(t) for t in tokens if "=" in t}
            area = sizes["w"] * sizes["l"]
            nets = set(tokens[1:3])
            if nets == {top, lsbtop}:
                self.bridge.append(area)
            elif nets & set(bottoms):
                bit = bottoms[(nets & set(bottoms)).pop()]
                self.units[bit].append(area)
                self.side[bit] = "top" if top in nets else "lsb"
            elif lsbtop in nets:
                self.termination.append(area)

        self.ports = {"top": top, "lsbtop": lsbtop, **supplies}
        self.bottoms = sorted(bottoms)
        self.capacitors = [
            tokens for tokens in body
            if tokens[0].lower().startswith("c") or (tokens[0].lower().startswith("x") and "cap_cmim" in tokens)
        ]

        if not self.bridge or not self.termination or sorted(self.side) != list(range(len(self.side))):
            raise SimulationError(f"{path}: the split DAC's bits, bridge or termination are not all found")
        self.bits = len(self.units)
        self.unit_area = min(min(areas) for areas in self.units.values())

    def sampling_load(self, conductance, capacitance):
        """The half's capacitors as a load, each bottom plate held at vcm.

        Every bit's switch is stood in for by the conductance and
        capacitance of one dac_switch at vcm, from its own block run.
        Every other net (supplies, references, controls and the switches'
        inner nodes) is static while the input is sampled, so it becomes
        vss, and a capacitor with both ends there drops out.
        """
        names = {
            self.ports["top"]: "top", self.ports["lsbtop"]: "lsbtop",
            self.ports["vcm"]: "cm",
        }
        names.update({bottom: bottom for bottom in self.bottoms})
        lines = [".subckt sampling_load top lsbtop cm vss"]
        for tokens in self.capacitors:
            ends = [names.get(net, "vss") for net in tokens[1:3]]
            if ends[0] != ends[1]:
                lines.append(" ".join([tokens[0], *ends, *tokens[3:]]))
        for bottom in self.bottoms:
            lines.append(f"rswitch_{bottom} {bottom} cm {1 / conductance!r}")
            lines.append(f"cswitch_{bottom} {bottom} vss {capacitance!r}")
        lines.append(".ends sampling_load")
        return "\n".join(lines) + "\n"


def kit_folder(header):
    """Folder of the kit's ngspice model files, from the header's .lib lines."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.lib\s+(\S+cornerCAP\.lib)\s", line, re.IGNORECASE)
        if match:
            return Path(match.group(1)).parent
    raise SimulationError(f"{header}: no .lib line of cornerCAP.lib")


def header_has_mismatch(header):
    """True when the header's corner libraries draw mismatch."""
    return any(
        re.match(r"\s*\.lib\s+\S+\s+\S*mismatch", line, re.IGNORECASE)
        for line in Path(header).read_text().splitlines()
    )


def header_param(header, name):
    for line in Path(header).read_text().splitlines():
        match = re.match(rf"\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise SimulationError(f"{header}: no .param {name}")


def cmim_sigma(header):
    """Relative sigma of a cap_cmim of 1 um2, from the kit's mismatch model.

    The kit scales a cmim by 1 + (agauss(1, a, 1) - 1) / sqrt(area in
    um2), so a is the sigma of 1 um2.
    """
    path = kit_folder(header) / "capacitors_mod_mismatch.lib"
    if not path.is_file():
        raise SimulationError(f"{path}: the kit's capacitor mismatch model is missing")
    text = path.read_text()
    start = text.find(".subckt cap_cmim")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text[start:])
    if start < 0 or not match or "sqrt(l*w*1e12)" not in text[start:].replace(" ", ""):
        raise SimulationError(f"{path}: cannot read the cap_cmim mismatch of the kit")
    return float(match.group(1))


# ------------------------------------------------------------------
# Split DAC
# ------------------------------------------------------------------

class SplitDac:
    """Charge model of one DAC half, fitted to its block-run steps.

    With A the capacitance at the top (its bits, the bridge and Cpt) and
    B that at the LSB top (its bits, the termination, the bridge and
    Cpl), a bottom-plate step dV moves the top by
        C_k B / (A B - Cb^2) dV   for a bit on the top,
        C_k Cb / (A B - Cb^2) dV  for a bit behind the bridge.
    The two parasitics Cpt and Cpl are chosen so that the model meets
    the measured steps of the two segments. Capacitances are in units.
    """

    def __init__(self, cells, steps, swing):
        self.cells = cells
        self.swing = swing
        self.steps = np.asarray(steps, dtype=float)
        capacitance = self.nominal()
        top = [bit for bit in range(cells.bits) if cells.side[bit] == "top"]
        lsb = [bit for bit in range(cells.bits) if cells.side[bit] == "lsb"]

        # step per unit of capacitance in each segment
        gain_top = sum(self.steps[bit] for bit in top) / sum(capacitance["bits"][bit] for bit in top)
        gain_lsb = sum(self.steps[bit] for bit in lsb) / sum(capacitance["bits"][bit] for bit in lsb)

        bridge = capacitance["bridge"]
        b_total = bridge * gain_top / gain_lsb
        determinant = b_total * swing / gain_top
        a_total = (determinant + bridge**2) / b_total
        self.parasitic_lsb = b_total - self.sum_lsb(capacitance) - capacitance["termination"] - bridge
        self.parasitic_top = a_total - self.sum_top(capacitance) - bridge
        self.reference = self.weights(capacitance)

    def nominal(self):
        unit = self.cells.unit_area
        return {
            "bits": {bit: sum(areas) / unit for bit, areas in self.cells.units.items()},
            "bridge": sum(self.cells.bridge) / unit,
            "termination": sum(self.cells.termination) / unit,
        }

    def drawn(self, sigma_um2, generator):
        """Capacitances with every unit drawn from the kit's mismatch."""
        unit = self.cells.unit_area

        def draw(areas):
            areas = np.asarray(areas)
            return float(np.sum(areas * (1 + sigma_um2 / np.sqrt(areas) * generator.standard_normal(areas.size))) / unit)

        return {
            "bits": {bit: draw(areas) for bit, areas in self.cells.units.items()},
            "bridge": draw(self.cells.bridge),
            "termination": draw(self.cells.termination),
        }

    def sum_top(self, capacitance):
        return sum(c for bit, c in capacitance["bits"].items() if self.cells.side[bit] == "top")

    def sum_lsb(self, capacitance):
        return sum(c for bit, c in capacitance["bits"].items() if self.cells.side[bit] == "lsb")

    def weights(self, capacitance):
        bridge = capacitance["bridge"]
        a_total = self.sum_top(capacitance) + bridge + self.parasitic_top
        b_total = self.sum_lsb(capacitance) + capacitance["termination"] + bridge + self.parasitic_lsb
        determinant = a_total * b_total - bridge**2
        weights = np.zeros(self.cells.bits)
        for bit, c in capacitance["bits"].items():
            coupling = b_total if self.cells.side[bit] == "top" else bridge
            weights[bit] = c * coupling / determinant * self.swing
        return weights

    def with_mismatch(self, sigma_um2, generator):
        """Measured steps scaled by one draw of unit mismatch."""
        return self.steps * self.weights(self.drawn(sigma_um2, generator)) / self.reference


# ------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------

class SamplingFit:
    """Held error of one switch against its input v and slope s.

        error = sum a_i x^i - s * sum t_i x^i,   x = (v - centre) / half_range

    The second sum is the input-dependent time constant. Outside the
    fitted range x is held at its ends.
    """

    STATIC_ORDER = 5
    TAU_ORDER = 2

    def __init__(self, inputs, slopes, errors, centre, half_range):
        self.centre = centre
        self.half_range = half_range
        x = self.scaled(inputs)
        columns = [x**i for i in range(self.STATIC_ORDER + 1)]
        columns += [-np.asarray(slopes) * x**i for i in range(self.TAU_ORDER + 1)]
        matrix = np.column_stack(columns)
        if matrix.shape[0] < 2 * matrix.shape[1]:
            raise SimulationError(f"{matrix.shape[0]} held samples are too few for the sampling fit")
        solution, *_ = np.linalg.lstsq(matrix, errors, rcond=None)
        self.static = solution[: self.STATIC_ORDER + 1]
        self.tau_terms = solution[self.STATIC_ORDER + 1:]
        self.residual = np.asarray(errors) - matrix @ solution

    def scaled(self, inputs):
        return np.clip((np.asarray(inputs, dtype=float) - self.centre) / self.half_range, -1, 1)

    def tau(self, inputs):
        return np.polyval(self.tau_terms[::-1], self.scaled(inputs))

    def error(self, inputs, slopes):
        return np.polyval(self.static[::-1], self.scaled(inputs)) - np.asarray(slopes) * self.tau(inputs)


# ------------------------------------------------------------------
# Comparator trim
# ------------------------------------------------------------------

# searches of the trim run that give the whole curve
TRIM_SEARCHES = [(32, 0), (0, 1), (63, 1)]


class TrimCurve:
    """Trip point against trim code, straight between measured codes.

    Raising the code lowers the trip point. With cal high the calibration
    capacitor shifts it by the measured amount.
    """

    def __init__(self, codes, trips_cal, shift):
        order = np.argsort(codes)
        self.codes = np.asarray(codes, dtype=float)[order]
        self.trips_cal = np.asarray(trips_cal, dtype=float)[order]
        self.shift = shift

    @classmethod
    def from_searches(cls, trips):
        """The curve from the trip points of TRIM_SEARCHES."""
        calibrated = cls([0, 63], trips[1:], 0.0)
        return cls([0, 63], trips[1:], calibrated.trip(32, cal=True) - trips[0])

    def trip(self, code, cal=False):
        calibrated = np.interp(code, self.codes, self.trips_cal)
        return calibrated if cal else calibrated - self.shift

    @property
    def step(self):
        return (self.trips_cal[0] - self.trips_cal[-1]) / (self.codes[-1] - self.codes[0])


def wake_search(curve, noise, generator, wakes, votes=3, steps=6):
    """Trim codes of a set of wakes: the controller's binary search.

    Every step tries one bit, strobes the comparator with both inputs at
    vcm and cal high, and drops the bit when the majority of its votes
    reads comp high (a trip point below zero).
    """
    code = np.full(wakes, 1 << (steps - 1))
    for step in range(steps):
        bit = steps - 1 - step
        trip = curve.trip(code, cal=True)
        highs = sum(
            (generator.normal(0.0, noise, wakes) > trip).astype(int) if noise > 0 else (trip < 0).astype(int)
            for _ in range(votes)
        )
        code = np.where(highs * 2 > votes, code & ~(1 << bit), code)
        if bit > 0:
            code = code | (1 << (bit - 1))
    return code


# ------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------

class HoldLeak:
    """Current that a held switch passes into its top plate (A).

    Tabulated against the input and the top-plate voltage by the leak
    run and read bilinearly. One cycle of it moves a top plate by
    current * period / capacitance.
    """

    def __init__(self, inputs, tops, current, period, capacitance):
        self.inputs = np.unique(inputs)
        self.tops = np.unique(tops)
        grid = np.full((self.inputs.size, self.tops.size), np.nan)
        grid[np.searchsorted(self.inputs, inputs), np.searchsorted(self.tops, tops)] = current
        if np.isnan(grid).any():
            raise SimulationError("the leak run does not fill its grid of inputs and top plates")
        self.current = grid
        self.volts_per_amp = period / capacitance

    def step(self, inputs, tops):
        """Top-plate drift over one cycle (V)."""
        x = np.clip(inputs, self.inputs[0], self.inputs[-1])
        y = np.clip(tops, self.tops[0], self.tops[-1])
        i = np.clip(np.searchsorted(self.inputs, x) - 1, 0, self.inputs.size - 2)
        j = np.clip(np.searchsorted(self.tops, y) - 1, 0, self.tops.size - 2)
        u = (x - self.inputs[i]) / (self.inputs[i + 1] - self.inputs[i])
        v = (y - self.tops[j]) / (self.tops[j + 1] - self.tops[j])
        grid = self.current
        current = ((1 - u) * (1 - v) * grid[i, j] + u * (1 - v) * grid[i + 1, j]
                   + (1 - u) * v * grid[i, j + 1] + u * v * grid[i + 1, j + 1])
        return current * self.volts_per_amp


# Decision paths of the kick run, as the signs of DAC bits 8 to 4: +1
# sends the P capacitor to vref and the N one to vrefn. They are in the
# order that benches/model_kick.sp runs them; bits 3 to 0 stay at vcm.
KICK_PATHS = (
    (+1, +1, +1, +1, +1),
    (+1, -1, +1, -1, +1),
)
KICK_BITS = 5             # bits 8 to 4
KICK_CALIBRATION = 1e-3   # the kick run's known input of +-1 mV


class StrobeKick:
    """Offset that the strobe's kick adds to a decision, by DAC state.

    A DAC bit on vref in the P half (sign +1) adds new[bit] to the
    residue that the comparator sees in the cycle it was switched in,
    and settled[bit] in every later cycle; on vrefn it adds the
    negative. The offsets of the bits add.
    """

    def __init__(self, new, settled, residual=0.0, quiet=None, gain=None):
        self.new = np.asarray(new, dtype=float)
        self.settled = np.asarray(settled, dtype=float)
        self.residual = residual
        # gain stage's difference at a quiet decision with no input (V),
        # and its change with the input (V/V), in the held DAC
        self.quiet = quiet
        self.gain = gain

    @staticmethod
    def design(paths):
        """Rows of the least-squares fit: decisions 1 to 5 of each path.

        Columns 0 to 4 are new[8] to new[4], columns 5 to 8 settled[8]
        to settled[5].
        """
        rows = []
        for signs in paths:
            for decision in range(1, KICK_BITS + 1):
                row = np.zeros(2 * KICK_BITS - 1)
                newest = BITS - 1 - decision
                row[8 - newest] = signs[8 - newest]
                for bit in range(newest + 1, BITS - 1):
                    row[KICK_BITS + 8 - bit] = signs[8 - bit]
                rows.append(row)
        return np.array(rows)

    @classmethod
    def fit(cls, offsets, paths=KICK_PATHS, quiet=None, gain=None):
        """From the offsets (V) of decisions 1 to 5 of each path, in order.

        Bits 3 to 0, and bit 4 once settled, are taken to add nothing.
        """
        design = cls.design(paths)
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (design.shape[0],):
            raise SimulationError(f"{offsets.size} kick offsets for {design.shape[0]} decisions")
        solution = np.linalg.lstsq(design, offsets, rcond=None)[0]
        residual = float(np.sqrt(np.mean((design @ solution - offsets) ** 2)))
        new = np.zeros(BITS - 1)
        settled = np.zeros(BITS - 1)
        new[8:8 - KICK_BITS:-1] = solution[:KICK_BITS]
        settled[8:9 - KICK_BITS:-1] = solution[KICK_BITS:]
        return cls(new, settled, residual, quiet, gain)


class Converter:
    """Sampling, MCS conversion and decisions of the whole converter.

    Voltages are at the top plates. weights_p and weights_n are the
    single-ended steps of each bit. The comparator decides half a cycle
    after the fall of track and then once a cycle. Between decisions the
    held switches leak into the top plates, and each strobe scales the
    residue by 1 + kickback. strobe_kick (a StrobeKick) adds to the
    residue that each decision sees the offset of the strobe's kick in
    the DAC's state at that decision.
    """

    def __init__(self, weights_p, weights_n, sampling_p, sampling_n, trip, kickback=0.0,
                 leak=None, comparator_noise=0.0, ktc_noise=0.0, strobe_kick=None):
        self.weights_p = np.asarray(weights_p, dtype=float)
        self.weights_n = np.asarray(weights_n, dtype=float)
        self.sampling_p = sampling_p
        self.sampling_n = sampling_n
        self.trip = trip
        self.kickback = kickback
        self.leak = leak
        self.comparator_noise = comparator_noise
        self.ktc_noise = ktc_noise
        self.strobe_kick = strobe_kick

    def held(self, vinp, vinn, slope_p=0.0, slope_n=0.0, generator=None):
        """Top-plate voltages of both halves at the end of tracking."""
        held_p = np.array(vinp, dtype=float, ndmin=1)
        held_n = np.array(vinn, dtype=float, ndmin=1)
        if self.sampling_p is not None:
            held_p = held_p + self.sampling_p.error(held_p, np.broadcast_to(slope_p, held_p.shape))
            held_n = held_n + self.sampling_n.error(held_n, np.broadcast_to(slope_n, held_n.shape))
        if generator is not None and self.ktc_noise > 0:
            held_p = held_p + generator.normal(0.0, self.ktc_noise, held_p.shape)
            held_n = held_n + generator.normal(0.0, self.ktc_noise, held_n.shape)
        return held_p, held_n

    def drift(self, top_p, top_n, inputs, start, cycles):
        """Top plates after the given cycles of leakage from start on."""
        if self.leak is None:
            return top_p, top_n
        vinp, vinn = inputs(start + cycles / 2)
        return (top_p + cycles * self.leak.step(vinp, top_p),
                top_n + cycles * self.leak.step(vinn, top_n))

    def convert(self, vinp, vinn, slope_p=0.0, slope_n=0.0, generator=None, inputs=None):
        """Codes of the given inputs; noise only with a generator.

        inputs(cycles) gives both input pins that many cycles after the
        fall of track, for the leakage; by default they hold still.
        """
        vinp = np.array(vinp, dtype=float, ndmin=1)
        vinn = np.array(vinn, dtype=float, ndmin=1)
        if inputs is None:
            def inputs(cycles):
                return vinp, vinn

        top_p, top_n = self.held(vinp, vinn, slope_p, slope_n, generator)
        top_p, top_n = self.drift(top_p, top_n, inputs, 0.0, 0.5)
        code = np.zeros(top_p.shape, dtype=int)
        # the strobe's offset from the bits switched before this cycle
        # (settled) and from the one switched in it (new)
        settled = np.zeros(top_p.shape)
        new = np.zeros(top_p.shape)
        last = None
        for bit in range(BITS - 1, -1, -1):
            residue = top_p - top_n
            seen = residue + settled + new
            if generator is not None and self.comparator_noise > 0:
                seen = seen + generator.normal(0.0, self.comparator_noise, residue.shape)
            high = seen > self.trip
            code |= high.astype(int) << bit
            if bit == 0:
                break

            # comp high sends the P capacitor to vrefn and the N one to vref
            towards = np.where(high, -1.0, 1.0)
            if self.strobe_kick is not None:
                if last is not None:
                    settled = settled + self.strobe_kick.settled[bit] * last
                new = self.strobe_kick.new[bit - 1] * towards
                last = towards
            top_p = top_p + self.kickback * residue / 2 + towards * self.weights_p[bit - 1]
            top_n = top_n - self.kickback * residue / 2 - towards * self.weights_n[bit - 1]
            top_p, top_n = self.drift(top_p, top_n, inputs, BITS - bit - 0.5, 1.0)
        return code


# ------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------

SAMPLE_RATE = 1e6        # the specification's conversion rate
SINE_POINTS = 4096
SINE_CYCLES = 2039       # prime, so coherent, and near Nyquist
SINE_DBFS = -0.5


def sine_amplitude(vref):
    """Differential peak of the test sine, SINE_DBFS below 2 vref peak to peak."""
    return vref * 10 ** (SINE_DBFS / 20)


def dac_run(trim_code):
    return Run("model_dac", BENCHES / "model_dac.sp", {"trim_code": int(trim_code)})


def sampling_run(vref, samples=40):
    return Run("model_sampling", BENCHES / "model_sampling.sp", {
        "samples": samples,
        "frequency": repr(SINE_CYCLES / SINE_POINTS * SAMPLE_RATE),
        "amplitude": repr(sine_amplitude(vref) / 2),
    })


def trim_run(searches):
    """Trip points at up to three (code, cal) pairs."""
    params = {"searches": len(searches)}
    for index, (code, cal) in enumerate(searches):
        params[f"code{index}"] = int(code)
        params[f"cal{index}"] = int(cal)
    return Run("model_trim", BENCHES / "model_trim.sp", params)


def kick_run(trim_code):
    return Run("model_kick", BENCHES / "model_kick.sp", {"trim_code": int(trim_code)})


def read_kick(run):
    """The strobe's offsets by DAC state, from the kick run.

    Reads are the gain stage's difference at cycles 1 and 2 (quiet
    decisions at +1 and -1 mV), then at cycles 0 to 5 of each path.
    Each path's offsets are taken against its own quiet decision.
    """
    reads = np.array(run.rows("kick_read"))
    paths = len(KICK_PATHS)
    length = KICK_BITS + 1
    cycles = [1, 2] + [3 + (length + 1) * path + decision for path in range(paths) for decision in range(length)]
    if reads.shape != (len(cycles), 2) or not np.array_equal(reads[:, 0], cycles):
        raise SimulationError(f"{run.name}: expected the gain stage's difference at cycles {cycles}")
    difference = reads[:, 1] * 1e-6
    gain = (difference[0] - difference[1]) / (2 * KICK_CALIBRATION)
    if gain == 0:
        raise SimulationError(f"{run.name}: the gain stage does not follow the +-1 mV input")
    offsets = []
    quiets = []
    for path in range(paths):
        first = 2 + length * path
        quiet = difference[first]
        quiets.append(quiet)
        offsets.extend((difference[first + 1:first + length] - quiet) / gain)
    return StrobeKick.fit(offsets, quiet=float(np.mean(quiets)), gain=float(gain))


def held_trip(run, index, trip, kick):
    """Trip point of search index of a trim run, carried to the held DAC.

    The trim run drives the comparator through 100 ohm and 1.3 pF a
    side, the converter through the held DAC, whose paths take the
    strobe's common-mode kick otherwise. The gain stage's difference at
    the search's last strobe, whose input is the trip point there, is
    the difference at which the latch flips in either place; in the
    kick run's held DAC it is reached at (flip - quiet) / gain.
    """
    rows = {int(row[0]): row[1:] for row in run.rows("trip_gain")}
    if index not in rows:
        raise SimulationError(f"{run.name}: no gain-stage reading of search {index}")
    last_input, difference = rows[index][0] * 1e-6, rows[index][1] * 1e-6
    flip = difference + kick.gain * (trip - last_input)
    return (flip - kick.quiet) / kick.gain


def switch_run():
    return Run("model_switch", BENCHES / "model_switch.sp")


def write_sampling_load(folder, cells, switch):
    """sampling_load.sp for the sampling run, from the switch run."""
    conductance = switch.figure("switch_conductance_ms") * 1e-3
    capacitance = switch.figure("switch_cap_ff") * 1e-15
    (Path(folder) / "sampling_load.sp").write_text(cells.sampling_load(conductance, capacitance))


def leak_run():
    return Run("model_leak", BENCHES / "model_leak.sp")


def template_param(path, name):
    """A .param of a deck template, in SI units."""
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([a-z]*)", Path(path).read_text())
    if not match:
        raise SimulationError(f"{path}: no .param {name}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale[match.group(2).lower()[:1]]


def read_leak(run, folder, capacitance):
    """Hold leakage of the sampling switch from the leak run's table."""
    path = Path(folder) / "model_leak.dat"
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) < 5:
        raise SimulationError(f"{path}: the leak run wrote no table")
    header = lines[0].split()
    table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    column = {name: table[:, header.index(name)] for name in ("input_v", "top_v", "into_top_na")}
    return HoldLeak(column["input_v"], column["top_v"], column["into_top_na"] * 1e-9, clock_period(), capacitance)


def clock_period():
    """The conversion's clock period, as the DAC run steps the DAC."""
    return template_param(BENCHES / "model_dac.sp", "period")


def noise_run():
    return Run("noise", BENCHES / "noise.sp")


def read_dac(run, cells, vref):
    """Per-bit steps of each half, the kickback and the segment models.

    Reads 1 to 12 come 0.5 ns before the strobe time of cycles 1 to 12:
    bit 8 switches between reads 1 and 2, the one strobe comes between
    reads 3 and 4, and bits 7 to 0 switch between reads 4 and 12.
    """
    reads = np.array(run.rows("top_read"))
    if reads.shape != (12, 3) or not np.array_equal(reads[:, 0], np.arange(1, 13)):
        raise SimulationError(f"{run.name}: expected reads 1 to 12 of both top plates")
    top_p, top_n = reads[:, 1] * 1e-6, reads[:, 2] * 1e-6

    # (read before, read after) of each bit's step
    spans = {8: (0, 1), **{bit: (10 - bit, 11 - bit) for bit in range(8)}}
    steps_p = np.zeros(cells.bits)
    steps_n = np.zeros(cells.bits)
    for bit, (start, end) in spans.items():
        steps_p[bit] = abs(top_p[end] - top_p[start])
        steps_n[bit] = abs(top_n[end] - top_n[start])

    residue = top_p - top_n
    kickback = (residue[3] - residue[2]) / residue[2]
    swing = vref / 2
    return {
        "steps_p": steps_p,
        "steps_n": steps_n,
        "kickback": kickback,
        "dac_p": SplitDac(cells, steps_p, swing),
        "dac_n": SplitDac(cells, steps_n, swing),
    }


def read_sampling(run, vref):
    """Fits of both switches and the sampling capacitance."""
    rows = np.array(run.rows("held"))
    fall = rows[:, 1]
    held_p, held_n = rows[:, 2] * 1e-6, rows[:, 3] * 1e-6
    centre = vref / 2
    amplitude = float(run.params["amplitude"])
    omega = 2 * np.pi * float(run.params["frequency"])

    phase = np.sin(omega * fall)
    turn = np.cos(omega * fall)
    fits = {}
    for side, sign, held in (("p", 1, held_p), ("n", -1, held_n)):
        inputs = centre + sign * amplitude * phase
        slopes = sign * amplitude * omega * turn
        fits[side] = SamplingFit(inputs, slopes, held - inputs, centre, amplitude)
    return fits["p"], fits["n"], run.figure("sampling_cap_ff") * 1e-15


def read_trips(run):
    rows = np.array(run.rows("trip"))
    if rows.shape[0] != int(run.params["searches"]):
        raise SimulationError(f"{run.name}: {rows.shape[0]} trip points for {run.params['searches']} searches")
    return rows[:, 1] * 1e-6


def temperature(header):
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.temp\s+([-+0-9.eE]+)", line, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise SimulationError(f"{header}: no .temp line")


# ------------------------------------------------------------------
# DC codes for the whole-converter bench
# ------------------------------------------------------------------

def predict_dc_codes(folder, header, netlist, vdiff, trim_code):
    """The model's codes for held differential inputs vdiff (V).

    Runs in folder the DAC, sampling, trim and kick block runs of this
    corner. The comparator's trip point is read at the trim code that
    the transistors reached and carried to the held DAC, where the kick
    run also reads the strobe's offsets. A header with mismatch would
    give the block runs a comparator of another draw than the
    transistors', so it is refused.
    """
    if header_has_mismatch(header):
        raise ValueError(f"{header}: the model predicts codes of nominal runs only")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vref = header_param(header, "vref")
    cells = DacCells(netlist)
    switch, leak = simulate([switch_run(), leak_run()], folder, header, netlist)
    write_sampling_load(folder, cells, switch)

    dac, sampling, trim, kick = simulate(
        [dac_run(trim_code), sampling_run(vref), trim_run([(trim_code, 0)]), kick_run(trim_code)],
        folder, header, netlist,
    )

    dac_figures = read_dac(dac, cells, vref)
    sampling_p, sampling_n, capacitance = read_sampling(sampling, vref)
    strobe_kick = read_kick(kick)
    trip = held_trip(trim, 0, read_trips(trim)[0], strobe_kick)

    converter = Converter(
        dac_figures["steps_p"], dac_figures["steps_n"], sampling_p, sampling_n, trip,
        kickback=dac_figures["kickback"], leak=read_leak(leak, folder, capacitance),
        strobe_kick=strobe_kick,
    )
    vdiff = np.asarray(vdiff, dtype=float)
    return converter.convert(vref / 2 + vdiff / 2, vref / 2 - vdiff / 2)
