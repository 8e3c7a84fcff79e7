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
STRETCH = ("iq", "noise", "area")


class EngineError(ValueError):
    pass


# rows whose limits the bench or the specification holds, ahead of the engine's own
LIMIT_ROWS = set(BINDING) | {"rout_window"}


# The rout bench refuses to measure when I_OUT / I_IN at 1 uA leaves this window, so the engine holds
# that ratio as a row of its own.
ROUT_WINDOW = (9.7, 10.3)

# rows of the engine's own: the rout bench's window, V(Y) inside its window, the pull-up stacks
# saturated up to the top current (volts of margin for these two), and the input current below which the
# input branch stops regulating, in uA, each held at every window point
OWN_ROWS = {"rout_window": ROUT_WINDOW, "y_window": (0.0, None), "pull_up": (0.0, None),
            "threshold": tuple(1e6 * current for current in predict.THRESHOLD_BAND)}
# rows whose margin is counted in decades, and where the regulation threshold sits in its band
LOG_ROWS = ("threshold",)
THRESHOLD_TARGET_UA = 1e6 * math.sqrt(predict.THRESHOLD_BAND[0] * predict.THRESHOLD_BAND[1])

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
    "y_window": 0.03,
    "pull_up": 0.02,
    "threshold": 0.08,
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
# the unit's W and L; SG13G2's window on V(Y) opens only for wide, short units (F13)
UNIT_WIDTHS = {"sky130": (2.0, 2.5, 3.0, 3.5, 4.0, 5.0), "sg13g2": (4.0, 5.0, 6.0, 8.0, 10.0)}
UNIT_LENGTHS = {"sky130": (2.5, 3.0, 3.5, 4.0), "sg13g2": (1.5, 2.0, 2.5, 3.0)}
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
                    "sg13g2": _standing_options((4.0, 6.0, 8.0), 12)}
REGULATOR_LENGTHS = (1.0, 2.0, 4.0)
# fingers, finger width and length of N4 and of N5
CASCODE_OPTIONS = ((4, 5.0, 0.5), (8, 5.0, 0.5), (8, 5.0, 1.0), (16, 5.0, 0.5), (8, 5.0, 0.25), (16, 5.0, 0.25))
INPUT_CASCODE_OPTIONS = ((1, 2.0, 0.5), (2, 2.0, 0.5), (2, 4.0, 0.5), (4, 4.0, 0.5), (2, 4.0, 1.0))
# width and length of P1 and of P3; P2 and P4 are the same devices scaled by I_B / I_REF
BIAS_OPTIONS = ((2.0, 2.0, 0.5, 2.0), (4.0, 2.0, 1.0, 2.0), (2.0, 2.0, 2.0, 2.0), (4.0, 2.0, 2.0, 2.0),
                (8.0, 2.0, 8.0, 1.0), (4.0, 2.0, 4.0, 1.0), (1.0, 2.0, 2.0, 0.5), (2.0, 1.0, 1.0, 1.0))
REFERENCE_CURRENTS = (0.5, 0.25, 1.0)
BIAS_RATIOS = (1.0, 0.5)
# widest N3 and N6 the search tries, in um
REGULATOR_WIDEST = 40.0


def seed(kit_name):
    """The starting design of the search: the arrangement of the architecture's block."""
    kit = kits.kit(kit_name)
    devices = {
        "N1": _size(4.0, 3.0), "N2": _size(4.0, 3.0, units=topology.GAIN),
        "N3": _size(4.0, 2.0), "N4": _size(40.0, 0.5, fingers=8), "N5": _size(4.0, 0.5, fingers=2),
        "N6": _size(4.0, 2.0),
        "P1": _size(1.0, 4.0), "P3": _size(4.0, 1.0), "P2": _size(1.0, 4.0), "P4": _size(4.0, 1.0),
        "P6": _size(1.0, 4.0), "P7": _size(4.0, 1.0),
        "P5": dict(_size(STANDING_WIDTH_UM, STANDING_OPTIONS[kit.name][-1][0]), series=STANDING_OPTIONS[kit.name][-1][1]),
    }
    return {"kit": kit.name, "i_ref_ua": 0.5, "i_b_ua": 0.5, "devices": devices, "layout": {"mirror_dummies": 2}}


def _size(width, length, fingers=1, units=1):
    return {"w_um": width, "l_um": length, "fingers": fingers, "units": units}


def matched(data):
    """N6, P6 and P7 drawn as N3, P2 and P4."""
    for copy_name, original in topology.MATCHED.items():
        data["devices"][copy_name] = dict(data["devices"][original])
    return data


def with_unit(data, width, length):
    data = copy.deepcopy(data)
    data["devices"]["N1"].update(w_um=width, l_um=length)
    data["devices"]["N2"].update(w_um=width, l_um=length)
    return data


def with_standing(data, option):
    length, series = option
    data = copy.deepcopy(data)
    data["devices"]["P5"].update(l_um=length, series=series)
    return data


def with_cascode(data, option, name="N4"):
    fingers, finger_width, length = option
    data = copy.deepcopy(data)
    data["devices"][name].update(w_um=fingers * finger_width, l_um=length, fingers=fingers)
    return data


def with_bias(data, option, reference, ratio):
    """P1 and P3 of the option at I_REF = reference, and P2, P4 (so P6, P7) scaled to I_B = ratio I_REF."""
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
    return matched(data)


def y_targets(kit_name, data, root, cache):
    """V(Y) at every window point below which the input branch regulates at the middle of the threshold's
    band, read at the present sizes."""
    found = {}
    for point in predict.WINDOW_POINTS:
        block = predict.window_block(kit_name, data, point, root, cache)
        present = block.solve(predict.GAIN_CURRENT, (predict.COMPLIANCE_FLOOR_V + block.vdd) / 2).v_y
        found[point] = predict.regulating_y(block, 1e-6 * THRESHOLD_TARGET_UA, present)
    return found


def regulated_y(kit_name, data, root, cache):
    """V(Y) that N6 settles at on the pull-up's saturated current, at every window point."""
    found = {}
    for point in predict.WINDOW_POINTS:
        block = predict.window_block(kit_name, data, point, root, cache)
        gates, currents, _ = block.pull_up()
        current = float(np.interp(block.vdd / 2, gates, currents))
        found[point] = block["N6"].vgs_for(current, block.vdd / 2)
    return found


def with_regulator(data, length, cache, root):
    """N3 and N6 at length L, as wide as puts the regulation threshold in the middle of its band (in
    decades) over the window points.

    The threshold follows V(Y) against V_GS1 less N5's drop at that current, which hardly moves with
    N6's width, so it is read once at the present sizes; V(Y) itself comes from N6 on the pull-up's
    current, without the loop. Where no width between the kit's least and REGULATOR_WIDEST centres it,
    the next length of REGULATOR_LENGTHS is tried in that direction."""
    data = matched(copy.deepcopy(data))
    kit = kits.kit(data["kit"])
    minimum = sizes_module.MIN_WIDTH_UM[kit.name]
    lengths = sorted(set(REGULATOR_LENGTHS) | {length})
    index = lengths.index(length)
    tried = set()
    while True:
        data["devices"]["N3"].update(l_um=lengths[index])
        targets = y_targets(kit.name, matched(data), root, cache)

        def balance(width):
            trial = copy.deepcopy(data)
            trial["devices"]["N3"].update(w_um=width)
            levels = regulated_y(kit.name, matched(trial), root, cache)
            offsets = [levels[point] - target for point, target in targets.items()]
            return max(offsets) + min(offsets)

        tried.add(index)
        low, high = math.log(minimum), math.log(REGULATOR_WIDEST)
        if balance(math.exp(low)) <= 0:
            width, step = minimum, 1
        elif balance(math.exp(high)) >= 0:
            width, step = REGULATOR_WIDEST, -1
        else:
            for _ in range(8):
                middle = (low + high) / 2
                if balance(math.exp(middle)) > 0:
                    low = middle
                else:
                    high = middle
            width, step = round(math.exp((low + high) / 2), 2), 0
        data["devices"]["N3"].update(w_um=width)
        if step == 0 or not 0 <= index + step < len(lengths) or index + step in tried:
            return matched(data)
        index += step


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
            if not math.isfinite(figure) or (name in LOG_ROWS and figure <= 0):
                # a figure that is not a number is never met
                result[(name, corner)] = -math.inf
                continue
            if name in LOG_ROWS:
                result[(name, corner)] = min(math.log10(figure / low), math.log10(high / figure))
                continue
            result[(name, corner)] = min(figure - low if low is not None else math.inf,
                                         high - figure if high is not None else math.inf)
    return result


def window_rows(window):
    """The engine's two window rows from predict.window, in volts of margin, and the threshold if it is there."""
    low, high = window["margin_low"], window["margin_high"]
    worst = math.nan if math.isnan(low) or math.isnan(high) else min(low, high)
    rows = {"y_window": worst, "pull_up": window["margin_pull_up"]}
    if "threshold_ua" in window:
        rows["threshold"] = window["threshold_ua"]
    return rows


def quick_figures(kit_name, data, root, cache, rows_wanted):
    """The figures the search needs, at every corner and window point: a subset of predict.corner_figures."""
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
    for point in predict.WINDOW_POINTS:
        block = predict.window_block(kit_name, data, point, root, cache)
        figures.setdefault(point, {}).update(window_rows(predict.window_figures(block)))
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
    # The specification's binding rows and the rout bench's window come before our own rows: where some
    # candidates hold all of those limits, the others drop out. A share of -1 is a margin of zero.
    held = [entry for entry in solved
            if all(value >= -1 for name, value in entry["short"].items() if name in LIMIT_ROWS)]
    if held:
        solved = held
    names = set().union(*(entry["short"] for entry in solved))
    unreachable = {name for name in names if all(entry["short"].get(name, math.inf) < 0 for entry in solved)}
    for entry in solved:
        reachable = [value for name, value in entry["short"].items() if name not in unreachable]
        entry["worst"] = min(reachable, default=math.inf)
        # the rows that none meets, the specification's and the bench's first and our own after them
        entry["beyond"] = tuple(min((entry["short"][name] for name in unreachable & group if name in entry["short"]),
                                    default=math.inf) for group in (LIMIT_ROWS, set(names) - LIMIT_ROWS))
    passing = [entry for entry in solved if entry["worst"] >= 0]
    if not passing:
        return max(solved, key=lambda entry: entry["worst"]), passing, unreachable
    for place in range(2):
        best = max(entry["beyond"][place] for entry in passing)
        # within a tenth of the target of the best, the smaller design wins
        passing = [entry for entry in passing if entry["beyond"][place] >= best - 0.1]
    return min(passing, key=lambda entry: entry["area"]), passing, unreachable


def search(kit_name, rows, root=".", log=print):
    """Group by group, the smallest candidate that meets every row with margin; the best THD where none does."""
    kit = kits.kit(kit_name)
    cache = {}
    data = matched(seed(kit.name))
    data = with_regulator(data, data["devices"]["N3"]["l_um"], cache, root)
    visited = []
    everything = set(BINDING)

    def pick(candidates, wanted, what):
        scored = []
        for candidate in candidates:
            if candidate is None:
                continue
            figures, short = evaluate(kit.name, candidate, rows, root, cache, wanted)
            scored.append({"data": candidate, "short": short, "area": size_of(kit.name, candidate)})
        chosen, passing, unreachable = choose(scored)
        visited.extend((what, entry["short"]) for entry in scored)
        missed = f"; no candidate meets {', '.join(sorted(unreachable))}" if unreachable else ""
        log(f"{what}: {len(passing)} of {len(scored)} candidates meet every row within reach{missed}; "
            f"chose {chosen['area']:.0f} um2 with worst share {chosen['worst']:+.3g}")
        return chosen["data"]

    def regulated(candidate):
        if candidate is None:
            return None
        try:
            return with_standing_current(with_regulator(candidate, candidate["devices"]["N3"]["l_um"], cache, root),
                                         root, cache)
        except (LoopError, TableError):
            return None

    for _ in range(2):
        data = pick([regulated(with_bias(data, option, reference, ratio))
                     for option in BIAS_OPTIONS for reference in REFERENCE_CURRENTS for ratio in BIAS_RATIOS],
                    BIAS_ROWS, "bias stack, I_REF and I_B")
        data = pick([with_cascode(data, option) for option in CASCODE_OPTIONS], BIAS_ROWS, "N4")
        data = pick([with_cascode(data, option, "N5") for option in INPUT_CASCODE_OPTIONS], everything, "N5")
        data = pick([regulated(_with_length(data, length)) for length in REGULATOR_LENGTHS], BIAS_ROWS, "N3 and N6")
        data = pick(unit_candidates(kit, data, rows, root, cache), UNIT_ROWS, "mirror unit and P5")
        data = pick([data], everything, "whole design")
    return data, visited


# the bias stack, the cascodes and the regulators set the operating point and the headroom, and the bias
# stack sets P5's current too, so THD is read with them; the mirror unit and P5 move the input node
BIAS_ROWS = {"gain", "rout", "compliance", "thd"}
UNIT_ROWS = {"gain", "gain_mc", "bw", "thd", "rout"}


def _with_length(data, length):
    data = copy.deepcopy(data)
    data["devices"]["N3"].update(l_um=length)
    return matched(data)


def with_standing_current(data, root, cache):
    """P5 with the most current that keeps the rout bench's window, with our margin, at fast_cold.

    THD at 50 nA wants all the standing current it can get, and the window at 1 uA caps it; where no
    option keeps the window, P5 is left with the least current."""
    kit = kits.kit(data["kit"])
    high = ROUT_WINDOW[1] - MARGINS["rout_window"]
    for option in STANDING_OPTIONS[kit.name]:
        trial = with_standing(data, option)
        if Block(kit.name, trial, "fast_cold", root, cache).solve(
                predict.ROUT_CURRENT, predict.vout_mid(kit)).gain <= high:
            break
    return trial


def unit_candidate(data, width, length, root, cache):
    """One mirror unit with N3 and N6 set for it at their present length, and the P5 of most current that
    keeps the rout bench's window at fast_cold."""
    regulator = data["devices"]["N3"]["l_um"]
    return with_standing_current(with_regulator(with_unit(data, width, length), regulator, cache, root), root, cache)


def unit_candidates(kit, data, rows, root, cache):
    """Every unit of the kit's grid, each as unit_candidate sets it."""
    candidates = []
    for width in UNIT_WIDTHS[kit.name]:
        for unit_length in UNIT_LENGTHS[kit.name]:
            try:
                trial = unit_candidate(data, width, unit_length, root, cache)
            except (LoopError, TableError):
                continue
            # where no stack keeps the window, the unit stays in with the least standing current
            candidates.append(trial)
    if not candidates:
        raise EngineError(f"{kit.name}: every mirror unit falls outside the tables or the loop")
    return candidates


def write(kit_name, data, figures, windows, box, rows, path, command):
    """sizes/<kit>.json: the sizes, every predicted figure with its quantities, and the margins."""
    kit = kits.kit(kit_name)
    flat = {corner: {name: _figure(value) for name, value in values.items() if name in rows}
            for corner, values in figures.items()}
    for corner, values in figures.items():
        flat[corner]["rout_window"] = values["rout"][1]["gain_at_1ua"]
        flat[corner]["area"] = box["area_um2"]
    for point, window in windows.items():
        flat.setdefault(point, {}).update(window_rows(window))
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
        "windows": {point: _rounded(window) for point, window in windows.items()},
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
    for corner in CORNER_NAMES:
        ours = predictions[corner]["input_range"]["ours"]
        paper = predictions[corner]["input_range"]["paper"]
        lines.append(f"gain over the input range at {corner}: "
                     + ", ".join(f"{float(current) * 1e6:g} uA {ours[current]:.4g} ({paper[current]:.4g})"
                                 for current in ours) + " (paper's diode input in brackets)")
    lines.append(f"{'point':<16}{'V(Y)':>8}{'window':>16}{'y margin':>10}{'ceiling':>9}{'G4, G5 top':>14}"
                 f"{'pull-up margin':>16}{'threshold':>11}")
    for point, window in written["windows"].items():
        lines.append(f"{point:<16}{window['v_y']:>8.3f}{window['low']:>8.3f}{window['high']:>8.3f}"
                     f"{1e3 * written['margins'][f'y_window:{point}']:>+8.0f}mV{window['ceiling']:>9.3f}"
                     f"{window['g4_top']:>7.3f}{window['g5_top']:>7.3f}"
                     f"{1e3 * written['margins'][f'pull_up:{point}']:>+14.0f}mV{window['threshold_ua']:>9.3g}uA")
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
            elif where.startswith(("predictions", "margins", "windows")) or key in ("predictions", "margins", "windows"):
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
