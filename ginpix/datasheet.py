"""The datasheet of the RCCM pixel amplifier, written from the measured figures of a sign-off run and a CACE run."""

import argparse
import difflib
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kits, runs, sizes, topology
from .engine import BINDING

SIGNIFICANT = 5
NETLISTS = {"layout": "R/C extraction", "schematic": "schematic", "rcx": "R/C extraction"}
DATE = re.compile(r"\(date \d{4}-\d{2}-\d{2}\)")
DAY = re.compile(r"\d{4}-\d{2}-\d{2}")
POINT = re.compile(r"\biin=(\d+(?:\.\d*)?)([pnum]?)\b")
UNIT_PREFIXES = {"p": "pA", "n": "nA", "u": "uA", "m": "mA", "": "A"}
GROUPS = (("binding", "Binding rows"), ("own", "Rows of the project's own"), ("stretch", "Stretch rows"))
CORNER_COLOURS = {"typical": "black", "slow_hot": "tab:red", "fast_cold": "tab:blue"}
FIGURE_INCHES = (5.0, 3.2)
DPI = 80
INPUT_RANGE_A = (50e-9, 15e-6)


class DatasheetError(ValueError):
    pass


def strip_dates(text):
    """The page without its date stamps, for comparing a fresh page with the committed one."""
    return DATE.sub("", text)


def stamp(day):
    return f"(date {day})"


def figure(value):
    text = f"{value:.{SIGNIFICANT}g}"
    return "0" if text == "-0" else text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


# the specification

@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    statistic: str = "worst"

    @property
    def kind(self):
        if self.stretch:
            return "stretch"
        return "binding" if self.name in BINDING else "own"

    def margin(self, value):
        """Distance inside the nearest edge (negative past it), and that edge."""
        edges = []
        if self.low is not None:
            edges.append((value - self.low, "minimum"))
        if self.high is not None:
            edges.append((self.high - value, "maximum"))
        return min(edges, key=lambda edge: edge[0])

    def limit(self):
        if self.low is not None and self.high is not None:
            return with_unit(f"{self.low:g} to {self.high:g}", self.unit)
        if self.high is not None:
            return with_unit(f"at most {self.high:g}", self.unit)
        return with_unit(f"at least {self.low:g}", self.unit)


def _bound(value, where):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, expected a number")
    return float(value)


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_limits(path):
    """The corners and rows of a limits file, in file order."""
    data = read_toml(path, "limits file")
    corners = data.get("corner", [])
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, dict) and "name" in corner
                                                                  for corner in corners):
        raise DatasheetError(f"{path}: no [[corner]] tables with a name")
    specs = data.get("spec", [])
    if not isinstance(specs, list) or not specs:
        raise DatasheetError(f"{path}: no [[spec]] rows")

    rows = []
    for entry in specs:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        where = f"{path}: row {entry['name']}"
        row = Row(entry["name"], str(entry.get("figure", "")), _bound(entry.get("min"), f"{where} min"),
                  _bound(entry.get("max"), f"{where} max"), str(entry.get("unit", "")), str(entry.get("about", "")),
                  bool(entry.get("stretch", False)), str(entry.get("statistic", "worst")))
        if row.low is None and row.high is None:
            raise DatasheetError(f"{where} has neither min nor max")
        rows.append(row)
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"{path}: row {repeated[0]} appears more than once")
    return corners, rows


def read_ports(path, cell="rccm"):
    data = read_toml(path, "benches file")
    for entry in data.get("cell", []):
        if isinstance(entry, dict) and entry.get("name") == cell and isinstance(entry.get("ports"), str):
            return entry["ports"].split()
    raise DatasheetError(f"{path}: no [[cell]] named {cell} with its ports")


# the sign-off run

@dataclass
class Worst:
    value: float
    where: str
    margin: float
    edge: str
    netlists: tuple


def point_text(where):
    """'slow_hot iin=50n' as 'slow_hot, I_IN = 50 nA'."""
    return POINT.sub(lambda match: f", I_IN = {match[1]} {UNIT_PREFIXES[match[2]]}", where).replace(" ,", ",")


def read_values(path, rows):
    """{row: [Value]} of a values.csv, each row's lines in file order."""
    path = Path(path)
    try:
        values = runs.read_values(path)
    except runs.RunError as error:
        raise DatasheetError(str(error)) from None
    if not values:
        raise DatasheetError(f"{path}: no figures")
    units = {row.name: row.unit for row in rows}
    found = {}
    for value in values:
        if value.netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{value.line}: unknown netlist '{value.netlist}'")
        if value.row in units and value.unit != units[value.row]:
            raise DatasheetError(f"{path}:{value.line}: {value.row} is in '{value.unit}', but the limits give "
                                 f"'{units[value.row]}'")
        found.setdefault(value.row, []).append(value)
    return found


def edge_name(row, where, value, points):
    """The where of a mean +- 3 sigma row, named by which of the two edges at that where the value is."""
    pair = [other for place, other in points if place == where]
    if row.statistic == "worst" or len(pair) != 2:
        return where
    sign = "+" if value == max(pair) else "-"
    return where.replace(row.statistic, f"mean {sign} {row.statistic.replace('sigma', ' sigma')}")


def worst(row, lines):
    """The line of least margin, the first of equals, as signoff picks it."""
    chosen = min(lines, key=lambda line: row.margin(line.value)[0])
    margin, edge = row.margin(chosen.value)
    netlists = tuple(dict.fromkeys(line.netlist for line in lines))
    where = edge_name(row, chosen.where, chosen.value, [(line.where, line.value) for line in lines])
    return Worst(chosen.value, point_text(where), margin, edge, netlists)


def margin_text(row, found):
    amount = with_unit(figure(abs(found.margin)), row.unit)
    if found.edge == "maximum":
        way = "below" if found.margin >= 0 else "above"
    else:
        way = "above" if found.margin >= 0 else "below"
    return f"{amount} {way} the {found.edge}"


def status(row, found):
    if found is None:
        word = "not measured"
    else:
        word = "met" if found.margin >= 0 else "missed"
    return f"{word} (stretch)" if row.stretch else word


def read_report(path):
    """signoff's version and verdict from report.json, or None when the run left no report."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict")
    return str(report.get("version", "")), report["verdict"]


# the CACE run

def _text(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, str) or not value:
        raise DatasheetError(f"{where}: '{key}' must be a text")
    return value


def read_json(path, what):
    """A JSON report, or None when there is none; one that is there must read."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable {what} report ({error})") from None


def read_cace(path, kit_name):
    """The CACE report, or None when there is none. A report that is there must be whole."""
    path = Path(path)
    report = read_json(path, "CACE")
    if report is None:
        return None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: expected a JSON object at the top")
    if report.get("kit") != kit_name:
        raise DatasheetError(f"{path}: kit is {report.get('kit')!r}, expected {kit_name!r}")
    _text(report, "tool", path)
    if not DAY.fullmatch(_text(report, "date", path)):
        raise DatasheetError(f"{path}: date '{report['date']}' is not of the form YYYY-MM-DD")

    if not isinstance(report.get("runs"), list):
        raise DatasheetError(f"{path}: 'runs' must be a list")
    for number, run in enumerate(report["runs"], start=1):
        for key in ("netlist", "command", "against"):
            _text(run, key, f"{path}: run {number}")

    if not isinstance(report.get("rows"), list):
        raise DatasheetError(f"{path}: 'rows' must be a list")
    found = {}
    for number, entry in enumerate(report["rows"], start=1):
        where = f"{path}: rows[{number - 1}]"
        for key in ("row", "netlist", "tool", "where"):
            _text(entry, key, where)
        value = entry.get("cace")
        if value is None and entry["tool"] != "cace":
            pass
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{where}: cace is {value!r}, expected a number")
        if not isinstance(entry.get("held"), bool):
            raise DatasheetError(f"{where}: held must be true or false")
        found.setdefault(entry["row"], []).append(entry)
    report["by_row"] = found
    return report


def cace_text(row, entries):
    if not entries:
        return "not run by CACE"
    fallback = [entry for entry in entries if entry.get("cace") is None]
    if fallback:
        netlists = ", ".join(sorted({NETLISTS.get(entry["netlist"], entry["netlist"]) for entry in fallback}))
        return f"no CACE figure on the {netlists}, so only {fallback[0]['tool']}'s figure stands"
    chosen = min(entries, key=lambda entry: row.margin(entry["cace"])[0])
    points = [(entry["where"], entry["cace"]) for entry in entries if entry["netlist"] == chosen["netlist"]]
    text = (f"{with_unit(figure(chosen['cace']), row.unit)} on the {NETLISTS.get(chosen['netlist'], chosen['netlist'])}"
            f" at {point_text(edge_name(row, chosen['where'], chosen['cace'], points))}")
    failed = [entry for entry in entries if not entry["held"]]
    text += f", held against sign-off at {len(entries) - len(failed)} of {len(entries)} points"
    if failed:
        shown = ", ".join(f"{point_text(entry['where'])} on {entry['netlist']}" for entry in failed[:3])
        more = f" and {len(failed) - 3} more" if len(failed) > 3 else ""
        text += f" (not at {shown}{more})"
    fallback = sum(entry["tool"] != "cace" for entry in entries)
    if fallback:
        text += f", {fallback} of them from signoff sim"
    return text


# data files of the benches

class DataError(ValueError):
    pass


def read_columns(path, names):
    """The columns of a bench's data file. Errors name no path, so the caller says where."""
    path = Path(path)
    if not path.is_file():
        raise DataError("is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise DataError(f"does not start with the columns {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError:
        raise DataError(f"holds a line that is not {len(names)} numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise DataError(f"holds fewer than two lines of {len(names)} finite numbers")
    return table.T


@dataclass
class Plot:
    name: str
    title: str
    caption: str
    made: bool = False
    lacking: tuple = ()

    @property
    def note(self):
        if not self.lacking:
            return ""
        if self.made:
            return " ".join(f"{label} is left out, because {reason}." for label, reason in self.lacking)
        return "Not made, because " + "; ".join(reason for _, reason in self.lacking) + "."


def curve_data(sources, names, display, check=None):
    """{label: columns} of every source that reads, and (label, reason) of the others."""
    found, lacking = {}, []
    for label, path in sources:
        try:
            columns = read_columns(path, names)
            if check:
                check(columns)
            found[label] = columns
        except DataError as error:
            lacking.append((label, f"{display(path)} {error}"))
    return found, lacking


def amperes_of(folder):
    match = re.search(r"_iin_(\d+(?:\.\d*)?)([pnum]?)$", folder)
    if not match:
        return None
    return float(match[1]) * {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]


def _axes(plt, rows=1):
    # Fixed margins rather than tight_layout, which draws every tick label once more and doubles the time.
    drawing, axes = plt.subplots(rows, 1, figsize=FIGURE_INCHES, sharex=True, squeeze=False,
                                 gridspec_kw=dict(left=0.13, right=0.97, bottom=0.14, top=0.97, hspace=0.08))
    return drawing, [row[0] for row in axes]


def _save(plt, drawing, path):
    drawing.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(drawing)


def plot_gain(plt, data, band, path):
    drawing, (axes,) = _axes(plt)
    for corner, (current, output) in data.items():
        dark = output[current == 0][0]
        shown = (current >= INPUT_RANGE_A[0] * (1 - 1e-9)) & (current <= INPUT_RANGE_A[1] * (1 + 1e-9))
        colour = CORNER_COLOURS.get(corner)
        axes.plot(current[shown] * 1e6, output[shown] / current[shown], color=colour, label=corner)
        axes.plot(current[shown] * 1e6, (output[shown] - dark) / current[shown], color=colour, linestyle="--")
    if band:
        axes.axhspan(*band, color="0.9", zorder=0)
    axes.plot([], [], color="0.4", label="I_OUT/I_IN")
    axes.plot([], [], color="0.4", linestyle="--", label="(I_OUT - I_OUT(0))/I_IN")
    axes.set_xscale("log")
    axes.set_xlim(INPUT_RANGE_A[0] * 1e6, INPUT_RANGE_A[1] * 1e6)
    axes.xaxis.set_major_formatter(lambda value, _: f"{value:g}")
    axes.set_xlabel("I_IN (uA)")
    axes.set_ylabel("gain")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    _save(plt, drawing, path)


def plot_ac(plt, curves, path, least_bandwidth=None):
    drawing, (axes,) = _axes(plt)
    for label, colour, (frequency, response) in curves:
        axes.plot(frequency, response, color=colour, label=label)
    if least_bandwidth:
        axes.axvline(least_bandwidth, color="0.5", linestyle=":", label=f"{least_bandwidth / 1e6:g} MHz")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|I_OUT/I_IN| (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=2 if len(curves) > 4 else 1, loc="lower left")
    _save(plt, drawing, path)


def plot_compliance(plt, data, edge, band, path):
    drawing, (top, bottom) = _axes(plt, rows=2)
    for corner, (voltage, output, deviation) in data.items():
        colour = CORNER_COLOURS.get(corner)
        top.plot(voltage, output, color=colour, label=corner)
        bottom.plot(voltage, deviation, color=colour)
    for axes in (top, bottom):
        if edge is not None:
            axes.axvline(edge, color="0.5", linestyle=":")
        axes.grid(True, alpha=0.3)
    if edge is not None:
        top.text(edge, 0.05, f" {edge:g} V", transform=top.get_xaxis_transform(), fontsize=7, color="0.3")
    if band:
        bottom.axhspan(-band, band, color="0.9", zorder=0)
        bottom.set_ylim(-2 * band, 2 * band)
    top.set_ylabel("I_OUT (uA)")
    bottom.set_ylabel("dev (%)")
    bottom.set_xlabel("V_OUT (V)")
    top.legend(loc="lower right")
    _save(plt, drawing, path)


def plot_noise(plt, data, path):
    drawing, (axes,) = _axes(plt)
    for corner, (frequency, density) in data.items():
        axes.plot(frequency, density * 1e12, color=CORNER_COLOURS.get(corner), label=corner)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (pA/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    _save(plt, drawing, path)


def point_folders(spec, corner):
    """(label, ac.txt) of the peaking row's points at one corner, lowest current first."""
    folder = spec / "ac"
    found = sorted((amperes_of(path.name), path.name) for path in folder.glob(f"{corner}_iin_*")
                   if amperes_of(path.name) is not None) if folder.is_dir() else []
    return [(point_text("iin=" + name.rsplit("_iin_", 1)[1]).lstrip(", "), folder / name / "ac.txt")
            for _, name in found]


def dark_line(columns):
    if not (columns[0] == 0).any():
        raise DataError("has no line at I_IN = 0")


def make_plots(spec, corners, rows, folder, display):
    """Every plot of the page, drawn into folder from the data files that read."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    by_name = {row.name: row for row in rows}
    folder.mkdir(parents=True, exist_ok=True)
    plots = []

    def corner_files(bench):
        return [(corner, spec / bench / corner / f"{bench}.txt") for corner in corners]

    def limit(name, unit=None):
        row = by_name.get(name)
        return row if row and (unit is None or row.unit == unit) else Row(name, "")

    def draw(plot, sources, names, drawing, check=None):
        found, lacking = curve_data(sources, names, display, check)
        path = folder / f"{plot.name}.png"
        if found:
            drawing(found, path)
        else:
            # a plot that is not made must not leave the last run's file behind the page
            path.unlink(missing_ok=True)
        plot.made, plot.lacking = bool(found), tuple(lacking)
        plots.append(plot)

    with matplotlib.rc_context({"font.size": 8, "legend.fontsize": 7}):
        # gain over the input range
        gain = limit("gain")
        band = (gain.low, gain.high) if gain.low is not None and gain.high is not None else None
        draw(Plot("gain", "Gain over the input range",
                  "I_OUT/I_IN (solid) and (I_OUT - I_OUT(0))/I_IN (dashed) from the range bench, with V_OUT midway "
                  "between 0.75 V and VDD. The solid curve holds the dark output that P5's standing current "
                  "causes, and the dashed one has it taken out. The shaded band is the gain row's limit."),
             corner_files("range"), ("i-sweep", "iout_a"),
             lambda found, path: plot_gain(plt, found, band, path), dark_line)

        # AC response at 5 uA
        least = limit("bw", "MHz").low
        draw(Plot("ac", "AC response at I_IN = 5 uA",
                  "The magnitude of I_OUT/I_IN from the ac bench with 0.5 pF at IIN. The dotted line is the bw "
                  "row's minimum."),
             corner_files("ac"), ("frequency", "response"),
             lambda found, path: plot_ac(plt, [(corner, CORNER_COLOURS.get(corner), columns)
                                               for corner, columns in found.items()],
                                         path, least * 1e6 if least else None))

        # AC response at the peaking row's points
        first = corners[0]
        points = point_folders(spec, first)
        colours = matplotlib.colormaps["viridis"]
        plot = Plot("ac_points", f"AC response over the input range at {first}",
                    f"The magnitude of I_OUT/I_IN at each point of the peaking row at {first}. The peaking row "
                    f"holds the rise of each curve above its 1 kHz value.")
        draw(plot, points, ("frequency", "response"),
             lambda found, path: plot_ac(plt, [(label, colours(index / max(1, len(found) - 1)), columns)
                                               for index, (label, columns) in enumerate(found.items())], path))
        if not points:
            plot.lacking = ((first, f"{display(spec / 'ac')} holds no {first}_iin_ folder"),)

        # output compliance
        edge, flat = limit("compliance_low", "V").high, limit("compliance", "%").high
        draw(Plot("compliance", "Output compliance at I_IN = 5 uA",
                  "I_OUT (top) and its deviation from the mid-V_OUT gain (bottom) against V_OUT. The dotted line "
                  "is the compliance_low row's maximum, and the shaded band is the compliance row's limit."),
             corner_files("compliance"), ("v-sweep", "iout_ua", "dev"),
             lambda found, path: plot_compliance(plt, found, edge, flat, path))

        # output noise spectrum
        draw(Plot("noise", "Output noise at I_IN = 5 uA",
                  "Spectral density of the output noise current from the noise bench, which the noise row "
                  "integrates from 1 Hz to pi/2 times f-3dB."),
             corner_files("noise"), ("frequency", "onoise_spectrum"),
             lambda found, path: plot_noise(plt, found, path))
    return plots


# the page

def table(header, lines):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |" for line in lines]
    return rows


def description(kit):
    return [
        f"The RCCM pixel amplifier takes the anode current I_IN of one photodiode at IIN and sinks ten times that "
        f"current from the column line at IOUT. It is the regulated cascode current mirror of \"Current Mode "
        f"Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS\" (Section 3, Figure 4), with a "
        f"tracking bias added, built from {kit.nmos} and {kit.pmos} of {kit.name.upper()} at VDD = {kit.vdd:g} V.",
        "",
        "N1 is diode-connected on IIN, and ten N2 units of the same size mirror its current into node X. N4 "
        "cascodes N2 up to IOUT, and N3 drives N4's gate so that V_DS2 is held at V_GS3 and I_OUT barely moves "
        "with V_OUT. N8, a narrow copy of N1, sinks k (I_IN + I_P5), which the P10/P11 mirror adds to N3's bias, so V_GS3 "
        "follows V_GS1 and the ratio holds over the input range. The column sinks I_REF from IBIAS, and P1 to P4 "
        "derive N3's standing bias from it. P5 feeds a small standing current into IIN to keep N1 biased in the "
        "dark, so I_OUT is not zero at I_IN = 0.",
    ]


def size_lines(data, path):
    lines = [f"The sizes are those of {path}, I_REF = {data['i_ref_ua']:g} uA, I_B0 = {data['i_b_ua']:g} uA "
             f"and k = {data['k']:g}. Gate area counts every unit and every device in series.", ""]
    cells, total = [], 0.0
    for name, size in data["devices"].items():
        series = size.get("series", 1)
        area = size["w_um"] * size["l_um"] * size["units"] * series
        total += area
        role = topology.BY_NAME[name].role if name in topology.BY_NAME else ""
        cells.append([name, role, f"{size['w_um']:g}", f"{size['l_um']:g}", size["fingers"], size["units"], series,
                      f"{area:.2f}"])
    cells.append(["total", "", "", "", "", "", "", f"{total:.2f}"])
    return lines + table(["Device", "Role", "W (um)", "L (um)", "Fingers", "Units", "Series", "Gate area (um2)"],
                         cells)


def corner_lines(corners):
    cells = [[corner["name"], corner.get("process", ""), corner.get("temp", ""), corner.get("vdd", ""),
              ", ".join(str(corner[key]) for key in ("res", "cap") if key in corner) or "nominal"]
             for corner in corners]
    return table(["Corner", "Process", "Temperature (C)", "VDD (V)", "res, cap"], cells)


def row_cells(row, found, cace):
    if found is None:
        return [row.name, row.limit(), "not measured", "", "", status(row, None), "", cace]
    netlists = ", ".join(NETLISTS[name] for name in found.netlists)
    return [row.name, row.limit(), with_unit(figure(found.value), row.unit), found.where, margin_text(row, found),
            status(row, found), netlists, cace]


def read_model(path, kit_name):
    """The model check's report, or None when there is none. A report that is there must be whole."""
    path = Path(path)
    report = read_json(path, "model")
    if report is None:
        return None
    if not isinstance(report, dict) or report.get("kit") != kit_name or not isinstance(report.get("results"), list):
        raise DatasheetError(f"{path}: not a model report of {kit_name}")
    for number, entry in enumerate(report["results"]):
        for key in ("model", "transistors", "difference", "tolerance"):
            value = entry.get(key) if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}: results[{number}] {key} is {value!r}, expected a number")
        for key in ("figure", "corner", "unit"):
            _text(entry, key, f"{path}: results[{number}]")
        if not isinstance(entry.get("held"), bool):
            raise DatasheetError(f"{path}: results[{number}] held must be true or false")
    if not isinstance(report.get("missing", []), list):
        raise DatasheetError(f"{path}: 'missing' must be a list")
    return report


MODEL_FIGURES = {"gain": "gain at 5 uA", "gain_1u": "gain at 1 uA", "gain_10u": "gain at 10 uA",
                 "bw": "f-3dB at 5 uA (MHz)", "compliance_low": "compliance edge (V)", "dark": "dark output (nA)"}


def model_lines(kit, model, model_path, signoff_netlist):
    lines = ["", "## Verilog-A model", "",
             f"The behavioural model va/rccm.va has the block's five ports. IIN is N1's conductance gm1 + gds1 at "
             f"5 uA with the capacitance at IIN beside the detector's and P5's standing current, IOUT carries the "
             f"mirror ratio over the input range with the output resistance, and I_OUT falls away below the "
             f"compliance edge. Its input pole is that of 5 uA at every input current. Below 5 uA the "
             f"transistors' pole falls with the current, so the model responds faster than the pixel there. "
             f"OpenVAF compiles it (`make model`), and va/{kit.name}/rccm.lib holds its parameters at each corner, "
             f"written by `ginpix model --kit {kit.name} --write` from the engine's figures in "
             f"sizes/{kit.name}.json. `make check-model` runs the dc, ac, compliance and range benches on the model "
             f"and holds its figures against the transistors of the sign-off run ({signoff_netlist}): the gains "
             f"within 0.5 %, f-3dB at 5 uA and the dark output within 10 % and the compliance edge within 50 mV.", ""]
    if model is None:
        return lines + [f"No model report was found at {model_path}, so the model's figures are not given."]
    cells = []
    for entry in model["results"]:
        unit = " V" if entry["unit"] == "V" else " %"
        cells.append([MODEL_FIGURES.get(entry["figure"], entry["figure"]), entry["corner"], figure(entry["model"]),
                      figure(entry["transistors"]), f"{entry['difference']:+.3g}{unit}",
                      f"{entry['tolerance']:g}{unit}", "held" if entry["held"] else "missed"])
    lines += table(["Figure", "Corner", "Model", "Transistors", "Difference", "Tolerance", "Status"], cells)
    for text in model.get("missing", []):
        lines += ["", f"Not measured: {text}."]
    return lines


def page(kit, rows, corners, ports, size_data, sizes_path, values, signoff_run, cace, cace_path, plots, plot_link,
         model=None, model_path=""):
    lines = [f"_Generated by `ginpix datasheet --kit {kit.name}` from the runs listed under Runs. "
             f"Do not edit this page by hand._", "", f"# RCCM pixel amplifier, {kit.name.upper()}", ""]
    lines += description(kit)

    lines += ["", "## Ports", ""]
    cells = []
    for port in ports:
        direction, what = topology.PORT_ROLES.get(port, ("", "not described"))
        cells.append([port, direction, what.format(vdd=kit.vdd)])
    lines += table(["Port", "Direction", "Description"], cells)

    lines += ["", "## Devices", ""] + size_lines(size_data, sizes_path)

    lines += ["", "## Conditions", "",
              "Every bench drives IIN from an ideal current source with 0.5 pF of detector capacitance, sinks I_REF "
              "from IBIAS with an ideal source and holds IOUT at a V_OUT midway between 0.75 V and VDD, unless it "
              "sweeps V_OUT. Every row is held at each of these corners:", ""]
    lines += corner_lines(corners)

    measured = {row.name: worst(row, values[row.name]) if row.name in values else None for row in rows}
    by_row = cace["by_row"] if cace else {}
    met = sum(found is not None and found.margin >= 0 for found in measured.values())
    missed = sum(found is not None and found.margin < 0 for found in measured.values())
    missed_binding = [row.name for row in rows if measured[row.name] is not None and measured[row.name].margin < 0
                      and not row.stretch]
    absent = [row.name for row in rows if measured[row.name] is None]
    lines += ["", "## Figures", "",
              f"Each figure is the worst of the row over its corners and points, taken as the one nearest to or "
              f"furthest past its limit. The margin is given in the row's unit from the nearest edge of the limit. "
              f"Of {len(rows)} rows, {met} are met, {missed} missed and {len(absent)} not measured."]
    if missed_binding:
        lines[-1] += f" Rows missed that are not stretch rows: {', '.join(missed_binding)}."

    header = ["Row", "Limit", "Sign-off worst", "At", "Margin", "Status", "Netlist", "CACE worst"]
    for kind, heading in GROUPS:
        chosen = [row for row in rows if row.kind == kind]
        if not chosen:
            continue
        lines += ["", f"### {heading}", ""]
        lines += table(header, [row_cells(row, measured[row.name], cace_text(row, by_row.get(row.name)))
                                for row in chosen])

    notes = []
    if absent:
        notes.append(f"Not measured in this run, and so neither met nor missed: {', '.join(absent)}. The run's "
                     f"values.csv holds no figure for {'it' if len(absent) == 1 else 'them'}.")
    used = sorted({name for found in measured.values() if found for name in found.netlists})
    if used == ["schematic"]:
        notes.append("Every sign-off figure of this run is of the schematic netlist, with no layout parasitics.")
    if cace is None:
        notes.append(f"No CACE report was found at {cace_path}, so no row was run by CACE.")
    else:
        unrun = [row.name for row in rows if row.name not in by_row]
        if unrun:
            notes.append(f"Not run by CACE: {', '.join(unrun)}.")
    if notes:
        lines += [""] + [line for note in notes for line in (note, "")][:-1]

    lines += ["", "### What each row measures", ""]
    lines += table(["Row", "Figure", "Measured"], [[row.name, row.figure, row.about] for row in rows])
    notes = [topology.ROW_NOTES[row.name] for row in rows if row.name in topology.ROW_NOTES]
    if notes:
        lines += [""] + [" ".join(notes)]

    lines += ["", "## Plots", "",
              "The plots are drawn from the data files that the benches of the sign-off run wrote."]
    for plot in plots:
        lines += ["", f"### {plot.title}", ""]
        if plot.made:
            lines += [f"![{plot.title}]({plot_link(plot.name)})", "", plot.caption]
            if plot.note:
                lines += ["", plot.note]
        else:
            lines.append(plot.note)

    lines += model_lines(kit, model, model_path, signoff_run["netlist"])

    lines += ["", "## Runs", ""]
    cells = [["sign-off", signoff_run["tool"], f"`{signoff_run['command']}`", signoff_run["netlist"],
              stamp(signoff_run["date"])]]
    if cace is not None:
        for run in cace["runs"]:
            cells.append([f"CACE, {run['netlist']}", cace["tool"],
                          f"`{run['command']}`, held against `{run['against']}`",
                          NETLISTS.get(run["netlist"], run["netlist"]), stamp(cace["date"])])
    lines += table(["Run", "Tool", "Command", "Netlist", "Run date"], cells)
    if signoff_run.get("verdict"):
        lines += ["", f"The sign-off run's own verdict is {signoff_run['verdict']}."]
    return "\n".join(lines) + "\n"


# the command

def shown_path(path, root):
    path, root = Path(path).resolve(), Path(root).resolve()
    try:
        return path.relative_to(root).as_posix()
    except ValueError:
        return str(path)


def file_day(path):
    return time.strftime("%Y-%m-%d", time.gmtime(Path(path).stat().st_mtime))


def write(args):
    kit = kits.kit(args.kit)
    root = Path(args.root)
    run = Path(args.run) if args.run else root / "build" / "signoff" / f"rccm_{kit.name}"
    cace_path = Path(args.cace) if args.cace else root / "build" / "cace" / kit.name / "report.json"
    out = Path(args.out) if args.out else root / "doc" / f"datasheet_{kit.name}.md"
    folder = Path(args.plots) if args.plots else root / "doc" / f"datasheet_{kit.name}"
    if args.date is not None and not DAY.fullmatch(args.date):
        raise DatasheetError(f"--date {args.date} is not of the form YYYY-MM-DD")

    def display(path):
        return shown_path(path, root)

    corners, rows = read_limits(root / "signoff" / f"rccm_{kit.name}.limits.toml")
    ports = read_ports(root / "signoff" / f"rccm_{kit.name}.benches.toml")
    size_data = sizes.load(kit.name, root)
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path, rows)
    report = read_report(run / "report.json")
    cace = read_cace(cace_path, kit.name)
    model_path = Path(args.model) if args.model else root / "build" / "model" / kit.name / "report.json"
    model = read_model(model_path, kit.name)

    netlists = sorted({line.netlist for lines in values.values() for line in lines})
    signoff_run = {"tool": f"signoff {report[0]}".strip() if report else "signoff",
                   "command": f"signoff run signoff/rccm_{kit.name}.toml",
                   "netlist": ", ".join(NETLISTS[name] for name in netlists),
                   "date": args.date or file_day(values_path),
                   "verdict": report[1] if report else ""}

    plots = make_plots(run / "spec", [corner["name"] for corner in corners], rows, folder, display)

    def plot_link(name):
        return Path(os.path.relpath(folder / f"{name}.png", out.parent)).as_posix()

    text = page(kit, rows, corners, ports, size_data, display(sizes.path_for(kit.name, root)), values, signoff_run,
                cace, display(cace_path), plots, plot_link, model, display(model_path))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    made = [plot.name for plot in plots if plot.made]
    print(f"wrote {out} with {len(made)} plots in {folder}")
    for plot in plots:
        if not plot.made:
            print(f"plot {plot.name} not made: {'; '.join(reason for _, reason in plot.lacking)}")
    return 0


def compare(committed, built):
    """0 when two pages differ in nothing but their date stamps."""
    try:
        old, new = Path(committed).read_text(), Path(built).read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"FAIL datasheet: {error}")
        return 1
    if strip_dates(old) == strip_dates(new):
        print(f"PASS datasheet: {built} is {committed} but for its dates")
        return 0
    for line in difflib.unified_diff(strip_dates(old).splitlines(), strip_dates(new).splitlines(),
                                     str(committed), str(built), lineterm=""):
        print(line)
    print(f"FAIL datasheet: {built} differs from {committed} (make datasheet)")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ginpix datasheet",
                                     description="write the block's datasheet from the figures of its runs")
    parser.add_argument("--compare", nargs=2, metavar=("COMMITTED", "BUILT"),
                        help="compare two pages but for their dates, and write nothing")
    parser.add_argument("--kit")
    parser.add_argument("--run", help="sign-off run folder (default build/signoff/rccm_KIT)")
    parser.add_argument("--cace", help="CACE report (default build/cace/KIT/report.json)")
    parser.add_argument("--model", help="report of the model check (default build/model/KIT/report.json)")
    parser.add_argument("--out", help="page to write (default doc/datasheet_KIT.md)")
    parser.add_argument("--plots", help="folder of the plots (default doc/datasheet_KIT)")
    parser.add_argument("--date", help="date of the sign-off run, YYYY-MM-DD (default the day values.csv was written)")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    if args.compare:
        return compare(*args.compare)
    if not args.kit:
        parser.error("--kit is required")
    try:
        return write(args)
    except (DatasheetError, kits.KitError, sizes.SizesError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"FAIL datasheet: {message}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
