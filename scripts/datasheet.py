#!/usr/bin/env python3
"""Writes the Flovra datasheet and its plots from a signoff run of signoff/flovra.toml."""
import argparse
import csv
import json
import math
import pathlib
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from flovra.loops import RUNS, TOP, loop_gain, probed_top
from flovra.measure import MeasureError, edge_time, phase_margin
from flovra.model_bench import READ_WINDOW_S
from flovra.model_report import COMPARED, DIFFERENCE_LIMIT
from flovra.model_report import parse_where as model_parse_where
from flovra.raw import RawError, read_raw, trace

TYPICAL = "tt_3v3_27"
WAKE_CORNERS = ("tt_3v3_27", "ss_3v0_m40")
PLOT_LIMIT_BYTES = 100_000

MODEL_KEYS = ("gain8", "gain32", "gain8_err_pct", "gain32_err_pct", "nonlin8_pct_fs", "nonlin32_pct_fs",
              "offset_sigma_mv", "noise_100k_nv", "wake8_us", "wake32_us", "idd_active_ma",
              "idd_powerdown_ua", "q_enable_nc", "q_powerdown_nc")

# curve, columns a point
CURVES = {"nonlin8": 2, "nonlin32": 2, "noise": 2, "current_vs_rate": 2, "gain_vs_vcm": 3}


# loops on the plot: loop, its run in the loops bench, words
PLOTTED_LOOPS = (
    ("a1", "dm", "A1"),
    ("a2", "dm", "A2"),
    ("a3", "a3", "A3"),
    ("servo", "servo", "servo"),
)

AT_UNITS = {"vcm": "V", "vdd": "V", "temp": "C"}
SOURCES = {"schematic": "schematic", "extracted": "extracted layout"}

PINS = (
    ("INP", "analog in", "Sense input, positive side. Common mode 1.1 to 1.4 V."),
    ("INN", "analog in", "Sense input, negative side."),
    ("OUT", "analog out", "VREF + G (INP - INN), 0.4 to 2.0 V with VREF at 1.2 V. "
                          "Undriven while EN is low."),
    ("VREF", "analog in", "Output reference. The testbenches drive it at 1.2 V through 100 Ohm. It carries "
                          "the difference stage's reference leg (see Rejection)."),
    ("EN", "digital in", "High enables the amplifier, low powers it down. CMOS levels of VDD."),
    ("RANGE", "digital in", "High selects gain 32, low selects gain 8. CMOS levels of VDD."),
    ("VDD", "supply", "3.0 to 3.6 V."),
    ("VSS", "supply", "Ground."),
)


# rejection rows, and the difference stage's reference leg that the VREF pin carries
REJECTION_ROWS = ("cmrr8", "cmrr32", "cmrr_hf8", "cmrr_hf32", "psrr_hf8", "psrr_hf32")
REFERENCE_LEG_OHMS = 80e3
VREF_V = 1.2
INPUT_CM_V = (1.1, 1.4)
FULL_SCALE_V = 0.8
# source impedance whose own common-mode error lies 20 dB under the DC rows
VREF_SOURCE_OHMS = 6


class DatasheetError(Exception):
    """An input of the datasheet is missing or cannot be read."""


@dataclass
class Value:
    row: str
    corner: str
    at: dict
    sample: int | None
    statistic: str | None
    value: float
    unit: str
    netlist: str


@dataclass
class Row:
    name: str
    spec: dict
    specification: bool
    status: str = ""
    stretch: bool = False
    worst: str = ""
    where: str = ""
    values: list = field(default_factory=list)
    drawn: tuple = ()   # cells that every bench simulates from their extracted layout

    @property
    def unit(self):
        return self.spec.get("unit", "")

    @property
    def about(self):
        return self.spec.get("about", self.name)

    def limit(self):
        parts = []
        if "min" in self.spec:
            parts.append(f"at least {self.spec['min']:g}")
        if "max" in self.spec:
            parts.append(f"at most {self.spec['max']:g}")
        return " and ".join(parts)


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path


# configuration

def load_config(path):
    config = tomllib.loads(need(path).read_text())
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, corners = {}, []
    for include in includes:
        limits = tomllib.loads(need(ROOT / include).read_text())
        corners += limits.get("corner", [])
        for spec in limits.get("spec", []):
            rows[spec["name"]] = Row(spec["name"], spec, specification=True)
    corners += config.get("corner", [])
    for spec in config.get("spec", []):
        rows[spec["name"]] = Row(spec["name"], spec, specification=False)
    drawn = tuple(sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout")))
    for row in rows.values():
        row.drawn = drawn
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    return rows, {corner["name"]: corner for corner in corners}


# run folder

def parse_where(text, corners):
    try:
        where = model_parse_where(text)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if where[0] not in corners:
        raise DatasheetError(f"values.csv: cannot read where '{text}'")
    return where


def load_values(path, rows, corners):
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: columns are {reader.fieldnames}")
        for number, line in enumerate(reader, start=2):
            if line["row"] not in rows:
                raise DatasheetError(f"{path}:{number}: row {line['row']} is not in the configuration")
            row = rows[line["row"]]
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            if line["unit"] != row.unit:
                raise DatasheetError(f"{path}:{number}: unit {line['unit']} where the row has {row.unit}")
            netlist = line["netlist"]
            if netlist not in SOURCES:
                raise DatasheetError(f"{path}:{number}: netlist '{netlist}' is neither schematic nor extracted")
            corner, at, sample, statistic = parse_where(line["where"], corners)
            row.values.append(Value(row.name, corner, at, sample, statistic, value, line["unit"], netlist))


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(?P<state>met|missed)\b.*?(?P<stretch> \(stretch\))?|(?P<none>not measured)")


def load_table(path, rows):
    lines = [line for line in need(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is {header}")
    by_about = {}
    for row in rows.values():
        if row.about in by_about:
            raise DatasheetError(f"rows {by_about[row.about].name} and {row.name} share their about text")
        by_about[row.about] = row
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: cannot read line '{line}'")
        about, _, worst, _, where, _, _, status = cells
        if about not in by_about:
            raise DatasheetError(f"{path}: row '{about}' is not in the configuration")
        match = STATUS.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path}: cannot read status '{status}'")
        row = by_about[about]
        if row.status:
            raise DatasheetError(f"{path}: row {row.name} is listed twice")
        row.status = "not measured" if match["none"] else match["state"]
        row.stretch = bool(match["stretch"]) or bool(row.spec.get("stretch"))
        row.worst, row.where = worst, where
    for row in rows.values():
        if not row.status:
            raise DatasheetError(f"{path}: row {row.name} is missing")
        if row.status != "not measured" and not row.values:
            raise DatasheetError(f"row {row.name} is {row.status} in table.md but has no values in values.csv")


def load_report(path):
    report = json.loads(need(path).read_text())
    for key in ("verdict", "not_run", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def number(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: '{key}' is missing or not a number")
    return float(value)


def load_model(path, corner):
    data = json.loads(need(path).read_text())
    if data.get("corner") != corner["name"]:
        raise DatasheetError(f"{path}: corner is {data.get('corner')}, not {corner['name']}")
    for key in ("vdd", "temp"):
        if number(data, key, path) != corner[key]:
            raise DatasheetError(f"{path}: {key} {data[key]} differs from the corner's {corner[key]}")
    number(data, "vcm", path)
    number(data, "gain32_err_pct", path)
    if not isinstance(data.get("parameters"), dict):
        raise DatasheetError(f"{path}: no parameters")
    for name, parameter in data["parameters"].items():
        number(parameter, "value", f"{path}: parameter {name}")
    for group in ("model", "transistor"):
        if not isinstance(data.get(group), dict):
            raise DatasheetError(f"{path}: no '{group}'")
    for key in MODEL_KEYS:
        number(data["model"], key, f"{path}: model")
    number(data["transistor"], "gain32", f"{path}: transistor")
    for gain in ("8", "32"):
        number(data.get("nonlin_curve_vcm", {}), gain, f"{path}: nonlin_curve_vcm")
    curves = data.get("curves")
    if not isinstance(curves, dict):
        raise DatasheetError(f"{path}: no curves")
    for name, width in CURVES.items():
        try:
            points = np.array(curves[name], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: curve {name} is missing or garbled") from None
        if points.ndim != 2 or points.shape[1] != width or points.shape[0] < 2:
            raise DatasheetError(f"{path}: curve {name} needs at least two points of {width} numbers")
        if not np.all(np.isfinite(points)) or np.any(np.diff(points[:, 0]) <= 0):
            raise DatasheetError(f"{path}: curve {name} is not finite or not rising in its first column")
        curves[name] = points
    for name in ("noise", "current_vs_rate"):
        if np.any(curves[name] <= 0):
            raise DatasheetError(f"{path}: curve {name} must be positive for its log axes")
    if curves["current_vs_rate"][0, 0] > 1:
        raise DatasheetError(f"{path}: current_vs_rate starts above 1 read/s")
    return data


# figures of the rows

def text(value):
    return f"{value:.4g}"


def at_corner(row, corner):
    return [value.value for value in row.values if value.corner == corner]


def conditions(row, corners):
    seen = [value.corner for value in row.values]
    names = [name for name in corners if name in seen]
    parts = ["every corner" if len(names) == len(corners) else ", ".join(names)]
    keys = sorted({key for value in row.values for key in value.at})
    for key in keys:
        levels = sorted({value.at[key] for value in row.values if key in value.at})
        parts.append(f"{key} {' and '.join(f'{level:g}' for level in levels)} {AT_UNITS.get(key, '')}".strip())
    samples = {value.sample for value in row.values if value.sample is not None}
    if samples:
        parts.append(f"{len(samples)} samples")
    statistics = {value.statistic for value in row.values if value.statistic}
    parts += sorted(statistics)
    return ", ".join(parts)


def source(row):
    if row.spec.get("figure", "").startswith("model."):
        return "model"
    sources = sorted({SOURCES[value.netlist] for value in row.values})
    if row.drawn and "schematic" in sources:
        # the top level is a schematic, but the drawn cells in it are their extracted layouts
        sources[sources.index("schematic")] = f"schematic with {', '.join(row.drawn)} extracted"
    return " and ".join(sources)


def characteristic(row, corners, last):
    """A table line: the row's least, typical and greatest value, its limit and conditions."""
    values = [value.value for value in row.values]
    typical = at_corner(row, TYPICAL)
    return (f"| {row.about} (`{row.name}`) | {text(min(values))} | "
            f"{text(np.mean(typical)) if typical else ''} | {text(max(values))} | {row.unit} | "
            f"{row.limit()} | {conditions(row, corners)} | {last} |")


def guaranteed_table(rows, corners, run, report):
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | Conditions | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows.values():
        if not row.specification or row.stretch or row.status != "met":
            continue
        lines.append(characteristic(row, corners, source(row)))
    corner_words = ", ".join(f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
                             for name, corner in corners.items())
    notes = list(dict.fromkeys(report["checks"]["spec"].get("notes", [])))
    out = lines + [
        "",
        f"Minimum and maximum are taken over every corner, common mode and sample of a row, and typical is the "
        f"mean of its values at {TYPICAL}. The corners are {corner_words}. Only the specification's binding "
        f"rows that were met are listed here.",
        "",
        f"Run: {run}. That run ended in SIGNOFF {report['verdict']}.",
    ]
    if report["not_run"]:
        out += ["", "Not run in it: " + ", ".join(str(item) for item in report["not_run"]) + "."]
    if notes:
        out += ["", "Notes of the run's spec check:", ""] + [f"- {note}" for note in notes]
    return out


def open_rows(rows, run):
    found = [row for row in rows.values() if row.status in ("missed", "not measured")]
    if not found:
        return [f"Every row was met in {run}.", ""]
    lines = ["| Row | About | Figure | Where | Limit | State |", "|---|---|---|---|---|---|"]
    for row in found:
        figure = f"{row.worst} {row.unit}" if row.worst else "not measured"
        state = row.status + (" (stretch)" if row.stretch else "")
        lines.append(f"| `{row.name}` | {row.about} | {figure} | {row.where} | {row.limit()} {row.unit} | "
                     f"{state} |")
    return lines + ["", f"Run: {run}."]


def reference_rejection_db(gain, source_ohms):
    """Input-referred rejection of a common-mode step when OUT is read against the reference at its
    source: the source impedance moves the pin by source_ohms / 80 kOhm of the step on V1."""
    return 20 * math.log10(REFERENCE_LEG_OHMS * gain / source_ohms)


def rejection(rows, corners, run):
    lines = ["## Rejection", "",
             "Common-mode and supply rejection are input-referred: the output's response to a common-mode "
             "step from 1.1 to 1.4 V, or to a drive at 1 MHz on the input common mode or on VDD, divided by "
             "the gain in that range (at 1 MHz, the differential gain at 1 MHz). OUT is read against the "
             "VREF pin. These are the project's own rows, read in the gain testbench's runs.", "",
             "| Parameter | Min | Typ | Max | Unit | Limit | Conditions | State |",
             "|---|---|---|---|---|---|---|---|"]
    for name in REJECTION_ROWS:
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"row {name} is not in the configuration")
        state = row.status + (" (stretch)" if row.stretch else "")
        if not row.values:
            lines.append(f"| {row.about} (`{name}`) | | | | {row.unit} | {row.limit()} | | {state} |")
            continue
        lines.append(characteristic(row, corners, state))
    low = min(INPUT_CM_V) - FULL_SCALE_V / 2 - VREF_V
    high = max(INPUT_CM_V) + FULL_SCALE_V / 2 - VREF_V
    lines += [
        "",
        f"The VREF pin carries the reference leg of the difference stage, (V1 - VREF) / "
        f"{REFERENCE_LEG_OHMS / 1e3:g} kOhm, where V1 is the input common mode plus half the output swing. "
        f"With VREF at {VREF_V:g} V that is {1e6 * low / REFERENCE_LEG_OHMS:+.2f} to "
        f"{1e6 * high / REFERENCE_LEG_OHMS:+.2f} uA (out of the pin when positive) over "
        f"{INPUT_CM_V[0]:g} to {INPUT_CM_V[1]:g} V and full scale, plus the current of any load that "
        f"returns to VREF, such as the testbenches' 100 kOhm from OUT.",
        "",
        f"Read OUT against the VREF pin, as the rows do. Read against the reference at its source, the "
        f"source impedance moves the pin with the common mode and counts as common-mode error. The "
        f"testbenches' 100 Ohm alone then reads {text(reference_rejection_db(8, 100))} dB at gain 8 and "
        f"{text(reference_rejection_db(32, 100))} dB at gain 32. A reference that must not cost rejection "
        f"needs at most {VREF_SOURCE_OHMS} Ohm up to 1 MHz, whose own error reads "
        f"{text(reference_rejection_db(8, VREF_SOURCE_OHMS))} and "
        f"{text(reference_rejection_db(32, VREF_SOURCE_OHMS))} dB.",
        "",
        f"Run: {run}.",
        "",
    ]
    return lines


def matching(row, model):
    """The row's values at the model's corner whose own conditions do not contradict the model's."""
    values = []
    for value in row.values:
        if value.corner != model["corner"]:
            continue
        if any(key in value.at and value.at[key] != model[key] for key in ("temp", "vdd")):
            continue
        values.append(value.value)
    return values


def model_differences(rows, models):
    differ, missing = [], {}
    for corner, model in models.items():
        for key, row_name, words in COMPARED:
            row = rows.get(row_name)
            if row is None:
                raise DatasheetError(f"row {row_name} is not in the configuration")
            values = matching(row, model)
            if not values:
                missing.setdefault(words, []).append(corner)
                continue
            ours = model["model"][key]
            theirs = float(np.mean(values))
            unit = row.unit
            if key == "gain32":
                theirs, unit = 32 * (1 + theirs / 100), "V/V"
            share = abs(ours - theirs) / abs(theirs) if theirs else (math.inf if ours else 0.0)
            if share > DIFFERENCE_LIMIT:
                change = f"{100 * (ours - theirs) / abs(theirs):+.0f} %" if theirs else "against zero"
                differ.append(f"- {corner}, {words}: model {text(ours)} {unit}, `{row_name}` "
                              f"{text(theirs)} {unit} ({change})")
    return differ, missing


# plots

class Plots:
    def __init__(self, signoff, folder, run):
        self.signoff = signoff
        self.folder = folder
        self.run = run
        self.count = 0
        self.lines = []

    def save(self, figure, name, title, caption):
        path = self.folder / f"{name}.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        self.add(path, title, caption)

    def add(self, path, title, caption):
        size = path.stat().st_size
        if size >= PLOT_LIMIT_BYTES:
            raise DatasheetError(f"{path}: {size} bytes, above {PLOT_LIMIT_BYTES}")
        self.count += 1
        self.lines += [f"![{title}](datasheet/{path.name})", "",
                       f"*Figure {self.count}. {caption} Run: {self.run}.*", ""]

    def take(self):
        lines, self.lines = self.lines, []
        return lines


def colours(corners):
    palette = plt.get_cmap("tab10")
    return {name: palette(index) for index, name in enumerate(corners)}


def plot_gain(plots, rows, models, corners):
    colour = colours(corners)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, gain, column in ((axes[0], 8, 1), (axes[1], 32, 2)):
        row = rows[f"gain{gain}"]
        for index, (name, model) in enumerate(models.items()):
            curve = model["curves"]["gain_vs_vcm"]
            axis.plot(curve[:, 0], curve[:, column], color=colour[name], label=f"{name} model")
            for vcm in (1.1, 1.4):
                values = [value.value for value in row.values
                          if value.corner == name and value.at.get("vcm") == vcm]
                if not values:
                    raise DatasheetError(f"row {row.name} has no values at {name} vcm={vcm}")
                mean = np.mean(values)
                axis.errorbar(vcm + 0.008 * (index - 1.5), mean,
                              yerr=[[mean - min(values)], [max(values) - mean]],
                              fmt="o", ms=3, capsize=2, color=colour[name])
    finish_ranges(figure, axes, "input common mode (V)", "gain error (%)")
    plots.save(figure, "gain_vs_vcm", "Gain error against common mode",
               "Gain error against input common mode at each corner. Lines are the model. Points are the "
               "transistor gain rows at vcm 1.1 and 1.4 V, the mean of the mismatch samples with bars "
               "to their least and greatest.")


def finish_ranges(figure, axes, xlabel, ylabel):
    """Titles, labels and legend of a pair of panels, gain 8 on the left and gain 32 on the right."""
    for axis, gain in zip(axes, (8, 32)):
        axis.set_title(f"gain {gain}")
        axis.set_xlabel(xlabel)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(ylabel)
    axes[1].legend(fontsize=7)
    figure.tight_layout()


def finish_log(figure, axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()


def plot_nonlinearity(plots, models, corners):
    colour = colours(corners)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, gain in ((axes[0], 8), (axes[1], 32)):
        for name, model in models.items():
            curve = model["curves"][f"nonlin{gain}"]
            vcm = model["nonlin_curve_vcm"][str(gain)]
            axis.plot(curve[:, 0], curve[:, 1], color=colour[name], label=f"{name}, vcm {vcm:g} V")
    finish_ranges(figure, axes, "input (mV)", "error from best line (% FS)")
    plots.save(figure, "nonlinearity", "Nonlinearity against input",
               "Deviation from the best straight line against differential input, as a share of the "
               "0.8 V full-scale output, from the model at each corner, at the common-mode end (1.1 or "
               "1.4 V) where the model's nonlinearity is larger. The table's model figure is the mean of "
               "both ends, as the rows are read at both.")


def plot_wake(plots, rows):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    styles = {WAKE_CORNERS[0]: "-", WAKE_CORNERS[1]: "--"}
    for axis, gain in ((axes[0], 8), (axes[1], 32)):
        row = rows[f"wake{gain}"]
        for corner in WAKE_CORNERS:
            runs = [value for value in row.values if value.corner == corner]
            if not runs:
                raise DatasheetError(f"row {row.name} has no values at {corner}")
            for value in runs:
                name = corner + "".join(f"_{key}_{level:g}" for key, level in value.at.items())
                plot = read_raw(plots.signoff / "spec" / "wake" / name / f"wake{gain}.raw")
                time = trace(plot, "time")
                enable = trace(plot, "v(en)")
                start = edge_time(time, enable, 0.5 * np.max(enable))
                out = trace(plot, "v(out)")
                shown = time >= start - 0.5e-6
                label = corner + "".join(f", {key} {level:g}" for key, level in value.at.items())
                lines = axis.plot(1e6 * (time[shown] - start), out[shown], styles[corner],
                                  lw=1, label=f"{label} ({value.value:.3g} us)")
                settled = np.interp(start + 1e-6 * value.value, time, out)
                axis.plot([value.value], [settled], "o", ms=4, color=lines[0].get_color())
        axis.set_title(f"gain {gain}, 75 % of full scale")
        axis.set_xlabel("time from EN (us)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("OUT (V)")
    figure.tight_layout()
    plots.save(figure, "wake", "Wake-up waveform",
               f"OUT after EN rises at {WAKE_CORNERS[0]} and {WAKE_CORNERS[1]}, from the wake testbench at "
               f"each common-mode end. Dots mark the wake-up time of the row, within 1 % of the final output.")


def plot_noise(plots, rows, models, corners):
    colour = colours(corners)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, model in models.items():
        curve = model["curves"]["noise"]
        axis.loglog(curve[:, 0], curve[:, 1], color=colour[name], label=f"{name} model")
        points = at_corner(rows["noise32"], name)
        if not points:
            raise DatasheetError(f"row noise32 has no value at {name}")
        axis.plot([1e5] * len(points), points, "o", ms=4, color=colour[name])
    finish_log(figure, axis, "frequency (Hz)", "input noise (nV/rtHz)")
    plots.save(figure, "noise", "Input noise density",
               "Input-referred noise density from the model at each corner. Dots are the noise32 row "
               "(.noise at 100 kHz, gain 32) from the transistors.")


def plot_loops(plots):
    where = plots.signoff / "spec" / "loops" / TYPICAL
    if not where.is_dir():
        raise DatasheetError(f"{where}: missing")
    _, nets = probed_top((ROOT / TOP).read_text())
    paths = {loop: "xdut." for loop in nets}
    phases = {run: drives for run, drives in RUNS}
    palette = plt.get_cmap("tab10")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for index, (loop, run, words) in enumerate(PLOTTED_LOOPS):
        drive = -1.0 if phases[run][loop] == 180 else 1.0
        for rng, gain, style in ((0, 8, "-"), (1, 32, "--")):
            freq, gain_t = loop_gain(where, rng, run, loop, nets, paths, drive)
            _, margin = phase_margin(freq, gain_t)
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain_t)), style, color=palette(index), lw=1,
                               label=f"{words}, gain {gain} ({margin:.0f} deg)")
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain_t))), style, color=palette(index), lw=1)
    phase.set_ylim(-400, 45)
    magnitude.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180, color="grey", lw=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6, ncol=2)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    plots.save(figure, "loops", "Loop gains",
               f"Loop gain of the first-stage amplifiers A1 and A2 (differential mode), the difference "
               f"stage A3 and the resistor servo at {TYPICAL}, from the Tian probes of the loops testbench. "
               f"Phase margins are in the legend.")


def plot_current(plots, models, corners):
    colour = colours(corners)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, model in models.items():
        curve = model["curves"]["current_vs_rate"]
        axis.loglog(curve[:, 0], curve[:, 1], color=colour[name], label=name)
    axis.set_xlim(left=1)
    finish_log(figure, axis, "reads per second", "average supply current (uA)")
    plots.save(figure, "current_vs_rate", "Average current against read rate",
               "Average supply current against read rate from the model at each corner, from 1 read/s to "
               "continuous operation.")


def average_current(model, rate):
    curve = model["curves"]["current_vs_rate"]
    return 10 ** np.interp(np.log10(rate), np.log10(curve[:, 0]), np.log10(curve[:, 1]))


# document

def operation(rows):
    range_row = rows.get("review_nw_range")
    range_open = range_row is not None and range_row.status != "met"
    lines = [
        "## Operation",
        "",
        "### Enable",
        "",
        "With EN low the bias is off, every gate is pulled to a rail and every internal node to a rail or "
        "its terminal, so the supply draws only leakage. When EN rises the bias starts first. The control "
        "block then brings up the bridge sources, the VCP sink and the NW buffer in turn, and only then "
        "releases the replica node Q from the reference tap and the servo amplifier from its preset. This "
        "order keeps the servo from winding up while the gate drivers are still settling.",
        "",
        "On supply ramps of 10 us or faster with EN tied to VDD the sequence keeps every unit p+ node within "
        "200 mV of its well. On slower supply ramps (60 and 100 us failed) RUN can rise at a supply near 1 V, "
        "and the unit p+ nodes then forward-bias their wells by several hundred millivolts until the supply is "
        "near its range.",
        "",
        "### Range",
        "",
        "RANGE high switches section B of the gain resistor in beside section A by releasing its gates onto "
        "the same control voltages, so both ranges run at the same overdrive. RANGE low parks section B's "
        "gates and loads the control voltages with a matched dummy array instead, so the servo loop has "
        "the same crossover in both ranges.",
        "",
    ]
    if range_open:
        lines += ["RANGE should be set while EN is low. A change while enabled moves the n-well node NW by "
                  f"{range_row.worst} {range_row.unit} in this run (`{range_row.name}`, limit "
                  f"{range_row.limit()} {range_row.unit}), which is an open row.", ""]
    else:
        lines += ["RANGE can also be changed while EN is high. The servo then recovers within the wake-up "
                  "time.", ""]
    lines += [
        "### Wake-up",
        "",
        "The wake-up time runs from the EN edge until OUT stays within 1 % of its final value. It covers "
        "the start-up sequence above, the servo settling and the amplifiers settling at the chosen gain. "
        "The application notes below give the times of this run.",
        "",
    ]
    return lines


def application(rows, models, corners, run, plots):
    typical = models[TYPICAL]
    figures = typical["model"]
    if not all(rows[f"wake{gain}"].values for gain in (8, 32)):
        raise DatasheetError("the wake rows have no values")
    wake = {gain: max(value.value for value in rows[f"wake{gain}"].values) for gain in (8, 32)}
    limit = rows["wake32"].spec.get("max")
    longest = max(wake.values())
    curve = typical["curves"]["current_vs_rate"]
    rates = [10.0 ** power for power in range(0, 10) if 10.0 ** power <= curve[-1, 0]]
    lines = [
        "## Application notes",
        "",
        "Flovra is meant to be enabled for each read and powered down in between. A read sets RANGE, "
        "raises EN, waits for the wake-up time, lets the ADC sample OUT against VREF and then drops EN.",
        "",
        f"Start the ADC conversion no sooner than {text(longest)} us after EN rises. That is the longest "
        f"wake-up over every corner and common-mode end in this run ({text(wake[8])} us at gain 8 and "
        f"{text(wake[32])} us at gain 32)."
        + (f" It is above the {limit:g} us limit, and the wake row is open." if limit and longest > limit
           else "")
        + f" At {TYPICAL} the model gives {text(figures['wake8_us'])} us at gain 8 and "
        f"{text(figures['wake32_us'])} us at gain 32. EN must stay high until the ADC has finished sampling.",
        "",
        f"The average supply current follows from the read rate. The model builds it from the active "
        f"current ({text(figures['idd_active_ma'])} mA), the power-down current "
        f"({text(figures['idd_powerdown_ua'])} uA), the charge drawn at enable above the active current "
        f"({text(figures['q_enable_nc'])} nC; negative where the blocks draw less than their active current "
        f"while they start) and the charge drawn after EN falls above the power-down current "
        f"({text(figures['q_powerdown_nc'])} nC). Each read keeps EN high for the model's wake-up at gain 32 "
        f"and a {text(1e6 * READ_WINDOW_S)} us sampling window. At {TYPICAL} it gives:",
        "",
        "| Reads per second | Average current (uA) |",
        "|---|---|",
    ]
    lines += [f"| {rate:g} | {text(average_current(typical, rate))} |" for rate in rates]
    if curve[-1, 0] not in rates:
        lines.append(f"| {curve[-1, 0]:g} (continuous) | {text(curve[-1, 1])} |")
    lines += ["", f"Source: model at {TYPICAL}. Run: {run}.", ""]
    plot_wake(plots, rows)
    plot_current(plots, models, corners)
    return lines + plots.take()


def pins():
    lines = ["## Pins", "", "| Pin | Type | Function |", "|---|---|---|"]
    lines += [f"| {name} | {kind} | {function} |" for name, kind, function in PINS]
    return lines + [""]


def model_section(rows, models, run):
    differ, missing = model_differences(rows, models)
    lines = ["## Model against transistors", "",
             "The behavioural model (flovra/model.py) takes its parameters from block runs at each corner, "
             "never from a run of the whole amplifier. Its figures at the corners' own common mode "
             "(nonlinearity and wake-up as the mean of the 1.1 and 1.4 V ends) are:", ""]
    names = list(models)
    lines += ["| Figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for key in MODEL_KEYS:
        lines.append(f"| {key} | " + " | ".join(text(models[name]["model"][key]) for name in names) + " |")
    lines.append("| gain 32 on the whole amplifier | "
                 + " | ".join(text(models[name]["transistor"]["gain32"]) for name in names) + " |")
    lines.append("| model against it, % (`model_gain32`) | "
                 + " | ".join(text(models[name]["gain32_err_pct"]) for name in names) + " |")
    lines += ["", "It is then held against the transistor rows at each corner, taking the mean of a "
              "row's values there over common mode and samples. The gain row's error is turned into a gain "
              "for this. Rows run at another temperature or supply than the corner's own are not compared.", ""]
    if differ:
        lines += ["These figures differ by more than a fifth:", ""] + differ
    else:
        lines += ["No compared figure differs by more than a fifth."]
    if missing:
        lines += ["", "These were not compared, having no transistor figure at the model's conditions:", ""]
        lines += [f"- {words} at {', '.join(corners)}" for words, corners in missing.items()]
    return lines + ["", f"Run: {run}.", ""]


def write(args):
    rows, corners = load_config(args.config)
    signoff = args.signoff
    load_values(signoff / "spec" / "values.csv", rows, corners)
    load_table(signoff / "spec" / "table.md", rows)
    report = load_report(signoff / "report.json")
    models = {name: load_model(signoff / "spec" / "model" / name / "model.json", corner)
              for name, corner in corners.items()}
    if TYPICAL not in corners or not all(corner in corners for corner in WAKE_CORNERS):
        raise DatasheetError(f"the configuration lacks {TYPICAL} or {', '.join(WAKE_CORNERS)}")
    need(args.layout)

    folder = args.out / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    plots = Plots(signoff, folder, args.run)

    lines = [
        "<!-- Generated by scripts/datasheet.py from a signoff run of signoff/flovra.toml. "
        "Do not edit it: run make datasheet instead. -->",
        "",
        "# Flovra",
        "",
        "Flovra is a duty-cycled instrumentation amplifier on IHP SG13G2 for per-core current telemetry. "
        "It reads the drop across an on-die sense strap at 1.1 to 1.4 V common mode with a gain of 8 or "
        "32 V/V, runs from 3.0 to 3.6 V over -40 to 105 C and is powered down between reads. Its gain "
        "resistor is a floating MOS resistor servoed against an rppd resistor, so the gain is a ratio of "
        "rppd units over process, supply and temperature.",
        "",
        "## Electrical characteristics",
        "",
    ]
    lines += guaranteed_table(rows, corners, args.run, report) + [""]
    lines += rejection(rows, corners, args.run)
    lines += pins()
    lines += operation(rows)
    lines += application(rows, models, corners, args.run, plots)
    lines += ["## Open rows", "",
              "These rows were missed or not measured in the run, stretch rows included. Stretch rows gate "
              "nothing.", ""]
    lines += open_rows(rows, args.run) + [""]

    lines += ["## Typical characteristics", ""]
    plot_gain(plots, rows, models, corners)
    plot_nonlinearity(plots, models, corners)
    plot_noise(plots, rows, models, corners)
    plot_loops(plots)
    lines += plots.take()
    lines += model_section(rows, models, args.run)

    lines += ["## Drawn core", ""]
    picture = folder / "fres_core_layout.png"
    shutil.copyfile(args.layout, picture)
    plots.add(picture, "Drawn floating-resistor core",
              "The drawn floating-resistor core (fres_core) as pictured by make layout, copied from the "
              "checkout that made this datasheet.")
    lines += plots.take()

    (args.out / "datasheet.md").write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=pathlib.Path, required=True, help="run folder, build/signoff/flovra")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for datasheet.md")
    parser.add_argument("--run", required=True, help="the run's name, printed under every table and plot")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "flovra.toml")
    parser.add_argument("--layout", type=pathlib.Path, default=ROOT / "doc" / "fres_core_layout.png")
    args = parser.parse_args()
    if not args.run.strip():
        raise SystemExit("datasheet: the run's name is empty")
    try:
        write(args)
    except (DatasheetError, RawError, MeasureError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"datasheet: {error}") from None


if __name__ == "__main__":
    main()
