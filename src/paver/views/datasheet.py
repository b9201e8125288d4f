"""Datasheet of the Schmitt trigger on one kit, in Markdown with SVG figures, from sign-off and characterisation."""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import PathPatch, Rectangle
from matplotlib.path import Path as Contour

from .. import kits
from ..layout import LayoutError, merged
from ..layout.centroid import CentroidError, read
from ..layout.schmitt import SUBCKT
from .characterise import NEAR_RAIL
from .runs import RunError, check_inputs

TYPICAL = ("tt", 27.0, 3.3)
WHERE = re.compile(r"(\w+) temp=(\S+) vdd=([^\s,]+)(.*)")
TITLES = {"ihp-sg13g2": "IHP SG13G2", "sky130": "SKY130"}
CREATOR = "python -m paver.views.datasheet"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_COLUMNS = ["figure", "value", "unit", "where"]
LOOP_COLUMNS = ["vin", "out_rising", "out_falling"]
SAMPLE_COLUMNS = ["sample", "vh", "vl", "width"]
CREDIT = "# characterised by "

# unit, sign and parameter of each figure
FIGURES = {
    "input_current_into": ("uA", "zero or positive", "Input current into `in`, largest before the rising trip"),
    "input_current_out": ("uA", "zero or positive", "Input current out of `in`, largest before the falling trip"),
    "source_resistance_max": ("kOhm", "zero or positive",
                              "Source resistance, largest with VH, VL and the width inside their limits less 3 sigma, "
                              "at every condition"),
    "vh_per_kohm": ("mV/kOhm", "positive", "VH change per kOhm of source resistance, largest"),
    "vl_per_kohm": ("mV/kOhm", "negative", "VL change per kOhm of source resistance, largest in magnitude"),
    "width_per_kohm": ("mV/kOhm", "positive", "Width change per kOhm of source resistance, largest"),
    "supply_current_static": ("uA", "zero or positive", "Supply current, input at a rail"),
    "supply_current_near_rail": ("uA", "zero or positive",
                                 f"Supply current, input {NEAR_RAIL:g} V inside a rail on its own branch "
                                 f"({NEAR_RAIL:g} V with out low, VDD - {NEAR_RAIL:g} V with out high), the larger"),
    "supply_current_window": ("uA", "zero or positive",
                              "Supply current, input at VDD/2 inside the window, on the branch that draws more"),
}
INPUT_FIGURES = ("input_current_into", "input_current_out", "source_resistance_max", "vh_per_kohm", "vl_per_kohm",
                 "width_per_kohm")
SUPPLY_FIGURES = ("supply_current_static", "supply_current_near_rail", "supply_current_window")
SIGNS = {
    "positive": lambda value: value > 0,
    "negative": lambda value: value < 0,
    "zero or positive": lambda value: value >= 0,
}

# the delay rows must all be specified at this load, which the Input section states with the tran deck's edges
LOAD = "100 fF"
EDGE = "1 ns"

# kits whose cell can take longer than the delay limit after a slow input edge
SLOW_EDGE_PAST_LIMIT = ("ihp-sg13g2",)

# largest allowed difference between width and vh - vl of a sample, in V
WIDTH_TOLERANCE = 1e-3
# largest allowed difference between the layout's bounding box and the area row, in um2
AREA_TOLERANCE = 1e-3

PINS = [
    ("in", "input", "Input"),
    ("out", "output", "Non-inverting output, rail to rail"),
    ("vdd", "power", "3.3 V supply"),
    ("vss", "ground", "Ground and substrate"),
]

STYLE = {
    "svg.hashsalt": "paver-datasheet",
    "svg.fonttype": "none",
    "font.size": 9,
    "axes.grid": True,
    "grid.alpha": 0.3,
}
LAYER_COLOURS = ["#2ca02c", "#d62728", "#1f77b4", "#9467bd", "#ff7f0e", "#8c564b", "#17becf"]
SUPPLY_STYLES = ["--", "-", ":", "-."]


class DatasheetError(Exception):
    pass


@dataclass
class Spec:
    """One [[spec]] row of a signoff configuration."""

    name: str
    about: str
    unit: str
    low: float = None
    high: float = None
    conditions: tuple = ()
    samples: int = None
    statistic: str = None


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Characterisation:
    credit: str
    figures: dict
    loop: list
    samples: list


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {path} can't be read: {error}") from None


def number(text, path, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{line}: {text!r} is not a number")
    return value


def read_csv(path, columns, what):
    """The leading comment lines and the rows of a CSV file with exactly the given columns, as (line, cells)."""
    lines = read_text(path, what).splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0))
    first = len(comments) + 1
    try:
        rows = list(csv.reader(lines))
    except csv.Error as error:
        raise DatasheetError(f"{what} {path} can't be read: {error}") from None
    if not rows or rows[0] != columns:
        raise DatasheetError(f"{what} {path} does not start with the columns {','.join(columns)}")
    found = []
    for line, cells in enumerate(rows[1:], first + 1):
        if not cells:
            continue
        if len(cells) != len(columns) or not all(cell.strip() for cell in cells):
            raise DatasheetError(f"{path}:{line}: {','.join(cells)} can't be read")
        found.append((line, cells))
    if not found:
        raise DatasheetError(f"{what} {path} holds no rows")
    return comments, found


# sign-off configuration

def read_toml(path):
    text = read_text(path, "signoff configuration")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None


def conditions(spec, corners):
    """Every (corner, temp, vdd) of a row swept over conditions, in the order of the configuration."""
    at = spec["at"]
    temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
    vdds = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
    names = spec.get("corners", corners)
    return tuple((name, float(temp), float(vdd)) for name in names for temp in temps for vdd in vdds)


def load_signoff(path, kit_name):
    """The [[spec]] rows of a signoff configuration and of the files it includes, which must be for kit_name."""
    files, tables = [Path(path)], []
    while files:
        file = files.pop(0)
        table = read_toml(file)
        tables.append((file, table))
        include = table.get("include", [])
        files += [Path(name) for name in ([include] if isinstance(include, str) else include)]

    kit_names = {table["kit"] for _, table in tables if "kit" in table}
    if kit_names != {kit_name}:
        raise DatasheetError(f"{path} is for the kit {', '.join(sorted(kit_names)) or 'of no name'}, not {kit_name}")
    corners = [corner["name"] for _, table in tables for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path} names no corner")

    specs = []
    for file, table in tables[1:] + tables[:1]:
        for index, row in enumerate(table.get("spec", []), 1):
            try:
                swept = "at" in row and "samples" not in row
                specs.append(Spec(row["name"], row["about"], row["unit"], row.get("min"), row.get("max"),
                                  conditions(row, corners) if swept else (), row.get("samples"), row.get("statistic")))
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"spec {index} of {file} can't be read: {error!r}") from None
    names = [spec.name for spec in specs]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} names a spec row twice")
    return specs


# sign-off run

def read_values(path):
    """The values of a sign-off run by row, in the order of the file."""
    _, rows = read_csv(path, VALUE_COLUMNS, "values")
    found = {}
    for line, (row, where, value, unit, netlist) in rows:
        found.setdefault(row, []).append(Value(where, number(value, path, line), unit, netlist))
    return found


def condition(where):
    match = WHERE.fullmatch(where)
    if not match or match.group(4):
        return None
    try:
        return match.group(1), float(match.group(2)), float(match.group(3))
    except ValueError:
        return None


def condition_text(where):
    """A where of the run in words: tt temp=27 vdd=3.3 reads tt, 27 C, 3.3 V."""
    match = WHERE.fullmatch(where)
    if not match:
        return where
    corner, temp, vdd, rest = match.groups()
    try:
        return f"{corner}, {float(temp):g} C, {float(vdd):g} V{rest}"
    except ValueError:
        return where


def key(point):
    corner, temp, vdd = point
    return corner, round(temp, 6), round(vdd, 6)


def where_text(point):
    corner, temp, vdd = point
    return f"{corner} temp={temp:g} vdd={vdd:g}"


def measured(specs, values):
    """Each row's values, checked against the configuration: every row measured, in its unit, at each condition."""
    found = {}
    for spec in specs:
        entries = values.get(spec.name)
        if not entries:
            raise DatasheetError(f"the run did not measure the row {spec.name}")
        for entry in entries:
            if entry.unit != spec.unit:
                raise DatasheetError(f"row {spec.name} is in {entry.unit} in the values, in {spec.unit} in the limits")
        if not spec.conditions:
            found[spec.name] = entries
            continue

        expected = {key(point) for point in spec.conditions}
        at = {}
        for entry in entries:
            point = condition(entry.where)
            if point is None:
                raise DatasheetError(f"row {spec.name}: {entry.where!r} is not a condition")
            if key(point) not in expected:
                raise DatasheetError(f"row {spec.name} has a value at {entry.where}, a condition outside its limits")
            if key(point) in at:
                raise DatasheetError(f"row {spec.name} has two values at {entry.where}")
            at[key(point)] = entry.value
        missing = [where_text(point) for point in spec.conditions if key(point) not in at]
        if missing:
            raise DatasheetError(f"row {spec.name} has no value at {missing[0]}"
                                 + (f" and {len(missing) - 1} more conditions" if len(missing) > 1 else ""))
        found[spec.name] = at
    return found


def read_signoff_table(path):
    """Least and greatest of each row of signoff's table, by the row's description."""
    lines = [line.strip() for line in read_text(path, "table").splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    if len(cells) < 3 or cells[0] != TABLE_COLUMNS or not all(set(cell) <= set("-:") for cell in cells[1]):
        raise DatasheetError(f"table {path} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    found = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"table {path}: the row {' | '.join(row)} can't be read")
        about, least, greatest = row[0], row[5], row[6]
        if about in found:
            raise DatasheetError(f"table {path} holds the row {about!r} twice")
        found[about] = (number(least, path, about), number(greatest, path, about))
    return found


def agrees(computed, printed):
    """Whether computed rounds to printed, a figure of signoff's table with at most five significant digits."""
    if printed == 0:
        return computed == 0
    step = 10.0 ** (math.floor(math.log10(abs(printed))) - 4)
    return abs(computed - printed) <= 0.5 * step * (1 + 1e-9)


def cross_check(specs, rows, table, path):
    """The least and greatest of every row shown, against the run's own table."""
    for spec in specs:
        values = list(rows[spec.name].values()) if spec.conditions else [entry.value for entry in rows[spec.name]]
        if spec.about not in table:
            raise DatasheetError(f"table {path} has no row {spec.about!r} ({spec.name})")
        least, greatest = table[spec.about]
        for side, computed, printed in (("least", min(values), least), ("greatest", max(values), greatest)):
            if not agrees(computed, printed):
                raise DatasheetError(f"row {spec.name}: the values give a {side} of {computed:.6g} {spec.unit}, "
                                     f"table {path} gives {printed:g}")


# characterisation

def read_characterisation(figures_path, loop_path, samples_path, count, points):
    lines = read_text(figures_path, "figures").splitlines()
    if not lines or not lines[0].startswith(CREDIT) or not lines[0][len(CREDIT):].strip():
        raise DatasheetError(f"figures {figures_path} does not start with a line '{CREDIT}...'")
    credit = lines[0][2:].strip()

    _, rows = read_csv(figures_path, FIGURE_COLUMNS, "figures")
    figures = {}
    for line, (name, value, unit, where) in rows:
        if name not in FIGURES:
            raise DatasheetError(f"{figures_path}:{line}: {name} is not a figure of the datasheet")
        if name in figures:
            raise DatasheetError(f"{figures_path}:{line}: {name} is given twice")
        expected, sign, _ = FIGURES[name]
        if unit != expected:
            raise DatasheetError(f"{figures_path}:{line}: {name} is in {unit}, not {expected}")
        value = number(value, figures_path, line)
        if not SIGNS[sign](value):
            raise DatasheetError(f"{figures_path}:{line}: {name} is {value:g} but must be {sign}")
        point = condition(where)
        if point is None or key(point) not in points:
            raise DatasheetError(f"{figures_path}:{line}: {name} is given at {where!r}, not at a condition of the run")
        figures[name] = (value, where)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"figures {figures_path} has no {', '.join(missing)}")

    loop = characterised(loop_path, LOOP_COLUMNS, "loop", credit)
    if len(loop) < 2:
        raise DatasheetError(f"loop {loop_path} holds a single point")

    found = characterised(samples_path, SAMPLE_COLUMNS, "samples", credit)
    if count is not None and len(found) != count:
        raise DatasheetError(f"samples {samples_path} holds {len(found)} samples, not {count}")
    if len({sample for sample, _, _, _ in found}) != len(found):
        raise DatasheetError(f"samples {samples_path} numbers a sample twice")
    for sample, vh, vl, width in found:
        if vh <= vl:
            raise DatasheetError(f"samples {samples_path}: sample {sample:g} has vh {vh:g} V at or below vl {vl:g} V")
        if abs(width - (vh - vl)) > WIDTH_TOLERANCE:
            raise DatasheetError(f"samples {samples_path}: sample {sample:g} has a width of {width:g} V, "
                                 f"not vh - vl = {vh - vl:g} V")
    return Characterisation(credit, figures, loop, found)


def characterised(path, columns, what, credit):
    """The rows of a characterisation file as numbers; a credit line in it must be that of the figures."""
    comments, rows = read_csv(path, columns, what)
    for comment in comments:
        if comment.startswith(CREDIT) and comment[2:].strip() != credit:
            raise DatasheetError(f"{what} {path} was {comment[2:].strip()}, the figures were {credit}")
    return [tuple(number(cell, path, line) for cell in cells) for line, cells in rows]


# layout

def read_layout(path):
    try:
        layout, cell = read(path, SUBCKT)
    except CentroidError as error:
        raise DatasheetError(str(error)) from None
    if cell.bbox().empty():
        raise DatasheetError(f"layout {path}: the cell {SUBCKT} is empty")
    return layout, cell


def drawn_layers(kit):
    """(label, layer names) for the layout picture, from diffusion and poly up through the kit's conductors."""
    ties, stack = kit["layout"]["ties"], kit["layout"]["stack"]
    diffusion = [ties["active"]] + ([ties["tap"]] if "tap" in ties else [])
    found = [(", ".join(diffusion), diffusion), (ties["gate"], [ties["gate"]])]
    found += [(name, [name]) for name in stack["conductors"] if name != ties["gate"]]
    return found


# figures

def footer(figure, text):
    width = int(figure.get_figwidth() * 16)
    figure.text(0.01, 0.01, textwrap.fill(text, width), fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path, title):
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": CREATOR, "Title": title})


def loop_figure(path, characterisation, typical_vh, typical_vl, run):
    figure = Figure(figsize=(6.0, 4.0))
    axes = figure.add_subplot()
    vin = [point[0] for point in characterisation.loop]
    axes.plot(vin, [point[1] for point in characterisation.loop], color="C0", label="in rising")
    axes.plot(vin, [point[2] for point in characterisation.loop], color="C1", linestyle="--", label="in falling")
    for value, name in ((typical_vh, "VH"), (typical_vl, "VL")):
        axes.axvline(value, color="0.4", linestyle=":", linewidth=1)
        axes.annotate(f"{name} of sign-off", (value, 0.5), xycoords=("data", "axes fraction"), rotation=90,
                      ha="right", va="center", fontsize=7, color="0.3")
    axes.set_xlabel("in (V)")
    axes.set_ylabel("out (V)")
    axes.set_title(f"Hysteresis loop, {TYPICAL[0]}, {TYPICAL[1]:g} C, {TYPICAL[2]:g} V")
    axes.legend(loc="upper left")
    footer(figure, f"loop: {characterisation.credit}; VH and VL lines: sign-off run {run}")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path, "Hysteresis loop")


def temperature_series(specs, rows):
    """{row: (spec, [(corner, vdd, temps, values)])} of VH and VL, a series for every corner and supply."""
    by_name = {spec.name: spec for spec in specs}
    found = {}
    for name in ("vh", "vl"):
        spec = by_name[name]
        series = []
        for corner in dict.fromkeys(point[0] for point in spec.conditions):
            for vdd in sorted({point[2] for point in spec.conditions}):
                points = sorted(point for point in spec.conditions if point[0] == corner and point[2] == vdd)
                series.append((corner, vdd, [point[1] for point in points],
                               [rows[name][key(point)] for point in points]))
        found[name] = (spec, series)
    return found


def temperature_figure(path, specs, rows, run):
    """VH and VL against temperature with their limits, colour by corner and line style by supply."""
    found = temperature_series(specs, rows)
    figure = Figure(figsize=(7.5, 4.0))
    corners, vdds = {}, {}
    for index, name in enumerate(("vh", "vl")):
        spec, series = found[name]
        axes = figure.add_subplot(1, 2, index + 1)
        for corner, vdd, temps, values in series:
            colour = corners.setdefault(corner, f"C{len(corners)}")
            style = vdds.setdefault(vdd, SUPPLY_STYLES[len(vdds) % len(SUPPLY_STYLES)])
            axes.plot(temps, values, marker="o", markersize=3, linewidth=1, color=colour, linestyle=style)
        for side, limit in (("min", spec.low), ("max", spec.high)):
            if limit is not None:
                axes.axhline(limit, color="0.2", linestyle="-.", linewidth=1)
                axes.annotate(f"spec {side} {limit:g} V", (0.02, limit), xycoords=("axes fraction", "data"),
                              va="bottom" if side == "min" else "top", fontsize=7, color="0.2")
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel(f"{name.upper()} (V)")
        axes.set_title(name.upper())

    handles = [Line2D([], [], color=colour, label=corner) for corner, colour in corners.items()]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=f"{vdd:g} V") for vdd, style in vdds.items()]
    handles.append(Line2D([], [], color="0.2", linestyle="-.", label="spec limit"))
    figure.legend(handles=handles, loc="center right", fontsize=7)
    footer(figure, f"sign-off run {run}")
    figure.tight_layout(rect=(0, 0.08, 0.84, 1))
    save(figure, path, "VH and VL against temperature")


def histogram_figure(path, characterisation):
    figure = Figure(figsize=(7.0, 3.4))
    for index, (column, name) in enumerate(((1, "VH"), (2, "VL"))):
        axes = figure.add_subplot(1, 2, index + 1)
        axes.hist([sample[column] for sample in characterisation.samples], bins=10, color=f"C{index}", alpha=0.8)
        axes.set_xlabel(f"{name} (V)")
        axes.set_ylabel("samples")
        axes.set_title(f"{name}, {len(characterisation.samples)} mismatch samples")
        axes.ticklabel_format(axis="x", useOffset=False)
        axes.tick_params(axis="x", labelrotation=30)
    footer(figure, characterisation.credit)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path, "Mismatch histogram")


def outline(region, dbu):
    """The polygons of a merged region as one compound path, in um."""
    vertices, codes = [], []
    for polygon in region.each():
        points = [(point.x * dbu, point.y * dbu) for point in polygon.resolved_holes().each_point_hull()]
        vertices += points + [points[0]]
        codes += [Contour.MOVETO] + [Contour.LINETO] * (len(points) - 1) + [Contour.CLOSEPOLY]
    return Contour(vertices, codes) if vertices else None


def layout_figure(path, layout, cell, kit, caption):
    box = cell.dbbox()
    height = 6.0 * box.height() / max(box.width(), box.height())
    figure = Figure(figsize=(7.5, max(height, 3.0) + 0.6))
    axes = figure.add_subplot()
    for index, (label, names) in enumerate(drawn_layers(kit)):
        region = merged(layout, cell, kit, names[0])
        for name in names[1:]:
            region = (region + merged(layout, cell, kit, name)).merged()
        contour = outline(region, layout.dbu)
        if contour is None:
            continue
        colour = LAYER_COLOURS[index % len(LAYER_COLOURS)]
        axes.add_patch(PathPatch(contour, facecolor=colour, edgecolor=colour, linewidth=0.2, alpha=0.35, label=label))
    axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                           edgecolor="0.2", linestyle="--", linewidth=0.6, label="bounding box"))
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.grid(False)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7)
    footer(figure, caption)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path, "Layout")


# page

def formatted(value):
    return "" if value is None else f"{value:.5g}"


def limit_text(value):
    return "" if value is None else f"{value:g}"


def sentence(text):
    text = text.strip().rstrip(".")
    return text[:1].upper() + text[1:] + "."


def capital(text):
    return text[:1].upper() + text[1:]


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def worst(spec, entries):
    """The value that meets the row's limit with the least room: the least against a minimum, else the greatest."""
    values = [entry.value for entry in entries]
    return min(values) if spec.low is not None and spec.high is None else max(values)


def edge_note(kit_name, swept):
    """The Input section's sentences on the load and input edges of the delay rows."""
    note = (f"The delay rows above hold for a {LOAD} load and {EDGE} input edges from rail to rail. The delay from the "
            "input's crossing of the trip point grows with the input's edge time, because the loop's regeneration at "
            "the fold starts slowly, so these rows do not bound the delay after a slower edge.")
    if kit_name in SLOW_EDGE_PAST_LIMIT:
        limit = max((spec for spec in swept if spec.name.startswith("delay")), key=lambda spec: spec.high)
        note += f" On {TITLES[kit_name]} the delay after a slow edge can be longer than {limit.high:g} {limit.unit}."
    return note


def page(kit, specs, rows, values, characterisation, layout_size, run, pictures):
    swept = [spec for spec in specs if spec.conditions]
    statistics = sorted((spec for spec in specs if spec.statistic), key=lambda spec: spec.statistic != "3sigma")
    area = next(spec for spec in specs if spec.name == "area")
    devices = kit["devices"]
    signoff_line = f"*{sentence(f'Sign-off run: {run}')}*"
    credit_line = f"*{sentence(characterisation.credit)}*"

    points = swept[0].conditions
    corners = list(dict.fromkeys(point[0] for point in points))
    temps = sorted({point[1] for point in points})
    vdds = sorted({point[2] for point in points})
    netlists = sorted({entry.netlist for name in values for entry in values[name]})
    netlist_text = "the netlist extracted from the layout" if netlists == ["layout"] else \
        f"the {listed(netlists)} netlists"

    lines = [
        f"<!-- written by {CREATOR} --kit {kit['name']} -->",
        f"# Schmitt trigger `{SUBCKT}`, {TITLES.get(kit['name'], kit['name'])}",
        "",
        f"The `{SUBCKT}` cell is a non-inverting Schmitt trigger built from two inverters and two resistors. "
        "R1 joins `in` to node `a`, the first inverter drives `m` from `a` and the second drives `out` from `m`. "
        "R2 feeds `out` back to `a`, which moves the input level at which the first inverter switches, so the "
        "rising trip point VH lies above the falling trip point VL. "
        f"The inverters use `{devices['nfet']}` and `{devices['pfet']}` and the resistors are `{devices['resistor']}` "
        "units.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
    ]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]

    lines += [
        "",
        "## Electrical characteristics",
        "",
        f"Every value was simulated on {netlist_text}. Min and max are taken over {len(points)} conditions, "
        f"which are the corners {listed(corners)} at {listed([f'{temp:g}' for temp in temps])} C and at "
        f"{listed([f'{vdd:g}' for vdd in vdds])} V. Typical is {TYPICAL[0]} at {TYPICAL[1]:g} C and {TYPICAL[2]:g} V.",
        "",
        "| Parameter | Row | Min | Typ | Max | Spec min | Spec max | Unit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for spec in swept:
        at = rows[spec.name]
        lines.append(f"| {capital(spec.about)} | `{spec.name}` | {formatted(min(at.values()))} | "
                     f"{formatted(at[key(TYPICAL)])} | {formatted(max(at.values()))} | {limit_text(spec.low)} | "
                     f"{limit_text(spec.high)} | {spec.unit} |")
    lines += ["", signoff_line]

    if statistics:
        samples = sorted({spec.samples for spec in statistics if spec.samples})
        lines += [
            "",
            "### Mismatch",
            "",
            f"These rows come from {listed([str(count) for count in samples])} mismatch samples at each condition "
            "shown. A 3-sigma row gives the mean less or plus three standard deviations, whichever its limit bounds, "
            "and a sigma row gives the standard deviation. The mismatch at the supply extremes "
            f"({vdds[0]:g} V and {vdds[-1]:g} V) is reported in the Mismatch section of "
            f"*Hysteresis study, {kit['name']}*.",
            "",
            "| Parameter | Row | Conditions | Value | Spec min | Spec max | Unit |",
            "|---|---|---|---|---|---|---|",
        ]
        for spec in statistics:
            for where in dict.fromkeys(entry.where for entry in rows[spec.name]):
                entries = [entry for entry in rows[spec.name] if entry.where == where]
                lines.append(f"| {capital(spec.about)} | `{spec.name}` | {condition_text(where)} | "
                             f"{formatted(worst(spec, entries))} | {limit_text(spec.low)} | {limit_text(spec.high)} | "
                             f"{spec.unit} |")
        lines += ["", signoff_line]

    notes = {
        "Input": "The input reaches `out` through R1 and R2 in series, so a driver must source current into `in` "
                 f"before the rising trip and sink it before the falling trip. {edge_note(kit['name'], swept)} The "
                 "source resistance row is found with the nominal models at every condition, against the limits of "
                 "VH, VL and the width narrowed by three standard deviations of "
                 f"{len(characterisation.samples)} mismatch samples at {TYPICAL[0]}, {TYPICAL[1]:g} C and "
                 f"{TYPICAL[2]:g} V.",
        "Supply current": "The supply current is that drawn from `vdd`. In the high state the current of the input "
                          "network also flows from `vdd` through INV2, R2 and R1 into the driver, so it is part of "
                          "the near-rail row.",
    }
    for heading, names in (("Input", INPUT_FIGURES), ("Supply current", SUPPLY_FIGURES)):
        lines += ["", f"### {heading}", "", "| Parameter | Value | Unit | Conditions |", "|---|---|---|---|"]
        for name in names:
            value, where = characterisation.figures[name]
            unit, _, about = FIGURES[name]
            lines.append(f"| {about} | {formatted(value)} | {unit} | {condition_text(where)} |")
        lines += ["", notes[heading], "", credit_line]

    lines += [
        "",
        "## Transfer characteristic",
        "",
        f"The loop shows the output against the input for an upward and a downward .dc sweep at {TYPICAL[0]}, "
        f"{TYPICAL[1]:g} C and {TYPICAL[2]:g} V. The dotted lines mark the typical VH and VL of the sign-off run.",
        "",
        f"![Hysteresis loop]({pictures['loop']})",
        "",
        f"*{sentence(f'Loop: {characterisation.credit}. Dotted lines: sign-off run {run}')}*",
        "",
        "### Trip points against temperature",
        "",
        "VH and VL are plotted against temperature with a colour for each corner and a line style for each "
        "supply, and their limits are drawn as horizontal lines.",
        "",
        f"![VH and VL against temperature]({pictures['vhvl_temperature']})",
        "",
        signoff_line,
        "",
        "### Mismatch histogram",
        "",
        f"The histograms show VH and VL of {len(characterisation.samples)} mismatch samples at {TYPICAL[0]}, "
        f"{TYPICAL[1]:g} C and {TYPICAL[2]:g} V.",
        "",
        f"![Mismatch histogram]({pictures['histogram']})",
        "",
        credit_line,
    ]

    width, height = layout_size
    lines += [
        "",
        "## Layout",
        "",
        "The area is that of the bounding box of the cell.",
        "",
        "| Parameter | Value | Spec max | Unit |",
        "|---|---|---|---|",
        f"| {capital(area.about)} | {formatted(rows['area'][0].value)} | {limit_text(area.high)} | {area.unit} |",
        f"| Width | {formatted(width)} | | um |",
        f"| Height | {formatted(height)} | | um |",
        "",
        signoff_line,
        "",
        f"![Layout]({pictures['layout']})",
        "",
        f"*{sentence(f'Layout signed off in run {run}')}*",
    ]
    return "\n".join(lines) + "\n"


def build(options):
    check_inputs(options.inputs)
    kit = kits.load(options.kit)
    signoff_path = options.signoff or f"signoff/{kit['signoff']}.toml"
    specs = load_signoff(signoff_path, kit["name"])
    swept = [spec for spec in specs if spec.conditions]
    single = [spec for spec in specs if not spec.conditions]
    for name, group, what in (("vh", swept, "swept"), ("vl", swept, "swept"), ("area", single, "single")):
        if name not in {spec.name for spec in group}:
            raise DatasheetError(f"{signoff_path} has no {what} row {name}")
    if len({spec.conditions for spec in swept}) != 1:
        raise DatasheetError(f"{signoff_path}: the rows swept over conditions differ in their conditions")
    if key(TYPICAL) not in {key(point) for point in swept[0].conditions}:
        raise DatasheetError(f"{signoff_path}: the rows are not measured at {where_text(TYPICAL)}")
    delays = [spec for spec in swept if spec.name.startswith("delay")]
    if not delays or any(LOAD not in spec.about for spec in delays):
        raise DatasheetError(f"{signoff_path}: the delay rows are not all specified at a {LOAD} load")

    values = read_values(options.values)
    rows = measured(specs, values)
    if len(rows["area"]) != 1:
        raise DatasheetError(f"values {options.values} holds {len(rows['area'])} values of the area")
    shown = swept + [spec for spec in specs if spec.statistic or spec.name == "area"]
    cross_check(shown, rows, read_signoff_table(options.table), options.table)

    samples = {spec.samples for spec in specs if spec.statistic}
    characterisation = read_characterisation(options.figures, options.loop, options.samples,
                                              samples.pop() if len(samples) == 1 else None,
                                              {key(point) for point in swept[0].conditions})

    layout, cell = read_layout(options.gds)
    box = cell.dbbox()
    area = rows["area"][0].value
    if abs(box.width() * box.height() - area) > AREA_TOLERANCE:
        raise DatasheetError(f"layout {options.gds} has a bounding box of {box.width() * box.height():.4f} um2, "
                             f"the run measured {area:g} um2: it is not the layout of this run")

    out = Path(options.out)
    folder = out.parent / out.stem
    folder.mkdir(parents=True, exist_ok=True)
    pictures = {name: f"{out.stem}/{name}.svg" for name in ("loop", "vhvl_temperature", "histogram", "layout")}
    with matplotlib.rc_context(STYLE):
        loop_figure(folder / "loop.svg", characterisation, rows["vh"][key(TYPICAL)], rows["vl"][key(TYPICAL)],
                    options.run)
        temperature_figure(folder / "vhvl_temperature.svg", specs, rows, options.run)
        histogram_figure(folder / "histogram.svg", characterisation)
        layout_figure(folder / "layout.svg", layout, cell, kit,
                      f"{Path(options.gds).name}, signed off in run {options.run}")
    out.write_text(page(kit, specs, rows, values, characterisation, (box.width(), box.height()), options.run, pictures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CREATOR, description=__doc__)
    parser.add_argument("--kit", required=True, choices=kits.KNOWN)
    parser.add_argument("--values", required=True, help="values.csv of the sign-off run")
    parser.add_argument("--table", required=True, help="table.md of the same run")
    parser.add_argument("--run", required=True, help="the sign-off run's name")
    parser.add_argument("--inputs", required=True, help="inputs.sha256 of the same run")
    parser.add_argument("--figures", required=True)
    parser.add_argument("--loop", required=True)
    parser.add_argument("--samples", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--signoff", help="the signoff configuration, by default the kit's")
    options = parser.parse_args(argv)
    try:
        build(options)
    except (DatasheetError, RunError, kits.KitError, LayoutError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
