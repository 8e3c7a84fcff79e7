"""CACE's figures of each row held against the sign-off's figures of the same bench, corner and netlist."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from . import cace, kits, runs

# the gain rows are held to 0.5 %, every other figure to 5 %
GAIN_ROWS = ("gain", "gain_1u", "gain_10u", "startup")
GAIN_TOLERANCE_PCT = 0.5
TOLERANCE_PCT = 5.0
NETLISTS = ("schematic", "rcx")


class CheckError(ValueError):
    pass


def tolerance(row):
    return GAIN_TOLERANCE_PCT if row in GAIN_ROWS else TOLERANCE_PCT


def number(text, where):
    if text is None:
        raise CheckError(f"{where}: no figure")
    try:
        return runs.number(text, where)
    except runs.RunError as error:
        raise CheckError(str(error)) from None


def signoff_values(path):
    """{(row, where): [values]} from a sign-off's spec/values.csv."""
    try:
        found = runs.read_values(path)
    except runs.RunError as error:
        raise CheckError(str(error)) from None
    if not found:
        raise CheckError(f"{path}: no figures")
    values = {}
    for value in found:
        values.setdefault((value.row, value.where), []).append(value.value)
    return values


def latest_run(runs):
    """The newest RUN_ folder of a CACE run path."""
    found = sorted(Path(runs).glob("RUN_*"))
    if not found:
        raise CheckError(f"{runs}: no CACE run")
    return found[-1]


def cace_points(run, parameter):
    """[(conditions, figures)] of one parameter from CACE's simulation_summary.csv, or None without one."""
    path = Path(run) / "parameters" / parameter / "simulation_summary.csv"
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2 or not rows[0] or rows[0][0] != "run":
        raise CheckError(f"{path}: not a CACE simulation summary")
    header = rows[0]
    points = []
    for fields in rows[1:]:
        if len(fields) != len(header):
            raise CheckError(f"{path}: a line has {len(fields)} fields against {len(header)} names")
        points.append(dict(zip(header, fields)))
    return points


def where_of(row, point):
    corner = point.get("corner")
    if corner is None:
        raise CheckError(f"row {row}: CACE's summary has no corner column")
    corner = corner.removesuffix("_mismatch")
    if row == "gain_mc":
        return f"{corner}, 3sigma of {cace.SAMPLES} samples"
    if "iin" in point and row in ("thd", "peaking"):
        return f"{corner} iin={point['iin']}"
    return corner


def compare(row, where, found, reference):
    difference = 0.0 if found == reference else (
        math.inf if reference == 0 else 100 * (found - reference) / abs(reference))
    limit = tolerance(row)
    return {"where": where, "cace": found, "signoff": reference, "difference_pct": difference,
            "tolerance_pct": limit, "held": abs(difference) <= limit}


def hold_row(row, figure, points, reference):
    """Every CACE point of one row against the sign-off's figure at the same corner and input."""
    held = []
    for point in points:
        where = where_of(row, point)
        if row == "gain_mc":
            edges = reference.get(("gain_mc", where))
            if not edges or len(edges) != 2:
                raise CheckError(f"row gain_mc: the sign-off has no two edges at {where}")
            for name, edge in (("gain_mc_low", min(edges)), ("gain_mc_high", max(edges))):
                found = number(point.get(name), f"row gain_mc, {name} at {where}")
                held.append(compare(row, f"{where}, {name.removeprefix('gain_mc_')} edge", found, edge))
            continue
        values = reference.get((row, where))
        if not values:
            raise CheckError(f"row {row}: the sign-off has no figure at {where}")
        found = number(point.get(figure), f"row {row}, {figure} at {where}")
        held.append(compare(row, where, found, values[0]))
    return held


def check(kit_name, runs, root="."):
    """Every row of one kit on each netlist that CACE ran: a list of result dicts."""
    kit = kits.kit(kit_name)
    rows, _ = cace.limits(root, kit.name)
    results = []
    for netlist, (run_path, values_path) in runs.items():
        if netlist not in NETLISTS:
            raise CheckError(f"unknown netlist '{netlist}' (netlists: {', '.join(NETLISTS)})")
        reference = {}
        for path in values_path.split(","):
            reference.update(signoff_values(path))
        try:
            run = latest_run(run_path)
        except CheckError:
            run = None
        for name in cace.ROWS:
            _, figure = cace.bench_of(rows[name])
            points = cace_points(run, cace.parameter_of(name)) if run else None
            result = {"row": name, "netlist": netlist}
            if not points:
                result.update(tool="signoff sim", points=[], held=False,
                              reason="CACE gave no figure, so only the sign-off's own figure stands")
            else:
                found = hold_row(name, figure, points, reference)
                result.update(tool="cace", points=found, held=all(point["held"] for point in found))
            results.append(result)
    return results


def worst(points):
    return max(points, key=lambda point: abs(point["difference_pct"]))


def pending_misses(path, kit_name):
    """{(netlist, row)} of the listed misses, rows 'tests:cace:<kit>:<netlist>:<row>' of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no pending list")
    listed = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        parts = key.split(":")
        if len(parts) == 5 and parts[:2] == ["tests", "cace"] and parts[2] == kit_name:
            listed.add((parts[3], parts[4]))
    return listed


def lines(kit_name, results, version, listed=frozenset()):
    """The report's lines and whether the check passes: every row held, or missed and listed."""
    out = []
    failed = []
    for result in results:
        name, netlist = result["row"], result["netlist"]
        is_listed = (netlist, name) in listed
        if result["held"] and is_listed:
            failed.append(result)
            out.append(f"FAIL {name} on the {netlist} is held but listed as a miss on signoff/pending: "
                       f"remove tests:cace:{kit_name}:{netlist}:{name}")
        elif not result["held"] and not is_listed:
            failed.append(result)
        if result["tool"] != "cace":
            out.append(f"MISS {name} on the {netlist}: {result['tool']} ({result['reason']})"
                       + (" (listed on signoff/pending)" if is_listed else ""))
            continue
        point = worst(result["points"])
        word = "held" if result["held"] else ("MISS (listed on signoff/pending)" if is_listed else "MISS")
        out.append(f"{word} {name} on the {netlist} by cace {version}: {len(result['points'])} points, worst "
                   f"{point['cace']:.6g} against {point['signoff']:.6g} at {point['where']} "
                   f"({point['difference_pct']:+.3g} %, within {point['tolerance_pct']:g} %)")
    missed = [result for result in results if not result["held"]]
    if failed:
        out.append(f"FAIL cace {kit_name}: {len(failed)} of {len(results)} rows not held against the sign-off "
                   f"or listed wrongly")
    else:
        out.append(f"PASS cace {kit_name}: {len(results) - len(missed)} of {len(results)} rows held against the "
                   f"sign-off, gain within {GAIN_TOLERANCE_PCT:g} % and every other figure within "
                   f"{TOLERANCE_PCT:g} %; {len(missed)} listed misses")
    return out, not failed


def cace_version():
    try:
        from importlib.metadata import version
        return version("cace")
    except Exception:
        return "not installed"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.cacecheck")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--run", action="append", default=[], metavar="NETLIST=CACE_RUNS,SIGNOFF_VALUES",
                        help="a CACE run path and the sign-off values of the same netlist")
    parser.add_argument("--command", action="append", default=[], metavar="NETLIST=COMMAND",
                        help="the CACE command of a netlist, for the report")
    parser.add_argument("--against", action="append", default=[], metavar="NETLIST=COMMAND",
                        help="the sign-off command whose figures a netlist is held against, for the report")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--report")
    parser.add_argument("--date", default="")
    args = parser.parse_args(argv)

    try:
        runs = {}
        for text in args.run:
            netlist, _, paths = text.partition("=")
            run_path, _, values_path = paths.partition(",")
            if not run_path or not values_path:
                raise CheckError(f"--run '{text}' is not NETLIST=CACE_RUNS,SIGNOFF_VALUES")
            runs[netlist] = (run_path, values_path)
        if not runs:
            raise CheckError("no --run given")
        results = check(args.kit, runs, args.root)
        listed = pending_misses(args.pending, args.kit)
    except (CheckError, cace.CaceError, kits.KitError) as error:
        print(f"FAIL cace: {error}")
        return 1

    version = cace_version()
    text, held = lines(args.kit, results, version, listed)
    print("\n".join(text))
    if args.report:
        commands = dict(text.partition("=")[::2] for text in args.command)
        against = dict(text.partition("=")[::2] for text in args.against)
        report = {"kit": args.kit, "tool": f"cace {version}", "date": args.date,
                  "runs": [{"netlist": netlist, "command": commands.get(netlist, ""), "against": against.get(netlist, values)}
                           for netlist, (_, values) in runs.items()],
                  "rows": [dict(point, row=result["row"], netlist=result["netlist"], tool=result["tool"])
                           for result in results
                           for point in (result["points"] or [{"where": "", "cace": None, "held": False,
                                                               "reason": result.get("reason", "")}])]}
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(json.dumps(report, indent=1) + "\n")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
