"""The engine's predictions in sizes/<kit>.json held against the figures of a sign-off run."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kits, runs, sizes

BOUND_PCT = {"gain": 2.0, "gain_1u": 2.0, "gain_10u": 2.0}
DEFAULT_BOUND_PCT = 25.0
# Peaking sits at or near 0 dB, where a share of the figure means nothing, so it is held in dB.
BOUND_DB = {"peaking": 0.5}
# rows given in dB but held as the ratio 10^(dB/20)
RATIO_ROWS = ("thd",)
UNITS = {"gain": "", "gain_1u": "", "gain_10u": "", "gain_mc": "%", "bw": "MHz", "thd": "dB", "peaking": "dB",
         "rout": "MOhm", "compliance": "%", "compliance_low": "V", "iq": "uA", "noise": "nA RMS", "area": "um2"}
# rows measured once for the whole block, whose bench line names no corner
WHOLE_BLOCK = ("area",)
# rows the bench gives as the two edges of mean +- 3 sigma, while the engine gives |mean| + 3 sigma
EDGES = ("gain_mc",)
# entries of a corner that carry quantities but no figure of a row
NOT_ROWS = ("input_range",)
# The engine's overshoot comes from the linear model alone, while the step bench swings the input from
# 50 nA to 10 uA, so the two are not held against each other.
LINEAR_ONLY = ("overshoot",)
NETLISTS = {"layout": "the R/C extraction", "schematic": "the schematic"}
AREA_FIGURE = "rccm.area_um2"
INPUT_CURRENT = re.compile(r"\biin=(\d+(?:\.\d*)?(?:e[+-]?\d+)?)([pnum]?)(?=\s|,|$)")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class Key:
    row: str
    corner: str = None
    current: str = None

    def label(self):
        parts = [self.row]
        if self.corner is not None:
            parts.append(self.corner)
        if self.current is not None:
            parts.append(f"iin={engineering(float(self.current))}")
        return " ".join(parts)


def current_key(amperes):
    return f"{amperes:.6g}"


def engineering(amperes):
    for prefix in ("u", "n", "p"):
        if abs(amperes) >= PREFIXES[prefix] * (1 - 1e-9):
            return f"{amperes / PREFIXES[prefix]:.6g}{prefix}"
    return f"{amperes:.6g}"


def relative_error(predicted, measured):
    if measured == 0:
        return 0.0 if predicted == 0 else math.copysign(math.inf, predicted)
    return 100 * (predicted / measured - 1)


# the engine's side

def _figure(entry, where):
    value = entry.get("figure")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictError(f"{where}: figure is {value!r}, expected a number")
    return float(value)


def _amperes(current, where):
    try:
        amperes = float(current)
    except ValueError:
        raise PredictError(f"{where}: '{current}' is not an input current") from None
    if not math.isfinite(amperes) or amperes <= 0:
        raise PredictError(f"{where}: '{current}' is not an input current")
    return current_key(amperes)


def _peaking_points(entry, where):
    """{current key: dB} of the peaking entry, whose figure must be the worst of its points."""
    origin = entry.get("from")
    points = origin.get("points_db") if isinstance(origin, dict) else None
    if not isinstance(points, dict) or not points:
        raise PredictError(f"{where}: no points_db under 'from'")
    found = {_amperes(current, where): _figure({"figure": value}, f"{where} {current}")
             for current, value in points.items()}
    worst = _figure(entry, where)
    if not math.isclose(worst, max(found.values()), rel_tol=1e-4, abs_tol=1e-6):
        raise PredictError(f"{where}: figure {worst:g} dB is not the worst of its points ({max(found.values()):g} dB)")
    return found


def predicted_figures(predictions, where="sizes"):
    """{Key: figure} of every predicted row that the check holds, row by row.

    thd is given at each input current, and peaking at each point of its from.points_db."""
    if not isinstance(predictions, dict) or not predictions:
        raise PredictError(f"{where}: no predictions")
    found, whole = {}, {}
    for corner, entries in predictions.items():
        if not isinstance(entries, dict):
            raise PredictError(f"{where}: predictions at {corner} must be an object")
        for row, entry in entries.items():
            here = f"{where}: {row} at {corner}"
            if row in NOT_ROWS or row in LINEAR_ONLY:
                continue
            if not isinstance(entry, dict) or not entry:
                raise PredictError(f"{here}: expected an object holding a figure, found {entry!r}")
            if row in BOUND_DB:
                for current, figure in _peaking_points(entry, here).items():
                    found[Key(row, corner, current)] = figure
            elif "figure" in entry:
                figure = _figure(entry, here)
                if row in WHOLE_BLOCK:
                    whole.setdefault(row, {})[corner] = figure
                else:
                    found[Key(row, corner)] = figure
            elif all(isinstance(part, dict) and "figure" in part for part in entry.values()):
                for current, part in entry.items():
                    found[Key(row, corner, _amperes(current, here))] = _figure(part, f"{here} {current}")
            else:
                raise PredictError(f"{here}: holds neither a figure nor a figure at each input current")

    # every corner predicts the same rows at the same currents
    corners = list(predictions)
    shared = [Key(row) for row in whole] + list(dict.fromkeys(Key(key.row, None, key.current) for key in found))
    for key in shared:
        lacking = [corner for corner in corners
                   if corner not in whole.get(key.row, {}) and Key(key.row, corner, key.current) not in found]
        if lacking:
            raise PredictError(f"{where}: {key.label()} is predicted at "
                               f"{', '.join(corner for corner in corners if corner not in lacking)} but not at "
                               f"{', '.join(lacking)}")

    for row, figures in whole.items():
        if len(set(figures.values())) > 1:
            shown = ", ".join(f"{value:g} at {corner}" for corner, value in figures.items())
            raise PredictError(f"{where}: {row} is a figure of the whole block, but the corners differ ({shown})")
        found[Key(row)] = next(iter(figures.values()))

    # row by row, each in the order of its corners
    order = list(dict.fromkeys(key.row for key in found))
    return dict(sorted(found.items(), key=lambda item: order.index(item[0].row)))


# the bench's side

def bench_key(value, path):
    if value.row in WHOLE_BLOCK:
        return Key(value.row)
    corner = re.split(r"[\s,]", value.where.strip(), maxsplit=1)[0]
    if not corner:
        raise PredictError(f"{path}:{value.line}: {value.row} names no corner")
    current = None
    if "iin=" in value.where:
        match = INPUT_CURRENT.search(value.where)
        if not match:
            raise PredictError(f"{path}:{value.line}: can't read the input current of '{value.where}'")
        current = current_key(float(match[1]) * PREFIXES[match[2]])
    return Key(value.row, corner, current)


def bench_figures(path):
    """The netlist of a values.csv and its lines grouped by Key, in file order."""
    values = runs.read_values(path)
    if not values:
        raise PredictError(f"{path}: no figures")
    netlists = sorted({value.netlist for value in values})
    unknown = [name for name in netlists if name not in NETLISTS]
    if unknown:
        raise PredictError(f"{path}: unknown netlist {unknown[0]!r} (expected layout or schematic)")
    if len(netlists) > 1:
        first = {name: next(value.line for value in values if value.netlist == name) for name in netlists}
        raise PredictError(f"{path} mixes figures of the layout netlist (first on line {first['layout']}) and of the "
                           f"schematic (first on line {first['schematic']})")
    found = {}
    for value in values:
        found.setdefault(bench_key(value, path), []).append(value)
    return netlists[0], found


def report_area(path):
    """The layout's area from report.json, or None when the report gives none."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: not valid JSON ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or AREA_FIGURE not in figures:
        return None
    area = figures[AREA_FIGURE]
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise PredictError(f"{path}: {AREA_FIGURE} is {area!r}, expected a positive number")
    return float(area)


def pending_keys(path):
    try:
        return runs.pending_keys(path)
    except runs.RunError as error:
        raise PredictError(str(error)) from None


# holding each figure

@dataclass
class Held:
    key: Key
    predicted: float
    measured: float = None
    note: str = ""
    # a whole-block figure on a run of the schematic, which has no layout to measure it on
    layout_only: bool = False

    @property
    def in_db(self):
        return self.key.row in BOUND_DB

    @property
    def bound(self):
        if self.in_db:
            return BOUND_DB[self.key.row]
        return BOUND_PCT.get(self.key.row, DEFAULT_BOUND_PCT)

    @property
    def error(self):
        """dB apart for a row held in dB, otherwise predicted over measured less one in percent."""
        if self.in_db:
            return self.predicted - self.measured
        if self.key.row in RATIO_ROWS:
            return relative_error(10 ** (self.predicted / 20), 10 ** (self.measured / 20))
        return relative_error(self.predicted, self.measured)

    @property
    def absent(self):
        return self.measured is None

    @property
    def missed(self):
        return not self.absent and not abs(self.error) <= self.bound

    def line(self, listed):
        unit = UNITS.get(self.key.row, "")
        unit = f" {unit}" if unit else ""
        if self.absent:
            verdict = "NOT MEASURED (listed)" if self.layout_only and listed else "FAIL"
            return f"{verdict} {self.key.label()}: predicted {self.predicted:.5g}{unit}, {self.note}"
        verdict = ("MISS (listed)" if listed else "FAIL") if self.missed else "PASS"
        if self.in_db:
            held = f"{self.error:+.2f} dB, bound {self.bound:g} dB"
        elif self.key.row in RATIO_ROWS:
            held = f"{self.error:+.2f} % as a ratio, bound {self.bound:g} %"
        else:
            held = f"{self.error:+.2f} %, bound {self.bound:g} %"
        return (f"{verdict} {self.key.label()}: predicted {self.predicted:.5g}{unit}, measured {self.measured:.5g}"
                f"{unit}{self.note} ({held})")


def measured_figure(key, lines, path):
    """The bench figure of one Key from its values.csv lines, and a note on how it was taken."""
    expected = UNITS.get(key.row)
    for value in lines:
        if expected is not None and value.unit != expected:
            raise PredictError(f"{path}:{value.line}: {key.row} is in '{value.unit}', the engine predicts it in "
                               f"'{expected}'")
    if key.row in EDGES:
        if len(lines) != 2:
            raise PredictError(f"{path}: {key.label()} has {len(lines)} lines, expected the two edges of "
                               f"mean +- 3 sigma")
        low, high = sorted(value.value for value in lines)
        return max(abs(low), abs(high)), f" as the larger of {low:+.5g} and {high:+.5g}"
    if len(lines) != 1:
        raise PredictError(f"{path}: {key.label()} appears {len(lines)} times (lines "
                           f"{', '.join(str(value.line) for value in lines)})")
    return lines[0].value, ""


def hold(predicted, bench, values_path, report_path=None, netlist="layout"):
    """A Held for every predicted figure, the bench rows that have no prediction, and bench figures of
    predicted rows at corners or currents the engine does not predict."""
    area = report_area(report_path) if report_path is not None else None
    held = []
    for key, figure in predicted.items():
        item = Held(key, figure)
        if key in bench:
            item.measured, item.note = measured_figure(key, bench[key], values_path)
        elif key.row not in WHOLE_BLOCK:
            item.note = f"no figure in {values_path}"
        elif netlist == "schematic" and report_path is None:
            item.note, item.layout_only = "not measured, because the run holds the schematic, which has no layout", True
        elif report_path is None:
            item.note = f"no {key.row} row in {values_path} and no report given"
        elif area is None:
            item.note = f"no {key.row} row in {values_path} and no {AREA_FIGURE} in {report_path}"
        else:
            item.measured, item.note = area, f" ({AREA_FIGURE} of {report_path})"
        held.append(item)

    # a values file that carries the area must agree with the report of the same run
    for item in held:
        if item.key.row in WHOLE_BLOCK and item.key in bench and area is not None \
                and not math.isclose(area, item.measured, rel_tol=1e-6):
            raise PredictError(f"{values_path} gives {item.key.row} {item.measured:g} but {report_path} gives "
                               f"{AREA_FIGURE} {area:g}, so the two are not of the same run")

    rows = {key.row for key in predicted}
    skipped = list(dict.fromkeys(key.row for key in bench if key.row not in rows))
    unpredicted = [key for key in bench if key.row in rows and key not in predicted]
    return held, skipped, unpredicted


# the verdict

def check(kit_name, predictions, values_path, report_path=None, pending_path="signoff/pending"):
    """Printed lines and whether the check failed."""
    netlist, bench = bench_figures(values_path)
    predicted = predicted_figures(predictions, f"sizes/{kit_name}.json")
    pending = pending_keys(pending_path)
    held, skipped, unpredicted = hold(predicted, bench, values_path, report_path, netlist)

    lines = [f"predictions of {kit_name} against the {netlist} netlist ({NETLISTS[netlist]}) in {values_path}"]
    if skipped:
        linear = [row for row in skipped if row in LINEAR_ONLY]
        unpredicted_rows = [row for row in skipped if row not in LINEAR_ONLY]
        reasons = []
        if linear:
            reasons.append(f"only from a linear model ({', '.join(linear)})")
        if unpredicted_rows:
            reasons.append(f"not at all ({', '.join(unpredicted_rows)})")
        lines.append(f"not held, because the engine predicts them {' or '.join(reasons)}")
    if unpredicted:
        lines.append(f"not held, because the engine predicts no figure there: "
                     f"{', '.join(key.label() for key in unpredicted)}")

    rows = {key.row for key in predicted}
    prefix = f"predict:{kit_name}:"
    listed = {key[len(prefix):] for key in pending if key.startswith(prefix)}
    missed_rows = list(dict.fromkeys(item.key.row for item in held if item.missed))
    absent_rows = {item.key.row for item in held if item.absent}
    excused = [item for item in held if item.absent and item.layout_only and item.key.row in listed]
    for item in held:
        lines.append(item.line(item.key.row in listed))

    unlisted = [row for row in missed_rows if row not in listed]
    stale = [row for row in sorted(listed) if row in rows and row not in missed_rows and row not in absent_rows]
    for row in stale:
        lines.append(f"FAIL {prefix}{row} is listed on {pending_path} but nothing under it misses, "
                     f"so the row must be removed")
    for row in sorted(listed - rows):
        lines.append(f"note: {prefix}{row} is listed on {pending_path}, but the sizes file predicts no {row} row "
                     f"for this check to hold")

    absent = sum(item.absent for item in held)
    missed = sum(item.missed for item in held)
    passed = len(held) - absent - missed
    failed = bool(absent - len(excused) or unlisted or stale)
    lines.append(f"{'FAIL' if failed else 'PASS'} predict {kit_name}: {passed} of {len(held)} figures held, "
                 f"{missed} missed in {len(missed_rows)} rows ({len(unlisted)} of them not listed), "
                 f"{absent} not measured ({len(excused)} of them listed), {len(stale)} listed rows with no miss")
    return lines, failed


def run(kit_name, values_path, report_path=None, pending_path=None, root="."):
    kit = kits.kit(kit_name)
    data = sizes.load(kit.name, root)
    pending_path = pending_path or Path(root) / "signoff" / "pending"
    return check(kit.name, data.get("predictions"), values_path, report_path, pending_path)
