"""The search for the smallest RCCM that meets every binding row with margin, and the sizes file it writes."""

import copy
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import area, kits, predict, sizes as sizes_module, topology
from .dcloop import Block, LoopError
from .tables import TableError

CORNER_NAMES = tuple(kits.CORNERS)
BINDING = ("gain", "gain_mc", "bw", "thd", "rout", "compliance", "compliance_low")
OWN_LOCKED = ("gain_1u", "gain_10u", "peaking", "overshoot")
STRETCH = ("iq", "noise", "area")


class EngineError(ValueError):
    pass


# The rout bench refuses to measure when I_OUT / I_IN at 1 uA leaves this window, so the engine holds
# that ratio as a row of its own.
ROUT_WINDOW = (9.7, 10.3)
OWN_ROWS = {"rout_window": ROUT_WINDOW}

# our targets inside the specification's limits
MARGINS = {
    "gain": 0.1,
    "gain_1u": 0.1,
    "gain_10u": 0.1,
    "gain_mc": 1.5,
    "bw": 0.5,
    "thd": 1.0,
    "rout": 9.0,
    "compliance": 0.5,
    "compliance_low": 0.05,
    "peaking": 0.5,
    "overshoot": 5.0,
    "rout_window": 0.03,
}

# SKY130's first 30-seed run of the tracking bias read 1.18 times the engine's sigma at fast_cold, and its
# row is judged after extraction, so its gain_mc target keeps a wider margin.
KIT_MARGINS = {"sky130": {"gain_mc": 2.0}}


def targets(kit_name):
    """Our margin for each row on one kit."""
    return {**MARGINS, **KIT_MARGINS.get(kit_name, {})}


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
    missing = [name for name in BINDING + OWN_LOCKED + STRETCH if name not in rows]
    if missing:
        raise EngineError(f"{path}: rows {', '.join(missing)} are missing")
    return rows


# candidate sizes of each group, by kit
UNIT_WIDTHS = {"sky130": (3.0, 4.0, 5.0, 6.0), "sg13g2": (3.0, 4.0, 5.0, 6.0)}
UNIT_LENGTHS = {"sky130": (2.5, 3.0, 3.5), "sg13g2": (2.0, 2.5, 2.75, 3.0)}
# k, N8's share of N1's width; N3 starts at k times N1's aspect ratio
TRACKING_SHARES = (0.1, 0.2)
# P5 is 1 um wide, because the narrow-width shift of a minimum pfet's threshold made its current twice as
# large at fast_cold as at slow_hot, where THD at 50 nA needs it most
STANDING_WIDTH_UM = 1.0


# P5 as (length of each device, devices in series), most current first, one option for each total length
def _standing_options(lengths, most):
    options = {}
    for series in range(1, most + 1):
        for length in lengths:
            options.setdefault(round(length * series, 6), (length, series))
    return tuple(options[total] for total in sorted(options))


STANDING_OPTIONS = {"sky130": _standing_options((10.0, 15.0, 20.0), 8),
                    "sg13g2": _standing_options((4.0, 6.0, 8.0), 16)}
# fingers, finger width and length of N4
CASCODE_OPTIONS = ((4, 5.0, 0.5), (8, 5.0, 0.5), (8, 5.0, 1.0), (16, 5.0, 0.5), (8, 5.0, 0.25), (16, 5.0, 0.25))
# width and length of P1 and of P3; P2 and P4 are the same devices scaled by I_B0 / I_REF
BIAS_OPTIONS = ((2.0, 2.0, 0.5, 2.0), (4.0, 2.0, 1.0, 2.0), (2.0, 2.0, 2.0, 2.0), (4.0, 2.0, 2.0, 2.0),
                (8.0, 2.0, 8.0, 1.0), (4.0, 2.0, 4.0, 1.0), (4.0, 2.0, 4.0, 2.0), (2.0, 1.0, 1.0, 1.0))
REFERENCE_CURRENTS = (0.25, 0.5)
BIAS_RATIOS = (0.25, 0.125, 0.0625)
# width and length of P10 and P11
TRACKING_MIRRORS = ((1.0, 2.0), (2.0, 2.0), (2.0, 4.0), (4.0, 2.0), (1.0, 4.0))
# N3 is made wider than k times N1's aspect ratio by at most this factor to centre the gain
CENTRING_REACH = (0.5, 4.0)
GAIN_TARGET = 10.0


def seed(kit_name):
    """The starting design of the search: the architecture's first cut."""
    kit = kits.kit(kit_name)
    unit_length = {"sky130": 3.0, "sg13g2": 2.75}[kit.name]
    share = TRACKING_SHARES[0]
    devices = {
        "N1": _size(5.0, unit_length), "N2": _size(5.0, unit_length, units=topology.GAIN),
        "N3": _size(5.0 * share, unit_length), "N4": _size(40.0, 0.5, fingers=8),
        "N8": _size(5.0 * share, unit_length),
        "P1": _size(4.0, 2.0), "P3": _size(4.0, 1.0), "P2": _size(1.0, 2.0), "P4": _size(1.0, 1.0),
        "P10": _size(2.0, 2.0), "P11": _size(2.0, 2.0),
        "P5": dict(_size(STANDING_WIDTH_UM, STANDING_OPTIONS[kit.name][-1][0]), series=STANDING_OPTIONS[kit.name][-1][1]),
    }
    return {"kit": kit.name, "i_ref_ua": 0.25, "i_b_ua": 0.0625, "k": share, "devices": devices,
            "layout": {"mirror_dummies": 2}}


def _size(width, length, fingers=1, units=1):
    return {"w_um": width, "l_um": length, "fingers": fingers, "units": units}


def matched(data):
    """P11 drawn as P10."""
    for copy_name, original in topology.MATCHED.items():
        data["devices"][copy_name] = dict(data["devices"][original])
    return data


def with_unit(data, width, length, share):
    """The mirror unit, with N8 at k times its width and N3 at k times its aspect ratio, both at its length."""
    data = copy.deepcopy(data)
    minimum = sizes_module.MIN_WIDTH_UM[data["kit"]]
    if width * share < minimum - 1e-9:
        return None
    for name in ("N1", "N2"):
        data["devices"][name].update(w_um=width, l_um=length)
    data["devices"]["N8"].update(w_um=round(width * share, 4), l_um=length, fingers=1, units=1)
    data["devices"]["N3"].update(w_um=round(width * share, 4), l_um=length, fingers=1, units=1)
    data["k"] = share
    return data


def with_standing(data, option):
    length, series = option
    data = copy.deepcopy(data)
    data["devices"]["P5"].update(l_um=length, series=series)
    return data


def with_cascode(data, option):
    fingers, finger_width, length = option
    data = copy.deepcopy(data)
    data["devices"]["N4"].update(w_um=fingers * finger_width, l_um=length, fingers=fingers)
    return data


def with_tracking_mirror(data, option):
    width, length = option
    data = copy.deepcopy(data)
    data["devices"]["P10"].update(w_um=width, l_um=length)
    return matched(data)


def with_bias(data, option, reference, ratio):
    """P1 and P3 of the option at I_REF = reference, and P2, P4 scaled to I_B0 = ratio I_REF."""
    mirror_width, mirror_length, cascode_width, cascode_length = option
    minimum = sizes_module.MIN_WIDTH_UM[data["kit"]]
    if min(mirror_width, cascode_width) * ratio < minimum - 1e-9:
        return None
    data = copy.deepcopy(data)
    data["devices"]["P1"].update(w_um=mirror_width, l_um=mirror_length)
    data["devices"]["P3"].update(w_um=cascode_width, l_um=cascode_length)
    data["devices"]["P2"].update(w_um=round(mirror_width * ratio, 3), l_um=mirror_length)
    data["devices"]["P4"].update(w_um=round(cascode_width * ratio, 3), l_um=cascode_length)
    data["i_ref_ua"] = reference
    data["i_b_ua"] = round(reference * ratio, 4)
    return data


def centred(data, root, cache):
    """N3 as wide as puts the mean gain of the three corners at 5 uA on GAIN_TARGET.

    P5's standing current and V(X) above V(IIN) both read the gain high, and a wider N3 lowers V(X).
    Where no width within CENTRING_REACH of k times N1's aspect ratio centres it, the nearest end stands."""
    kit = kits.kit(data["kit"])
    data = copy.deepcopy(data)
    unit = data["devices"]["N1"]
    nominal = unit["w_um"] * data["k"]
    minimum = sizes_module.MIN_WIDTH_UM[kit.name]
    low, high = math.log(max(nominal * CENTRING_REACH[0], minimum)), math.log(nominal * CENTRING_REACH[1])

    def excess(width):
        data["devices"]["N3"].update(w_um=round(width, 3))
        gains = [Block(kit.name, data, corner, root, cache).solve(predict.GAIN_CURRENT, predict.vout_mid(kit)).gain
                 for corner in CORNER_NAMES]
        return sum(gains) / len(gains) - GAIN_TARGET

    if excess(math.exp(high)) >= 0:
        width = math.exp(high)
    elif excess(math.exp(low)) <= 0:
        width = math.exp(low)
    else:
        for _ in range(9):
            middle = (low + high) / 2
            if excess(math.exp(middle)) > 0:
                low = middle
            else:
                high = middle
        width = math.exp((low + high) / 2)
    data["devices"]["N3"].update(w_um=round(width, 2))
    return data


def with_standing_current(data, root, cache, rows):
    """P5 with the least current that keeps THD at 50 nA and slow_hot within our target.

    THD at 50 nA wants standing current, while every nA of it reads the gain high at 1 uA and adds ten
    times itself to the dark output; where no option meets the target, P5 gets the most current."""
    kit = kits.kit(data["kit"])
    target = rows["thd"][1] - MARGINS["thd"]
    for option in reversed(STANDING_OPTIONS[kit.name]):
        trial = with_standing(data, option)
        block = Block(kit.name, trial, "slow_hot", root, cache)
        if 20 * math.log10(predict.thd(block, 50e-9, predict.vout_mid(kit))[0]) <= target:
            return trial
    return trial


def margins(figures, rows):
    """Margin of every row at every corner, in the row's own unit (positive when met)."""
    result = {}
    for corner, values in figures.items():
        for name, (low, high) in {**rows, **OWN_ROWS}.items():
            if name not in values:
                continue
            figure = values[name]
            if name == "thd":
                figure = math.nan if any(math.isnan(value) for value in figure.values()) else max(figure.values())
            if not math.isfinite(figure):
                # a figure that is not a number is never met
                result[(name, corner)] = -math.inf
                continue
            result[(name, corner)] = min(figure - low if low is not None else math.inf,
                                         high - figure if high is not None else math.inf)
    return result


# the search reads the peaking row at its ends and in the middle
QUICK_PEAKING = (50e-9, 1e-6, 15e-6)


def quick_figures(kit_name, data, root, cache, rows_wanted):
    """The figures the search needs at every corner: a subset of predict.corner_figures."""
    figures = {}
    for corner in CORNER_NAMES:
        block = Block(kit_name, data, corner, root, cache)
        middle = predict.vout_mid(block.kit)
        values = {}
        solution = block.solve(predict.GAIN_CURRENT, middle)
        if "gain" in rows_wanted:
            values["gain"] = solution.gain
            values["gain_1u"] = block.solve(1e-6, middle).gain
            values["gain_10u"] = block.solve(10e-6, middle).gain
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
            values["rout"] = predict.relations.rout(predict.model(predict.parameters(block, low)[1])) / 1e6
        if "compliance" in rows_wanted:
            values["compliance"], values["compliance_low"] = predict.compliance(block)
        if "peaking" in rows_wanted:
            peaks, steps = [], []
            for current in QUICK_PEAKING:
                parameters = predict.model(predict.parameters(block, block.solve(current, middle))[1])
                peaks.append(predict.relations.peaking_db(parameters))
                if current in predict.STEP_CURRENTS:
                    steps.append(predict.relations.step_overshoot_pct(parameters))
            values["peaking"], values["overshoot"] = max(peaks), max(steps)
        figures[corner] = values
    return figures


def shortfalls(figures, rows, kit_name=None):
    """Each row's least margin over the corners, beyond our target and as a share of it (met when >= 0)."""
    wanted = targets(kit_name)
    result = {}
    for (name, corner), margin in margins(figures, rows).items():
        if name in wanted:
            share = (margin - wanted[name]) / wanted[name]
            result[name] = min(result.get(name, math.inf), share)
    return result


def size_of(kit_name, data):
    return area.predict(kit_name, data)["area_um2"]


# rows each figure of quick_figures serves
SERVES = {"gain": ("gain", "gain_1u", "gain_10u"), "rout": ("rout", "rout_window"),
          "compliance": ("compliance", "compliance_low"), "peaking": ("peaking", "overshoot")}


def evaluate(kit_name, data, rows, root, cache, wanted):
    try:
        figures = quick_figures(kit_name, data, root, cache, wanted)
    except (LoopError, TableError, predict.relations.RelationError):
        return None, None
    served = {row for name in wanted for row in SERVES.get(name, (name,))}
    return figures, shortfalls(figures, {name: rows[name] for name in rows if name in served}, kit_name)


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
    best = max(entry["beyond"] for entry in passing)
    # within a tenth of the target of the best, the smaller design wins
    passing = [entry for entry in passing if entry["beyond"] >= best - 0.1]
    return min(passing, key=lambda entry: entry["area"]), passing, unreachable


# the bias stack and the cascode set the operating point and the headroom, and the bias stack sets P5's
# current too; the mirror unit and k move the input node, the mismatch and both loops
BIAS_ROWS = {"gain", "rout", "compliance", "thd", "peaking"}
UNIT_ROWS = {"gain", "gain_mc", "bw", "thd", "rout", "peaking"}
EVERYTHING = set(BINDING) | {"peaking"}


def search(kit_name, rows, root=".", log=print):
    """Group by group, the smallest candidate that meets every row with margin."""
    kit = kits.kit(kit_name)
    cache = {}
    visited = []

    def finished(candidate):
        if candidate is None:
            return None
        try:
            return centred(with_standing_current(candidate, root, cache, rows), root, cache)
        except (LoopError, TableError):
            return None

    def pick(candidates, wanted, what):
        scored = []
        for candidate in candidates:
            if candidate is None:
                continue
            _, short = evaluate(kit.name, candidate, rows, root, cache, wanted)
            scored.append({"data": candidate, "short": short, "area": size_of(kit.name, candidate)})
        chosen, passing, unreachable = choose(scored)
        visited.extend((what, entry["short"]) for entry in scored)
        missed = f"; no candidate meets {', '.join(sorted(unreachable))}" if unreachable else ""
        log(f"{what}: {len(passing)} of {len(scored)} candidates meet every row within reach{missed}; "
            f"chose {chosen['area']:.0f} um2 with worst share {chosen['worst']:+.3g}")
        return chosen["data"]

    data = finished(matched(seed(kit.name)))
    for _ in range(2):
        # P5 and N3's width are set again only for the chosen stack, mirror and cascode
        data = finished(pick([with_bias(data, option, reference, ratio) for option in BIAS_OPTIONS
                              for reference in REFERENCE_CURRENTS for ratio in BIAS_RATIOS],
                             BIAS_ROWS, "bias stack, I_REF and I_B0"))
        data = finished(pick([with_tracking_mirror(data, option) for option in TRACKING_MIRRORS], EVERYTHING,
                             "P10 and P11"))
        data = finished(pick([with_cascode(data, option) for option in CASCODE_OPTIONS], BIAS_ROWS, "N4"))
        data = pick([finished(with_unit(data, width, length, share)) for width in UNIT_WIDTHS[kit.name]
                     for length in UNIT_LENGTHS[kit.name] for share in TRACKING_SHARES], UNIT_ROWS,
                    "mirror unit, k, N3 and P5")
        data = pick([data], EVERYTHING, "whole design")
    return data, visited


def write(kit_name, data, figures, box, rows, path, command):
    """sizes/<kit>.json: the sizes, every predicted figure with its quantities, and the margins."""
    kit = kits.kit(kit_name)
    flat = {corner: {name: _figure(value) for name, value in values.items() if name in rows}
            for corner, values in figures.items()}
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
            elif name in rows:
                predictions[corner][name] = {"figure": _round(value[0]), "from": _rounded(value[1])}
            else:
                predictions[corner][name] = _rounded(value) if isinstance(value, dict) else _round(value)
        predictions[corner]["area"] = {"figure": round(box["area_um2"], 1), "from": _rounded(box)}
    # the limiting row is the one with the least margin beyond our target, as a share of that target
    wanted = targets(kit.name)
    limiting = min(((value - wanted[name]) / wanted[name], value, name, corner)
                   for (name, corner), value in margin.items() if name in wanted)[1:]
    out = {
        "kit": kit.name,
        "made_by": f"{command} (generated, so edit ginpix rather than this file)",
        "i_ref_ua": data["i_ref_ua"],
        "i_b_ua": data["i_b_ua"],
        "k": data["k"],
        "devices": {name: data["devices"][name] for name in topology.BY_NAME},
        "layout": data["layout"],
        "limiting_row": {"row": limiting[1], "corner": limiting[2], "margin": _round(limiting[0])},
        "missed_limits": sorted({name for (name, _), value in margin.items() if value < 0 and name in wanted}),
        "short_of_target": sorted({name for (name, _), value in margin.items()
                                   if name in wanted and 0 <= value < wanted[name]}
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


UNITS = {"gain": "", "gain_1u": "", "gain_10u": "", "peaking": "dB", "overshoot": "%", "gain_mc": "%", "bw": "MHz", "thd": "dB", "rout": "MOhm", "compliance": "%",
         "compliance_low": "V", "iq": "uA", "noise": "nA RMS", "area": "um2"}


def report(written, rows):
    """The predicted figure and margin of every row at every corner, as the command prints them."""
    predictions = written["predictions"]
    lines = [f"{'row':<16}{'limit':>14}" + "".join(f"{corner:>22}" for corner in CORNER_NAMES)]
    for name in BINDING + OWN_LOCKED + STRETCH:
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
    for corner in CORNER_NAMES:
        ours = predictions[corner]["input_range"]["ours"]
        paper = predictions[corner]["input_range"]["paper"]
        lines.append(f"gain over the input range at {corner}: "
                     + ", ".join(f"{float(current) * 1e6:g} uA {ours[current]:.4g} ({paper[current]:.4g})"
                                 for current in ours) + " (the paper's fixed bias, k = 0, in brackets)")
    if written["missed_limits"]:
        lines.append(f"predicted to miss its limit: {', '.join(written['missed_limits'])}")
    if written["short_of_target"]:
        lines.append(f"inside its limit but short of our target: {', '.join(written['short_of_target'])}")
    limiting = written["limiting_row"]
    lines.append(f"limiting row: {limiting['row']} at {limiting['corner']}, margin {limiting['margin']:+.3g} "
                 f"against our target of {targets(written['kit'])[limiting['row']]:g}")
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
