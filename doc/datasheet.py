# ------------------------------------------------------------------
# datasheet.py  writes doc/datasheet.md from sign-off figures
# ------------------------------------------------------------------

# Usage: python doc/datasheet.py SIGNOFF_FOLDER OUTPUT
# SIGNOFF_FOLDER is the out folder of the last `signoff run` of every
# configuration (build/signoff). A configuration without its figures
# stops the script, so a datasheet never shows a run that did not end.

import csv
import json
import math
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
CONFIGURATIONS = ["cisar", "comparator", "cdac_half"]

# Where each bench's figure comes from. Benches that hold the comparator
# or the DAC half simulate their extractions beside the schematics of the
# other blocks.
ORIGIN = {
    "model":      "model",
    "convert":    "schematic, extracted DAC and comparator",
    "calibrate":  "schematic, extracted comparator",
    "resolve":    "extracted",
    "noise":      "extracted, .noise estimate",
    "trim_sweep": "extracted",
    "trim_mismatch": "extracted",
    "powerdown":  "schematic, extracted DAC and comparator",
    "dac_step":   "extracted",
    "bootstrap":  "schematic",
    "logic":      "RTL",
    "flow":       "routed layout",
}


class DatasheetError(Exception):
    """A sign-off folder that can't give the datasheet its figures."""


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def rows_of(path):
    """Spec rows of a configuration and of the files that it includes."""
    text = tomllib.loads(path.read_text())
    rows = []
    if "include" in text:
        rows += rows_of(ROOT / text["include"])
    return rows + text.get("spec", [])


def read_values(folder):
    """{row: {where: value}} from a configuration's values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no figures, run make test first")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {line}") from None
            values.setdefault(line["row"], {})[line["where"]] = value
    return values


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report")
    report = json.loads(path.read_text())
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return report, stamp.strftime("%Y-%m-%d")


def read_pending():
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def read_dac_schematic():
    """{(bench, figure): {corner: value}} of the DAC half before it was drawn."""
    path = ROOT / "doc" / "dac_schematic.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = {}
    for line in csv.DictReader(lines):
        table[line["bench"], line["figure"]] = {corner: float(line[corner]) for corner in CORNERS}
    return table


def bench_figure(folder, bench, corner, name):
    """The last 'name = number' that a bench printed at a corner, or None."""
    found = None
    for log in sorted((folder / "spec" / bench / corner).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            key, equals, value = line.partition("=")
            if equals and key.strip() == name:
                try:
                    found = float(value)
                except ValueError:
                    raise DatasheetError(f"{log}: unreadable figure '{line.strip()}'") from None
    return found


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def worst(row, values):
    """The value a corner's samples give the row: the one nearest a limit."""
    if not values:
        return None
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row:
        middle = (row["max"] + row["min"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return max(values, key=abs)


def by_corner(row, where):
    """Worst value at each corner, with the sample count, from {where: value}."""
    table = {}
    for corner in CORNERS:
        found = [value for place, value in where.items()
                 if place == corner or place.startswith((f"{corner} sample", f"{corner}, "))]
        found = [value for value in found if not math.isnan(value)]
        if found:
            table[corner] = (worst(row, found), len(found))
    return table


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    return "reported"


def number(value):
    if value is None:
        return ""
    if float(value).is_integer():
        return str(int(value))
    if abs(value) < 0.005:
        return "0.00"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"


def cell_text(entry):
    if entry is None:
        return "not run"
    value, samples = entry
    return number(value) + (f" ({samples} samples)" if samples > 1 else "")


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

DESCRIPTION = """\
cisar is a 10-bit, 1 MS/s differential successive-approximation ADC
macro on IHP SG13G2. Its three-stage dynamic comparator trims its own
offset at every wake from reset or power-down, so a host can keep the
converter powered down between samples and still read DC without a
stored trim. Full scale is 1.8 Vpp differential about a 0.45 V common
mode from a 0.9 V reference, the supply is 1.08 V to 1.32 V, and the
temperature range is -40 C to 125 C.
"""

DIAGRAM = """\
```
               vref   vcm   vrefn  (through 100 ohm each)
                 |     |     |
 vinp --[bootstrap_switch]--- topp --[cdac_half P]<-- set[8:0], dir[8:0]
                                |
                          [comparator, 6-bit trim, cal]-- outp --> cisar_ctrl
                                |       ^ strobe, cal, trim[5:0]      |
 vinn --[bootstrap_switch]--- topn --[cdac_half N]<-- set[8:0], ~dir[8:0]
                                                                      |
 pd ---[power_gate]--- park of switches, DAC and comparator           v
 clk, rst_n, pd -----------------------------------> data[9:0], valid, cal_done, trim[5:0]
```
"""

PINS = [
    ("vdda, vss", "supply", "analog supply, 1.08 V to 1.32 V"),
    ("vddd", "supply", "controller supply, at the level of vdda"),
    ("vref, vcm, vrefn", "input", "references of 0.9 V, 0.45 V and 0 V"),
    ("vinp, vinn", "input", "0 V to 0.9 V each, absolute maximum 0.95 V"),
    ("clk", "input", "16 MHz clock, 16 cycles a conversion"),
    ("pd", "input", "power-down, high parks the analog at once"),
    ("rst_n", "input", "reset, low clears the controller. Hold rst_n low, or pd high, "
     "until vdda and vddd are within range, because the controller has no power-on reset."),
    ("data[9:0]", "output", "code, registered with valid"),
    ("valid", "output", "high for one cycle with each new code"),
    ("cal_done", "output", "high once the wake trim has ended"),
    ("trim[5:0]", "output", "trim code that the wake search reached"),
]

TIMING = [
    ("release of pd or rst_n", "2", "two-flip-flop synchroniser"),
    ("wake", "4", "references and bootstrap capacitors settle"),
    ("trim search", "24", "six steps of a quiet cycle and three strobes"),
    ("conversion", "16", "reset, track for 3 cycles, 10 decisions, data and valid"),
]

PLOTS = [
    ("spectrum.png", "model spectrum near Nyquist at typical"),
    ("linearity.png", "model DNL and INL at typical"),
    ("wake.png", "wake to first code from the converter run at typical"),
    ("offset.png", "comparator offset before and after the wake trim over the samples"),
    ("comparator_layout.png", "comparator layout"),
    ("cdac_half_layout.png", "DAC half layout: decoupling capacitors, unit array and switch row"),
]

# DAC figures compared before and after the DAC was drawn
DAC_FIGURES = [
    ("top-plate parasitic", "% of Ctot", "dac_step", "cp_pct"),
    ("bridge weight error", "%", "dac_step", "bridge_error_pct"),
    ("gain error", "%", "convert", "gain_error_pct"),
    ("DNL, model", "LSB", "model", "dnl_lsb"),
    ("INL, model", "LSB", "model", "inl_lsb"),
    ("SNDR, model", "dB", "model", "sndr_db"),
    ("ENOB, model", "bits", "model", "enob"),
    ("code for the centre of 64", "", "convert", "code_64"),
    ("code for the centre of 288", "", "convert", "code_288"),
    ("code for the centre of 512", "", "convert", "code_512"),
    ("code for the centre of 736", "", "convert", "code_736"),
    ("code for the centre of 960", "", "convert", "code_960"),
    ("model against transistors", "LSB", "convert", "model_error_lsb"),
]


def dac_comparison(signoff):
    """Lines of the table of the DAC half as a schematic and as drawn.

    dac_step runs in the DAC's own configuration, the other benches in
    the macro's.
    """
    before = read_dac_schematic()
    lines = [
        "| Figure | Unit | " + " | ".join(f"{corner} schematic | {corner} drawn" for corner in CORNERS) + " |",
        "|---|---|" + "---|---|" * len(CORNERS),
    ]
    for caption, unit, bench, name in DAC_FIGURES:
        cells = []
        for corner in CORNERS:
            folder = signoff / ("cdac_half" if bench == "dac_step" else "cisar")
            drawn = bench_figure(folder, bench, corner, name)
            cells += [number(before[bench, name][corner]), number(drawn) if drawn is not None else "not run"]
        lines.append(f"| {caption} | {unit} | " + " | ".join(cells) + " |")
    return lines


def characteristics(rows, values):
    """Lines of the electrical table, one a row of the specification."""
    lines = [
        "| Parameter | Limit | Unit | tt | ss | ff | Origin | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        bench, _, figure = row["figure"].partition(".")
        table = by_corner(row, values.get(name, {}))
        # mismatch samples run at typical where a row names no corners
        bound = row.get("corners", ["tt"] if row.get("samples") else CORNERS)
        cells = [cell_text(table.get(corner)) if corner in bound else "" for corner in CORNERS]
        origin = ORIGIN.get(bench, "schematic")
        limit = limit_text(row)
        if row.get("stretch") and ("max" in row or "min" in row):
            limit += " (stretch)"
        about = f"{row['about'].split(':')[-1].strip()} ({name})" if "about" in row else name
        lines.append(f"| {about} | {limit} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {origin} | {bench} |")
    return lines


def write(signoff, output):
    reports, values = {}, {}
    for name in CONFIGURATIONS:
        folder = signoff / name
        reports[name] = read_report(folder)
        values[name] = read_values(folder)
    rows = rows_of(ROOT / "signoff" / "cisar.toml")
    pending = read_pending()
    report, date = reports["cisar"]

    def figure(row, corner="tt"):
        entry = by_corner({}, values["cisar"].get(row, {})).get(corner)
        return number(entry[0]) if entry else "not run"

    text = [
        "<!-- Generated by doc/datasheet.py from the figures of `make test`; do not edit. -->",
        "",
        "# cisar datasheet",
        "",
        f"Figures of the sign-off run of {date} at commit {commit()} "
        f"(`signoff run signoff/cisar.toml`, verdict {report.get('verdict', 'unknown')}, and "
        f"`signoff run signoff/comparator.toml`, verdict {reports['comparator'][0].get('verdict', 'unknown')}, and "
        f"`signoff run signoff/cdac_half.toml`, verdict {reports['cdac_half'][0].get('verdict', 'unknown')}).",
        "",
        "## 1. Description",
        "",
        DESCRIPTION,
        "## 2. Block diagram",
        "",
        "The inputs are sampled on the top plates of two split capacitor DACs, "
        "which the controller switches from the comparator's decisions.",
        "",
        DIAGRAM,
        "## 3. Pins",
        "",
        "The macro has the following pins.",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        *[f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS],
        "",
        "## 4. Electrical characteristics",
        "",
        "The table gives each row of the specification at the typical corner (1.2 V, 27 C), "
        "the slow corner (1.08 V, -40 C) and the fast corner (1.32 V, 125 C). Rows with "
        "mismatch samples show the worst sample. The origin names what was simulated: the "
        "Python model fitted to that corner's block runs, the schematic, or the extracted "
        "layout. A blank cell is a corner that the row does not bind.",
        "",
        *characteristics(rows, values["cisar"]),
        "",
        f"The comparator alone, extracted, resolves a 1 mV input in "
        f"{number(by_corner({}, values['comparator'].get('resolve_1mv', {})).get('ss', (None,))[0])} ns "
        "at the slow corner (`signoff run signoff/comparator.toml`).",
        "",
        "The DAC half is drawn and every bench that holds it simulates its extraction. The "
        "following table sets its figures against those of its schematic with estimated plate "
        "and wire loads (the clean-clone CI run of commit 0724252, doc/dac_schematic.csv). The "
        "comparator is extracted in both. The schematic's model rows come from the model before "
        "it took the strobe's offset by DAC state and the trip point of the held DAC, so their "
        "DNL, INL, SNDR and ENOB differ by that term as well as by the drawn half.",
        "",
        *dac_comparison(signoff),
        "",
        f"The drawn half's top-plate parasitic (dac_top_plate_parasitic, at most 4 % of Ctot) is "
        f"judged by `signoff run signoff/cdac_half.toml`: "
        + ", ".join(f"{number(by_corner({}, values['cdac_half'].get('dac_top_plate_parasitic', {})).get(corner, (None,))[0])} % at {corner}"
                    for corner in CORNERS) + ".",        "",
        "## 5. Timing",
        "",
        "The controller counts cycles of the 16 MHz clock as follows.",
        "",
        "| Phase | Cycles | Content |",
        "|---|---|---|",
        *[f"| {phase} | {cycles} | {content} |" for phase, cycles, content in TIMING],
        "",
        f"The first code follows the release of pd after {figure('wake_to_first_code')} us at "
        f"typical, {figure('wake_to_first_code', 'ss')} us at ss and {figure('wake_to_first_code', 'ff')} us "
        "at ff (convert, transistors).",
        "",
        "## 6. Power",
        "",
        f"Converting at 1 MS/s, the analog supply draws {figure('analog_power')} uW at typical "
        f"(convert). In power-down with the clock stopped it draws {figure('powerdown_current', 'ff')} uA "
        "at the fast corner and 125 C (powerdown).",
        "",
        "## 7. Area",
        "",
        "The areas below are reported, not bound.",
        "",
        "| Block | Area | Run |",
        "|---|---|---|",
        f"| comparator with trim banks, drawn | {number(reports['comparator'][0].get('figures', {}).get('comparator.area_um2'))} um² | signoff/comparator.toml |",
        f"| DAC half with its switches and decoupling, drawn (two in the macro) | {number(reports['cdac_half'][0].get('figures', {}).get('cdac_half.area_um2'))} um² | signoff/cdac_half.toml |",
        f"| controller, routed ({figure('controller_cells')} cells) | {figure('controller_area')} um² | flow |",
        "",
        "## 8. Unmet rows",
        "",
        "Each item below stands open in signoff/pending, with its reason.",
        "",
        "| Item | Reason |",
        "|---|---|",
        *[f"| {key} | {reason} |" for key, reason in pending.items()],
        "",
        "## 9. Plots",
        "",
        "The plots are written by the scripts in doc/plots from the same run.",
        "",
        *[f"![{caption}](plots/{name})" for name, caption in PLOTS],
        "",
    ]
    Path(output).write_text("\n".join(text))


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet.py SIGNOFF_FOLDER OUTPUT", file=sys.stderr)
        return 1
    try:
        write(Path(sys.argv[1]), sys.argv[2])
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
