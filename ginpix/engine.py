"""The search for the smallest RCCM that meets every binding row with margin, and the sizes file it writes."""

import copy
import json
import math
import tomllib
from pathlib import Path

from . import area, kits, predict, sizes as sizes_module, topology
from .dcloop import Block, LoopError
from .tables import TableError

CORNER_NAMES = tuple(kits.CORNERS)
BINDING = ("gain", "gain_mc", "bw", "thd", "rout", "compliance", "compliance_low")
STRETCH = ("iq", "noise", "area")


class EngineError(ValueError):
    pass


# The rout bench refuses to measure when I_OUT / I_IN at 1 uA leaves this window, so the engine holds
# that ratio as a row of its own.
ROUT_WINDOW = (9.7, 10.3)

# our targets inside the specification's limits
MARGINS = {
    "gain": 0.1,
    "gain_mc": 1.5,
    "bw": 0.5,
    "thd": 1.0,
    "rout": 9.0,
    "compliance": 0.5,
    "compliance_low": 0.05,
    "rout_window": 0.03,
}


def limits(path):
    """The specification's rows from a limits TOML file: {row: (min, max)}."""
    path = Path(path)
    if not path.is_file():
        raise EngineError(f"{path}: no limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EngineError(f"{path}: not valid TOML ({error})") from None
    rows = {}
    for row in data.get("spec", []):
        if not isinstance(row, dict) or "name" not in row:
            raise EngineError(f"{path}: a [[spec]] row has no name")
        low, high = row.get("min"), row.get("max")
        for bound in (low, high):
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise EngineError(f"{path}: row {row['name']} has a bound that is not a number")
        if low is None and high is None:
            raise EngineError(f"{path}: row {row['name']} has neither min nor max")
        rows[row["name"]] = (low, high)
    missing = [name for name in BINDING + STRETCH if name not in rows]
    if missing:
        raise EngineError(f"{path}: rows {', '.join(missing)} are missing")
    return rows


# candidate sizes of each group, by kit
UNIT_WIDTHS = (1.5, 2.0, 2.5, 3.0, 4.0)
UNIT_LENGTHS = (1.5, 2.0, 3.0, 4.0, 5.0)
STANDING_SERIES = {"sky130": tuple(range(2, 9)), "sg13g2": tuple(range(2, 13))}
STANDING_LENGTH = {"sky130": 20.0, "sg13g2": 8.0}
N3_LENGTHS = (2.0, 3.0, 5.0, 8.0)
N4_OPTIONS = ((4, 5.0, 0.5), (2, 5.0, 0.5), (6, 5.0, 0.5), (4, 5.0, 1.0), (4, 3.0, 0.5))
BIAS_OPTIONS = ((2.0, 0.5, 2.0), (1.0, 0.5, 2.0), (2.0, 0.5, 1.0), (4.0, 1.0, 2.0), (2.0, 1.0, 2.0))
REFERENCE_CURRENTS = (0.5, 0.25, 1.0)


def seed(kit_name):
    """The starting design of the search: the arrangement of the architecture's block."""
    kit = kits.kit(kit_name)
    minimum = sizes_module.MIN_WIDTH_UM[kit.name]
    devices = {
        "N1": _size(3.0, 3.0), "N2": _size(3.0, 3.0, units=topology.GAIN),
        "N3": _size(0.5, 5.0), "N4": _size(20.0, 0.5, fingers=4),
        "P1": _size(2.0, 2.0), "P3": _size(0.5, 2.0), "P2": _size(2.0, 2.0), "P4": _size(0.5, 2.0),
        "P5": dict(_size(minimum, STANDING_LENGTH[kit.name]), series=4),
    }
    return {"kit": kit.name, "i_ref_ua": 0.5, "i_b_ua": 0.5, "devices": devices, "layout": {"mirror_dummies": 2}}


def _size(width, length, fingers=1, units=1):
    return {"w_um": width, "l_um": length, "fingers": fingers, "units": units}


def with_unit(data, width, length):
    data = copy.deepcopy(data)
    data["devices"]["N1"].update(w_um=width, l_um=length)
    data["devices"]["N2"].update(w_um=width, l_um=length)
    return data


def with_standing(data, series):
    data = copy.deepcopy(data)
    data["devices"]["P5"]["series"] = series
    return data


def with_cascode(data, option):
    fingers, finger_width, length = option
    data = copy.deepcopy(data)
    data["devices"]["N4"].update(w_um=fingers * finger_width, l_um=length, fingers=fingers)
    return data


def with_bias(data, option, reference=None):
    mirror_width, cascode_width, length = option
    data = copy.deepcopy(data)
    for name in ("P1", "P2"):
        data["devices"][name].update(w_um=mirror_width, l_um=length)
    for name in ("P3", "P4"):
        data["devices"][name].update(w_um=cascode_width, l_um=length)
    if reference is not None:
        data["i_ref_ua"] = data["i_b_ua"] = reference
    return data


def with_regulator(data, length, cache, root):
    """N3 at length L, as wide as it must be to run at N1's V_GS on I_B at typical, so V_DS2 = V_DS1."""
    data = copy.deepcopy(data)
    kit = kits.kit(data["kit"])
    minimum = sizes_module.MIN_WIDTH_UM[kit.name]
    block = Block(kit.name, data, "typical", root, cache)
    v_gs1 = block.input_node(predict.GAIN_CURRENT)
    width = 1.0
    for _ in range(3):
        data["devices"]["N3"].update(w_um=width, l_um=length)
        block = Block(kit.name, data, "typical", root, cache)
        per_width = block["N3"].current(v_gs1, kit.vdd / 2) / width
        width = max(minimum, round(data["i_b_ua"] * 1e-6 / per_width, 2))
    data["devices"]["N3"].update(w_um=width, l_um=length)
    return data


def margins(figures, rows):
    """Margin of every row at every corner, in the row's own unit (positive when met)."""
    result = {}
    for corner, values in figures.items():
        for name, (low, high) in rows.items():
            if name not in values:
                continue
            figure = values[name]
            if name == "thd":
                figure = max(figure.values())
            result[(name, corner)] = min(figure - low if low is not None else math.inf,
                                         high - figure if high is not None else math.inf)
        if "rout_window" in values:
            ratio = values["rout_window"]
            result[("rout_window", corner)] = min(ratio - ROUT_WINDOW[0], ROUT_WINDOW[1] - ratio)
    return result


def quick_figures(kit_name, data, root, cache, rows_wanted):
    """The figures the search needs, at every corner: a subset of predict.corner_figures."""
    figures = {}
    for corner in CORNER_NAMES:
        block = Block(kit_name, data, corner, root, cache)
        middle = predict.vout_mid(block.kit)
        values = {}
        solution = block.solve(predict.GAIN_CURRENT, middle)
        if "gain" in rows_wanted:
            values["gain"] = solution.gain
        if "gain_mc" in rows_wanted:
            values["gain_mc"] = predict.mismatch(block, root)[0]
        if "bw" in rows_wanted:
            _, parameters = predict.parameters(block, solution)
            values["bw"] = predict.bandwidth(parameters) / 1e6
        if "thd" in rows_wanted:
            values["thd"] = {"5e-08": 20 * math.log10(predict.thd(block, 50e-9, middle)[0])}
        if "rout" in rows_wanted:
            low = block.solve(predict.ROUT_CURRENT, middle)
            values["rout_window"] = low.gain
            values["rout"] = predict.relations.rout(predict.parameters(block, low)[1]) / 1e6
        if "compliance" in rows_wanted:
            values["compliance"], values["compliance_low"] = predict.compliance(block)
        figures[corner] = values
    return figures


def shortfalls(figures, rows):
    """Each row's least margin over the corners, beyond our target and as a share of it (met when >= 0)."""
    result = {}
    for (name, corner), margin in margins(figures, rows).items():
        if name in MARGINS:
            share = (margin - MARGINS[name]) / MARGINS[name]
            result[name] = min(result.get(name, math.inf), share)
    return result


def size_of(kit_name, data):
    return area.predict(kit_name, data)["area_um2"]


def evaluate(kit_name, data, rows, root, cache, wanted):
    try:
        figures = quick_figures(kit_name, data, root, cache, wanted)
    except (LoopError, TableError):
        return None, None
    return figures, shortfalls(figures, {name: rows[name] for name in rows if name in wanted or name == "compliance_low"})


def choose(scored):
    """The smallest candidate that meets every row that some candidate meets, and of those the one that
    comes nearest on the rows that none meets. With none meeting the rest, the one that misses least."""
    solved = [entry for entry in scored if entry["short"] is not None]
    if not solved:
        raise EngineError("every candidate of the group falls outside the tables or the loop")
    names = set().union(*(entry["short"] for entry in solved))
    unreachable = {name for name in names if all(entry["short"].get(name, math.inf) < 0 for entry in solved)}
    for entry in solved:
        reachable = [value for name, value in entry["short"].items() if name not in unreachable]
        entry["worst"] = min(reachable, default=math.inf)
        entry["beyond"] = min((entry["short"][name] for name in unreachable if name in entry["short"]),
                              default=math.inf)
    passing = [entry for entry in solved if entry["worst"] >= 0]
    if not passing:
        return max(solved, key=lambda entry: entry["worst"]), passing, unreachable
    if unreachable:
        best = max(entry["beyond"] for entry in passing)
        # within a tenth of the target of the best, the smaller design wins
        passing = [entry for entry in passing if entry["beyond"] >= best - 0.1]
    return min(passing, key=lambda entry: entry["area"]), passing, unreachable


def search(kit_name, rows, root=".", log=print):
    """Group by group, the smallest candidate that meets every row with margin; the best THD where none does."""
    kit = kits.kit(kit_name)
    cache = {}
    data = seed(kit.name)
    data = with_regulator(data, data["devices"]["N3"]["l_um"], cache, root)
    visited = []
    everything = set(BINDING)

    def pick(candidates, wanted, what):
        scored = []
        for candidate in candidates:
            figures, short = evaluate(kit.name, candidate, rows, root, cache, wanted)
            scored.append({"data": candidate, "short": short, "area": size_of(kit.name, candidate)})
        chosen, passing, unreachable = choose(scored)
        visited.extend((what, entry["short"]) for entry in scored)
        missed = f"; no candidate meets {', '.join(sorted(unreachable))}" if unreachable else ""
        log(f"{what}: {len(passing)} of {len(scored)} candidates meet every row within reach{missed}; "
            f"chose {chosen['area']:.0f} um2 with worst share {chosen['worst']:+.3g}")
        return chosen["data"]

    for _ in range(2):
        data = pick([with_regulator(with_bias(data, option, reference), data["devices"]["N3"]["l_um"], cache, root)
                     for option in BIAS_OPTIONS for reference in REFERENCE_CURRENTS],
                    everything, "bias stack and I_REF")
        data = pick([with_cascode(data, option) for option in N4_OPTIONS], everything, "N4")
        data = pick([with_regulator(data, length, cache, root) for length in N3_LENGTHS], everything, "N3")
        data = pick(unit_candidates(kit, data, rows, root, cache), UNIT_ROWS, "mirror unit and P5")
        data = pick([data], everything, "whole design")
    return data, visited


# the mirror unit and P5 move the input node and the mirror, so only these rows are read for them
UNIT_ROWS = {"gain", "gain_mc", "bw", "thd", "rout"}


def unit_candidates(kit, data, rows, root, cache):
    """Every unit, each with the fewest P5 devices that keep the rout bench's window at fast_cold."""
    length = data["devices"]["N3"]["l_um"]
    high = ROUT_WINDOW[1] - MARGINS["rout_window"]
    candidates = []
    for width in UNIT_WIDTHS:
        for unit_length in UNIT_LENGTHS:
            try:
                unit = with_regulator(with_unit(data, width, unit_length), length, cache, root)
                for series in STANDING_SERIES[kit.name]:
                    trial = with_standing(unit, series)
                    if Block(kit.name, trial, "fast_cold", root, cache).solve(
                            predict.ROUT_CURRENT, predict.vout_mid(kit)).gain <= high:
                        break
            except (LoopError, TableError):
                continue
            # where no stack keeps the window, the unit stays in with the least standing current
            candidates.append(trial)
    if not candidates:
        raise EngineError(f"{kit.name}: every mirror unit falls outside the tables or the loop")
    return candidates


def write(kit_name, data, figures, box, rows, path, command):
    """sizes/<kit>.json: the sizes, every predicted figure with its quantities, and the margins."""
    kit = kits.kit(kit_name)
    flat = {corner: {name: _figure(value) for name, value in values.items()} for corner, values in figures.items()}
    for corner, values in figures.items():
        flat[corner]["rout_window"] = values["rout"][1]["gain_at_1ua"]
        flat[corner]["area"] = box["area_um2"]
    margin = margins(flat, rows)
    predictions = {}
    for corner, values in figures.items():
        predictions[corner] = {}
        for name, value in values.items():
            if name == "thd":
                predictions[corner][name] = {current: {"figure": round(figure, 4), "from": _rounded(quantities)}
                                             for current, (figure, quantities) in value.items()}
            else:
                predictions[corner][name] = {"figure": _round(value[0]), "from": _rounded(value[1])}
        predictions[corner]["area"] = {"figure": round(box["area_um2"], 1), "from": _rounded(box)}
    # the limiting row is the one with the least margin beyond our target, as a share of that target
    limiting = min(((value - MARGINS[name]) / MARGINS[name], value, name, corner)
                   for (name, corner), value in margin.items() if name in MARGINS)[1:]
    out = {
        "kit": kit.name,
        "made_by": f"{command} (generated, so edit ginpix rather than this file)",
        "i_ref_ua": data["i_ref_ua"],
        "i_b_ua": data["i_b_ua"],
        "devices": data["devices"],
        "layout": data["layout"],
        "limiting_row": {"row": limiting[1], "corner": limiting[2], "margin": _round(limiting[0])},
        "missed_limits": sorted({name for (name, _), value in margin.items() if value < 0 and name in MARGINS}),
        "short_of_target": sorted({name for (name, _), value in margin.items()
                                   if name in MARGINS and 0 <= value < MARGINS[name]}
                                  - {name for (name, _), value in margin.items() if value < 0}),
        "margins": {f"{name}:{corner}": _round(value) for (name, corner), value in sorted(margin.items())},
        "predictions": predictions,
        "paper": PAPER,
    }
    Path(path).write_text(json.dumps(out, indent=1) + "\n")
    return out


# the paper's 0.35 um figures, printed beside ours and never held as limits
PAPER = {
    "note": "0.35 um CMOS figures of the paper (Sections 3 to 5), for comparison only",
    "gain": 10, "bandwidth_mhz": 2.3, "rout_mohm": 0.236, "noise_na": 4.86, "noise_theory_na": 4.33,
    "area_um2": 273, "compliance_v": [0.45, 3.35], "thd_db": -40, "i_b_ua": 0.5,
}


UNITS = {"gain": "", "gain_mc": "%", "bw": "MHz", "thd": "dB", "rout": "MOhm", "compliance": "%",
         "compliance_low": "V", "iq": "uA", "noise": "nA RMS", "area": "um2"}


def report(written, rows):
    """The predicted figure and margin of every row at every corner, as the command prints them."""
    predictions = written["predictions"]
    lines = [f"{'row':<16}{'limit':>14}" + "".join(f"{corner:>22}" for corner in CORNER_NAMES)]
    for name in BINDING + STRETCH:
        low, high = rows[name]
        if low is not None and high is not None:
            limit = f"{low:g} to {high:g}"
        else:
            limit = f">= {low:g}" if low is not None else f"<= {high:g}"
        cells = []
        for corner in CORNER_NAMES:
            entry = predictions[corner][name]
            figure = max(item["figure"] for item in entry.values()) if name == "thd" else entry["figure"]
            margin = written["margins"].get(f"{name}:{corner}")
            cells.append(f"{figure:>11.4g} ({margin:+.3g})" if margin is not None else f"{figure:>22.4g}")
        lines.append(f"{name:<16}{limit:>14}" + "".join(f"{cell:>22}" for cell in cells) + f"  {UNITS[name]}")
    window = []
    for corner in CORNER_NAMES:
        ratio = predictions[corner]["rout"]["from"]["gain_at_1ua"]
        window.append(f"{ratio:>11.4g} ({written['margins'][f'rout_window:{corner}']:+.3g})")
    bounds = f"{ROUT_WINDOW[0]:g} to {ROUT_WINDOW[1]:g}"
    lines.append(f"{'rout window':<16}{bounds:>14}" + "".join(f"{cell:>22}" for cell in window)
                 + "  I_OUT/I_IN at 1 uA")
    if written["missed_limits"]:
        lines.append(f"predicted to miss its limit: {', '.join(written['missed_limits'])}")
    if written["short_of_target"]:
        lines.append(f"inside its limit but short of our target: {', '.join(written['short_of_target'])}")
    limiting = written["limiting_row"]
    lines.append(f"limiting row: {limiting['row']} at {limiting['corner']}, margin {limiting['margin']:+.3g} "
                 f"against our target of {MARGINS[limiting['row']]:g}")
    return "\n".join(lines)


def _figure(value):
    if isinstance(value, dict):
        return {current: figure for current, (figure, _) in value.items()}
    return value[0]


def _round(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    return value


def _rounded(quantities):
    result = {}
    for key, value in quantities.items():
        if isinstance(value, dict):
            result[key] = _rounded(value)
        elif isinstance(value, (float, int)) and not isinstance(value, bool):
            result[key] = _round(float(value))
        else:
            result[key] = value
    return result


# a remade prediction may differ from the committed one by this share of itself, which covers the last
# printed digit and a different build of numpy or scipy
SIZES_TOLERANCE = 1e-3


def compare_sizes(committed, built, where=""):
    """Every difference between two sizes files: the sizes exactly, the predicted figures within the tolerance."""
    differences = []
    if isinstance(committed, dict) and isinstance(built, dict):
        for key in sorted(set(committed) | set(built)):
            place = f"{where}.{key}" if where else key
            if key not in committed or key not in built:
                differences.append(f"{place}: only in the {'built' if key not in committed else 'committed'} file")
            elif where.startswith(("predictions", "margins")) or key in ("predictions", "margins"):
                differences += compare_sizes(committed[key], built[key], place)
            elif committed[key] != built[key]:
                differences.append(f"{place}: {built[key]!r}, committed {committed[key]!r}")
        return differences
    if isinstance(committed, (int, float)) and isinstance(built, (int, float)) \
            and not isinstance(committed, bool) and not isinstance(built, bool):
        if abs(committed - built) > SIZES_TOLERANCE * max(abs(committed), abs(built), 1e-30):
            differences.append(f"{where}: {built!r}, committed {committed!r}")
    elif committed != built:
        differences.append(f"{where}: {built!r}, committed {committed!r}")
    return differences
