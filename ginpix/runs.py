"""Readers for what signoff sim leaves: spec/values.csv and the figures a deck prints in run.log."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class RunError(ValueError):
    pass


@dataclass
class Value:
    line: int
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text} is not a finite number")
    return value


def read_values(path):
    """Every row of a values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise RunError(f"{path}: unexpected header {rows[0] if rows else 'on an empty file'}")

    values = []
    for line, fields in enumerate(rows[1:], start=2):
        where = f"{path}:{line}"
        if len(fields) != len(HEADER):
            raise RunError(f"{where}: expected {len(HEADER)} fields, found {len(fields)}")
        row, place, text, unit, netlist = fields
        values.append(Value(line, row, place, number(text, where), unit, netlist))
    return values


def read_printed(path):
    """Every 'name = number' line of an ngspice log, by name."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for line, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{line}"
        if SPICE_ERROR.match(text):
            raise RunError(f"{where}: ngspice reported '{text.strip()}'")
        match = PRINTED.match(text)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise RunError(f"{where}: {name} is not a number: {value!r}")
        if name in found:
            raise RunError(f"{where}: {name} is printed twice")
        found[name] = figure
    return found


def pending_keys(path):
    """The key of every row of a pending list; comments and blank lines are not rows."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    keys = set()
    for text in path.read_text().splitlines():
        text = text.strip()
        if text and not text.startswith("#"):
            keys.add(text.split()[0])
    return keys


def by_corner(path, row, netlist=None):
    """One row's positive figure at each corner of a values.csv, from the given netlist if one is named."""
    found = {}
    for value in read_values(path):
        if value.row != row:
            continue
        where = f"{path}:{value.line}"
        if netlist is not None and value.netlist != netlist:
            raise RunError(f"{where}: {row} at {value.where} is from the {value.netlist} netlist, expected {netlist}")
        if not value.value > 0:
            raise RunError(f"{where}: {row} at {value.where} is {value.value:g}")
        if value.where in found:
            raise RunError(f"{where}: {row} at {value.where} appears twice")
        found[value.where] = value.value
    if not found:
        raise RunError(f"{path}: no {row} row")
    return found


def compare_by_corner(reference, found, limit_pct, line):
    """Relative error of `found` against `reference` at each corner, the worst one, and whether all hold.

    `line(corner, reference, found, error)` words each corner's line."""
    if set(reference) != set(found):
        raise RunError(f"the two runs differ in corners: {', '.join(sorted(set(reference) ^ set(found)))}")
    lines, worst = [], None
    for corner in reference:
        error = 100 * (found[corner] / reference[corner] - 1)
        lines.append(line(corner, reference[corner], found[corner], error))
        if worst is None or abs(error) > abs(worst[1]):
            worst = (corner, error)
    return lines, worst, abs(worst[1]) <= limit_pct
